package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/corner kit/kit kit/netlist run/deck kit/logic characterise/measure run/cache run/run run/job characterise/cell characterise/reduce devices/fit devices/device} {
    source [file join $project tcl $part.tcl]
}

# A test-local root whose code, decks and corner are the project's, with the
# netlists written by the command itself
set device_root [file normalize [exec mktemp -d /tmp/isupply-device.XXXXXX]]
foreach folder {decks tcl config cells} {
    file link -symbolic [file join $device_root $folder] [file join $project $folder]
}
file mkdir [file join $device_root bin]
file copy [file join $project bin isupply] [file join $device_root bin isupply]
file link -symbolic [file join $device_root bin run-job] [file join $project bin run-job]
exec tclsh [file join $device_root bin isupply] netlists tt
set device_corner [corner::read $project tt]
set device_context [dict create root $device_root corner $device_corner]

# SPICE NUMBERS

test device-number-1 {the kit's widths and the scale option} -body {
    lmap text {650000u 1e+06u 150000u 0.65 1.0u 5meg 2M 10um} {format %.6g [device::number $text]}
} -result {0.65 1 0.15 0.65 1e-06 5e+06 0.002 1e-05}

test device-number-2 {a garbled number} -body {
    device::number w0.65
} -returnCodes error -result {garbled SPICE number 'w0.65'}

# NETLISTS

test device-instances-1 {clkinv_8 holds one nfet and one pfet size, in SPICE units} -body {
    set text [files::read [file join $device_root build netlists sky130_fd_sc_hd__clkinv_8.sp]]
    set instances [device::instances $text clkinv_8]
    list [llength $instances] [lsort -unique [lmap instance $instances {
        lassign $instance device w l
        list $device [format %.6g $w] [format %.6g $l]
    }]]
} -result {20 {{nfet_01v8 0.42 0.15} {pfet_01v8_hvt 1 0.15}}}

test device-instances-2 {a continued line is joined} -body {
    device::instances "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n+ w=650000u l=150000u\n" cell
} -result {{nfet_01v8 0.65 0.15}}

test device-instances-3 {a parameter that the sweeps do not follow} -body {
    device::instances "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u nf=2\n" cell
} -returnCodes error -result {cell cell: instance X0 sets nf, which the sweeps do not follow}

test device-instances-4 {an instance without its length} -body {
    device::instances "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u\n" cell
} -returnCodes error -result {cell cell: instance X0 has no l}

test device-instances-5 {an instance of another cell} -body {
    device::instances "X0 A Y VGND VNB VPB VPWR sky130_fd_sc_hd__inv_1\n" cell
} -returnCodes error -result {cell cell: instance X0 of sky130_fd_sc_hd__inv_1 is no kit device}

test device-instances-6 {a netlist without transistors} -body {
    device::instances ".subckt cell A Y\n.ends\n" cell
} -returnCodes error -result {cell cell: no transistors in its netlist}

# MODEL FILES

test device-models-1 {names of nested includes are found and the scale is 1 um} -body {
    set models [device::models $device_corner]
    list [dict get $models scale] [expr {"sky130_fd_pr__nfet_01v8" in [dict get $models names]}] \
        [catch {device::defined $models cap_var_lvt}]
} -result {1e-6 1 0}

# A kit named nokit whose section includes two files with different scales
proc nokit_models {second} {
    set folder [file normalize [exec mktemp -d /tmp/isupply-nokit.XXXXXX]]
    set combined [file join $folder nokit libs.tech combined]
    files::write [file join $combined sky130.lib.spice] ".lib tt\n.include first.spice\n.endl tt\n"
    files::write [file join $combined first.spice] ".option scale=1.0u\n.include \"second.spice\"\n"
    files::write [file join $combined second.spice] "$second\n.subckt sky130_fd_pr__nokit_fet d g s b\n.ends\n"
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $folder
    try {
        return [device::models [dict create kit nokit library sky130_fd_sc_hd section tt]]
    } finally {
        set ::env(PDK_ROOT) $saved
        file delete -force $folder
    }
}

