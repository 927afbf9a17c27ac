package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/corner kit/kit kit/netlist run/deck kit/logic characterise/measure run/cache run/run run/job characterise/cell characterise/reduce} {
    source [file join $project tcl $part.tcl]
}

# A test-local root whose code and decks are the project's, with the kit's
# clkinv_8 and nand4_1
set profile_ngspice_root [file normalize [exec mktemp -d /tmp/isupply-profile.XXXXXX]]
foreach folder {decks tcl} {
    file link -symbolic [file join $profile_ngspice_root $folder] [file join $project $folder]
}
set profile_ngspice_corner [corner::read $project tt]
foreach name {sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__nand4_1} {
    files::write [cell::netlist_path $profile_ngspice_root $name] \
        [netlist::extract [kit::file_of $profile_ngspice_corner spice] $name]
}
set profile_ngspice_context [cell::context $profile_ngspice_root $profile_ngspice_corner]

# POINTS

# clkinv_8 A falling at the middle of the base grid, as grid::pass makes it.
# No characterisation file (build/char/tt) is on this machine, so the largest
# load is the 1711 fF that reports/steps_tt.md gives from the last
# characterisation, and the middle load comes to the 29.25 fF of that report's
# check point. We run at 0.125 ps, below the rule's 2 ps there, because the
# point costs 2 s of ngspice.
proc profile_ngspice_clkinv_job {} {
    global profile_ngspice_context profile_ngspice_corner
    set corner $profile_ngspice_corner
    set slews [measure::geometric [dict get $corner slew minimum] [dict get $corner slew maximum] [dict get $corner slew points]]
    set loads [measure::geometric [dict get $corner load minimum] 1711e-15 [dict get $corner load points]]
    set description [cell::describe $profile_ngspice_context sky130_fd_sc_hd__clkinv_8]
    # The load sweep that sets the window is not at hand either. A flat
    # expected output slew of 100 ps leaves the window to the 122.5 ps input
    # slew, and a flat delay of 100 ps lies above the point's own 78 ps.
    dict set description sweep {0.5e-15 100e-12 1e-12 100e-12}
    dict set description sweep_delay {0.5e-15 100e-12 1e-12 100e-12}
    set event [lindex [cell::arcs $description] 0]
    set point [job::point $profile_ngspice_context $description $event fall \
        [lindex $slews [expr {[llength $slews] / 2}]] [lindex $loads [expr {[llength $loads] / 2}]] 0.125e-12]
    return [job::transient $profile_ngspice_context $description $event base [list $point]]
}

# The nand4_1 hidden event of tests/hidden.test, A rising with B = C = 1 and
# D = 0, 10 ps into 0.5 fF. Its first window of 8 ns does not settle, so we
# take the first extension's 16 ns, which grid::extend runs and which settles.
# The step of 0.125 ps is the rule's, the 16.7 ps ramp over the R of 133
# that reports/steps_tt.md gives A/B1C1D0 on a rising input.
proc profile_ngspice_nand4_job {} {
    global profile_ngspice_context
    set description [cell::describe $profile_ngspice_context sky130_fd_sc_hd__nand4_1]
    foreach event [dict get $description events] {
        if {[dict get $event kind] eq "hidden" && [dict get $event pin] eq "A" && [dict get $event side] eq {B 1 C 1 D 0}} {
            set point [job::point $profile_ngspice_context $description $event rise 10e-12 0.5e-15 0.125e-12 1]
            return [job::transient $profile_ngspice_context $description $event base [list $point] {allow_unsettled 1}]
        }
    }
    error "nand4_1 has no hidden event A/B1C1D0"
}

# RUNS

# A deck run in a folder of its own, failing as bin/run-job and the
# reduction do on an exit status or an error line
proc profile_ngspice_run {name deck} {
    set folder [file join $::profile_ngspice_root $name]
    files::write [file join $folder deck.sp] $deck
    files::write [file join $folder .spiceinit] [run::spiceinit]
    if {[catch {exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1} sh $folder} message]} {
        error "ngspice failed in $folder: $message"
    }
    set errors [reduce::error_lines [files::read [file join $folder ngspice.log]]]
    if {[llength $errors] > 0} {
        error "ngspice printed in $folder: [lindex $errors 0]"
    }
    return $folder
}

