package require Tcl 8.6
namespace eval playback {}

# DECK

# A PWL current into a 1 ohm resistor, so that the node's voltage in volts
# is the current in amperes. Times start at the window's start.
proc playback::source_lines {index times currents} {
    set start [lindex $times 0]
    set pairs {}
    foreach time $times current $currents {
        lappend pairs "[format %.12g [expr {$time - $start}]] [format %.9g $current]"
    }
    set lines [list "iplay$index 0 play$index pwl("]
    for {set first 0} {$first < [llength $pairs]} {incr first 6} {
        lappend lines "+ [join [lrange $pairs $first [expr {$first + 5}]] { }]"
    }
    lappend lines "+ )" "rplay$index play$index 0 1"
    return [join $lines \n]
}

proc playback::measure_lines {index stop} {
    set to [format %.12g $stop]
    return [join [list \
        "meas tran positive$index max v(play$index) from=0 to=$to" \
        "meas tran negative$index min v(play$index) from=0 to=$to" \
        "meas tran charge$index integ v(play$index) from=0 to=$to" \
        "echo \"play $index \$&positive$index \$&negative$index \$&charge$index\""] \n]
}

# One job an event edge: every rail and point, each entry {rail slew load
# times currents} with times from the input's crossing
proc playback::job {root context name vdd entries} {
    set sources {}
    set measures {}
    set settings_sources {}
    set longest 0.0
    set index 0
    foreach entry $entries {
        lassign $entry rail slew load times currents
        set offset [lindex $times 0]
        set stop [expr {[lindex $times end] - $offset}]
        set longest [expr {max($longest, $stop)}]
        lappend sources [playback::source_lines $index $times $currents]
        lappend measures [playback::measure_lines $index $stop]
        lappend settings_sources [dict create rail $rail slew $slew load $load stop $stop offset $offset]
        incr index
    }
    set values [dict create title "playback of $name" sources [join $sources \n] \
        step [format %.6g [expr {$longest / 2000.0}]] stop [format %.12g $longest] \
        measures [join $measures \n] count [llength $entries] \
        vectors [join [lmap number [profiles::indices $entries] {string cat v(play $number)}] " "]]
    set deck [deck::fill [deck::template $root playback] $values]
    set settings [dict create kind playback vdd $vdd lead [dict get $context lead] sources $settings_sources]
    set identity [dict create cell [lindex [split $name /] 0] pass playback event $name]
    return [dict create name [string map {/ .} "playback.$name"] identity $identity deck $deck \
        settings $settings reducer tcl/profiles/replay.tcl]
}

# The runner's context: ngspice, its settings and the reducing code, no
# models
proc playback::context {root} {
    set digests [lmap path [playback::reducing_files] {cache::file_digest [file join $root $path]}]
    return [dict create ngspice [kit::ngspice_version] spiceinit [run::spiceinit] \
        models none code [cache::text_digest [join $digests \n]] model_files {}]
}

# SIDES

# The transistor runs of one event edge at its unseen points
proc playback::unseen_runs {description event} {
    set key [dict get $event pin]/[dict get $event side]
    if {![dict exists $description profile_unseen $key]} {
        error "[profiles::event_name $event]: no unseen profile points in the characterisation"
    }
    set runs [lmap run [dict get $description profile_unseen $key] {
        expr {[dict get $run edge] eq [dict get $event edge] ? $run : [continue]}
    }]
    if {[llength $runs] == 0} {
        error "[profiles::event_name $event]: no unseen profile points in the characterisation"
    }
    return $runs
}

# The transistor run of one rail: its peaks are the extremes of its samples
# over the whole window, and its charge is ngspice's integral, each less
# the leakage, as the rebuilt profile holds none
proc playback::transistor {run rail} {
    set name [string tolower $rail]
    foreach key [list profile_$name integral_$name peak_$name opposite_$name] {
        if {![dict exists $run $key]} {
            error "unseen run at [dict get $run slew] s, [dict get $run load] F lacks $key"
        }
    }
    set profile [dict get $run profile_$name]
    set leakage [dict get $profile leakage]
    set window [expr {[dict get $profile stop] - [dict get $profile start]}]
    set extremes [list [dict get $run peak_$name] [dict get $run opposite_$name]]
    dict unset profile shape
    return [dict create positive [expr {max(0.0, [tcl::mathfunc::max {*}$extremes] - $leakage)}] \
        negative [expr {min(0.0, [tcl::mathfunc::min {*}$extremes] - $leakage)}] \
        charge [expr {[dict get $run integral_$name] - $leakage * $window}] profile $profile]
}

# REBUILDS