test device-models-2 {two scales in the model files} -body {
    nokit_models ".options parser scale=1.0n"
} -returnCodes error -result {model files of section tt set scale to each of {1e-9 1e-6}}

test device-models-3 {the same scale twice, and a subcircuit of the nested file} -body {
    nokit_models ".options parser scale=1.0u"
} -result {names sky130_fd_pr__nokit_fet scale 1e-6}

# SIZES

test device-sizes-1 {the eight cells and the chains give nine sizes} -body {
    lmap size [device::sizes $device_context] {
        list [device::key $size] [dict get $size polarity] [dict get $size vdd]
    }
} -result {{nfet_01v8/w0.42/l0.15 n 1.8} {nfet_01v8/w0.52/l0.15 n 1.8} {nfet_01v8/w0.65/l0.15 n 1.8} {nfet_01v8_lvt/w0.65/l0.15 n 1.8} {nfet_g5v0d10v5/w0.65/l0.5 n 5} {pfet_01v8_hvt/w0.79/l0.15 p 1.8} {pfet_01v8_hvt/w1/l0.15 p 1.8} {pfet_01v8_lvt/w1/l0.35 p 1.8} {pfet_g5v0d10v5/w1/l0.5 p 5}}

test device-sizes-2 {a device that the model files do not define} -body {
    set corner $device_corner
    dict set corner devices chains nokit_fet {w 0.65 l 0.15 vdd 1.8}
    device::sizes [dict create root $device_root corner $corner]
} -returnCodes error -result {device nokit_fet: the model files define no subcircuit sky130_fd_pr__nokit_fet}

test device-sizes-3 {a kit device that is no transistor} -body {
    set corner $device_corner
    dict set corner devices chains cap_mim_m3_1 {w 2 l 2 vdd 1.8}
    device::sizes [dict create root $device_root corner $corner]
} -returnCodes error -result {device cap_mim_m3_1 is neither an nfet nor a pfet}

test device-sizes-4 {a cell whose netlist was not extracted} -body {
    set corner $device_corner
    dict set corner devices cells {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand3_1}
    device::sizes [dict create root $device_root corner $corner]
} -returnCodes error -match glob -result {netlist of sky130_fd_sc_hd__nand3_1 missing: */build/netlists/sky130_fd_sc_hd__nand3_1.sp (run bin/isupply netlists tt)}

test device-sizes-5 {one size at two supplies} -body {
    set corner $device_corner
    dict set corner devices chains nfet_01v8 {w 0.42 l 0.15 vdd 3.3}
    device::sizes [dict create root $device_root corner $corner]
} -returnCodes error -result {device size nfet_01v8/w0.42/l0.15 is asked for at each of 1.8 and 3.3 V}

# DECKS

set device_context [cell::context $device_root $device_corner]
set device_pfet {device pfet_01v8_hvt polarity p w 1 l 0.15 vdd 1.8}
set device_nfet {device nfet_01v8 polarity n w 0.65 l 0.15 vdd 1.8}

test device-deck-1 {a pfet's sweeps run to negative voltages} -body {
    set job [device::sweep_job $device_context $device_pfet]
    set deck [dict get $job deck]
    lmap pattern {
        {^xdut d g 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15$}
        {^alter vd dc = -0.05$} {^dc vg 0 -1.8 -0.01$}
        {^dc vd 0 -1.8 -0.01 vg -0.9 -1.8 -0.225$}
        {^alter @vg\[pwl\] = \[ 0 0 1.8e-10 -1.8 \]$} {^tran 1e-12 1.8e-10 0 1e-12$}
    } {regexp -line $pattern $deck}
} -result {1 1 1 1 1 1}

test device-deck-2 {the sweep settings count 181 points and five curves} -body {
    set settings [dict get [device::sweep_job $device_context $device_pfet] settings]
    list [dict get $settings kind] [dict get $settings count] [dict get $settings curves] [dict get $settings ramp]
} -result {sweep 181 5 1.8e-10}

