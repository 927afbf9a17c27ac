package require Tcl 8.6
namespace eval job {}

# DECK VALUES

proc job::ramp {context slew edge} {
    set header [dict get $context header]
    set span [expr {[dict get $header slew_upper_threshold_pct_$edge] \
        - [dict get $header slew_lower_threshold_pct_$edge]}]
    return [expr {$slew * [dict get $header slew_derate_from_library] * 100.0 / $span}]
}

# Placeholders that every deck of a cell fills alike. The subcircuit is
# written into the deck rather than included by path, so that the deck text,
# its key and the library's deck hash do not depend on where the project is
# checked out.
proc job::deck_values {context description} {
    set corner [dict get $context corner]
    return [dict create \
        models [join [dict get $context models] \n] \
        subcircuit [dict get $description subcircuit] \
        temperature [dict get $corner temperature] \
        gmin [dict get $corner gmin] \
        vdd [dict get $description vdd] \
        nodes [join [deck::nodes [dict get $description ports]] " "] \
        cell [dict get $description name]]
}

proc job::sources {description event vdd} {
    set lines {}
    foreach pin [dict get $description inputs] {
        set source [deck::source_name $pin]
        set node [string tolower $pin]
        if {$pin eq [dict get $event pin]} {
            lappend lines "$source $node 0 pwl(0 0 1e-9 0)"
        } else {
            set level [expr {[dict get $event side $pin] ? $vdd : 0}]
            lappend lines "$source $node 0 $level"
        }
    }
    return [join $lines \n]
}

# TRANSIENT JOBS

# Cell, pass, pin and side state
proc job::identity {description event pass} {
    return [dict create cell [dict get $description name] pass $pass \
        pin [dict get $event pin] state [logic::state_name [dict get $event side]]]
}

proc job::name {identity} {
    return [join [dict values $identity] .]
}

# One job an edge or step
proc job::transients {context description event pass points {parts edge} {options {}}} {
    set groups [dict create]
    # Steps grouped by value, because the corner writes 0.5e-12 where
    # halving gives 5e-13, and two groups would share one job name
    foreach point $points {
        set part [lmap key $parts {
            expr {$key eq "step" ? [deck::number [dict get $point $key]] : [dict get $point $key]}
        }]
        dict lappend groups $part $point
    }
    # Long parts cut in pieces
    set size [dict get $context corner job_points]
    set jobs {}
    dict for {part group} $groups {
        set pieces [expr {([llength $group] + $size - 1) / $size}]
        set label [join [lmap key $parts value $part {
            expr {$key eq "step" ? [format %.3gps [expr {$value * 1e12}]] : $value}
        }] -]
        for {set piece 0} {$piece < $pieces} {incr piece} {
            set points [lrange $group [expr {$piece * $size}] [expr {($piece + 1) * $size - 1}]]
            set job [job::transient $context $description $event $pass $points $options]
            foreach key $parts value $part {
                dict set job identity $key $value
            }
            dict set job identity piece [expr {$piece + 1}]
            dict set job name [dict get $job name].$label[expr {$pieces > 1 ? "-[expr {$piece + 1}]" : ""}]
            lappend jobs $job
        }
    }
    return $jobs
}

