package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/corner kit/kit kit/netlist run/deck kit/logic characterise/measure run/cache run/run run/job characterise/cell characterise/reduce} {
    source [file join $project tcl $part.tcl]
}

# THE SHAPE

# Times and shares of a shape, as two lists
proc edge_columns {shape} {
    set times {}
    set shares {}
    foreach point $shape {
        lappend times [lindex $point 0]
        lappend shares [lindex $point 1]
    }
    return [list $times $shares]
}

# A ramp of 166.67 ps, the ramp of a 100 ps slew between 20 % and 80 %. The
# straight ramp starts at blend/2 of it after the foot, so by hand it crosses
# 20 % at 41.667 ps, 50 % at 91.667 ps and 80 % at 141.667 ps.
test edge-shape-1 {20, 50 and 80 % crossings as the straight ramp's} -body {
    set ramp [expr {100e-12 / 0.6}]
    lassign [edge_columns [deck::edge_shape 0.1 16]] times shares
    set scaled [lmap time $times {expr {$time * $ramp}}]
    lmap share {0.2 0.5 0.8} hand {41.667e-12 91.667e-12 141.667e-12} {
        expr {abs([measure::crossing $scaled $shares $share rise] - $hand) < 0.01e-12}
    }
} -result {1 1 1}

test edge-shape-2 {rail to rail, monotonic, straight between 5 and 95 %} -body {
    lassign [edge_columns [deck::edge_shape 0.1 16]] times shares
    set monotonic 1
    for {set k 1} {$k < [llength $times]} {incr k} {
        if {[lindex $times $k] <= [lindex $times $k-1] || [lindex $shares $k] < [lindex $shares $k-1]} {
            set monotonic 0
        }
    }
    set straight [lsearch -exact $shares 0.95]
    list [lindex $times 0] [lindex $shares 0] [lindex $times end] [lindex $shares end] $monotonic \
        [llength $times] [format %.12g [lindex $times $straight-1]] [format %.12g [lindex $shares $straight-1]] \
        [format %.12g [lindex $times $straight]]
} -result {0.0 0.0 1.1 1.0 1 34 0.1 0.05 1}

# The chords of a quadratic drawn with n segments differ in slope by 1/n of
# the ramp's, and the first and last differ from the flat rail and from the
# straight ramp by half that
test edge-shape-3 {no slope jump above 1/16 of the ramp's slope} -body {
    lassign [edge_columns [deck::edge_shape 0.1 16]] times shares
    set slopes {0.0}
    for {set k 1} {$k < [llength $times]} {incr k} {
        lappend slopes [expr {([lindex $shares $k] - [lindex $shares $k-1]) / ([lindex $times $k] - [lindex $times $k-1])}]
    }
    lappend slopes 0.0
    set largest 0
    for {set k 1} {$k < [llength $slopes]} {incr k} {
        set largest [expr {max($largest, abs([lindex $slopes $k] - [lindex $slopes $k-1]))}]
    }
    list [expr {$largest <= (1.0 / 16) * (1 + 1e-9)}] [expr {$largest >= (1.0 / 16) * (1 - 1e-9)}]
} -result {1 1}

test edge-shape-4 {a blend just below 1 draws, 1 does not} -body {
    list [llength [deck::edge_shape 0.999 4]] [catch {deck::edge_shape 1 4} message] $message
} -result {10 1 {edge blend '1' is not a share of the ramp above 0 and below 1}}

test edge-shape-5 {a garbled blend} -body {
    deck::edge_shape 0.1x 16
} -returnCodes error -result {edge blend '0.1x' is not a share of the ramp above 0 and below 1}

test edge-shape-6 {no blend, no segment and a part segment} -body {
    list [catch {deck::edge_shape 0 16}] [catch {deck::edge_shape 0.1 0} message] $message \
        [catch {deck::edge_shape 0.1 1.5}]
} -result {1 1 {edge segments '0' is not a whole number of at least 1} 1}

