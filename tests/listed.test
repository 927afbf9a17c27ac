package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/kit kit/netlist run/deck kit/logic characterise/measure run/cache run/run run/job characterise/cell characterise/grid write/liberty devices/tune equinv/prediction pending} {
    source [file join $project tcl $part.tcl]
}

# A characterised cell with its unproved step points and its standing
# refinement misses
proc listed_description {name proved {misses {}}} {
    set unproved [dict create]
    if {!$proved} {
        dict set unproved A/none/rise/1e-11/5e-16 "delay moves 2.1e-13 (0.7 %)"
    }
    return [dict create name $name unproved $unproved misses $misses]
}

proc listed_miss {pct figure error} {
    return [dict create pin A state B1C1D1 slew 55e-12 load 2.25e-15 interval {2 3} \
        edge rise figure $figure error $error bound 0.5e-12 pct $pct]
}

set inverter sky130_fd_sc_hd__clkinv_8
set nand sky130_fd_sc_hd__nand4_1
set unsettled "the floor step is not proved (delay moves 2.1e-13 (0.7 %) when halved); the point runs at the floor"
set step_row "isupply:step:$inverter/A/none/rise/10ps/0.5fF"

# Step floors as in config/tt.tcl
set floors {delay 0.1e-12 transition 0.1e-12 peak_vpwr 1e-6 peak_vgnd 1e-6 opposite_vpwr 1e-6 opposite_vgnd 1e-6 charge_vpwr 0.01e-15 charge_vgnd 0.01e-15}

# ROWS

test listed-rows-1 {comments and blank lines skipped, key and reason split at two spaces} -body {
    pending::rows [join {
        "# CELLS"
        ""
        "isupply:step:x  halving 0.25 ps  still moves"
        "isupply:refine:x/A/none   interval centre off"
    } \n]
} -result {isupply:step:x {halving 0.25 ps  still moves} isupply:refine:x/A/none {interval centre off}}

test listed-rows-2 {one space between key and reason} -body {
    pending::problems [join [list "# STEPS" "isupply:step:$inverter halving never settled"] \n] \
        [list [listed_description $inverter 1]]
} -returnCodes error -result "pending line 2 has no key and reason: isupply:step:$inverter halving never settled"

test listed-rows-3 {a key given twice} -body {
    pending::rows [join {
        "isupply:refine:x/A/none  2 interval centres off"
        "isupply:step:x  halving still moves"
        "isupply:refine:x/A/none  3 interval centres off"
    } \n]
} -returnCodes error -result {pending line 3 repeats the key of line 1: isupply:refine:x/A/none}

test listed-rows-4 {numbers stand alone, names with digits and numbers too large for a double stay words} -body {
    pending::numbers "nfet_01v8 w0.65 B1C1D1 at 1288 ps, 12.96 fF (+11.2 %) 2.05e-06.1 1e400 08"
} -result {{{nfet_01v8 w0.65 B1C1D1 at } { ps, } { fF (} { %) 2.05e-06.1 1e400 } {}} {{1288 1288.0} {12.96 12.96} {+11.2 11.2} {08 8.0}}}

# First words of the first problem, or passes
proc listed_verdict {problems} {
    if {[llength $problems] == 0} {
        return passes
    }
    return [lindex [split [lindex $problems 0] :] 0]
}

# STEPS

test listed-step-1 {an unproved floor with no row} -body {
    pending::problems "isupply:cells:sky130_fd_sc_hd__buf_1  not built yet" \
        [list [listed_description $inverter 0]]
} -result [list "missing row: $step_row  $unsettled"]

test listed-step-2 {an unproved floor with its row} -body {
    pending::problems "$step_row  $unsettled" [list [listed_description $inverter 0]] {} 10 $floors
} -result {}

test listed-step-3 {a row left for a floor that has since been proved} -body {
    pending::problems "$step_row  $unsettled" \
        [list [listed_description $inverter 1] [listed_description $nand 1]]
} -result [list "row no longer stands: $step_row"]

test listed-step-4 {rows of a cell not characterised here are left alone} -body {
    pending::problems [join [list \
        "isupply:step:$nand  $unsettled" \
        "isupply:refine:$nand/A/B1C1D1  interval centre off"] \n] \
        [list [listed_description $inverter 1]]
} -result {}

# The stale-row check matches ":NAME" anywhere in the key, so inv_1 also
# claims the rows of inv_12 and inv_16
test listed-step-5 {rows of a cell whose name extends a characterised one} -body {
    pending::problems [join [list \
        "isupply:step:sky130_fd_sc_hd__inv_12  $unsettled" \
        "isupply:refine:sky130_fd_sc_hd__inv_16/A/none  interval centre off"] \n] \
        [list [listed_description sky130_fd_sc_hd__inv_1 1]]
} -result {}

# STEP ROWS AGAINST THE BUILD

set unproved_key isupply:step:$inverter/A/none/fall/10ps/1711fF

# Verdict on a step row of a point whose halving moved a figure as the
# build says in built and the row says in written
proc listed_step_check {written built {floors default}} {
    if {$floors eq "default"} {
        set floors $::floors
    }
    set description [dict create name $::inverter misses {} unproved [dict create A/none/fall/1e-11/1.711e-12 $built]]
    listed_verdict [pending::problems \
        "$::unproved_key  the floor step is not proved ($written when halved); the point runs at the floor" \
        [list $description] {} 10 $floors]
}

