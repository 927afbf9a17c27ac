# DELIBERATE FAULT for tests/inverter.test, never product code. Applied to a
# copy of tcl/equinv/inverter.tcl in a child interpreter, it drops the gate-drain
# coupling of both devices, so that the Miller test can show the overshoot
# leaving with it. Each original must occur once in the source.

set inverter_uncoupled {
    {coupling [expr {1e-15 * $cgd * $width}]}
    {coupling 0.0}
}