test edge-time-1 {the edge takes the ramp and one blend} -body {
    format %.6g [deck::edge_time 0.1 100e-12]
} -result 1.1e-10

test edge-time-2 {a negative ramp time} -body {
    deck::edge_time 0.1 -100e-12
} -returnCodes error -result {input ramp time '-100e-12' is not above 0}

test edge-time-3 {a garbled ramp time} -body {
    deck::edge_time 0.1 100ps
} -returnCodes error -result {input ramp time '100ps' is not above 0}

test edge-vectors-1 {pairs and masks as long as each other, a time and a share a point} -body {
    set vectors [deck::edge_vectors 0.1 16]
    list [llength [dict get $vectors pairs]] [llength [dict get $vectors times]] \
        [lrange [dict get $vectors times] 0 3] [lrange [dict get $vectors shares] 0 3]
} -result {68 68 {1 0 1 0} {0 1 0 1}}

# SIGNOFF'S WAVEFORM

# The waveform line of a signoff configuration
proc edge_toml_line {path} {
    set lines [regexp -all -inline -line {^waveform = .*$} [files::read $path]]
    if {[llength $lines] != 1} {
        error "$path holds [llength $lines] waveform lines, not one"
    }
    return [lindex $lines 0]
}

test edge-toml-1 {signoff drives the cells and chains with the corner's edge} -body {
    set corner [corner::read $project tt]
    set line [deck::edge_toml [dict get $corner edge blend] [dict get $corner edge segments]]
    lmap name {sky130hd_tt isupply_invchain_lvt isupply_invchain_5v0} {
        expr {[edge_toml_line [file join $project signoff $name.toml]] eq $line}
    }
} -result {1 1 1}

test edge-toml-2 {the first and last pairs, and the straight part's ends} -body {
    set pairs [regexp -all -inline {\[[^\[\]]*\]} [deck::edge_toml 0.1 16]]
    list [llength $pairs] [lindex $pairs 0] [lindex $pairs 16] [lindex $pairs 17] [lindex $pairs end]
} -result {34 {[0, 0]} {[0.1, 0.05]} {[1, 0.95]} {[1.1, 1]}}

test edge-toml-3 {a configuration without its waveform line} -body {
    set path [makeFile "\[models\]\n" no_waveform.toml]
    edge_toml_line $path
} -returnCodes error -match glob -result {*no_waveform.toml holds 0 waveform lines, not one}

# IN NGSPICE

set edge_root [file normalize [exec mktemp -d /tmp/isupply-edge.XXXXXX]]
foreach folder {decks tcl} {
    file link -symbolic [file join $edge_root $folder] [file join $project $folder]
}
set edge_corner [corner::read $project tt]
set edge_context [cell::context $edge_root $edge_corner]

proc edge_description {cell sweep} {
    global edge_root edge_corner edge_context
    files::write [file join $edge_root build netlists $cell.sp] \
        [netlist::extract [kit::file_of $edge_corner spice] $cell]
    set description [cell::describe $edge_context $cell]
    # The largest-load sweep only sets the window here
    dict set description sweep $sweep
    dict set description sweep_delay [dict map {load slew} $sweep {expr {0.0}}]
    return $description
}

set edge_cells [dict create \
    clkinv_8 [edge_description sky130_fd_sc_hd__clkinv_8 {0.5e-15 20e-12 1711e-15 1.5e-9}] \
    nand4_1 [edge_description sky130_fd_sc_hd__nand4_1 {0.5e-15 20e-12 112e-15 1.5e-9}]]