test listed-step-6 {a change moved in the third digit within its floor passes, row larger and build larger} -body {
    list [listed_step_check "opposite_vgnd moves 2.06e-06 (12.2 %)" "opposite_vgnd moves 2.05e-06 (12.1 %)"] \
        [listed_step_check "opposite_vgnd moves 2.05e-06 (12.1 %)" "opposite_vgnd moves 2.06e-06 (12.2 %)"]
} -result {passes passes}

test listed-step-7 {a change 0.99 floors off passes and 1.01 floors off fails, row larger and build larger} -body {
    list [listed_step_check "opposite_vgnd moves 3.04e-06 (12.1 %)" "opposite_vgnd moves 2.05e-06 (12.1 %)"] \
        [listed_step_check "opposite_vgnd moves 2.05e-06 (12.1 %)" "opposite_vgnd moves 3.04e-06 (12.1 %)"] \
        [listed_step_check "opposite_vgnd moves 3.06e-06 (12.1 %)" "opposite_vgnd moves 2.05e-06 (12.1 %)"] \
        [listed_step_check "opposite_vgnd moves 2.05e-06 (12.1 %)" "opposite_vgnd moves 3.06e-06 (12.1 %)"]
} -result {passes passes {row differs from the build (3.06e-06 in the row against 2.05e-06 in the build, more than 1e-06 apart)} {row differs from the build (2.05e-06 in the row against 3.06e-06 in the build, more than 1e-06 apart)}}

# 0.5 % of 9.1 fC is 4.6 floors
test listed-step-8 {a change far above its floor is held to 0.5 %, 0.44 % passes and 0.55 % fails, row larger and build larger} -body {
    list [listed_step_check "charge_vgnd moves 9.14e-15 (3.2 %)" "charge_vgnd moves 9.1e-15 (3.2 %)"] \
        [listed_step_check "charge_vgnd moves 9.1e-15 (3.2 %)" "charge_vgnd moves 9.14e-15 (3.2 %)"] \
        [listed_step_check "charge_vgnd moves 9.15e-15 (3.2 %)" "charge_vgnd moves 9.1e-15 (3.2 %)"] \
        [listed_step_check "charge_vgnd moves 9.1e-15 (3.2 %)" "charge_vgnd moves 9.15e-15 (3.2 %)"]
} -result {passes passes {row differs from the build (9.15e-15 in the row against 9.1e-15 in the build, more than 4.55e-17 apart)} {row differs from the build (9.1e-15 in the row against 9.15e-15 in the build, more than 4.58e-17 apart)}}

# The change of 2.05 uA may move by its 1 uA floor, 49 % of itself, so 12.1 %
# may move by 5.9 %
test listed-step-9 {the percentage beside a change is held to the change's share of itself, row larger and build larger} -body {
    list [listed_step_check "opposite_vgnd moves 2.05e-06 (17.9 %)" "opposite_vgnd moves 2.05e-06 (12.1 %)"] \
        [listed_step_check "opposite_vgnd moves 2.05e-06 (6.3 %)" "opposite_vgnd moves 2.05e-06 (12.1 %)"] \
        [listed_step_check "opposite_vgnd moves 2.05e-06 (18.1 %)" "opposite_vgnd moves 2.05e-06 (12.1 %)"] \
        [listed_step_check "opposite_vgnd moves 2.05e-06 (6.1 %)" "opposite_vgnd moves 2.05e-06 (12.1 %)"]
} -result {passes passes {row differs from the build (18.1 in the row against 12.1 in the build, more than 5.9 apart)} {row differs from the build (6.1 in the row against 12.1 in the build, more than 5.9 apart)}}

test listed-step-10 {a step row naming another figure or with other words} -body {
    list [listed_step_check "opposite_vpwr moves 2.05e-06 (12.1 %)" "opposite_vgnd moves 2.05e-06 (12.1 %)"] \
        [listed_step_check "opposite_vgnd moves 2.05e-06 (12.1 percent)" "opposite_vgnd moves 2.05e-06 (12.1 %)"] \
        [listed_step_check "opposite_vgnd moves  2.05e-06 (12.1 %)" "opposite_vgnd moves 2.05e-06 (12.1 %)"]
} -result [lrepeat 3 {row differs from the build (the words differ)}]

test listed-step-11 {a step row with a number garbled or missing} -body {
    list [listed_step_check "opposite_vgnd moves many (12.1 %)" "opposite_vgnd moves 2.05e-06 (12.1 %)"] \
        [listed_step_check "opposite_vgnd moves (12.1 %)" "opposite_vgnd moves 2.05e-06 (12.1 %)"] \
        [listed_step_check "opposite_vgnd moves 2.05e-06.1 (12.1 %)" "opposite_vgnd moves 2.05e-06 (12.1 %)"] \
        [listed_step_check "opposite_vgnd moves 2.05e-06 (1e400 %)" "opposite_vgnd moves 2.05e-06 (12.1 %)"]
} -result [lrepeat 4 {row differs from the build (the words differ)}]

