package require Tcl 8.6
namespace eval cell {}

# SET-UP

proc cell::context {root corner} {
    set header [kit::header [kit::file_of $corner liberty]]
    set models [kit::model_lines $corner]
    set model_files {}
    foreach line $models {
        if {[regexp {^\.include\s+(.+)$} $line -> path]} {
            lappend model_files $path
        }
    }
    return [dict create root $root corner $corner header $header \
        models $models model_files $model_files \
        ngspice [kit::ngspice_version] \
        models_fingerprint [kit::model_fingerprint $corner] \
        code [cache::code_digest $root]]
}

proc cell::cache_context {context} {
    return [dict create ngspice [dict get $context ngspice] \
        models [dict get $context models_fingerprint] \
        code [dict get $context code] \
        model_files [dict get $context model_files]]
}

proc cell::netlist_path {root cell} {
    return [file join $root build netlists $cell.sp]
}

# Pins, output and events of one cell, from its netlist and function
proc cell::describe {context name} {
    set root [dict get $context root]
    set corner [dict get $context corner]
    if {![dict exists $corner cells $name]} {
        error "unknown cell $name: not in the corner's cell list"
    }
    set path [cell::netlist_path $root $name]
    if {![file isfile $path]} {
        error "netlist of $name missing: $path (run make netlists)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set ports [netlist::ports $text]
    set function [dict get $corner cells $name function]
    set signals [lsearch -all -inline -not -regexp $ports {^(VPWR|VGND|VPB|VNB)$}]
    set named [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]
    set inputs {}
    set outputs {}
    foreach port $signals {
        if {$port in $named} {
            lappend inputs $port
        } else {
            lappend outputs $port
        }
    }
    if {[llength $outputs] != 1} {
        error "cell $name has outputs {$outputs}; one output is supported"
    }
    return [dict create name $name netlist $path ports $ports inputs $inputs \
        output [lindex $outputs 0] function $function \
        events [logic::events $function $inputs]]
}

# DECKS

proc cell::ramp {context slew edge} {
    set header [dict get $context header]
    set span [expr {[dict get $header slew_upper_threshold_pct_$edge] \
        - [dict get $header slew_lower_threshold_pct_$edge]}]
    return [expr {$slew * 100.0 / $span}]
}

proc cell::sources {description event vdd} {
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

# One job a part of the points (an edge, or an edge and a step), so that the
# parts of one arc run on several cores
proc cell::transient_jobs {context description event pass points {parts edge} {allow_unsettled 0}} {
    set groups [dict create]
    foreach point $points {
        set part [join [lmap key $parts {
            expr {$key eq "step" ? [format %.3gps [expr {[dict get $point step] * 1e12}]] : [dict get $point $key]}
        }] -]
        dict lappend groups $part $point
    }
    set jobs {}
    dict for {part group} $groups {
        set job [cell::transient_job $context $description $event $pass $group $allow_unsettled]
        dict set job name [dict get $job name].$part
        lappend jobs $job
    }
    return $jobs
}

# Points of every part of a pass of one event
proc cell::gather {results description event pass} {
    set prefix [cell::job_name $description $event $pass]
    set points {}
    foreach name [lsort [dict keys $results $prefix.*]] {
        lappend points {*}[dict get $results $name points]
    }
    if {[llength $points] == 0} {
        error "no results for $prefix"
    }
    return $points
}

proc cell::transient_job {context description event pass points {allow_unsettled 0}} {
    set corner [dict get $context corner]
    set vdd [dict get $corner vdd]
    set lead [dict get $corner window lead]
    set cell [dict get $description name]
    set pin [dict get $event pin]
    set state [logic::state_name [dict get $event side]]
    set loads {}
    set starts {}
    set ramp_ends {}
    set stops {}
    set steps {}
    foreach point $points {
        lappend loads [dict get $point load]
        lappend starts [expr {[dict get $point edge] eq "rise" ? 0 : $vdd}]
        lappend ramp_ends [expr {$lead + [cell::ramp $context [dict get $point slew] [dict get $point edge]]}]
        lappend stops [dict get $point stop]
        lappend steps [dict get $point step]
    }
    set values [dict create \
        title "$cell $pin [logic::condition [dict get $event side]] $pass" \
        models [join [dict get $context models] \n] \
        netlist [dict get $description netlist] \
        temperature [dict get $corner temperature] \
        gmin [dict get $corner gmin] \
        vdd $vdd \
        sources [cell::sources $description $event $vdd] \
        nodes [join [deck::nodes [dict get $description ports]] " "] \
        cell $cell \
        output [string tolower [dict get $description output]] \
        input [string tolower $pin] \
        stimulus [deck::source_name $pin] \
        lead [deck::number $lead] \
        loads [deck::numbers $loads] \
        starts [deck::numbers $starts] \
        ramp_ends [deck::numbers $ramp_ends] \
        stops [deck::numbers $stops] \
        steps [deck::numbers $steps]]
    set deck [deck::fill [deck::template [dict get $context root] transient] $values]
    # Points as the deck rounds them, so the reduction checks the same numbers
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
        charge_agreement [dict get $corner charge_agreement] \
        allow_unsettled $allow_unsettled points $rounded \
        invariant [expr {$pass eq "step" ? "record" : "fatal"}]]
    return [dict create name "$cell.$pass.$pin.$state" deck $deck settings $settings]
}

proc cell::leakage_job {context description} {
    set corner [dict get $context corner]
    set vdd [dict get $corner vdd]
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
    set values [dict create \
        title "$cell leakage" \
        models [join [dict get $context models] \n] \
        netlist [dict get $description netlist] \
        temperature [dict get $corner temperature] \
        gmin [dict get $corner gmin] \
        vdd $vdd \
        sources [join $sources \n] \
        nodes [join [deck::nodes [dict get $description ports]] " "] \
        cell $cell \
        states [join $states \n] \
        count $count \
        alters [join $alters \n] \
        currents [join $currents \n] \
        echoes [join $echoes " "]]
    set deck [deck::fill [deck::template [dict get $context root] leakage] $values]
    set settings [dict create kind leakage vdd $vdd inputs $inputs points $points]
    return [dict create name "$cell.leakage" deck $deck settings $settings]
}

# WINDOWS

# Window end: the ramp, a fixed settle, and a multiple of the expected output
# slew, taken from the load sweep at 100 ps (or the input slew, if slower).
# The end is rounded up to a whole count of the largest step candidate, which
# every candidate divides. ngspice otherwise shortens the last step to meet an
# odd end and can stop with "timestep too small" there.
proc cell::stop {context slew edge expected_slew} {
    set window [dict get $context corner window]
    set stop [expr {[dict get $window lead] + [cell::ramp $context $slew $edge] \
        + [dict get $window settle] + [dict get $window settle_per_slew] * max($expected_slew, $slew)}]
    set grain [lindex [dict get $context corner step candidates] 0]
    return [expr {ceil($stop / $grain - 1e-9) * $grain}]
}

proc cell::expected_slew {sweep load} {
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

proc cell::output_edge {event edge} {
    if {[dict get $event kind] eq "hidden"} {
        return none
    }
    return [logic::output_edge [dict get $event sense] $edge]
}

proc cell::point {context description event edge slew load step} {
    set output_edge [cell::output_edge $event $edge]
    set point [dict create edge $edge output_edge $output_edge slew $slew load $load step $step]
    if {$output_edge eq "none"} {
        dict set point output_level [dict get $event output]
        set expected 0.0
    } else {
        set expected [cell::expected_slew [dict get $description sweep] $load]
    }
    dict set point stop [cell::stop $context $slew $edge $expected]
    return $point
}

proc cell::arcs {description} {
    return [lmap event [dict get $description events] {
        expr {[dict get $event kind] eq "arc" ? $event : [continue]}
    }]
}

proc cell::hidden {description} {
    return [lmap event [dict get $description events] {
        expr {[dict get $event kind] eq "hidden" ? $event : [continue]}
    }]
}

# PASS 1: LARGEST LOAD

proc cell::largest_load_jobs {context description} {
    set corner [dict get $context corner]
    set study [dict get $corner largest_load]
    set slew_max [dict get $corner slew maximum]
    set loads [measure::geometric [dict get $study from] [dict get $study to] [dict get $study points]]
    set jobs {}
    foreach event [cell::arcs $description] {
        set points {}
        foreach edge {rise fall} {
            foreach load $loads {
                set slew [dict get $study input_slew]
                lappend points [dict create edge $edge output_edge [cell::output_edge $event $edge] \
                    slew $slew load $load step [dict get $study step] \
                    stop [cell::stop $context $slew $edge [expr {2 * $slew_max}]]]
            }
        }
        lappend jobs {*}[cell::transient_jobs $context $description $event load $points edge 1]
    }
    return $jobs
}

# The smallest load at which any arc's output slew reaches the largest grid
# slew, by linear interpolation between the swept loads
proc cell::largest_load {context description results} {
    set corner [dict get $context corner]
    set target [dict get $corner slew maximum]
    set best inf
    set sweep [dict create]
    foreach event [cell::arcs $description] {
        set points [cell::gather $results $description $event load]
        foreach edge {rise fall} {
            set previous {}
            foreach point [lsort -real -index 1 [lmap point $points {list $point [dict get $point load]}]] {
                set point [lindex $point 0]
                if {[dict get $point edge] ne $edge} continue
                set load [dict get $point load]
                if {[dict exists $point transition]} {
                    set slew [dict get $point transition]
                    if {![dict exists $sweep $load] || $slew > [dict get $sweep $load]} {
                        dict set sweep $load $slew
                    }
                } else {
                    set slew inf
                }
                if {$slew >= $target} {
                    if {$previous eq "" || $slew == inf} {
                        if {$previous eq ""} {
                            error "[dict get $description name]: output slew is $slew s at the smallest swept load"
                        }
                        lassign $previous load_before slew_before
                        error "[dict get $description name] $edge: slew jumps from $slew_before s to beyond the window between $load_before F and $load F"
                    }
                    lassign $previous load_before slew_before
                    set crossing [expr {$load_before + ($target - $slew_before) \
                        * ($load - $load_before) / ($slew - $slew_before)}]
                    set best [expr {min($best, $crossing)}]
                    break
                }
                set previous [list $load $slew]
            }
        }
    }
    if {$best == inf} {
        error "[dict get $description name]: no swept load reaches an output slew of $target s"
    }
    set round [dict get $corner largest_load round]
    set sorted [dict create]
    foreach load [lsort -real [dict keys $sweep]] {
        dict set sorted $load [dict get $sweep $load]
    }
    return [list [expr {ceil($best / $round - 1e-6) * $round}] $sorted]
}

proc cell::job_name {description event pass} {
    return "[dict get $description name].$pass.[dict get $event pin].[logic::state_name [dict get $event side]]"
}

# PASS 2: TIME STEP

proc cell::step_jobs {context description} {
    set corner [dict get $context corner]
    set slews [list [dict get $corner slew minimum] [dict get $corner slew maximum]]
    set loads [list [dict get $corner load minimum] [dict get $description largest_load]]
    set jobs {}
    foreach event [cell::arcs $description] {
        set points {}
        foreach edge {rise fall} {
            foreach slew $slews {
                foreach load $loads {
                    foreach step [dict get $corner step candidates] {
                        lappend points [cell::point $context $description $event $edge $slew $load $step]
                    }
                }
            }
        }
        lappend jobs {*}[cell::transient_jobs $context $description $event step $points {edge step}]
    }
    return $jobs
}

# The largest step whose halving moves no figure by more than the tolerance
proc cell::choose_step {context description results} {
    set corner [dict get $context corner]
    set candidates [dict get $corner step candidates]
    set tolerance [dict get $corner step tolerance_pct]
    set figures {delay transition peak_vpwr peak_vgnd charge_vpwr charge_vgnd}
    set study {}
    set chosen ""
    for {set i 0} {$i < [llength $candidates] - 1} {incr i} {
        set step [lindex $candidates $i]
        set half [lindex $candidates $i+1]
        set worst 0.0
        set where ""
        foreach event [cell::arcs $description] {
            set by_step [dict create]
            foreach point [cell::gather $results $description $event step] {
                dict lappend by_step [format %.4g [dict get $point step]] $point
            }
            foreach coarse [dict get $by_step [format %.4g $step]] fine [dict get $by_step [format %.4g $half]] {
                if {![dict get $coarse invariant]} {
                    set worst inf
                    set where "charge invariant broken at [dict get $event pin] [dict get $coarse edge], [format %.3g [dict get $coarse slew]] s, [format %.3g [dict get $coarse load]] F"
                    continue
                }
                foreach figure $figures {
                    set a [dict get $coarse $figure]
                    set b [dict get $fine $figure]
                    set change [expr {abs($a - $b) / max(abs($b), 1e-30) * 100.0}]
                    if {$change > $worst} {
                        set worst $change
                        set where "[dict get $event pin] [dict get $coarse edge] $figure at [format %.3g [dict get $coarse slew]] s, [format %.3g [dict get $coarse load]] F"
                    }
                }
            }
        }
        lappend study [dict create step $step half $half worst_pct $worst where $where]
        if {$chosen eq "" && $worst <= $tolerance} {
            set chosen $step
        }
    }
    set converged [expr {$chosen ne ""}]
    if {!$converged} {
        set chosen [lindex $candidates end]
    }
    return [dict create step $chosen converged $converged study $study]
}

# PASS 3 AND REFINEMENT: TABLES

proc cell::grid_points {context description event slews loads step} {
    set points {}
    foreach edge {rise fall} {
        if {[dict get $event kind] eq "hidden"} {
            foreach slew $slews {
                lappend points [cell::point $context $description $event $edge $slew [lindex $loads 0] $step]
            }
        } else {
            foreach slew $slews {
                foreach load $loads {
                    lappend points [cell::point $context $description $event $edge $slew $load $step]
                }
            }
        }
    }
    return $points
}

proc cell::point_key {point} {
    return [list [dict get $point edge] [format %.6g [dict get $point slew]] [format %.6g [dict get $point load]]]
}

# Bilinear estimate at each interval centre against the simulated centre
proc cell::centre_misses {context slews loads table centres} {
    set refine [dict get $context corner refine]
    set bound_pct [expr {[dict get $refine bound_pct] / 2.0}]
    set bound_s [expr {[dict get $refine bound_ps] / 2.0 * 1e-12}]
    set misses {}
    foreach centre $centres {
        lassign [dict get $centre interval] i j
        foreach figure {delay transition} {
            set corners {}
            foreach di {0 1} {
                foreach dj {0 1} {
                    lappend corners [dict get $table [dict get $centre edge] \
                        [lindex $slews [expr {$i + $di}]] [lindex $loads [expr {$j + $dj}]] $figure]
                }
            }
            set estimate [expr {([lindex $corners 0] + [lindex $corners 1] + [lindex $corners 2] + [lindex $corners 3]) / 4.0}]
            set simulated [dict get $centre result $figure]
            set error [expr {abs($estimate - $simulated)}]
            set bound [expr {max($bound_s, $bound_pct / 100.0 * abs($simulated))}]
            if {$error > $bound} {
                lappend misses [dict create interval [list $i $j] edge [dict get $centre edge] \
                    figure $figure error $error bound $bound \
                    slew [dict get $centre slew] load [dict get $centre load] \
                    pct [expr {$error / max(abs($simulated), 1e-30) * 100.0}]]
            }
        }
    }
    return $misses
}

proc cell::centre_points {context description event slews loads tested step} {
    set points {}
    for {set i 0} {$i < [llength $slews] - 1} {incr i} {
        for {set j 0} {$j < [llength $loads] - 1} {incr j} {
            set slew [expr {([lindex $slews $i] + [lindex $slews $i+1]) / 2.0}]
            set load [expr {([lindex $loads $j] + [lindex $loads $j+1]) / 2.0}]
            if {[list [format %.6g $slew] [format %.6g $load]] in $tested} continue
            foreach edge {rise fall} {
                set point [cell::point $context $description $event $edge $slew $load $step]
                dict set point interval [list $i $j]
                lappend points $point
            }
        }
    }
    return $points
}

# Results of a job as table: edge -> slew -> load -> figures
proc cell::add_points {table points} {
    foreach point $points {
        dict set table [dict get $point edge] [format %.6g [dict get $point slew]] \
            [format %.6g [dict get $point load]] $point
    }
    return $table
}

proc cell::formatted {values} {
    return [lmap value $values {format %.6g $value}]
}

# THE DRIVER

proc cell::note_keys {variable results} {
    upvar 1 $variable keys
    dict for {name result} $results {
        dict lappend keys [lindex [split $name .] 0] [dict get $result key]
    }
}

# Every pass runs the jobs of all cells together, so the cores stay busy.
proc cell::characterise {context names} {
    set keys [dict create]
    set corner [dict get $context corner]
    set root [dict get $context root]
    set cache [cell::cache_context $context]
    set descriptions [dict create]
    foreach name $names {
        dict set descriptions $name [cell::describe $context $name]
    }

    # Largest load
    set jobs {}
    dict for {name description} $descriptions {
        lappend jobs {*}[cell::largest_load_jobs $context $description]
    }
    set results [run::jobs $root $cache $jobs]
    cell::note_keys keys $results
    dict for {name description} $descriptions {
        lassign [cell::largest_load $context $description $results] largest sweep
        dict set descriptions $name largest_load $largest
        dict set descriptions $name sweep $sweep
        puts "$name: largest load [format %.4g [expr {$largest * 1e15}]] fF"
    }

    # Time step
    set jobs {}
    dict for {name description} $descriptions {
        lappend jobs {*}[cell::step_jobs $context $description]
    }
    set results [run::jobs $root $cache $jobs]
    cell::note_keys keys $results
    dict for {name description} $descriptions {
        set choice [cell::choose_step $context $description $results]
        dict set descriptions $name step $choice
        puts "$name: time step [format %.3g [expr {[dict get $choice step] * 1e12}]] ps[expr {[dict get $choice converged] ? "" : " (halving never settled within the tolerance)"}]"
        foreach row [dict get $choice study] {
            puts [format "  %5.3g ps against %5.3g ps: worst change %.3g %% (%s)" \
                [expr {[dict get $row step] * 1e12}] [expr {[dict get $row half] * 1e12}] \
                [dict get $row worst_pct] [dict get $row where]]
        }
    }

    # Base grid, hidden events and leakage
    set slews [measure::geometric [dict get $corner slew minimum] [dict get $corner slew maximum] [dict get $corner slew points]]
    set jobs {}
    dict for {name description} $descriptions {
        set loads [measure::geometric [dict get $corner load minimum] [dict get $description largest_load] [dict get $corner load points]]
        set step [dict get $description step step]
        foreach pin [dict get $description inputs] {
            dict set descriptions $name index $pin [list [cell::formatted $slews] [cell::formatted $loads]]
        }
        dict set descriptions $name hidden_slews [cell::formatted $slews]
        foreach event [dict get $description events] {
            set points [cell::grid_points $context $description $event $slews $loads $step]
            lappend jobs {*}[cell::transient_jobs $context $description $event base $points]
        }
        lappend jobs [cell::leakage_job $context $description]
    }
    set results [run::jobs $root $cache $jobs]
    cell::note_keys keys $results
    set tables [dict create]
    dict for {name description} $descriptions {
        foreach event [dict get $description events] {
            set job [cell::job_name $description $event base]
            dict set tables $job [cell::add_points {} [cell::gather $results $description $event base]]
        }
        dict set descriptions $name leakage [dict get $results $name.leakage points]
    }

    # Refinement at half the bounds, a round at a time
    set refine [dict get $corner refine]
    set tested [dict create]
    set misses [dict create]
    for {set round 1} {$round <= [dict get $refine rounds] + 1} {incr round} {
        set jobs {}
        set owners {}
        dict for {name description} $descriptions {
            set step [dict get $description step step]
            dict for {pin index} [dict get $description index] {
                lassign $index pin_slews pin_loads
                foreach event [cell::arcs $description] {
                    if {[dict get $event pin] ne $pin} continue
                    set key [list $name $pin [logic::state_name [dict get $event side]]]
                    set done [expr {[dict exists $tested $key] ? [dict get $tested $key] : {}}]
                    set points [cell::centre_points $context $description $event $pin_slews $pin_loads $done $step]
                    if {[llength $points] == 0} continue
                    lappend jobs {*}[cell::transient_jobs $context $description $event centre$round $points]
                    lappend owners [list $name $pin $event $points]
                }
            }
        }
        if {[llength $jobs] == 0} break
        set results [run::jobs $root $cache $jobs]
        cell::note_keys keys $results
        set additions [dict create]
        foreach owner $owners {
            lassign $owner name pin event points
            set description [dict get $descriptions $name]
            lassign [dict get $description index $pin] pin_slews pin_loads
            set centres {}
            foreach result [cell::gather $results $description $event centre$round] {
                set point $result
                lappend centres [dict merge $point [dict create result $result]]
                set key [list $name $pin [logic::state_name [dict get $event side]]]
                dict lappend tested $key [list [format %.6g [dict get $point slew]] [format %.6g [dict get $point load]]]
            }
            set table [dict get $tables [cell::job_name $description $event base]]
            set found [cell::centre_misses $context $pin_slews $pin_loads $table $centres]
            foreach miss $found {
                dict set miss pin $pin
                dict set miss state [logic::state_name [dict get $event side]]
                dict lappend misses $name $miss
                dict lappend additions "$name $pin" $miss
            }
        }
        if {$round > [dict get $refine rounds] || [dict size $additions] == 0} break

        # Centres of missed intervals join the index, largest miss first
        set jobs {}
        dict for {owner found} $additions {
            lassign $owner name pin
            set description [dict get $descriptions $name]
            lassign [dict get $description index $pin] pin_slews pin_loads
            set new_slews $pin_slews
            set new_loads $pin_loads
            foreach miss [lsort -real -decreasing -index 1 [lmap miss $found {list $miss [expr {[dict get $miss error] / [dict get $miss bound]}]}]] {
                set miss [lindex $miss 0]
                set slew [format %.6g [dict get $miss slew]]
                set load [format %.6g [dict get $miss load]]
                if {$slew ni $new_slews && [llength $new_slews] < [dict get $refine max_points]} {
                    lappend new_slews $slew
                }
                if {$load ni $new_loads && [llength $new_loads] < [dict get $refine max_points]} {
                    lappend new_loads $load
                }
            }
            set new_slews [lsort -real $new_slews]
            set new_loads [lsort -real $new_loads]
            dict set descriptions $name index $pin [list $new_slews $new_loads]
            dict set description index $pin [list $new_slews $new_loads]
            set step [dict get $description step step]
            foreach event [cell::arcs $description] {
                if {[dict get $event pin] ne $pin} continue
                set table [dict get $tables [cell::job_name $description $event base]]
                set points {}
                foreach point [cell::grid_points $context $description $event $new_slews $new_loads $step] {
                    if {![dict exists $table {*}[cell::point_key $point]]} {
                        lappend points $point
                    }
                }
                if {[llength $points] > 0} {
                    lappend jobs {*}[cell::transient_jobs $context $description $event grid$round $points]
                }
            }
        }
        set results [run::jobs $root $cache $jobs]
        cell::note_keys keys $results
        foreach job $jobs {
            set jobname [dict get $job name]
            lassign [split $jobname .] name pass pin state
            set base [join [list $name base $pin $state] .]
            dict set tables $base [cell::add_points [dict get $tables $base] [dict get $results $jobname points]]
        }
    }

    # RESULTS
    set output [dict create]
    dict for {name description} $descriptions {
        set events {}
        foreach event [dict get $description events] {
            set job [cell::job_name $description $event base]
            dict set event table [dict get $tables $job]
            lappend events $event
        }
        dict set description events $events
        # A miss stands while neither its centre slew nor its centre load joined the index
        set standing {}
        if {[dict exists $misses $name]} {
            foreach miss [dict get $misses $name] {
                lassign [dict get $description index [dict get $miss pin]] pin_slews pin_loads
                if {[format %.6g [dict get $miss slew]] ni $pin_slews && [format %.6g [dict get $miss load]] ni $pin_loads} {
                    lappend standing $miss
                }
            }
        }
        dict set description misses $standing
        dict set description deck_keys [lsort -unique [dict get $keys $name]]
        dict set output $name $description
    }
    return $output
}