test device-deck-3 {a 5 V sweep counts 501 points} -body {
    set size {device nfet_g5v0d10v5 polarity n w 0.65 l 0.5 vdd 5}
    dict get [device::sweep_job $device_context $size] settings count
} -result 501

test device-deck-4 {small-signal biases: magnitudes in the deck, signed in the settings} -body {
    set job [device::small_signal_job $device_context $device_pfet drain]
    list [regexp -line {^compose magnitudes values 0 0.1 0.2 .* 1.8$} [dict get $job deck]] \
        [regexp -line {^  let this_bias = -1 \* magnitudes\[point\]$} [dict get $job deck]] \
        [regexp -line {^vd d 0 dc 0 ac 1$} [dict get $job deck]] \
        [lrange [dict get $job settings biases] 0 2] [llength [dict get $job settings biases]]
} -result {1 1 1 {0 -0.1 -0.2} 19}

test device-deck-5 {a small-signal terminal other than gate or drain} -body {
    device::small_signal_job $device_context $device_nfet source
} -returnCodes error -result {small-signal terminal must be gate or drain, not source}

# NGSPICE RUNS

test device-run-1 {every sweep runs in one call, keyed by device and size} -body {
    set device_sweeps [device::sweeps $device_context device_cpu]
    list [dict keys $device_sweeps] [expr {$device_cpu > 0}]
} -result {{nfet_01v8/w0.42/l0.15 nfet_01v8/w0.52/l0.15 nfet_01v8/w0.65/l0.15 nfet_01v8_lvt/w0.65/l0.15 nfet_g5v0d10v5/w0.65/l0.5 pfet_01v8_hvt/w0.79/l0.15 pfet_01v8_hvt/w1/l0.15 pfet_01v8_lvt/w1/l0.35 pfet_g5v0d10v5/w1/l0.5} 1}

# Counts, labels and signs of each size: points, curves, the linear Vds,
# the last Vgs, the sign of Id at the full bias, of both charges and of the
# gate's charge during the drain ramp, which has the other sign
proc device_shape {data} {
    set sign [expr {[dict get $data polarity] eq "p" ? -1 : 1}]
    set count [llength [dict get $data idvg_lin vgs]]
    set lengths {}
    foreach list [list [dict get $data idvg_lin id] [dict get $data idvg_sat vgs] [dict get $data idvg_sat id] \
        [dict get $data gate_charge vgs] [dict get $data gate_charge q] \
        [dict get $data drain_charge vds] [dict get $data drain_charge q] \
        [dict get $data gate_drain_charge vds] [dict get $data gate_drain_charge q]] {
        lappend lengths [expr {[llength $list] == $count}]
    }
    foreach curve [dict get $data idvd] {
        lappend lengths [expr {[llength [dict get $curve vds]] == $count && [llength [dict get $curve id]] == $count}]
    }
    return [list $count [lsort -unique $lengths] [llength [dict get $data idvd]] \
        [dict get $data idvg_lin vds] [lmap curve [dict get $data idvd] {dict get $curve vgs}] \
        [expr {$sign * [lindex [dict get $data idvg_sat id] end] > 0}] \
        [expr {$sign * [lindex [dict get $data gate_charge q] end] > 0}] \
        [expr {$sign * [lindex [dict get $data drain_charge q] end] > 0}] \
        [expr {-$sign * [lindex [dict get $data gate_drain_charge q] end] > 0}]]
}

test device-run-2 {an hd nfet, an hd pfet and the 5 V pfet follow the contract} -body {
    lmap key {nfet_01v8/w0.42/l0.15 pfet_01v8_hvt/w0.79/l0.15 pfet_g5v0d10v5/w1/l0.5} {
        device_shape [dict get $device_sweeps $key]
    }
} -result {{181 1 5 0.05 {0.9 1.125 1.35 1.575 1.8} 1 1 1 1} {181 1 5 -0.05 {-0.9 -1.125 -1.35 -1.575 -1.8} 1 1 1 1} {501 1 5 -0.05 {-2.5 -3.125 -3.75 -4.375 -5} 1 1 1 1}}