test listed-step-12 {a step row whose figure has no floor cannot be compared} -body {
    list [listed_step_check "opposite_vgnd moves 2.05e-06 (12.1 %)" "opposite_vgnd moves 2.05e-06 (12.1 %)" {}] \
        [listed_step_check "opposite_vgnd moves 2.05e-06 (12.1 %)" "opposite_vgnd moves 2.05e-06 (12.1 %)" {delay 0.1e-12}]
} -result [lrepeat 2 {row cannot be compared (no step floor for opposite_vgnd)}]

test listed-step-13 {a step row without numbers is compared by its words alone} -body {
    list [listed_step_check "charge invariant broken" "charge invariant broken" {}] \
        [listed_step_check "charge invariant kept" "charge invariant broken" {}]
} -result {passes {row differs from the build (the words differ)}}

test listed-step-14 {the slew in a key is part of the key, so a row at 10.01 ps is another point} -body {
    pending::problems \
        "isupply:step:$inverter/A/none/fall/10.01ps/1711fF  the floor step is not proved (opposite_vgnd moves 2.05e-06 (12.1 %) when halved); the point runs at the floor" \
        [list [dict create name $inverter misses {} unproved [dict create A/none/fall/1e-11/1.711e-12 "opposite_vgnd moves 2.05e-06 (12.1 %)"]]] {} 10 $floors
} -result [list \
    "missing row: $unproved_key  the floor step is not proved (opposite_vgnd moves 2.05e-06 (12.1 %) when halved); the point runs at the floor" \
    "row no longer stands: isupply:step:$inverter/A/none/fall/10.01ps/1711fF"]

# REFINEMENT MISSES

set refine_key "isupply:refine:$nand/A/B1C1D1"
set refine_row "missing row: $refine_key  1 interval centres off the bilinear estimate by more than half the bound after the refinement limit, worst 3.1 % (1.4 ps) in rise transition at 55 ps, 2.25 fF"

test listed-refine-1 {two misses of one interval, the worse last} -body {
    pending::problems "" [list [listed_description $nand 1 \
        [list [listed_miss 1.2 delay 0.9e-12] [listed_miss 3.1 transition 1.4e-12]]]]
} -result [list $refine_row]

test listed-refine-2 {two misses of one interval, the worse first} -body {
    pending::problems "" [list [listed_description $nand 1 \
        [list [listed_miss 3.1 transition 1.4e-12] [listed_miss 1.2 delay 0.9e-12]]]]
} -result [list $refine_row]

test listed-refine-3 {the interval's row present} -body {
    pending::problems [string range $refine_row [string length "missing row: "] end] [list [listed_description $nand 1 \
        [list [listed_miss 1.2 delay 0.9e-12] [listed_miss 3.1 transition 1.4e-12]]]]
} -result {}

test listed-refine-5 {the interval's row with another figure} -body {
    pending::problems [string map {3.1 2.9} [string range $refine_row [string length "missing row: "] end]] [list [listed_description $nand 1 \
        [list [listed_miss 1.2 delay 0.9e-12] [listed_miss 3.1 transition 1.4e-12]]]]
} -result [list [string map {"missing row" "row differs from the build (2.9 in the row against 3.1 in the build, more than 0.0155 apart)"} $refine_row]]

test listed-refine-4 {a refinement row whose miss was split away} -body {
    pending::problems "$refine_key  interval centre off by 3.1 %" [list [listed_description $nand 1]]
} -result [list "row no longer stands: $refine_key"]

# REFINEMENT ROWS AGAINST THE BUILD

proc listed_refine_reason {percent picoseconds {count 1} {place "55 ps, 2.25 fF"} {what "rise delay"}} {
    return "$count interval centres off the bilinear estimate by more than half the bound after the refinement limit, worst $percent % ($picoseconds ps) in $what at $place"
}

# Verdict on a refinement row against one centre that missed by percent
# and by picoseconds in its delay
proc listed_refine_check {reason percent picoseconds} {
    listed_verdict [pending::problems "$::refine_key  $reason" \
        [list [listed_description $::nand 1 [list [listed_miss $percent delay [expr {$picoseconds * 1e-12}]]]]]]
}

test listed-refine-6 {a miss moved in the third digit within 0.5 % passes, row larger and build larger} -body {
    list [listed_refine_check [listed_refine_reason 3.97 2.57] 3.96 2.57] \
        [listed_refine_check [listed_refine_reason 3.96 2.57] 3.97 2.57] \
        [listed_refine_check [listed_refine_reason 3.96 2.58] 3.96 2.57] \
        [listed_refine_check [listed_refine_reason 3.96 2.57] 3.96 2.58]
} -result {passes passes passes passes}

# Two in the third digit of 3.96 % and of 2.57 ps is 0.5 % and 0.78 % off
test listed-refine-7 {a miss two in the third digit off fails, row larger and build larger} -body {
    list [listed_refine_check [listed_refine_reason 3.98 2.57] 3.96 2.57] \
        [listed_refine_check [listed_refine_reason 3.96 2.57] 3.98 2.57] \
        [listed_refine_check [listed_refine_reason 3.96 2.59] 3.96 2.57] \
        [listed_refine_check [listed_refine_reason 3.96 2.57] 3.96 2.59]
} -result {{row differs from the build (3.98 in the row against 3.96 in the build, more than 0.0198 apart)} {row differs from the build (3.96 in the row against 3.98 in the build, more than 0.0199 apart)} {row differs from the build (2.59 in the row against 2.57 in the build, more than 0.0129 apart)} {row differs from the build (2.57 in the row against 2.59 in the build, more than 0.0129 apart)}}

