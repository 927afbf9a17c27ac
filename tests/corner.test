package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project tcl kit corner.tcl]

set tt [corner::read $project tt]

proc corner_problem {args} {
    global tt
    set corner $tt
    foreach {key value} $args {
        dict set corner {*}$key $value
    }
    catch {corner::check config/tt.tcl $corner tt} message
    return $message
}

test corner-1 {the tt corner passes} -body {
    corner::check config/tt.tcl $tt tt
} -result {}

test corner-2 {a missing key names the file and the key} -body {
    corner::load [file join $project tests cases corner_without_vdd.tcl] tt
} -returnCodes error -match glob -result {corner file */tests/cases/corner_without_vdd.tcl: lacks vdd}

test corner-3 {a slew minimum above the maximum} -body {
    corner::load [file join $project tests cases corner_slew_range.tcl] tt
} -returnCodes error -match glob -result {corner file */tests/cases/corner_slew_range.tcl: slew minimum 2e-9 is not below slew maximum 1.5e-9}

test corner-4 {a slew minimum equal to the maximum fails, just below passes} -body {
    list [corner_problem {slew minimum} 1.5e-9] [corner_problem {slew minimum} 1.49e-9]
} -result {{corner file config/tt.tcl: slew minimum 1.5e-9 is not below slew maximum 1.5e-9} {}}

test corner-5 {a largest-load sweep running backwards} -body {
    corner_problem {largest_load from} 5e-12
} -result {corner file config/tt.tcl: largest_load from 5e-12 is not below largest_load to 4e-12}

test corner-6 {a missing nested key} -body {
    set corner $tt
    dict unset corner step floors charge_vgnd
    catch {corner::check config/tt.tcl $corner tt} message
    set message
} -result {corner file config/tt.tcl: lacks step floors charge_vgnd}

test corner-7 {a step list that does not halve} -body {
    corner_problem {step candidates} {8e-12 4e-12 3e-12}
} -result {corner file config/tt.tcl: step candidate 3e-12 is not half of 4e-12}

test corner-8 {a count below its least and a count that is no whole number} -body {
    list [corner_problem {slew points} 1] [corner_problem job_points 1.5] [corner_problem {refine rounds} 0]
} -result {{corner file config/tt.tcl: slew points '1' is not a whole number of at least 2} {corner file config/tt.tcl: job_points '1.5' is not a whole number of at least 1} {}}

test corner-9 {a garbled number and a zero} -body {
    list [corner_problem vdd 1.8V] [corner_problem gmin 0]
} -result {{corner file config/tt.tcl: vdd '1.8V' is not a number} {corner file config/tt.tcl: gmin 0 is not above 0}}

test corner-10 {a corner whose name is not its file's} -body {
    corner_problem name ff
} -result {corner file config/tt.tcl: name ff is not the file's name tt}

test corner-11 {a cell without its function} -body {
    set corner $tt
    dict set corner cells sky130_fd_sc_hd__nand2_1 {}
    catch {corner::check config/tt.tcl $corner tt} message
    set message
} -result {corner file config/tt.tcl: cell sky130_fd_sc_hd__nand2_1 lacks function}

test corner-13 {an edge blend of 1 fails, just below passes} -body {
    list [corner_problem {edge blend} 1] [corner_problem {edge blend} 0.99]
} -result {{corner file config/tt.tcl: edge blend 1 is not below 1} {}}

test corner-14 {no edge segment and a garbled blend} -body {
    list [corner_problem {edge segments} 0] [corner_problem {edge blend} 0.1x]
} -result {{corner file config/tt.tcl: edge segments '0' is not a whole number of at least 1} {corner file config/tt.tcl: edge blend '0.1x' is not a number}}

test corner-15 {a corner without its edge} -body {
    set corner $tt
    dict unset corner edge
    catch {corner::check config/tt.tcl $corner tt} message
    set message
} -result {corner file config/tt.tcl: lacks edge blend, lacks edge segments}

test corner-20 {the refinement's profile thresholds: one missing, a zero floor and a garbled share} -body {
    set corner $tt
    dict unset corner refine profile time_floor
    catch {corner::check config/tt.tcl $corner tt} message
    list $message [corner_problem {refine profile peak_floor} 0] [corner_problem {refine profile charge_pct} 2.5%] \
        [corner_problem {refine profile charge_floor} 1e-18]
} -result {{corner file config/tt.tcl: lacks refine profile time_floor} {corner file config/tt.tcl: refine profile peak_floor 0 is not above 0} {corner file config/tt.tcl: refine profile charge_pct '2.5%' is not a number} {}}

test corner-12 {an unknown corner} -body {
    corner::read $project nokit
} -returnCodes error -match glob -result {unknown corner nokit: no */config/nokit.tcl}

test corner-13 {the command fails on a bad corner before any job} -setup {
    set root [file normalize [exec mktemp -d /tmp/isupply-corner.XXXXXX]]
    file mkdir [file join $root bin] [file join $root config]
    file copy [file join $project bin isupply] [file join $root bin isupply]
    file link -symbolic [file join $root tcl] [file join $project tcl]
    set channel [open [file join $root config tt.tcl] w]
    puts $channel [list source [file join $project tests cases corner_slew_range.tcl]]
    close $channel
} -body {
    set code [catch {exec tclsh [file join $root bin isupply] characterise tt} message]
    list $code [string match "*slew minimum 2e-9 is not below slew maximum 1.5e-9*" $message] \
        [file exists [file join $root build]]
} -cleanup {
    file delete -force $root
} -result {1 1 0}

# DEVICES

test corner-14 {a missing device sweep key} -body {
    set corner $tt
    dict unset corner devices sweep step
    catch {corner::check config/tt.tcl $corner tt} message
    set message
} -result {corner file config/tt.tcl: lacks devices sweep step}

test corner-15 {a sweep step that misses whole steps to the supplies by 1e-8, and one that misses by 1e-9} -body {
    list [corner_problem {devices sweep step} 0.0100000001] [corner_problem {devices sweep step} 0.01000000001]
} -result {{corner file config/tt.tcl: devices sweep step 0.0100000001 does not divide the supply 1.8 V, devices sweep step 0.0100000001 does not divide the supply 5.0 V} {}}

test corner-16 {a linear Vds equal to the supply, and just below it} -body {
    list [corner_problem {devices sweep vds_linear} 1.8] [corner_problem {devices sweep vds_linear} 1.79]
} -result {{corner file config/tt.tcl: devices sweep vds_linear 1.8 is not below the supply 1.8 V} {}}

test corner-17 {a chain device without its supply, and one of zero width} -body {
    list [corner_problem {devices chains nfet_01v8_lvt} {w 0.65 l 0.15}] \
        [corner_problem {devices chains pfet_01v8_lvt w} 0]
} -result {{corner file config/tt.tcl: chain device nfet_01v8_lvt lacks vdd} {corner file config/tt.tcl: chain device pfet_01v8_lvt w '0' is not above 0}}

test corner-18 {one Id(Vds) curve or one bias fails, two pass} -body {
    list [corner_problem {devices sweep curves} 1] [corner_problem {devices sweep curves} 2] \
        [corner_problem {devices small_signal biases} 1]
} -result {{corner file config/tt.tcl: devices sweep curves '1' is not a whole number of at least 2} {} {corner file config/tt.tcl: devices small_signal biases '1' is not a whole number of at least 2}}

test corner-19 {no device cells} -body {
    corner_problem {devices cells} {}
} -result {corner file config/tt.tcl: devices cells is empty}

cleanupTests