# The point as the reduction gives it, with the wave left in place, and the
# input's 50 % crossing read from the wave apart from the reduction
proc profile_ngspice_reduce {job folder} {
    set settings [dict get $job settings]
    set point [lindex [dict get $settings points] 0]
    set lines [reduce::point_lines [files::read [file join $folder ngspice.log]] 1 2]
    set here [pwd]
    cd $folder
    try {
        set result [reduce::transient_point $settings 0 $point [dict get $lines 0]]
        set wave [measure::read_wave wave0]
    } finally {
        cd $here
    }
    set half [measure::crossing [dict get $wave time] [dict get $wave v([string tolower [dict get $settings input]])] \
        [expr {0.5 * [dict get $settings vdd]}] [dict get $point edge] first]
    return [dict create result $result half $half line [dict get $lines 0] folder $folder]
}

# Consecutive zero points of a rail profile, each {from to charge}: times
# from the input's 50 % crossing and the sum of our pieces between them.
# Piece k runs from point k - 1 to point k, piece 0 being the head.
proc profile_ngspice_zero_pairs {profile} {
    set pieces [dict get $profile pieces]
    set zeros {}
    set index 0
    foreach point [dict get $profile points] {
        if {[dict get $point kind] eq "Z"} {
            lappend zeros [list $index [dict get $point time]]
        }
        incr index
    }
    set pairs {}
    foreach first [lrange $zeros 0 end-1] second [lrange $zeros 1 end] {
        lassign $first from_index from_time
        lassign $second to_index to_time
        lappend pairs [list $from_time $to_time [tcl::mathop::+ {*}[lrange $pieces $from_index+1 $to_index]]]
    }
    return $pairs
}

# NGSPICE MEASUREMENTS

# The same deck with measurements after the run: each rail's mean current
# over the lead, the largest and the mean power into the cell, the integral
# over the window, and the integral of both rails between every pair of
# consecutive zero points of either rail, at absolute times
proc profile_ngspice_measure_deck {job reduced} {
    set settings [dict get $job settings]
    set vdd [dict get $settings vdd]
    set half [dict get $reduced half]
    set lines [list "let profile_power_vpwr = -$vdd * i(vpwr)" "let profile_power_vgnd = $vdd * i(vgnd)"]
    set names {}
    foreach rail {vpwr vgnd} {
        lappend lines "meas tran lead_$rail avg i($rail) from=0 to=[dict get $settings lead]" \
            "meas tran ppeak_$rail max profile_power_$rail" \
            "meas tran pav_$rail avg profile_power_$rail" \
            "meas tran window_$rail integ i($rail)"
        lappend names lead_$rail ppeak_$rail pav_$rail window_$rail
    }
    foreach owner {vpwr vgnd} {
        set count 0
        foreach pair [profile_ngspice_zero_pairs [dict get $reduced result profile_$owner]] {
            lassign $pair from to
            foreach rail {vpwr vgnd} {
                lappend lines "meas tran zero_${owner}_${count}_$rail integ i($rail)\
                    from=[format %.15g [expr {$from + $half}]] to=[format %.15g [expr {$to + $half}]]"
                lappend names zero_${owner}_${count}_$rail
            }
            incr count
        }
    }
    foreach name $names {
        lappend lines "echo \"measure $name \$&$name\""
    }
    set deck [dict get $job deck]
    set at [string first "  echo \"point " $deck]
    if {$at < 0} {
        error "the deck has no point line to put the measurements before"
    }
    set text [join [lmap line $lines {string cat "  " $line}] \n]
    return [list [string range $deck 0 $at-1]$text\n[string range $deck $at end] $names]
}