test listed-refine-8 {the count of centres must be equal, row larger and build larger} -body {
    set two [list [listed_miss 3.96 delay 2.57e-12] [dict replace [listed_miss 1.2 delay 0.9e-12] slew 100e-12]]
    list [listed_refine_check [listed_refine_reason 3.96 2.57 2] 3.96 2.57] \
        [listed_verdict [pending::problems "$refine_key  [listed_refine_reason 3.96 2.57 1]" [list [listed_description $nand 1 $two]]]] \
        [listed_verdict [pending::problems "$refine_key  [listed_refine_reason 3.96 2.57 2]" [list [listed_description $nand 1 $two]]]]
} -result {{row differs from the build (2 in the row against 1 in the build, which must be equal)} {row differs from the build (1 in the row against 2 in the build, which must be equal)} passes}

test listed-refine-9 {the slew and load of the worst centre must be equal} -body {
    list [listed_refine_check [listed_refine_reason 3.96 2.57 1 "55.01 ps, 2.25 fF"] 3.96 2.57] \
        [listed_refine_check [listed_refine_reason 3.96 2.57 1 "55 ps, 2.249 fF"] 3.96 2.57]
} -result {{row differs from the build (55.01 in the row against 55 in the build, which must be equal)} {row differs from the build (2.249 in the row against 2.25 in the build, which must be equal)}}

test listed-refine-10 {a refinement row with a number garbled or missing, or with other words} -body {
    list [listed_refine_check [listed_refine_reason many 2.57] 3.96 2.57] \
        [listed_refine_check [listed_refine_reason "" 2.57] 3.96 2.57] \
        [listed_refine_check [listed_refine_reason 3.96 2.57 1 "55 ps"] 3.96 2.57] \
        [listed_refine_check [listed_refine_reason 3.96 2.57 1 "55 ps, 2.25 fF" "fall delay"] 3.96 2.57] \
        [listed_refine_check [listed_refine_reason 3.96 2.57 1 "55 ps, 2.25 fF" "rise transition"] 3.96 2.57]
} -result [lrepeat 5 {row differs from the build (the words differ)}]

test listed-refine-11 {a row of another side state is another key} -body {
    pending::problems "isupply:refine:$nand/A/B1C1D0  [listed_refine_reason 3.96 2.57]" \
        [list [listed_description $nand 1 [list [listed_miss 3.96 delay 2.57e-12]]]]
} -result [list "missing row: $refine_key  [listed_refine_reason 3.96 2.57]" "row no longer stands: isupply:refine:$nand/A/B1C1D0"]

# FITS

proc listed_fit {rms {error 0.0}} {
    return [dict create device nfet_01v8 w 0.65 l 0.15 \
        residuals [dict create saturation [dict create points 800 rms $rms worst 23.4 at {}]] \
        full_drive [dict create fitted [expr {296e-6 * (1 + $error / 100.0)}] measured 296e-6 error_pct $error]]
}

test listed-fit-1 {a saturation residual of 10.1 % stands, 9.9 % does not} -body {
    list [pending::fit_rows [listed_fit 10.1] 10] [pending::fit_rows [listed_fit 9.9] 10]
} -result {{{isupply:fit:nfet_01v8/w0.65/l0.15 {saturation residual 10.1 % RMS, worst 23.4 %, against the first-pass target of 10 %}}} {}}

test listed-fit-5 {a current at full drive 10.1 % high or low stands, 9.9 % does not} -body {
    list [pending::fit_rows [listed_fit 6 10.1] 10] [pending::fit_rows [listed_fit 6 -10.1] 10] \
        [pending::fit_rows [listed_fit 6 9.9] 10] [pending::fit_rows [listed_fit 6 -9.9] 10]
} -result {{{isupply:fit:nfet_01v8/w0.65/l0.15 {fitted current at Vgs = Vds = VDD 325.9 uA against 296 uA in the sweep (+10.1 %), against the first-pass target of 10 %}}} {{isupply:fit:nfet_01v8/w0.65/l0.15 {fitted current at Vgs = Vds = VDD 266.1 uA against 296 uA in the sweep (-10.1 %), against the first-pass target of 10 %}}} {} {}}

test listed-fit-6 {both misses in one row} -body {
    lindex [pending::fit_rows [listed_fit 12 11] 10] 0 1
} -result {saturation residual 12 % RMS, worst 23.4 %, fitted current at Vgs = Vds = VDD 328.6 uA against 296 uA in the sweep (+11 %), against the first-pass target of 10 %}

test listed-fit-2 {a standing fit without its row} -body {
    pending::problems "" {} [list [listed_fit 12]] 10
} -result {{missing row: isupply:fit:nfet_01v8/w0.65/l0.15  saturation residual 12 % RMS, worst 23.4 %, against the first-pass target of 10 %}}

test listed-fit-3 {a row left for a fit that now meets the target} -body {
    pending::problems "isupply:fit:nfet_01v8/w0.65/l0.15  saturation residual 12 % RMS" {} [list [listed_fit 6]] 10
} -result {{row no longer stands: isupply:fit:nfet_01v8/w0.65/l0.15}}

