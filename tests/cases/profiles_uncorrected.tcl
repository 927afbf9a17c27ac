# DELIBERATE FAULT for tests/reconstruct.test, never product code. Applied to
# a copy of tcl/profiles/reconstruct.tcl in a child interpreter, it drops the
# charge correction: every free knot keeps the mean of its fixed neighbours
# instead of the value that gives its piece the interpolated charge. The
# original must occur once in the source.

set profiles_uncorrected {
    {set factor [expr {([lindex $pieces $piece] - [lindex $fixed $piece]) / $slope}]}
    {set factor [profiles::fallback $knots $piece]}
}