# Every named measurement once, finite
proc profile_ngspice_measures {folder names} {
    set log [files::read [file join $folder ngspice.log]]
    set measures [dict create]
    foreach line [split $log \n] {
        if {![regexp {^measure\s+(\S+)\s+(.*)$} $line -> name value]} continue
        set value [string trim $value]
        if {[dict exists $measures $name]} {
            error "ngspice gave $name twice"
        }
        if {![reduce::finite $value]} {
            error "ngspice gave $name as '$value'"
        }
        dict set measures $name $value
    }
    foreach name $names {
        if {![dict exists $measures $name]} {
            error "ngspice gave no $name"
        }
    }
    return $measures
}

# ngspice's integral less its own lead mean over the span, the VPWR current
# turned to flow into the cell
proc profile_ngspice_net {measures rail name span} {
    set sign [expr {$rail eq "vpwr" ? -1 : 1}]
    return [expr {$sign * ([dict get $measures $name] - [dict get $measures lead_$rail] * $span)}]
}

# Our figures and ngspice's, each {rail kind label ours theirs other}, other
# being ngspice's figure of the other rail over the same span
proc profile_ngspice_figures {reduced measures} {
    set figures {}
    foreach rail {vpwr vgnd} other {vgnd vpwr} {
        set profile [dict get $reduced result profile_$rail]
        set window [expr {[dict get $profile stop] - [dict get $profile start]}]
        foreach kind {ppeak pav} {
            lappend figures [list $rail $kind [string replace $kind 0 0 P] [dict get $profile $kind] \
                [dict get $measures ${kind}_$rail] [dict get $measures ${kind}_$other]]
        }
        lappend figures [list $rail window "charge over the window" [dict get $profile charge] \
            [profile_ngspice_net $measures $rail window_$rail $window] \
            [profile_ngspice_net $measures $other window_$other $window]]
        set count 0
        foreach pair [profile_ngspice_zero_pairs $profile] {
            lassign $pair from to ours
            set label "charge from Z at [format %.2f [expr {$from * 1e12}]] ps to Z at [format %.2f [expr {$to * 1e12}]] ps"
            lappend figures [list $rail zero $label $ours \
                [profile_ngspice_net $measures $rail zero_${rail}_${count}_$rail [expr {$to - $from}]] \
                [profile_ngspice_net $measures $other zero_${rail}_${count}_$other [expr {$to - $from}]]]
            incr count
        }
    }
    return $figures
}

# Charges within 0.5 % or 0.01 fC, powers within 0.5 %
proc profile_ngspice_agree {kind ours theirs} {
    set absolute [expr {$kind in {ppeak pav} ? 0.0 : 0.01e-15}]
    return [measure::charges_agree $ours $theirs 0.5 $absolute]
}

# Agreement of the figures of some kinds, a list a rail, the figures printed
proc profile_ngspice_compare {test figures kinds} {
    set verdicts [dict create vpwr {} vgnd {}]
    foreach figure $figures {
        lassign $figure rail kind label ours theirs
        if {$kind ni $kinds} continue
        lassign [expr {$kind in {ppeak pav} ? {1e6 uW} : {1e15 fC}}] scale unit
        set difference [expr {100.0 * abs($ours - $theirs) / max(abs($theirs), 1e-30)}]
        puts "$test: [string toupper $rail] $label: ours [format %.6g [expr {$ours * $scale}]] $unit,\
            ngspice [format %.6g [expr {$theirs * $scale}]] $unit ([format %.3g $difference] %)"
        dict lappend verdicts $rail [profile_ngspice_agree $kind $ours $theirs]
    }
    return $verdicts
}

# The other rail's figure, our figure negated and our figure doubled, each
# against ngspice's, which must all miss
proc profile_ngspice_misses {figures} {
    set misses [dict create swapped {} negated {} doubled {}]
    foreach figure $figures {
        lassign $figure rail kind label ours theirs other
        dict lappend misses swapped [profile_ngspice_agree $kind $ours $other]
        dict lappend misses negated [profile_ngspice_agree $kind $ours [expr {-$theirs}]]
        dict lappend misses doubled [profile_ngspice_agree $kind [expr {2 * $ours}] $theirs]
    }
    return $misses
}