test listed-fit-4 {a fit row of a size that this build does not fit is left alone} -body {
    pending::problems "isupply:fit:nfet_01v8/w0.42/l0.15  saturation residual 12 % RMS" {} [list [listed_fit 6]] 10
} -result {}

# FIT ROWS AGAINST THE BUILD

set fit_key isupply:fit:nfet_01v8/w0.65/l0.15

# Verdict on a fit row whose current at full drive is off by error_pct in
# the build and reads fitted and error in the row
proc listed_fit_check {fitted error error_pct} {
    listed_verdict [pending::problems \
        "$::fit_key  fitted current at Vgs = Vds = VDD $fitted uA against 296 uA in the sweep ($error %), against the first-pass target of 10 %" \
        {} [list [listed_fit 6 $error_pct]] 10]
}

# The build says 328.6 uA and +11 % at 11 %, and 326.9 uA and +10.4 % at 10.43 %
test listed-fit-7 {a current within 0.5 % passes, row larger and build larger} -body {
    list [listed_fit_check 329.9 +11 11] [listed_fit_check 327.3 +11 11] [listed_fit_check 328.5 +10.4 10.43]
} -result {passes passes passes}

test listed-fit-8 {a current past 0.5 % fails, row larger and build larger} -body {
    list [listed_fit_check 330.3 +11 11] [listed_fit_check 326.9 +11 11] [listed_fit_check 328.6 +10.4 10.43]
} -result {{row differs from the build (330.3 in the row against 328.6 in the build, more than 1.64 apart)} {row differs from the build (326.9 in the row against 328.6 in the build, more than 1.64 apart)} {row differs from the build (328.6 in the row against 326.9 in the build, more than 1.63 apart)}}

test listed-fit-9 {the error in percent within 0.5 % of itself, row larger and build larger, and of the other sign} -body {
    list [listed_fit_check 328.6 +11.05 11] [listed_fit_check 328.6 +10.95 11] \
        [listed_fit_check 328.6 +11.1 11] [listed_fit_check 328.6 +10.9 11] [listed_fit_check 328.6 -11 11]
} -result {passes passes {row differs from the build (+11.1 in the row against +11 in the build, more than 0.055 apart)} {row differs from the build (+10.9 in the row against +11 in the build, more than 0.055 apart)} {row differs from the build (-11 in the row against +11 in the build, more than 0.055 apart)}}

test listed-fit-10 {a fit row with a number garbled or missing, or with other words} -body {
    list [listed_fit_check many +11 11] [listed_fit_check "" +11 11] [listed_fit_check 328.6 + 11] \
        [listed_fit_check "328.6 uA at 0.9 V, or" +11 11]
} -result [lrepeat 4 {row differs from the build (the words differ)}]

test listed-fit-11 {the target in a fit row is a number of the row} -body {
    listed_verdict [pending::problems \
        "$fit_key  fitted current at Vgs = Vds = VDD 328.6 uA against 296 uA in the sweep (+11 %), against the first-pass target of 11 %" \
        {} [list [listed_fit 6 11]] 10]
} -result {row differs from the build (11 in the row against 10 in the build, more than 0.05 apart)}

# SECOND PASS ROWS

# A tune summary whose unseen second-pass figures have the given excesses,
# each 12.5 % small in size; a negative peak 12.5 % small is 25 uA less in
# size, so its row reads -25 uA beside -12.5 %
proc listed_tune {delay_excess {peak_excess 0.5}} {
    set figures [dict create]
    foreach figure {delay transition peak_vpwr peak_vgnd} excess [list $delay_excess 0.4 $peak_excess 0.3] \
        reference {24.8e-12 8e-12 -200e-6 40e-6} {
        set predicted [expr {0.875 * $reference}]
        dict set figures $figure [dict create points 24 rms_pct 4.2 worst_pct -12.5 \
            worst_error [expr {$predicted - $reference}] worst_excess $excess \
            predicted $predicted reference $reference point "input rise, 562 ps into 1.171 fF"]
    }
    return [dict create name isupply_refinv_hd unseen [dict create second $figures]]
}

test listed-reference-1 {a delay just past the bound stands, just inside does not} -body {
    list [pending::reference_rows [listed_tune 1.01]] [pending::reference_rows [listed_tune 0.99]]
} -result {{{isupply:equinv:reference/hd {the integrator with the second-pass fits misses the bound of 5 % or 2 ps (20 uA for a peak) at the unseen points of the reference inverter, worst delay -12.5 % (-3.1 ps) at input rise 562 ps into 1.171 fF}}} {}}

test listed-reference-2 {two figures past the bound, each named} -body {
    lindex [pending::reference_rows [listed_tune 2.0 1.5]] 0 1
} -result {the integrator with the second-pass fits misses the bound of 5 % or 2 ps (20 uA for a peak) at the unseen points of the reference inverter, worst delay -12.5 % (-3.1 ps) at input rise 562 ps into 1.171 fF, peak_vpwr -12.5 % (-25 uA) at input rise 562 ps into 1.171 fF}