# Every rail that the library holds at every unseen point of its event:
# {rail slew load times currents}, or {rail slew load "" error}
proc playback::rebuilds {library event runs} {
    set name [profiles::event_name $event]
    set entries {}
    dict for {rail shapes} [dict get $library shapes $name] {
        foreach run $runs {
            set slew [dict get $run slew]
            set load [dict get $run load]
            if {[catch {profiles::reconstruct $event $rail $shapes $slew $load} rebuilt]} {
                lappend entries [list $rail $slew $load "" $rebuilt]
            } else {
                lassign [dict get $rebuilt waveform] times currents
                lappend entries [list $rail $slew $load $times $currents]
            }
        }
    }
    return $entries
}

# THE CELL

# Every event rail of a library played back at its unseen points and judged
# against the transistor runs: {outcome cpu}, the outcome a dict of event
# name and rail, each {pass points worst}, a point {slew load judgment} or
# {slew load error}, and cpu ngspice's seconds for the playback jobs
proc playback::cell {root corner library description} {
    set context [dict create lead [dict get $corner window lead]]
    set bounds [dict get $corner playback]
    set jobs {}
    set planned [dict create]
    foreach event [dict get $library events] {
        set name [profiles::event_name $event]
        set runs [playback::unseen_runs $description $event]
        set entries [playback::rebuilds $library $event $runs]
        set played [lmap entry $entries {expr {[lindex $entry 3] ne "" ? $entry : [continue]}}]
        dict set planned $name [list $event $runs $entries]
        if {[llength $played] > 0} {
            lappend jobs [playback::job $root $context $name [dict get $description vdd] $played]
        }
    }
    set results [run::jobs $root [dict get $corner name] [playback::context $root] $jobs]
    set outcome [dict create]
    set cpu 0.0
    dict for {job result} $results {
        set cpu [expr {$cpu + [dict get $result cpu]}]
    }
    dict for {name plan} $planned {
        lassign $plan event runs entries
        set played [expr {[dict exists $results [string map {/ .} "playback.$name"]] ?
            [dict get $results [string map {/ .} "playback.$name"] points] : {}}]
        dict set outcome $name [playback::event_outcome $runs $entries $played $bounds]
    }
    return [dict create outcome $outcome cpu $cpu]
}

# One event's rails judged point by point
proc playback::event_outcome {runs entries played bounds} {
    set outcome [dict create]
    foreach entry $entries {
        lassign $entry rail slew load times error
        set run [playback::run_at $runs $slew $load]
        if {$times eq ""} {
            lappend points($rail) [dict create slew $slew load $load error "rebuild: $error"]
            continue
        }
        set side [lindex $played 0]
        set played [lrange $played 1 end]
        if {[dict get $side rail] ne $rail || [dict get $side slew] != $slew || [dict get $side load] != $load} {
            error "playback results out of order at $rail, $slew s, $load F"
        }
        set judgment [playback::judge [playback::transistor $run $rail] $side $bounds]
        lappend points($rail) [dict create slew $slew load $load judgment $judgment]
    }
    foreach rail [array names points] {
        dict set outcome $rail [playback::rail_outcome $points($rail)]
    }
    return $outcome
}

proc playback::run_at {runs slew load} {
    foreach run $runs {
        if {[dict get $run slew] == $slew && [dict get $run load] == $load} {
            return $run
        }
    }
    error "no unseen run at $slew s, $load F"
}

# A rail passes when every point passes. Its worst is the judged figure of
# largest ratio, the first of equal ones, where that figure misses or no
# rebuild stopped, and otherwise the first rebuild that stopped. Rebuilds
# that stopped are counted with the first of them.
proc playback::rail_outcome {points} {
    set pass 1
    set stops {}
    set judged {}
    foreach point $points {
        set place [format "%.4g ps, %.4g fF" [expr {[dict get $point slew] * 1e12}] [expr {[dict get $point load] * 1e15}]]
        if {[dict exists $point error]} {
            set pass 0
            lappend stops [dict create place $place text [dict get $point error]]
            continue
        }
        if {![dict exists $point judgment]} {
            error "playback point at $place has neither a judgment nor an error"
        }
        set judgment [dict get $point judgment]
        if {![dict get $judgment pass]} {
            set pass 0
        }
        lappend judged [list $place $judgment]
    }
    set worst [lindex $stops 0]
    if {[llength $judged] > 0} {
        lassign [playback::worst $judged] place figure
        if {[dict get $figure ratio] > 1 || [llength $stops] == 0} {
            set worst [dict create place $place text [playback::figure_text $figure] figure $figure]
        }
    }
    return [dict create pass $pass points $points worst $worst stopped [llength $stops] first_stop [lindex $stops 0]]
}

# A judged figure in words, in its unit
proc playback::figure_text {figure} {
    set name [dict get $figure name]
    if {[string match "*time*" $name]} {
        lassign {1e12 ps} scale unit
    } elseif {[string match "*charge*" $name]} {
        lassign {1e15 fC} scale unit
    } else {
        lassign {1e6 uA} scale unit
    }
    set error [dict get $figure error]
    set reference [dict get $figure transistor]
    set share [expr {$reference != 0 ? [format "%+.3g %%" [expr {100.0 * $error / abs($reference)}]] : "against none"}]
    return [format "%s %s (%+.3g %s against a bound of %.3g %s)" $name $share \
        [expr {$error * $scale}] $unit [expr {[dict get $figure bound] * $scale}] $unit]
}