test device-run-3 {a second call is served from the cache} -body {
    file delete -force [file join $device_root build run tt]
    set again [device::sweeps $device_context]
    list [expr {$again eq $device_sweeps}] [file exists [file join $device_root build run tt]]
} -result {1 0}

test device-run-4 {the command writes a sweep and a fit a size from the cache} -body {
    set output [exec tclsh [file join $device_root bin isupply] devices tt]
    set folder [file join $device_root build devices tt]
    list [regexp -all {stopped on (tolerance|count)} $output] \
        [lsort [glob -tails -directory $folder *.sweep]] \
        [expr {[files::read [file join $folder nfet_01v8_w0.65_l0.15.sweep]] eq "[dict get $device_sweeps nfet_01v8/w0.65/l0.15]\n"}] \
        [file exists [file join $device_root build run tt]]
} -result {9 {nfet_01v8_lvt_w0.65_l0.15.sweep nfet_01v8_w0.42_l0.15.sweep nfet_01v8_w0.52_l0.15.sweep nfet_01v8_w0.65_l0.15.sweep nfet_g5v0d10v5_w0.65_l0.5.sweep pfet_01v8_hvt_w0.79_l0.15.sweep pfet_01v8_hvt_w1_l0.15.sweep pfet_01v8_lvt_w1_l0.35.sweep pfet_g5v0d10v5_w1_l0.5.sweep} 1 0}

# SECOND SIMULATIONS AGAINST THE SWEEPS

# nfet_01v8 W 0.65 um. The operating point and the sweep solve the same
# bias, so their currents agree to the 12 digits that ngspice writes. The
# mean small-signal capacitance over 19 biases and the charge over the swing
# are the same integral in theory, and agree within 2 % here. The trapezoid
# over 0.1 V steps is the larger part of their difference.
set device_data [dict get $device_sweeps nfet_01v8/w0.65/l0.15]

proc device_within {value reference percent} {
    expr {abs($value - $reference) <= $percent / 100.0 * abs($reference)}
}

test device-check-1 {the operating-point current at Vgs = Vds = VDD equals the sweeps'} -body {
    set current [device::current $device_context $device_nfet 1.8 1.8]
    set last_curve [lindex [dict get $device_data idvd] end]
    list [device_within $current [lindex [dict get $device_data idvg_sat id] end] 1e-7] \
        [device_within $current [lindex [dict get $last_curve id] end] 1e-7] \
        [device_within [expr {2 * $current}] [lindex [dict get $device_data idvg_sat id] end] 1e-7]
} -result {1 1 0}

test device-check-2 {mean small-signal Cg within 2 % of the gate charge over the swing, twice or half outside} -body {
    set gate [device::capacitance $device_context $device_nfet gate]
    set charge [expr {[lindex [dict get $device_data gate_charge q] end] / 1.8}]
    set mean [dict get $gate mean]
    list [llength [dict get $gate bias]] [device_within $mean $charge 2] \
        [device_within [expr {2 * $mean}] $charge 2] [device_within [expr {$mean / 2}] $charge 2]
} -result {19 1 0 0}

test device-check-3 {mean small-signal Cj within 2 % of the drain charge over the swing, twice or half outside} -body {
    set drain [device::capacitance $device_context $device_nfet drain]
    set charge [expr {[lindex [dict get $device_data drain_charge q] end] / 1.8}]
    set mean [dict get $drain mean]
    list [llength [dict get $drain bias]] [device_within $mean $charge 2] \
        [device_within [expr {2 * $mean}] $charge 2] [device_within [expr {$mean / 2}] $charge 2]
} -result {19 1 0 0}

# SECOND SIMULATIONS AGAINST THE FIT