test listed-reference-3 {the row of a flavour within the bound no longer stands, a missing row fails} -body {
    set row [lindex [pending::reference_rows [listed_tune 2.0]] 0]
    set written "[lindex $row 0]  [lindex $row 1]\n"
    list [pending::problems $written {} {} 10 {} [list [listed_tune 0.5]]] \
        [pending::problems "" {} {} 10 {} [list [listed_tune 2.0]]] \
        [pending::problems $written {} {} 10 {} [list [listed_tune 2.0]]]
} -match glob -result {{{row no longer stands: isupply:equinv:reference/hd}} {{missing row: isupply:equinv:reference/hd *}} {}}

test listed-reference-4 {a summary without its unseen figures fails} -body {
    pending::reference_rows [dict create name isupply_refinv_hd unseen {}]
} -returnCodes error -match glob -result {key "second" not known in dictionary}

# EQUIVALENT-INVERTER ARCS

# A made-up cell of one arc A/B1 and one point at 100 ps into 5 fF whose
# delay of 100 ps is predicted as given in ps, its transition within the
# bound
proc listed_predicted {delay {name isupply_made_up} {flavour hd}} {
    set point [dict create edge rise output_edge fall slew 100e-12 load 5e-15 \
        measured {delay 100e-12 transition 50e-12 peak_vpwr 400e-6 peak_vgnd -300e-6} \
        predicted [dict create delay [expr {$delay * 1e-12}] transition 51e-12 peak_vpwr 400e-6 peak_vgnd -300e-6]]
    return [dict create name $name flavour $flavour points_from table seconds 0.5 deck_hash 0011223344556677 \
        ngspice ngspice-45 pins {A {predicted 5e-15}} \
        arcs [list [dict create pin A side {B 1} state B1 points [list $point]]]]
}

proc listed_equinv_reason {percent picoseconds {count 1}} {
    return "the reduced chain with the second-pass fits misses the bound of 5 % or 2 ps at $count of 1 points, worst delay $percent % ($picoseconds ps) at input rise 100 ps into 5 fF"
}

set equinv_key isupply:equinv:isupply_made_up/A/B1

# Verdict on an arc's row against the build's arc whose delay is predicted
# as given
proc listed_equinv_check {reason delay} {
    listed_verdict [pending::problems "$::equinv_key  $reason" {} {} 10 {} {} [list [listed_predicted $delay]]]
}

test listed-equinv-1 {an arc past the bound without its row, and with it} -body {
    list [pending::problems "" {} {} 10 {} {} [list [listed_predicted 117]]] \
        [pending::problems "$equinv_key  [listed_equinv_reason +17 +17]" {} {} 10 {} {} [list [listed_predicted 117]]]
} -result [list [list "missing row: $equinv_key  [listed_equinv_reason +17 +17]"] {}]

test listed-equinv-2 {the row of an arc exactly at the bound no longer stands, just past it stands} -body {
    list [pending::problems "$equinv_key  [listed_equinv_reason +5 +5]" {} {} 10 {} {} [list [listed_predicted 105]]] \
        [pending::problems "$equinv_key  [listed_equinv_reason +5.01 +5.01]" {} {} 10 {} {} [list [listed_predicted 105.01]]]
} -result [list [list "row no longer stands: $equinv_key"] {}]

test listed-equinv-3 {rows of cells not predicted here and the step's plan rows are left alone} -body {
    pending::problems [join [list \
        "isupply:equinv:isupply_other/A/B1  [listed_equinv_reason +17 +17]" \
        "isupply:equinv:reduction  not built yet" \
        "isupply:equinv:histograms  not built yet" \
        "isupply:equinv:predictions  not built yet" \
        "isupply:equinv:bound  not built yet" \
        "isupply:equinv:reference/hd  the integrator misses the bound"] \n] {} {} 10 {} {} [list [listed_predicted 101]]
} -result {}

test listed-equinv-4 {which rows the build decides} -body {
    lmap key {isupply:equinv:reduction isupply:equinv:histograms isupply:equinv:predictions isupply:equinv:bound
        isupply:equinv:reference/hd isupply:equinv:isupply_chain_lvt/A/none isupply:equinv:sky130_fd_sc_hd__nand4_1/A/B1C1D1
        isupply:equinv:sky130_fd_sc_hd__nand4_1/A isupply:equinv:x/A/B1/rise} {
        regexp $pending::decided $key
    }
} -result {0 0 0 0 1 1 1 0 0}

test listed-equinv-5 {an arc's row of another side state is another key} -body {
    pending::problems "isupply:equinv:isupply_made_up/A/B0  [listed_equinv_reason +17 +17]" {} {} 10 {} {} [list [listed_predicted 117]]
} -result [list "missing row: $equinv_key  [listed_equinv_reason +17 +17]" "row no longer stands: isupply:equinv:isupply_made_up/A/B0"]

# 0.5 % of 17 is 0.085 and of 17.2 is 0.086
test listed-equinv-6 {a figure within 0.5 % passes and past it fails, row larger and build larger} -body {
    list [listed_equinv_check [listed_equinv_reason +17.08 +17] 117] \
        [listed_equinv_check [listed_equinv_reason +17.09 +17] 117] \
        [listed_equinv_check [listed_equinv_reason +17.12 +17.2] 117.2] \
        [listed_equinv_check [listed_equinv_reason +17.1 +17.2] 117.2] \
        [listed_equinv_check [listed_equinv_reason +17 +17.09] 117] \
        [listed_equinv_check [listed_equinv_reason -17 -17] 117]
} -result {passes {row differs from the build (+17.09 in the row against +17 in the build, more than 0.085 apart)} passes {row differs from the build (+17.1 in the row against +17.2 in the build, more than 0.086 apart)} {row differs from the build (+17.09 in the row against +17 in the build, more than 0.085 apart)} {row differs from the build (-17 in the row against +17 in the build, more than 0.085 apart)}}

