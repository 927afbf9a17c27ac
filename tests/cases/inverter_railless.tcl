# DELIBERATE FAULT for tests/inverter.test, never product code. Applied to a
# copy of tcl/equinv/inverter.tcl in a child interpreter, it drops the path from
# the input through each device's gate to its own rail, so that the test of
# review case Q1 can show the VPWR peak leaving with it. Each original must
# occur once in the source.

set inverter_railless {
    {rail [expr {1e-15 * ($cg - $cgd) * $width}]]}
    {rail 0.0]}
}