# The first-pass fit of nfet_01v8 W 0.65 um. Its saturation current at
# Vgs = Vds = VDD must meet the operating point within the worst saturation
# residual that the fit reports, and its Cg and its Cgd plus Cj times the
# width the mean small-signal capacitance of the gate and of the drain
# within 2 %. Twice and half each fitted figure must fail.
set device_fit [fit::fit $device_data [dict get $device_corner devices fit iterations]]

# pfet_01v8_hvt at W 1.0 um: its fitted current at full drive meets the
# operating point within the first-pass target of 10 %, and twice or half
# it does not. The operating point of a pfet is at negative bias, so a
# swapped polarity gives no current to compare.
set device_pfet {device pfet_01v8_hvt polarity p w 1.0 l 0.15 vdd 1.8}
set device_pfet_data [dict get $device_sweeps pfet_01v8_hvt/w1/l0.15]
set device_pfet_fit [fit::fit $device_pfet_data [dict get $device_corner devices fit iterations]]

test device-fit-1 {the fitted pfet current at VDD against an operating point} -body {
    set current [expr {abs([device::current $device_context $device_pfet 1.8 1.8])}]
    set fitted [fit::current $device_pfet_fit 1.0 0.15 1.8 1.8]
    list [device_within $fitted $current 10] [device_within [expr {2 * $fitted}] $current 10] \
        [device_within [expr {$fitted / 2}] $current 10]
} -result {1 0 0}

test device-check-4 {the pfet operating-point current is negative and equals the sweep's} -body {
    set current [device::current $device_context $device_pfet 1.8 1.8]
    list [expr {$current < 0}] [device_within $current [lindex [dict get $device_pfet_data idvg_sat id] end] 1e-7]
} -result {1 1}

# Our run puts the fitted current 11.5 % above the operating point, outside
# the first-pass target of 10 %. signoff/pending lists it as
# isupply:fit:nfet_01v8/w0.65/l0.15, and this case fails when the fit comes
# inside.
test device-fit-5 {the fitted saturation current at VDD misses the 10 % target} -body {
    set current [device::current $device_context $device_nfet 1.8 1.8]
    device_within [fit::current $device_fit 0.65 0.15 1.8 1.8] $current 10
} -result 0

test device-fit-2 {the fitted Cg against the mean small-signal gate capacitance} -body {
    set mean [dict get [device::capacitance $device_context $device_nfet gate] mean]
    set fitted [expr {[dict get $device_fit residuals cg] * 1e-15 * 0.65}]
    list [device_within $fitted $mean 2] [device_within [expr {2 * $fitted}] $mean 2] \
        [device_within [expr {$fitted / 2}] $mean 2]
} -result {1 0 0}

test device-fit-3 {the fitted Cgd plus Cj against the mean small-signal drain capacitance} -body {
    set mean [dict get [device::capacitance $device_context $device_nfet drain] mean]
    set fitted [expr {([dict get $device_fit residuals cgd] + [dict get $device_fit residuals cj]) * 1e-15 * 0.65}]
    list [device_within $fitted $mean 2] [device_within [expr {2 * $fitted}] $mean 2] \
        [device_within [expr {$fitted / 2}] $mean 2]
} -result {1 0 0}

# GATE-DRAIN CAPACITANCE

# Small-signal capacitance between gate and drain with the gate off, from the
# drain job of device::small_signal_job, which biases and drives the drain,
# with the current read at the gate. A rising drain pulls charge out of the
# gate, so imag(i(vg)) over omega is the capacitance itself. The deck
# template takes the bias and the current from one source, so the test
# rewrites that one line.
proc device_gate_drain {size} {
    set job [device::small_signal_job $::device_context $size drain]
    set deck [dict get $job deck]
    if {[regsub -all -line {^(  let capacitance = imag\()-i\(vd\)\)} $deck {\1i(vg))} deck] != 1} {
        error "small-signal deck has no single drain current to read at the gate"
    }
    set pass gate_drain_capacitance
    dict set job deck $deck
    dict set job name [device::job_name $size $pass]
    dict set job identity [device::identity $size $pass]
    dict set job settings terminal gate_drain
    set results [device::run $::device_context [list $job]]
    return [device::result $results $size $pass]
}