# Options: allow_unsettled 1 keeps a point whose window did not settle, and
# invariant record keeps a point whose two charge integrals disagree
proc job::transient {context description event pass points {options {}}} {
    set options [dict merge {allow_unsettled 0 invariant fatal} $options]
    set corner [dict get $context corner]
    set vdd [dict get $description vdd]
    set lead [dict get $corner window lead]
    set cell [dict get $description name]
    set pin [dict get $event pin]
    set shape [deck::edge_vectors [dict get $corner edge blend] [dict get $corner edge segments]]
    set loads {}
    set starts {}
    set ramps {}
    set stops {}
    set steps {}
    set limits {}
    foreach point $points {
        set ramp [job::ramp $context [dict get $point slew] [dict get $point edge]]
        lappend loads [dict get $point load]
        lappend starts [expr {[dict get $point edge] eq "rise" ? 0 : $vdd}]
        lappend ramps $ramp
        lappend stops [dict get $point stop]
        lappend steps [dict get $point step]
        lappend limits [job::largest_step $context $ramp [dict get $point stop] [dict get $point step]]
    }
    set values [dict merge [job::deck_values $context $description] [dict create \
        title "$cell $pin [logic::condition [dict get $event side]] $pass" \
        sources [job::sources $description $event $vdd] \
        output [string tolower [dict get $description output]] \
        input [string tolower $pin] \
        stimulus [deck::source_name $pin] \
        lead [deck::number $lead] \
        count [llength $points] \
        loads [deck::vector $loads] \
        starts [deck::vector $starts] \
        ramps [deck::vector $ramps] \
        edge_pairs [dict get $shape pairs] \
        edge_times [dict get $shape times] \
        edge_shares [dict get $shape shares] \
        stops [deck::vector $stops] \
        steps [deck::vector $steps] \
        limits [deck::vector $limits]]]
    set deck [deck::fill [deck::template [dict get $context root] transient] $values]
    # Points as the deck rounds them
    set rounded {}
    foreach point $points {
        foreach key {load stop} {
            dict set point $key [deck::number [dict get $point $key]]
        }
        lappend rounded $point
    }
    set settings [dict create kind transient vdd $vdd header [dict get $context header] \
        input $pin output [dict get $description output] stimulus [deck::source_name $pin] \
        settled_pct [dict get $corner window settled_pct] \
        charge_stretch [dict get $corner window charge_stretch] \
        charge_pct [dict get $corner window charge_pct] \
        charge_floor [dict get $corner window charge_floor] \
        charge_agreement [dict get $corner charge_agreement] \
        lead $lead allow_unsettled [dict get $options allow_unsettled] points $rounded \
        invariant [dict get $options invariant]]
    set identity [job::identity $description $event $pass]
    return [dict create name [job::name $identity] identity $identity deck $deck settings $settings]
}

# Largest step that ngspice may take at a point. It is the point's step
# unless a breakpoint of the edge or the window's end would come within
# deck::clearance_floor of one of ngspice's time points, as deck::clearance
# carries them from breakpoint to breakpoint, at some step of the step study
# (the candidates and the halving below the last, as step::ladder gives
# them), and then the first of 4095/4096, 4094/4096 and so on of the step
# that clears them at every such step. One share serves every step of the
# study, which compares runs of a point at halved steps.
proc job::largest_step {context ramp stop step} {
    set corner [dict get $context corner]
    set breakpoints [deck::breakpoints [dict get $corner edge blend] [dict get $corner edge segments] \
        $ramp [dict get $corner window lead]]
    set candidates [dict get $corner step candidates]
    set study [lsort -unique -real [concat $candidates [expr {[lindex $candidates end] / 2.0}] $step]]
    for {set share 4096} {$share > 4080} {incr share -1} {
        set clear 1
        foreach study_step $study {
            set limit [expr {$study_step * $share / 4096.0}]
            if {[deck::clearance $breakpoints $stop $study_step $limit] < $deck::clearance_floor} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return [expr {$step * $share / 4096.0}]
        }
    }
    error "no largest step down to 4081/4096 of the time steps keeps the edge's breakpoints\
        [deck::number $deck::clearance_floor] s clear of ngspice's time points\
        (ramp [deck::number $ramp] s, window end [deck::number $stop] s)"
}

# Points of one pass and event
proc job::gather {results description event pass} {
    set wanted [job::identity $description $event $pass]
    set points {}
    foreach name [lsort [dict keys $results]] {
        set identity [dict get $results $name identity]
        set match 1
        dict for {key value} $wanted {
            if {![dict exists $identity $key] || [dict get $identity $key] ne $value} {
                set match 0
                break
            }
        }
        if {$match} {
            lappend points {*}[dict get $results $name points]
        }
    }
    if {[llength $points] == 0} {
        error "no results for [job::name $wanted]"
    }
    return $points
}

# LEAKAGE JOB