test listed-equinv-7 {an arc's row with another count, other words or a garbled number} -body {
    list [listed_equinv_check [listed_equinv_reason +17 +17 2] 117] \
        [listed_equinv_check [string map {delay transition} [listed_equinv_reason +17 +17]] 117] \
        [listed_equinv_check [listed_equinv_reason many +17] 117] \
        [listed_equinv_check [string map {"input rise" "input fall"} [listed_equinv_reason +17 +17]] 117]
} -result {{row differs from the build (2 in the row against 1 in the build, which must be equal)} {row differs from the build (the words differ)} {row differs from the build (the words differ)} {row differs from the build (the words differ)}}

test listed-equinv-8 {a garbled predicted file fails the check} -body {
    pending::problems "" {} {} 10 {} {} [list [dict remove [listed_predicted 117] arcs]]
} -returnCodes error -result {isupply_made_up: the predictions lack arcs}

test listed-equinv-9 {the rows of the small made-up cells from tests/cases stand as they are written} -body {
    set predictions [lmap cell {nand_like chain_lvt chain_5v0} {
        prediction::read_cell [file join $project tests cases equinv_$cell.predicted]
    }]
    set rows [concat {*}[lmap predicted $predictions {prediction::rows [prediction::summary $predicted]}]]
    set text [join [lmap row $rows {join $row "  "}] \n]
    list [llength $rows] [pending::problems $text {} {} 10 {} {} $predictions] \
        [pending::problems [join [lrange [split $text \n] 1 end] \n] {} {} 10 {} {} $predictions]
} -match glob -result {3 {} {{missing row: isupply:equinv:isupply_nand_like/A/B1  the reduced chain *}}}

# COUNTS AND POINTS OF AN ARC'S ROW

# A made-up cell of one arc A/B1 whose delay of 100 ps and transition of
# 50 ps are predicted as given in ps at input rise 100 ps into 1, 2, 3 fF
# and on, the transition within the bound where none is given
proc listed_predicted_points {delays {transitions {}}} {
    set points {}
    set load 0
    foreach delay $delays transition $transitions {
        incr load
        if {$transition eq ""} {
            set transition 51
        }
        lappend points [dict create edge rise output_edge fall slew 100e-12 load [expr {$load * 1e-15}] \
            measured {delay 100e-12 transition 50e-12 peak_vpwr 400e-6 peak_vgnd -300e-6} \
            predicted [dict create delay [expr {$delay * 1e-12}] transition [expr {$transition * 1e-12}] peak_vpwr 400e-6 peak_vgnd -300e-6]]
    }
    return [dict create name isupply_made_up flavour hd points_from table seconds 0.5 deck_hash 0011223344556677 \
        ngspice ngspice-45 pins {A {predicted 5e-15}} \
        arcs [list [dict create pin A side {B 1} state B1 points $points]]]
}

# Three of five points past the bound, the worst +20 % at 3 fF
set listed_five [listed_predicted_points {117 103 120 110 104}]

proc listed_points_reason {{outside 3} {all 5} {percent +20} {picoseconds +20} {slew 100} {load 3} {bound "5 % or 2 ps"}} {
    return "the reduced chain with the second-pass fits misses the bound of $bound at $outside of $all points, worst delay $percent % ($picoseconds ps) at input rise $slew ps into $load fF"
}

proc listed_points_check {reason} {
    listed_verdict [pending::problems "$::equinv_key  $reason" {} {} 10 {} {} [list $::listed_five]]
}

test listed-equinv-10 {the build's row of five points passes as it is written} -body {
    list [lindex [prediction::rows [prediction::summary $listed_five]] 0 1] [listed_points_check [listed_points_reason]]
} -result [list [listed_points_reason] passes]

test listed-equinv-11 {the count of points outside the bound must be equal, one more and one fewer} -body {
    list [listed_points_check [listed_points_reason 4]] [listed_points_check [listed_points_reason 2]]
} -result {{row differs from the build (4 in the row against 3 in the build, which must be equal)} {row differs from the build (2 in the row against 3 in the build, which must be equal)}}

test listed-equinv-12 {the count of points in all must be equal, one more and one fewer} -body {
    list [listed_points_check [listed_points_reason 3 6]] [listed_points_check [listed_points_reason 3 4]]
} -result {{row differs from the build (6 in the row against 5 in the build, which must be equal)} {row differs from the build (4 in the row against 5 in the build, which must be equal)}}

# 0.4 % of 20 is 0.08, within the share of 0.1
test listed-equinv-13 {the same row with its percentage or its size 0.4 % off passes, above and below} -body {
    list [listed_points_check [listed_points_reason 3 5 +20.08]] [listed_points_check [listed_points_reason 3 5 +19.92]] \
        [listed_points_check [listed_points_reason 3 5 +20 +20.08]] [listed_points_check [listed_points_reason 3 5 +20 +19.92]]
} -result {passes passes passes passes}

