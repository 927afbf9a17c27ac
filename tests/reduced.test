package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/corner kit/kit kit/netlist run/deck kit/logic characterise/measure run/cache run/run run/job characterise/cell characterise/reduce devices/fit devices/device kit/chain characterise/grid equinv/inverter equinv/equinv equinv/reduced} {
    source [file join $project tcl $part.tcl]
}
set reduced_corner [corner::read $project tt]
source [file join $project tests cases equinv_second_hd.tcl]

# A test-local root whose code, decks, corner and cells are the project's,
# with the kit's nand4_1 and buf_1 as bin/isupply netlists extracts them
set reduced_root [file normalize [exec mktemp -d /tmp/isupply-reduced.XXXXXX]]
foreach folder {decks tcl config cells bin} {
    file link -symbolic [file join $reduced_root $folder] [file join $project $folder]
}
foreach name {sky130_fd_sc_hd__nand4_1 sky130_fd_sc_hd__buf_1} {
    files::write [cell::netlist_path $reduced_root $name] \
        [netlist::extract [kit::file_of $reduced_corner spice] $name]
}
set reduced_context [cell::context $reduced_root $reduced_corner]
set reduced_nand [dict create name sky130_fd_sc_hd__nand4_1 flavour hd vdd 1.8 \
    netlist [cell::netlist_path $reduced_root sky130_fd_sc_hd__nand4_1] arcs {}]

# nand4_1 A with B = C = D = 1, as the format of the equivalent-inverter
# step gives it. Capacitances are not drawn, so the arc by hand leaves them
# out.
set reduced_arc {
    pin A side {B 1 C 1 D 1} state B1C1D1 input_edge rise output_edge fall
    stages {{
        input A output Y input_edge rise output_edge fall
        n {device nfet_01v8 model sky130_fd_pr__nfet_01v8 l 0.15 width 0.1625 devices {X0 X1 X2 X4}}
        p {device pfet_01v8_hvt model sky130_fd_pr__pfet_01v8_hvt l 0.15 width 1 devices {X5}}
        switching {X0 X5} held_on {X1 X2 X4} removed {X3 X6 X7}
    }}
}

# The arc with keys of its only stage replaced
proc reduced_stage_with {args} {
    set arc $::reduced_arc
    set stage [lindex [dict get $arc stages] 0]
    foreach {key value} $args {
        dict set stage {*}$key $value
    }
    dict set arc stages [list $stage]
    return $arc
}

# NETLISTS

test reduced-netlist-1 {nand4_1 A by hand: the stack as 0.65 um at 0.6 um, X5, and the held-off pfets at VPWR} -body {
    reduced::netlist $reduced_nand $reduced_arc
} -result {.subckt sky130_fd_sc_hd__nand4_1 A B C D VGND VNB VPB VPWR Y
Xfold1_n Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=600000u
Xfold1_p Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VPWR VPWR Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 VPWR VPWR Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 Y VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
}

test reduced-netlist-2 {a fold just below its device's width is drawn at it with L scaled, just above it as it is} -body {
    lmap width {0.6499 0.65 0.6501} {
        set arc [reduced_stage_with n [list model sky130_fd_pr__nfet_01v8 l 0.15 width $width devices X0]]
        lindex [split [reduced::netlist $reduced_nand $arc] \n] 1
    }
} -result {{Xfold1_n Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150023u} {Xfold1_n Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u} {Xfold1_n Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650100u l=150000u}}

# 0.42 um and 0.65 um in series fold to 0.25514 um, drawn 0.65 um wide and
# 0.15 (0.65 / 0.42 + 1) = 0.382143 um long
test reduced-netlist-3 {devices of unequal width take the widest, in either order} -body {
    set cell [dict create name isupply_nand2_unequal netlist [file join $project tests cases reduced_unequal.sp]]
    lmap members {{X0 X1} {X1 X0}} {
        set arc [dict create pin A side {B 1} state B1 input_edge rise stages [list [dict create \
            input A output Y removed X3 \
            n [dict create model sky130_fd_pr__nfet_01v8 l 0.15 width [expr {1 / (1 / 0.42 + 1 / 0.65)}] devices $members] \
            p {model sky130_fd_pr__pfet_01v8_hvt l 0.15 width 1 devices X2}]]]
        lindex [split [reduced::netlist $cell $arc] \n] 1
    }
} -result {{Xfold1_n Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=382143u} {Xfold1_n Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=382143u}}