# Every input state in one deck
proc job::leakage {context description} {
    set corner [dict get $context corner]
    set vdd [dict get $description vdd]
    set cell [dict get $description name]
    set inputs [dict get $description inputs]
    set count [expr {1 << [llength $inputs]}]
    set points {}
    for {set code 0} {$code < $count} {incr code} {
        set point {}
        set bit [expr {[llength $inputs] - 1}]
        foreach pin $inputs {
            dict set point $pin [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        lappend points $point
    }
    set states {}
    set alters {}
    set currents {}
    set echoes {}
    foreach pin $inputs {
        set source [deck::source_name $pin]
        set levels {}
        foreach point $points {
            lappend levels [expr {[dict get $point $pin] ? $vdd : 0}]
        }
        lappend states "compose state_$source values [join $levels { }]"
        lappend alters "  let this_$source = state_${source}\[point\]"
        lappend alters "  alter $source dc = \$&this_$source"
        lappend currents "  let current_$source = i($source)"
        lappend echoes "\$&current_$source"
    }
    set sources {}
    foreach pin $inputs {
        lappend sources "[deck::source_name $pin] [string tolower $pin] 0 0"
    }
    set values [dict merge [job::deck_values $context $description] [dict create \
        title "$cell leakage" \
        sources [join $sources \n] \
        states [join $states \n] \
        count $count \
        alters [join $alters \n] \
        currents [join $currents \n] \
        echoes [join $echoes " "]]]
    set deck [deck::fill [deck::template [dict get $context root] leakage] $values]
    set settings [dict create kind leakage vdd $vdd inputs $inputs points $points]
    set identity [dict create cell $cell pass leakage]
    return [dict create name [job::name $identity] identity $identity deck $deck settings $settings]
}

# POINTS AND WINDOWS

# Window end: the input edge, the expected output delay, a fixed settle, and
# a multiple of the expected output slew, both taken from the load sweep at
# 100 ps (or the input slew, if slower). The delay matters for a cell of
# several stages, whose output moves long after its input.
# The end is rounded up to a whole count of the largest step candidate, which
# every candidate divides. This alone does not keep ngspice's last step from
# shrinking to nothing, as its time points follow the edge's last breakpoint
# rather than time zero. job::largest_step keeps them clear of the end, but
# only where ngspice's error control cuts no step, since a cut step moves
# every later time point.
proc job::stop {context slew edge expected_slew {expected_delay 0}} {
    set window [dict get $context corner window]
    set edge_time [deck::edge_time [dict get $context corner edge blend] [job::ramp $context $slew $edge]]
    set stop [expr {[dict get $window lead] + $edge_time + $expected_delay \
        + [dict get $window settle] + [dict get $window settle_per_slew] * max($expected_slew, $slew)}]
    set grain [lindex [dict get $context corner step candidates] 0]
    return [expr {ceil($stop / $grain - 1e-9) * $grain}]
}

# A figure of the load sweep at a load, linear between swept loads
proc job::from_sweep {sweep load} {
    set loads [dict keys $sweep]
    set slews [dict values $sweep]
    if {$load <= [lindex $loads 0]} {
        return [lindex $slews 0]
    }
    for {set i 1} {$i < [llength $loads]} {incr i} {
        if {$load <= [lindex $loads $i] || $i == [llength $loads] - 1} {
            set x0 [lindex $loads $i-1]
            set x1 [lindex $loads $i]
            set y0 [lindex $slews $i-1]
            set y1 [lindex $slews $i]
            return [expr {$y0 + ($y1 - $y0) * ($load - $x0) / ($x1 - $x0)}]
        }
    }
}

proc job::output_edge {event edge} {
    if {[dict get $event kind] eq "hidden"} {
        return none
    }
    return [logic::output_edge [dict get $event sense] $edge]
}

# A hidden event's window grows by extension doublings
proc job::point {context description event edge slew load step {extension 0}} {
    set output_edge [job::output_edge $event $edge]
    set point [dict create edge $edge output_edge $output_edge slew $slew load $load step $step]
    if {$output_edge eq "none"} {
        # Stack nodes charge long after the input
        dict set point output_level [dict get $event output]
        set expected [expr {[dict get $context corner window hidden_settle] * (1 << $extension) \
            / [dict get $context corner window settle_per_slew]}]
        dict set point extension $extension
        set delay 0
    } else {
        set expected [job::from_sweep [dict get $description sweep] $load]
        set delay [expr {max(0.0, [job::from_sweep [dict get $description sweep_delay] $load])}]
    }
    dict set point stop [job::stop $context $slew $edge $expected $delay]
    return $point
}