# The first arc of a cell at one point and step. With straight 1 the deck's
# rounded edge is swapped for the straight ramp of the same slew, started at
# the lead as before the rounding. The deck's largest step is chosen for the
# rounded edge's breakpoints and not for the straight ramp's ends, so at some
# points, such as a ramp that ends a whole number of steps and a half before
# the window's end, ngspice stops with the straight ramp.
proc edge_run {name edge slew load step {straight 0}} {
    global edge_root edge_context edge_cells
    set description [dict get $edge_cells $name]
    foreach event [dict get $description events] {
        if {[dict get $event kind] eq "arc"} break
    }
    set point [job::point $edge_context $description $event $edge $slew $load $step]
    set job [job::transient $edge_context $description $event base [list $point]]
    set deck [dict get $job deck]
    set ramp [job::ramp $edge_context $slew $edge]
    set corner [dict get $edge_context corner]
    set start [expr {[dict get $corner window lead] + [dict get $corner edge blend] * $ramp / 2}]
    if {$straight} {
        set vdd [dict get $corner vdd]
        lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
        set start [dict get $corner window lead]
        regsub {let edge_wave = [^\n]*} $deck \
            "compose edge_wave values 0 $from $start $from [expr {$start + $ramp}] $to" deck
    }
    set folder [file join $edge_root [incr ::edge_count]]
    files::write [file join $folder deck.sp] $deck
    files::write [file join $folder .spiceinit] [run::spiceinit]
    exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1} sh $folder
    set settings [dict get $job settings]
    set lines [reduce::point_lines [files::read [file join $folder ngspice.log]] 1 2]
    set here [pwd]
    cd $folder
    try {
        set result [reduce::transient_point $settings 0 [lindex [dict get $settings points] 0] [dict get $lines 0]]
        set wave [measure::read_wave wave0]
    } finally {
        cd $here
    }
    # Input crossings against the straight ramp's
    set vdd [dict get $corner vdd]
    set moved {}
    foreach share {0.2 0.5 0.8} {
        set level [expr {($edge eq "rise" ? $share : 1 - $share) * $vdd}]
        set crossing [measure::crossing [dict get $wave time] [dict get $wave v(a)] $level $edge]
        lappend moved [expr {abs($crossing - $start - $share * $ramp)}]
    }
    dict set result input_moved [tcl::mathfunc::max {*}$moved]
    return $result
}

# Two figures within the step study's tolerance (0.5 %) or floor
proc edge_settled {first second floor} {
    set change [expr {abs($first - $second)}]
    return [expr {$change <= $floor || $change <= 0.005 * abs($second)}]
}

# The review's case: clkinv_8 A at 122.5 ps into 29.25 fF, where the
# straight ramp's opposite lobe sat on the ramp's end corner and read 20.6,
# 21.9 and 21.5 uA at 1, 0.5 and 0.25 ps with no trend
test edge-ngspice-1 {clkinv_8 opposite lobes settle at 1 ps with the rounded edge} -body {
    set settled {}
    foreach edge {rise fall} rail {opposite_vpwr opposite_vgnd} {
        set coarse [edge_run clkinv_8 $edge 122.5e-12 29.25e-15 1e-12]
        set fine [edge_run clkinv_8 $edge 122.5e-12 29.25e-15 0.5e-12]
        lappend settled [edge_settled [dict get $coarse $rail] [dict get $fine $rail] 1e-6] \
            [expr {[dict get $coarse input_moved] < 0.01e-12}]
    }
    set settled
} -result {1 1 1 1}

# Recorded, not judged: the straight ramp's lobes at the same point
test edge-ngspice-2 {clkinv_8 straight-ramp lobes, recorded} -body {
    foreach edge {rise fall} rail {opposite_vpwr opposite_vgnd} {
        set figures {}
        foreach step {1e-12 0.5e-12 0.25e-12} {
            lappend figures [format %.3g [expr {[dict get [edge_run clkinv_8 $edge 122.5e-12 29.25e-15 $step 1] $rail] * 1e6}]]
        }
        puts "edge-ngspice-2: straight ramp, $edge, $rail at 1, 0.5, 0.25 ps: $figures uA"
    }
} -result {}

