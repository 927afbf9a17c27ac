package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {files kit netlist deck logic measure cache run job cell grid liberty pending} {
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

# STEPS

test listed-step-1 {an unproved floor with no row} -body {
    pending::problems "isupply:cells:sky130_fd_sc_hd__buf_1  not built yet" \
        [list [listed_description $inverter 0]]
} -result [list "missing row: $step_row  $unsettled"]

test listed-step-2 {an unproved floor with its row} -body {
    pending::problems "$step_row  $unsettled" [list [listed_description $inverter 0]]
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
} -result [list [string map {"missing row" "row differs from the build"} $refine_row]]

test listed-refine-4 {a refinement row whose miss was split away} -body {
    pending::problems "$refine_key  interval centre off by 3.1 %" [list [listed_description $nand 1]]
} -result [list "row no longer stands: $refine_key"]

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

cleanupTests