test listed-equinv-14 {the slew and load of the worst point must be equal, 0.4 % off above and below fails} -body {
    list [listed_points_check [listed_points_reason 3 5 +20 +20 100.4]] [listed_points_check [listed_points_reason 3 5 +20 +20 99.6]] \
        [listed_points_check [listed_points_reason 3 5 +20 +20 100 3.012]] [listed_points_check [listed_points_reason 3 5 +20 +20 100 2.988]]
} -result {{row differs from the build (100.4 in the row against 100 in the build, which must be equal)} {row differs from the build (99.6 in the row against 100 in the build, which must be equal)} {row differs from the build (3.012 in the row against 3 in the build, which must be equal)} {row differs from the build (2.988 in the row against 3 in the build, which must be equal)}}

test listed-equinv-15 {the bound that the row names must be equal} -body {
    list [listed_points_check [listed_points_reason 3 5 +20 +20 100 3 "5.02 % or 2 ps"]] \
        [listed_points_check [listed_points_reason 3 5 +20 +20 100 3 "5 % or 1.99 ps"]]
} -result {{row differs from the build (5.02 in the row against 5 in the build, which must be equal)} {row differs from the build (1.99 in the row against 2 in the build, which must be equal)}}

test listed-equinv-16 {both figures past: the transition's count, slew and load equal, its size within the share} -body {
    set predicted [listed_predicted_points {117 103 120 110 104} {51 60}]
    set row [lindex [prediction::rows [prediction::summary $predicted]] 0 1]
    lmap reason [list $row [string map {"+10 ps" "+10.04 ps"} $row] [string map {"at 4 of" "at 3 of"} $row] \
        [string map {"into 2 fF" "into 2.001 fF"} $row]] {
        listed_verdict [pending::problems "$equinv_key  $reason" {} {} 10 {} {} [list $predicted]]
    }
} -result {passes passes {row differs from the build (3 in the row against 4 in the build, which must be equal)} {row differs from the build (2.001 in the row against 2 in the build, which must be equal)}}

test listed-equinv-18 {an arc's row or a reference row whose build words have another form cannot be compared} -body {
    lmap {key reason} [list \
        $equinv_key "the reduced chain with the second-pass fits misses the bound of 5 % or 2 ps at 3 of 5 points, worst delay +20 % (+20 ps) at 100 ps into 3 fF" \
        $equinv_key "the reduced chain misses the bound at 3 of 5 points" \
        isupply:equinv:reference/hd "the integrator with the second-pass fits misses the bound of 5 % or 2 ps at 3 of 5 points, worst delay +20 % (+20 ps) at input rise 100 ps into 3 fF"] {
        catch {pending::disagreement $key $reason $reason {}} message
        set message
    }
} -result [lrepeat 3 {no tolerance for the numbers of this row}]

# An arc that no rule of the reduction covers, with a count in its words
proc listed_unreduced {} {
    dict set predicted unreduced [list [dict create pin B state A1 \
        message "isupply_made_up B/A1 input rise: B drives 2 switching stage outputs, not one"]]
    return [dict merge [listed_predicted 101] $predicted]
}

test listed-equinv-17 {the row of an arc that no rule covers, and a count in the reduction's words must be equal} -body {
    set reason "no rule of the reduction covers the arc, which has no prediction: isupply_made_up B/A1 input rise: B drives 2 switching stage outputs, not one"
    list [pending::problems "isupply:equinv:isupply_made_up/B/A1  $reason" {} {} 10 {} {} [list [listed_unreduced]]] \
        [pending::problems "isupply:equinv:isupply_made_up/B/A1  [string map {"drives 2" "drives 3"} $reason]" {} {} 10 {} {} [list [listed_unreduced]]]
} -result [list {} [list "row differs from the build (3 in the row against 2 in the build, which must be equal): isupply:equinv:isupply_made_up/B/A1  no rule of the reduction covers the arc, which has no prediction: isupply_made_up B/A1 input rise: B drives 2 switching stage outputs, not one"]]

# The reference row of listed_tune 2.0 reads worst delay -12.5 % (-3.1 ps)
# at input rise 562 ps into 1.171 fF
proc listed_reference_check {from to} {
    set row [lindex [pending::reference_rows [listed_tune 2.0]] 0]
    listed_verdict [pending::problems "[lindex $row 0]  [string map [list $from $to] [lindex $row 1]]" {} {} 10 {} [list [listed_tune 2.0]]]
}

test listed-reference-5 {a reference row's worst point and bound must be equal, its percentage and size within the share} -body {
    list [listed_reference_check -12.5 -12.55] [listed_reference_check -3.1 -3.112] \
        [listed_reference_check "562 ps" "564 ps"] [listed_reference_check "1.171 fF" "1.172 fF"] \
        [listed_reference_check "(20 uA" "(20.08 uA"] [listed_reference_check -12.5 -12.6]
} -result {passes passes {row differs from the build (564 in the row against 562 in the build, which must be equal)} {row differs from the build (1.172 in the row against 1.171 in the build, which must be equal)} {row differs from the build (20.08 in the row against 20 in the build, which must be equal)} {row differs from the build (-12.6 in the row against -12.5 in the build, more than 0.0625 apart)}}

cleanupTests