# Cgd against the gate's charge at the end of the drain ramp over the swing,
# to 1e-7 %, and Cgd plus Cj times the width and the signed swing against the
# drain charge within 0.1 %, then Cj alone and Cj with twice Cgd
proc device_remainder {fit data w swing} {
    set cgd [dict get $fit residuals cgd]
    set cj [dict get $fit residuals cj]
    set gate [lindex [dict get $data gate_drain_charge q] end]
    set charge [lindex [dict get $data drain_charge q] end]
    set scale [expr {1e-15 * $w * $swing}]
    list [expr {$cj > 0}] [device_within [expr {-$cgd * $scale}] $gate 1e-7] \
        [device_within [expr {($cgd + $cj) * $scale}] $charge 0.1] \
        [device_within [expr {$cj * $scale}] $charge 0.1] \
        [device_within [expr {(2 * $cgd + $cj) * $scale}] $charge 0.1]
}

test device-cgd-1 {nfet Cgd within 5 % of the mean small-signal gate-drain capacitance, twice or half outside} -body {
    set coupling [device_gate_drain $device_nfet]
    set mean [dict get $coupling mean]
    set fitted [expr {[dict get $device_fit residuals cgd] * 1e-15 * 0.65}]
    list [llength [dict get $coupling bias]] [device_within $fitted $mean 5] \
        [device_within [expr {2 * $fitted}] $mean 5] [device_within [expr {$fitted / 2}] $mean 5]
} -result {19 1 0 0}

test device-cgd-2 {nfet Cgd plus Cj times the swing is the drain charge, and Cj is the rest} -body {
    device_remainder $device_fit $device_data 0.65 1.8
} -result {1 1 1 0 0}

test device-cgd-3 {pfet Cgd within 5 % of the mean small-signal gate-drain capacitance, twice or half outside} -body {
    set coupling [device_gate_drain $device_pfet]
    set mean [dict get $coupling mean]
    set fitted [expr {[dict get $device_pfet_fit residuals cgd] * 1e-15 * 1.0}]
    list [lindex [dict get $coupling bias] end] [device_within $fitted $mean 5] \
        [device_within [expr {2 * $fitted}] $mean 5] [device_within [expr {$fitted / 2}] $mean 5]
} -result {-1.8 1 0 0}

test device-cgd-4 {pfet Cgd plus Cj times the negative swing is the drain charge, and Cj is the rest} -body {
    device_remainder $device_pfet_fit $device_pfet_data 1.0 -1.8
} -result {1 1 1 0 0}

# REPORT

test device-fit-4 {the report holds every size, with Cgd between Cg and Cj} -body {
    set fits [lmap path [lsort [glob -directory [file join $device_root build devices tt] *.fit]] {files::read $path}]
    set report [device::report $device_corner $fits]
    set header [lsearch -inline [split $report \n] {| Device *}]
    set row [lsearch -inline [split $report \n] {| nfet_01v8 | 0.65 *}]
    set fit [lsearch -inline $fits {device nfet_01v8 * w 0.65 *}]
    set cells [lmap cell [lrange [split $row |] 10 12] {string trim $cell}]
    list [llength $fits] [regexp -all -line {^\| [np]fet_} $report] \
        [lmap cell [lrange [split $header |] 10 12] {string trim $cell}] \
        [expr {$cells eq [lmap key {cg cgd cj} {format %.4g [dict get $fit $key]}]}]
} -result {9 9 {{Cg (fF/um)} {Cgd (fF/um)} {Cj (fF/um)}} 1}

test device-fit-6 {a fit written before Cgd was taken} -body {
    set fit [files::read [file join $device_root build devices tt nfet_01v8_w0.65_l0.15.fit]]
    device::report $device_corner [list [dict remove $fit cgd]]
} -returnCodes error -result {fit of nfet_01v8/w0.65/l0.15 lacks cgd (run bin/isupply devices tt)}

file delete -force $device_root
cleanupTests