test reduced-netlist-4 {two stages of buf_1 meet at the first stage's output node} -body {
    set cell [dict create name sky130_fd_sc_hd__buf_1 netlist [cell::netlist_path $reduced_root sky130_fd_sc_hd__buf_1]]
    set arc {pin A side {} state none input_edge rise stages {
        {input A output a_27_47# removed {}
         n {model sky130_fd_pr__nfet_01v8 l 0.15 width 0.52 devices X2}
         p {model sky130_fd_pr__pfet_01v8_hvt l 0.15 width 0.79 devices X1}}
        {input a_27_47# output X removed {}
         n {model sky130_fd_pr__nfet_01v8 l 0.15 width 0.52 devices X0}
         p {model sky130_fd_pr__pfet_01v8_hvt l 0.15 width 0.79 devices X3}}}}
    reduced::netlist $cell $arc
} -result {.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
Xfold1_n a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
Xfold1_p a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
Xfold2_n X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
Xfold2_p X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends
}

test reduced-netlist-5 {a removed nfet is held at VGND} -body {
    set arc [reduced_stage_with n {model sky130_fd_pr__nfet_01v8 l 0.15 width 0.65 devices X0} removed X1]
    dict set arc side B 0
    lindex [split [reduced::netlist $reduced_nand $arc] \n] 3
} -result {X1 a_193_47# VGND a_277_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u}

# ERRORS

test reduced-error-1 {an unknown device names the arc} -body {
    reduced::netlist $reduced_nand [reduced_stage_with {n devices} {X0 X1 X2 X9}]
} -returnCodes error -result {sky130_fd_sc_hd__nand4_1 arc A/B1C1D1 rise: unknown device X9}

test reduced-error-2 {an unknown removed device} -body {
    reduced::netlist $reduced_nand [reduced_stage_with removed {X3 X6 X8}]
} -returnCodes error -result {sky130_fd_sc_hd__nand4_1 arc A/B1C1D1 rise: unknown device X8}

test reduced-error-3 {a garbled arc is named by its text} -body {
    reduced::netlist $reduced_nand "pin A side \{B 1"
} -returnCodes error -result "sky130_fd_sc_hd__nand4_1 arc \{pin A side \{B 1\}: the arc is no dict"

test reduced-error-4 {a stage without its p device} -body {
    set arc $reduced_arc
    dict set arc stages [list [dict remove [lindex [dict get $arc stages] 0] p]]
    reduced::netlist $reduced_nand $arc
} -returnCodes error -result {sky130_fd_sc_hd__nand4_1 arc A/B1C1D1 rise: stage 1 has no p}

test reduced-error-5 {a pfet among the n devices} -body {
    reduced::netlist $reduced_nand [reduced_stage_with {n devices} {X0 X1 X3}]
} -returnCodes error -result {sky130_fd_sc_hd__nand4_1 arc A/B1C1D1 rise: device X3 is sky130_fd_pr__pfet_01v8_hvt, not sky130_fd_pr__nfet_01v8}

test reduced-error-6 {a removed pfet and a removed nfet whose side input holds them on} -body {
    set pfet $reduced_arc
    dict set pfet side B 0
    set nfet [reduced_stage_with n {model sky130_fd_pr__nfet_01v8 l 0.15 width 0.65 devices X0} removed X1]
    lmap arc [list $pfet $nfet] {
        catch {reduced::netlist $reduced_nand $arc} message
        set message
    }
} -result {{sky130_fd_sc_hd__nand4_1 arc A/B1C1D1 rise: removed device X3 is held on by B = 0} {sky130_fd_sc_hd__nand4_1 arc A/B1C1D1 rise: removed device X1 is held on by B = 1}}

test reduced-error-7 {a removed device gated by the switching input} -body {
    reduced::netlist $reduced_nand [reduced_stage_with removed {X3 X6 X7 X5}]
} -returnCodes error -result {sky130_fd_sc_hd__nand4_1 arc A/B1C1D1 rise: removed device X5 is gated by the moving node A}

test reduced-error-8 {a fold width that is no number, and one of zero} -body {
    lmap width {0.1625x 0} {
        catch {reduced::netlist $reduced_nand [reduced_stage_with {n width} $width]} message
        set message
    }
} -result {{sky130_fd_sc_hd__nand4_1 arc A/B1C1D1 rise: its n device has width '0.1625x'} {sky130_fd_sc_hd__nand4_1 arc A/B1C1D1 rise: its n device has width '0'}}

test reduced-error-9 {a missing netlist} -body {
    reduced::netlist [dict replace $reduced_nand netlist [file join $reduced_root none.sp]] $reduced_arc
} -returnCodes error -match glob -result {sky130_fd_sc_hd__nand4_1 arc A/B1C1D1 rise: file missing: */none.sp}

test reduced-error-10 {a stage off the pin, one that drives a port too early, and a last one that drives none} -body {
    set first [reduced_stage_with input B]
    set early $reduced_arc
    dict set early stages [list [lindex [dict get $early stages] 0] [lindex [dict get $early stages] 0]]
    set internal [reduced_stage_with output a_277_47#]
    lmap arc [list $first $early $internal] {
        catch {reduced::netlist $reduced_nand $arc} message
        set message
    }
} -result {{sky130_fd_sc_hd__nand4_1 arc A/B1C1D1 rise: stage 1 takes B, not A} {sky130_fd_sc_hd__nand4_1 arc A/B1C1D1 rise: stage 1 drives Y, which is a port} {sky130_fd_sc_hd__nand4_1 arc A/B1C1D1 rise: stage 1 drives a_277_47#, which is no port}}

test reduced-error-11 {a device drawn twice} -body {
    reduced::netlist $reduced_nand [reduced_stage_with removed {X3 X6 X7 X3}]
} -returnCodes error -result {sky130_fd_sc_hd__nand4_1 arc A/B1C1D1 rise: device X3 is drawn twice}

test reduced-error-12 {an nfet model in the p place, and a device name that is not its model} -body {
    set swapped [reduced_stage_with {p model} sky130_fd_pr__nfet_01v8]
    set named [reduced_stage_with {n device} pfet_01v8_hvt]
    lmap arc [list $swapped $named] {
        catch {reduced::netlist $reduced_nand $arc} message
        set message
    }
} -result {{sky130_fd_sc_hd__nand4_1 arc A/B1C1D1 rise: its p device is sky130_fd_pr__nfet_01v8} {sky130_fd_sc_hd__nand4_1 arc A/B1C1D1 rise: its n device is pfet_01v8_hvt of model sky130_fd_pr__nfet_01v8}}

# IN NGSPICE

# The load sweep of nand4_1 as build/char/tt/sky130_fd_sc_hd__nand4_1.tcl
# holds it, so that each point's window is the characterisation's
set reduced_sweep {
    1e-15 4.7023396096263614e-11 1.73835e-15 5.415572713396104e-11 3.02186e-15 6.831714549452063e-11
    5.25306e-15 9.526287901828418e-11 9.13165e-15 1.4545361223238586e-10 1.5874e-14 2.348585179456658e-10
    2.75946e-14 3.905303139339495e-10 4.79691e-14 6.611176676269334e-10 8.33871e-14 1.1314665173498482e-9
    1.44956e-13 1.9490840136038302e-9
}
set reduced_sweep_delay {
    1e-15 8.857479557551553e-11 1.73835e-15 9.466729313843638e-11 3.02186e-15 1.0509859990719346e-10
    5.25306e-15 1.2275059537961692e-10 9.13165e-15 1.5672991448610626e-10 1.5874e-14 2.2385039504133066e-10
    2.75946e-14 3.398801436892041e-10 4.79691e-14 5.410548284847045e-10 8.33871e-14 8.903903336946727e-10
    1.44956e-13 1.4974106918950647e-9
}

# Grid point of the A/B1C1D1 table at the third slew of the corner's grid
# (53.13 ps) and the third load (3.037 fF) of the cell's grid, which runs
# to the largest load of 112 fF, with the characterisation's step there
set reduced_slew [lindex [measure::geometric [dict get $reduced_corner slew minimum] \
    [dict get $reduced_corner slew maximum] [dict get $reduced_corner slew points]] 2]
set reduced_load [lindex [measure::geometric [dict get $reduced_corner load minimum] 1.12e-13 \
    [dict get $reduced_corner load points]] 2]
set reduced_step 1e-12

# The transient job of nand4_1 A/B1C1D1 at the point, with the subcircuit given
proc reduced_job {subcircuit} {
    global reduced_context reduced_sweep reduced_sweep_delay
    set description [cell::describe $reduced_context sky130_fd_sc_hd__nand4_1]
    dict set description subcircuit $subcircuit
    dict set description sweep $reduced_sweep
    dict set description sweep_delay $reduced_sweep_delay
    foreach event [cell::arcs $description] {
        if {[dict get $event pin] eq "A" && [dict get $event side] eq {B 1 C 1 D 1}} {
            set point [job::point $reduced_context $description $event rise \
                $::reduced_slew $::reduced_load $::reduced_step]
            return [job::transient $reduced_context $description $event base [list $point]]
        }
    }
    error "nand4_1 has no arc A/B1C1D1"
}

# A deck run in a folder of its own, failing as bin/run-job and the
# reduction do on an exit status or an error line
proc reduced_ngspice {deck} {
    set folder [file join $::reduced_root run[incr ::reduced_count]]
    files::write [file join $folder deck.sp] $deck
    files::write [file join $folder .spiceinit] [run::spiceinit]
    if {[catch {exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1} sh $folder} message]} {
        error "ngspice failed in $folder: $message"
    }
    set errors [reduce::error_lines [files::read [file join $folder ngspice.log]]]
    if {[llength $errors] > 0} {
        error "ngspice printed: [lindex $errors 0]"
    }
    return $folder
}

# The point as the characterisation reduces it
proc reduced_point {job folder} {
    set settings [dict get $job settings]
    set lines [reduce::point_lines [files::read [file join $folder ngspice.log]] 1 2]
    set here [pwd]
    cd $folder
    try {
        return [reduce::transient_point $settings 0 [lindex [dict get $settings points] 0] [dict get $lines 0]]
    } finally {
        cd $here
    }
}

# Figures for the report
proc reduced_figures {name result {test reduced-ngspice-1}} {
    set figures {}
    foreach {key scale unit} {delay 1e12 ps transition 1e12 ps peak_vpwr 1e6 uA peak_vgnd 1e6 uA} {
        lappend figures "$key [format %.4f [expr {[dict get $result $key] * $scale}]] $unit"
    }
    set step [expr {$name eq "integrator" ? "the integrator's own steps" : "step [expr {$::reduced_step * 1e12}] ps"}]
    puts "$test: $name at [format %.2f [expr {$::reduced_slew * 1e12}]] ps,\
        [format %.3f [expr {$::reduced_load * 1e15}]] fF, $step: [join $figures {, }]"
}

# The reduction's error against the full cell at one point. Both runs must
# settle with the output falling. The figures are printed for the report.
test reduced-ngspice-1 {the reduced nand4_1 A arc and the full cell at 53.13 ps, 3.037 fF} -body {
    set results {}
    foreach {name subcircuit} [list reduced [reduced::netlist $reduced_nand $reduced_arc] \
            cell [files::read [cell::netlist_path $reduced_root sky130_fd_sc_hd__nand4_1]]] {
        set job [reduced_job $subcircuit]
        set result [reduced_point $job [reduced_ngspice [dict get $job deck]]]
        reduced_figures $name $result
        lappend results [dict get $result settled] [dict get $result output_edge] \
            [expr {[dict get $result delay] > 0 && [dict get $result transition] > 0}]
    }
    set results
} -result {1 fall 1 1 fall 1}

# The fits' error apart from the reduction's: the same arc drawn with the
# fold at the cell's own size and m = 0.25, the device that the fit of
# nfet_01v8 at 0.65 um stands for at 0.1625 um, against the integrator's
# prediction from the reduction of the kit's netlist with the second-pass
# fits. Within 25 %, which a doubled current, a swapped edge or the opposing
# device's polarity misses. The figures are printed for the report.
test reduced-ngspice-5 {the reduced arc in its fit's own bin against the integrator} -body {
    set text [files::read [cell::netlist_path $reduced_root sky130_fd_sc_hd__nand4_1]]
    set job [reduced_job [reduced::netlist $reduced_nand $reduced_arc multiplier]]
    set spice [reduced_point $job [reduced_ngspice [dict get $job deck]]]
    reduced_figures multiplier $spice reduced-ngspice-5
    set fits $equinv_second_hd::fits
    set arc [equinv::reduce nand4_1 [equinv::devices $text nand4_1 1.0] Y A {B 1 C 1 D 1} rise $fits]
    set stages [equinv::stages $arc $fits 1.8 $reduced_slew $reduced_load]
    set predicted [inverter::chain $stages [dict get $job settings header] [dict get $reduced_corner edge] \
        [dict get $reduced_corner integrator]]
    reduced_figures integrator $predicted reduced-ngspice-5
    lmap key {delay transition} {
        expr {abs([dict get $predicted $key] / [dict get $spice $key] - 1) < 0.25}
    }
} -result {1 1}

test reduced-netlist-6 {the multiplier form draws the stack at 0.65 um and 0.15 um with m = 0.25} -body {
    lindex [split [reduced::netlist $reduced_nand $reduced_arc multiplier] \n] 1
} -result {Xfold1_n Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=0.25}

test reduced-netlist-7 {an unknown form of the fold fails} -body {
    reduced::netlist $reduced_nand $reduced_arc nokit
} -returnCodes error -match glob -result {*no form 'nokit' of the folded device: length or multiplier}

test reduced-ngspice-2 {ngspice missing from the path fails} -setup {
    set saved $env(PATH)
    set shell_only [makeDirectory reduced_path]
    file link -symbolic [file join $shell_only sh] [auto_execok sh]
    set env(PATH) $shell_only
} -body {
    reduced_ngspice [dict get [reduced_job [reduced::netlist $reduced_nand $reduced_arc]] deck]
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -match glob -result {ngspice failed in *: child process exited abnormally}

test reduced-ngspice-3 {an error line in the log fails} -body {
    set deck [dict get [reduced_job [reduced::netlist $reduced_nand $reduced_arc]] deck]
    reduced_ngspice [string map {"  destroy\n" "  meas tran nowhere find v(nowhere) at=1e-10\n  destroy\n"} $deck]
} -returnCodes error -match glob -result {ngspice printed: *}

test reduced-ngspice-4 {a log without its point line fails} -body {
    set job [reduced_job [reduced::netlist $reduced_nand $reduced_arc]]
    dict set job deck [regsub -line {^\s*echo "point .*$} [dict get $job deck] ""]
    reduced_point $job [reduced_ngspice [dict get $job deck]]
} -returnCodes error -result {ngspice wrote 0 point lines of 1}

file delete -force $reduced_root

cleanupTests