# ROWS

# Rails left out of a cell's library for their playback, as pending rows
proc playback::rows {held} {
    if {![dict exists $held events]} {
        error "invariant file of [expr {[dict exists $held cell] ? [dict get $held cell] : "no cell"}] holds no events"
    }
    set rows {}
    dict for {name rails} [dict get $held events] {
        dict for {rail summary} $rails {
            if {![dict exists $summary playback] || [dict get $summary playback pass]} continue
            set played [dict get $summary playback]
            foreach key {worst missed count stopped} {
                if {![dict exists $played $key]} {
                    error "playback summary of $name/$rail lacks $key"
                }
            }
            set worst [dict get $played worst]
            set reason "the played-back reconstruction misses at [dict get $played missed] of [dict get $played count] unseen points, worst [dict get $worst text] at [dict get $worst place]"
            if {[dict get $played stopped] > 0 && [dict exists $worst figure]} {
                set stop [dict get $played first_stop]
                append reason ", and its rebuild stops at [dict get $played stopped] of them, first at [dict get $stop place]: [dict get $stop text]"
            }
            lappend rows [list "isupply:profiles:$name/$rail" $reason]
        }
    }
    return $rows
}

# Rails that missed the playback and still stand in the library, or do not
# stand in the pending list as the build gives them
proc playback::unlisted {held rows library} {
    set problems {}
    set holds [profiles::held_rails $library]
    foreach row [playback::rows $held] {
        lassign $row key reason
        regexp {^isupply:profiles:(.*)/(VPWR|VGND)$} $key -> name rail
        set worst [dict get $held events $name $rail playback worst]
        set problem [profiles::listing $name $rail playback $holds $rows $key $reason \
            "[dict get $worst text] at [dict get $worst place]"]
        if {$problem ne ""} {
            lappend problems $problem
        }
    }
    return $problems
}

# Summary of one rail's playback for the invariant file
proc playback::summary {outcome} {
    set missed 0
    foreach point [dict get $outcome points] {
        if {[dict exists $point error] || ![dict get $point judgment pass]} {
            incr missed
        }
    }
    return [dict create pass [dict get $outcome pass] count [llength [dict get $outcome points]] \
        missed $missed worst [dict get $outcome worst] stopped [dict get $outcome stopped] \
        first_stop [dict get $outcome first_stop] points [dict get $outcome points]]
}

# PLOTS

# A waveform up to a time, the value there interpolated
proc playback::trimmed {waveform cut} {
    lassign $waveform times currents
    set kept_times {}
    set kept_currents {}
    foreach time $times current $currents {
        if {$time >= $cut} break
        lappend kept_times $time
        lappend kept_currents $current
    }
    lappend kept_times $cut
    lappend kept_currents [lindex [profiles::resampled $times $currents [list $cut]] 0]
    return [list $kept_times $kept_currents]
}

# Each event of a library at its first unseen point, the transistor run as
# its stored shape samples beside the rebuilt profile, both rails that the
# library holds. The plot ends once the later end point of the two runs is
# as far again from the window's start, since a hidden event's window of
# several nanoseconds would put 65536 samples through the DFT in Tcl and
# squeeze the event against the left of the current panel. Both runs are
# cut alike. Returns the paths drawn.
proc playback::plots {root corner library description} {
    set folder [file join $root build reports profiles [dict get $corner name]]
    file mkdir $folder
    set paths {}
    foreach event [dict get $library events] {
        set name [profiles::event_name $event]
        set run [lindex [playback::unseen_runs $description $event] 0]
        set slew [dict get $run slew]
        set load [dict get $run load]
        set rails [dict create]
        dict for {rail shapes} [dict get $library shapes $name] {
            set measured [profiles::expanded [dict get $run profile_[string tolower $rail]]]
            set rebuilt [profiles::reconstruct $event $rail $shapes $slew $load]
            set start [dict get $measured start]
            set ends [lmap profile [list $measured $rebuilt] {
                dict get [lindex [dict get $profile points] end] time
            }]
            set cut [expr {min([dict get $measured stop], $start + 2.0 * ([tcl::mathfunc::max {*}$ends] - $start))}]
            dict set rails $rail [dict create transistor [playback::trimmed [dict get $measured shape] $cut] \
                reconstruction [playback::trimmed [dict get $rebuilt waveform] $cut]]
        }
        set path [file join $folder [string map {/ .} $name].png]
        profile_plot::draw $path [format "%s at %.4g ps, %.4g fF" $name [expr {$slew * 1e12}] [expr {$load * 1e15}]] $rails
        lappend paths $path
    }
    return $paths
}