# One cell's point: the deck run and reduced, then run again with the
# measurements
proc profile_ngspice_case {name job} {
    set reduced [profile_ngspice_reduce $job [profile_ngspice_run $name [dict get $job deck]]]
    lassign [profile_ngspice_measure_deck $job $reduced] deck names
    set folder [profile_ngspice_run $name-measured $deck]
    set lines [reduce::point_lines [files::read [file join $folder ngspice.log]] 1 2]
    set measures [profile_ngspice_measures $folder $names]
    return [dict create reduced $reduced measures $measures line [dict get $lines 0] \
        figures [profile_ngspice_figures $reduced $measures]]
}

# Settled, each rail's signature, and each profile's start at minus the
# input's 50 % crossing
proc profile_ngspice_summary {case} {
    set reduced [dict get $case reduced]
    set result [dict get $reduced result]
    set summary [list [dict get $result settled]]
    foreach rail {vpwr vgnd} {
        set profile [dict get $result profile_$rail]
        lappend summary [dict get $profile signature] \
            [expr {abs([dict get $profile start] + [dict get $reduced half]) < 1e-18}]
    }
    return $summary
}

# CLKINV_8 A FALL, OUTPUT RISE

test profile_ngspice-clkinv-1 {clkinv_8 at 122.5 ps, 29.25 fF: the point settles and both profiles start at the input's crossing} -body {
    set profile_ngspice_clkinv [profile_ngspice_case clkinv [profile_ngspice_clkinv_job]]
    set point [dict get $profile_ngspice_clkinv reduced result]
    puts "profile_ngspice-clkinv-1: slew [format %.4f [expr {[dict get $point slew] * 1e12}]] ps,\
        load [format %.4f [expr {[dict get $point load] * 1e15}]] fF, step [expr {[dict get $point step] * 1e12}] ps,\
        stop [format %.4f [expr {[dict get $point stop] * 1e12}]] ps,\
        delay [format %.4f [expr {[dict get $point delay] * 1e12}]] ps"
    profile_ngspice_summary $profile_ngspice_clkinv
} -result {1 {Z+ P+ H+ E} 1 {Z- P- H- Z+ P+ E} 1}

test profile_ngspice-clkinv-2 {the deck with measurements gives the same point line} -body {
    expr {[dict get $profile_ngspice_clkinv line] eq [dict get $profile_ngspice_clkinv reduced line]}
} -result 1

# VPWR has one zero point at this point, so only VGND has a pair
test profile_ngspice-clkinv-3 {charge between consecutive zero points against meas integ} -body {
    profile_ngspice_compare profile_ngspice-clkinv-3 [dict get $profile_ngspice_clkinv figures] zero
} -result {vpwr {} vgnd 1}

test profile_ngspice-clkinv-4 {charge over the window against meas integ less ngspice's lead mean} -body {
    profile_ngspice_compare profile_ngspice-clkinv-4 [dict get $profile_ngspice_clkinv figures] window
} -result {vpwr 1 vgnd 1}

test profile_ngspice-clkinv-5 {Ppeak against meas max of VDD times the current into the cell} -body {
    profile_ngspice_compare profile_ngspice-clkinv-5 [dict get $profile_ngspice_clkinv figures] ppeak
} -result {vpwr 1 vgnd 1}

test profile_ngspice-clkinv-6 {Pav against meas avg of the same power} -body {
    profile_ngspice_compare profile_ngspice-clkinv-6 [dict get $profile_ngspice_clkinv figures] pav
} -result {vpwr 1 vgnd 1}

# Figures in the order Ppeak, Pav, window charge, zero-point charges, VPWR first
test profile_ngspice-clkinv-7 {the other rail's figure, a flipped sign or twice the value misses} -body {
    profile_ngspice_misses [dict get $profile_ngspice_clkinv figures]
} -result {swapped {0 0 0 0 0 0 0} negated {0 0 0 0 0 0 0} doubled {0 0 0 0 0 0 0}}

# NAND4_1 HIDDEN EVENT A RISE, B = C = 1, D = 0