# A second simulation with the straight ramp: the rounded ends leave delay
# and slew within 0.5 %. nand4_1 at 10 ps into 0.5 fF has the fastest output
# of its grid, the one whose crossings come nearest the rounded ends.
test edge-ngspice-3 {delay and slew within 0.5 % of the straight ramp's} -body {
    set close {}
    foreach {name slew load} {clkinv_8 122.5e-12 29.25e-15 nand4_1 10e-12 0.5e-15} {
        foreach edge {rise fall} {
            set rounded [edge_run $name $edge $slew $load 0.125e-12]
            set straight [edge_run $name $edge $slew $load 0.125e-12 1]
            foreach figure {delay transition} {
                set change [expr {100.0 * abs([dict get $rounded $figure] / [dict get $straight $figure] - 1)}]
                puts "edge-ngspice-3: $name $edge $figure moves [format %.3g $change] %"
                lappend close [expr {$change <= 0.5}]
            }
        }
    }
    set close
} -result {1 1 1 1 1 1 1 1}

# The issue's point. With the point's step as ngspice's largest step, the
# straight ramp stops ngspice at clkinv_8 A rise, 122.625 ps into 0.5 fF at
# 0.25 ps. Its end at 224.375 ps lies 2462.5 steps before the window's end at
# 840 ps, where ngspice's step shrinks to 3.125e-25 s. The case records that
# the rounded edge runs there. It runs at the point's step as well, so it
# does not test job::largest_step, which edge-ngspice-5 and -6 do.
test edge-ngspice-4 {the rounded edge runs to the window's end where the straight ramp stopped} -body {
    lmap edge {rise fall} {
        set result [edge_run clkinv_8 $edge 122.625e-12 0.5e-15 0.25e-12]
        list [dict exists $result delay] [format %.6g [dict get $result stop]]
    }
} -result {{1 8.4e-10} {1 8.4e-10}}

# At the grid's slowest slew and 0.25 ps the corners' breakpoints lie 62.5
# steps apart. With the point's step as ngspice's largest step, the rounded
# edge stops ngspice on a breakpoint of the head corner, so the deck's
# largest step must be below the step.
test edge-ngspice-5 {the grid's slowest slew at 0.25 ps runs to the window's end} -body {
    lmap edge {rise fall} {
        set result [edge_run clkinv_8 $edge 1.5e-9 0.5e-15 0.25e-12]
        set ramp [job::ramp $edge_context 1.5e-9 $edge]
        list [dict exists $result delay] [format %.6g [dict get $result stop]] \
            [expr {[job::largest_step $edge_context $ramp [dict get $result stop] 0.25e-12] < 0.25e-12}]
    }
} -result {{1 8.872e-09 1} {1 8.872e-09 1}}

# At nand4_1 A, 996.288 ps into 0.5 fF at 0.25 ps, the head corner's
# breakpoints lie 41.512 steps apart. With the step as largest step,
# several of them are reached with forced steps of 0.012 steps, and ngspice
# restarts the next stretch at twice that, not at a tenth of the step. A
# model that took a tenth kept 4096/4096 here, and ngspice stopped at
# 1.70124 ns on both edges.
test edge-ngspice-6 {nand4_1 at 996.288 ps and 0.25 ps runs to the window's end at 4095/4096} -body {
    lmap edge {rise fall} {
        set result [edge_run nand4_1 $edge 996.288e-12 0.5e-15 0.25e-12]
        set ramp [job::ramp $edge_context 996.288e-12 $edge]
        list [dict exists $result delay] [format %.6g [dict get $result stop]] \
            [expr {round([job::largest_step $edge_context $ramp [dict get $result stop] 0.25e-12] / 0.25e-12 * 4096)}]
    }
} -result {{1 5.936e-09 4095} {1 5.936e-09 4095}}

file delete -force $edge_root
cleanupTests