test profile_ngspice-nand4-1 {nand4_1 hidden event at 10 ps, 0.5 fF: the 16 ns window settles and both profiles start at the input's crossing} -body {
    set profile_ngspice_nand4 [profile_ngspice_case nand4 [profile_ngspice_nand4_job]]
    set point [dict get $profile_ngspice_nand4 reduced result]
    puts "profile_ngspice-nand4-1: slew [expr {[dict get $point slew] * 1e12}] ps,\
        load [expr {[dict get $point load] * 1e15}] fF, step [expr {[dict get $point step] * 1e12}] ps,\
        stop [format %.4f [expr {[dict get $point stop] * 1e9}]] ns"
    profile_ngspice_summary $profile_ngspice_nand4
} -result {1 {Z- P- Z+ P+ H+ E} 1 {Z+ P+ H+ E} 1}

test profile_ngspice-nand4-2 {the deck with measurements gives the same point line} -body {
    expr {[dict get $profile_ngspice_nand4 line] eq [dict get $profile_ngspice_nand4 reduced line]}
} -result 1

# VGND has one zero point here, so only VPWR has a pair
test profile_ngspice-nand4-3 {charge between consecutive zero points against meas integ} -body {
    profile_ngspice_compare profile_ngspice-nand4-3 [dict get $profile_ngspice_nand4 figures] zero
} -result {vpwr 1 vgnd {}}

test profile_ngspice-nand4-4 {charge over the window against meas integ less ngspice's lead mean} -body {
    profile_ngspice_compare profile_ngspice-nand4-4 [dict get $profile_ngspice_nand4 figures] window
} -result {vpwr 1 vgnd 1}

test profile_ngspice-nand4-5 {Ppeak against meas max of VDD times the current into the cell} -body {
    profile_ngspice_compare profile_ngspice-nand4-5 [dict get $profile_ngspice_nand4 figures] ppeak
} -result {vpwr 1 vgnd 1}

test profile_ngspice-nand4-6 {Pav against meas avg of the same power} -body {
    profile_ngspice_compare profile_ngspice-nand4-6 [dict get $profile_ngspice_nand4 figures] pav
} -result {vpwr 1 vgnd 1}

test profile_ngspice-nand4-7 {the other rail's figure, a flipped sign or twice the value misses} -body {
    profile_ngspice_misses [dict get $profile_ngspice_nand4 figures]
} -result {swapped {0 0 0 0 0 0 0} negated {0 0 0 0 0 0 0} doubled {0 0 0 0 0 0 0}}

# MISSING RAIL

# The wave of the clkinv_8 run written as text without one rail, reduced as
# bin/run-job reduces a job folder. tests/reduce.test holds this for a
# missing stimulus (reduce-wave-3) and not for a rail.
proc profile_ngspice_without {rail} {
    set source [dict get $::profile_ngspice_clkinv reduced folder]
    set wave [measure::read_wave [file join $source wave0]]
    set names [lsearch -all -inline -not -exact [dict keys $wave] $rail]
    set columns [lmap name $names {dict get $wave $name}]
    set rows [list " [join $names { }]"]
    set count [llength [dict get $wave time]]
    for {set index 0} {$index < $count} {incr index} {
        lappend rows [join [lmap column $columns {lindex $column $index}] " "]
    }
    set folder [file join $::profile_ngspice_root without-$rail]
    files::write [file join $folder wave0] [join $rows \n]\n
    files::write [file join $folder job.tcl] [dict get [profile_ngspice_clkinv_job] settings]
    file copy -force [file join $source ngspice.log] [file join $folder ngspice.log]
    files::write [file join $folder ngspice.status] 0\n
    files::write [file join $folder ngspice.cpu] "1.000 0.100\n"
    return [reduce::job $folder]
}

test profile_ngspice-missing-1 {a wave without i(vgnd) fails the reduction naming it} -body {
    profile_ngspice_without i(vgnd)
} -returnCodes error -result {waveform wave0 lacks i(vgnd)}

test profile_ngspice-missing-2 {a wave without i(vpwr) fails the reduction naming it} -body {
    profile_ngspice_without i(vpwr)
} -returnCodes error -result {waveform wave0 lacks i(vpwr)}

file delete -force $profile_ngspice_root
cleanupTests
