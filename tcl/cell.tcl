package require Tcl 8.6
namespace eval cell {}

# SET-UP

proc cell::context {root corner} {
    set header [kit::header [kit::file_of $corner liberty]]
    return [dict create root $root corner $corner header $header \
        models [kit::model_lines $corner] model_files [kit::model_files $corner] \
        ngspice [kit::ngspice_version] \
        models_fingerprint [kit::model_fingerprint $corner] \
        code [cache::code_digest $root]]
}

proc cell::cache_context {context} {
    return [dict create ngspice [dict get $context ngspice] \
        spiceinit [run::spiceinit] \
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
    return [dict create name $name netlist $path subcircuit $text ports $ports inputs $inputs \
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

# Placeholders that every deck of a cell fills alike. The subcircuit is
# written into the deck rather than included by path, so that the deck text,
# its key and the library's deck hash do not depend on where the project is
# checked out.
proc cell::deck_values {context description} {
    set corner [dict get $context corner]
    return [dict create \
        models [join [dict get $context models] \n] \
        subcircuit [dict get $description subcircuit] \
        temperature [dict get $corner temperature] \
        gmin [dict get $corner gmin] \
        vdd [dict get $corner vdd] \
        nodes [join [deck::nodes [dict get $description ports]] " "] \
        cell [dict get $description name]]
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
    # A part longer than the corner's count of points a job is cut in pieces
    set size [dict get $context corner job_points]
    set jobs {}
    dict for {part group} $groups {
        set pieces [expr {([llength $group] + $size - 1) / $size}]
        for {set piece 0} {$piece < $pieces} {incr piece} {
            set points [lrange $group [expr {$piece * $size}] [expr {($piece + 1) * $size - 1}]]
            set job [cell::transient_job $context $description $event $pass $points $allow_unsettled]
            dict set job name [dict get $job name].$part[expr {$pieces > 1 ? "-[expr {$piece + 1}]" : ""}]
            lappend jobs $job
        }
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
    set values [dict merge [cell::deck_values $context $description] [dict create \
        title "$cell $pin [logic::condition [dict get $event side]] $pass" \
        sources [cell::sources $description $event $vdd] \
        output [string tolower [dict get $description output]] \
        input [string tolower $pin] \
        stimulus [deck::source_name $pin] \
        lead [deck::number $lead] \
        count [llength $points] \
        loads [deck::vector $loads] \
        starts [deck::vector $starts] \
        ramp_ends [deck::vector $ramp_ends] \
        stops [deck::vector $stops] \
        steps [deck::vector $steps]]]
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
        lead $lead allow_unsettled $allow_unsettled points $rounded \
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
    set values [dict merge [cell::deck_values $context $description] [dict create \
        title "$cell leakage" \
        sources [join $sources \n] \
        states [join $states \n] \
        count $count \
        alters [join $alters \n] \
        currents [join $currents \n] \
        echoes [join $echoes " "]]]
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
        # Internal nodes of a stack charge long after the input has moved
        dict set point output_level [dict get $event output]
        set expected [expr {[dict get $context corner window hidden_settle] \
            / [dict get $context corner window settle_per_slew]}]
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

proc cell::step_jobs {context description steps} {
    set corner [dict get $context corner]
    set slews [list [dict get $corner slew minimum] [dict get $corner slew maximum]]
    set loads [list [dict get $corner load minimum] [dict get $description largest_load]]
    set jobs {}
    foreach event [cell::arcs $description] {
        set points {}
        foreach edge {rise fall} {
            foreach slew $slews {
                foreach load $loads {
                    foreach step $steps {
                        lappend points [cell::point $context $description $event $edge $slew $load $step]
                    }
                }
            }
        }
        lappend jobs {*}[cell::transient_jobs $context $description $event step $points {edge step}]
    }
    return $jobs
}

# Compares a step with its half at the grid corners. A figure settles when
# the change is within the tolerance or the figure's floor, so that a charge
# of a few hundredths of a femtocoulomb is judged on its size and not on a
# share of nearly nothing. Both steps must keep the charge invariant.
proc cell::compare_steps {context description results step half} {
    set study [dict get $context corner step]
    set tolerance [expr {[dict get $study tolerance_pct] / 100.0}]
    set floors [dict get $study floors]
    set worst 0.0
    set where ""
    foreach event [cell::arcs $description] {
        set by_step [dict create]
        foreach point [cell::gather $results $description $event step] {
            dict lappend by_step [format %.4g [dict get $point step]] $point
        }
        foreach coarse [dict get $by_step [format %.4g $step]] fine [dict get $by_step [format %.4g $half]] {
            set at "[dict get $event pin] [dict get $coarse edge] at [format %.3g [dict get $coarse slew]] s, [format %.3g [dict get $coarse load]] F"
            if {![dict get $coarse invariant] || ![dict get $fine invariant]} {
                return [dict create step $step half $half settled 0 worst inf where "charge invariant broken, $at"]
            }
            dict for {figure floor} $floors {
                set a [dict get $coarse $figure]
                set b [dict get $fine $figure]
                set change [expr {abs($a - $b)}]
                set excess [expr {$change / max($tolerance * abs($b), $floor)}]
                if {$excess > $worst} {
                    set worst $excess
                    set where "$figure moves [format %.3g $change] ([format %.3g [expr {100.0 * $change / max(abs($b), 1e-30)}]] %), $at"
                }
            }
        }
    }
    return [dict create step $step half $half settled [expr {$worst <= 1.0}] worst $worst where $where]
}

# The largest step whose halving settles, a pair of candidates a pass
proc cell::choose_steps {context descriptions keys_variable} {
    upvar 1 $keys_variable keys
    set root [dict get $context root]
    set cache [cell::cache_context $context]
    set candidates [dict get $context corner step candidates]
    set choices [dict create]
    set studies [dict create]
    for {set i 0} {$i < [llength $candidates] - 1} {incr i} {
        set pair [lrange $candidates $i $i+1]
        set jobs {}
        dict for {name description} $descriptions {
            if {![dict exists $choices $name]} {
                lappend jobs {*}[cell::step_jobs $context $description $pair]
            }
        }
        if {[llength $jobs] == 0} break
        set results [run::jobs $root $cache $jobs]
        cell::note_keys keys $results
        dict for {name description} $descriptions {
            if {[dict exists $choices $name]} continue
            set row [cell::compare_steps $context $description $results {*}$pair]
            dict lappend studies $name $row
            if {[dict get $row settled]} {
                dict set choices $name [dict create step [lindex $pair 0] converged 1]
            } elseif {$i == [llength $candidates] - 2} {
                dict set choices $name [dict create step [lindex $pair 1] converged 0]
            }
        }
    }
    dict for {name choice} $choices {
        dict set choices $name study [dict get $studies $name]
    }
    return $choices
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

proc cell::table_value {table edge slew load figure} {
    return [dict get $table $edge [format %.6g $slew] [format %.6g $load] $figure]
}

# The half bound of delay and slew
proc cell::misses {context estimate simulated} {
    set refine [dict get $context corner refine]
    set error [expr {abs($estimate - $simulated)}]
    set bound [expr {max([dict get $refine bound_ps] / 2.0 * 1e-12, [dict get $refine bound_pct] / 200.0 * abs($simulated))}]
    return [list [expr {$error > $bound}] $error $bound]
}

# Bilinear estimate at each interval centre against the simulated centre
proc cell::centre_misses {context slews loads table centres} {
    set misses {}
    foreach centre $centres {
        lassign [dict get $centre interval] i j
        set edge [dict get $centre edge]
        foreach figure {delay transition} {
            set sum 0.0
            foreach di {0 1} {
                foreach dj {0 1} {
                    set sum [expr {$sum + [cell::table_value $table $edge \
                        [lindex $slews $i+$di] [lindex $loads $j+$dj] $figure]}]
                }
            }
            set simulated [dict get $centre $figure]
            lassign [cell::misses $context [expr {$sum / 4.0}] $simulated] missed error bound
            if {$missed} {
                lappend misses [dict create interval [list $i $j] edge $edge \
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

# The midpoints of a missed interval's four sides, both edges
proc cell::side_points {context description event slews loads intervals step axes} {
    set points {}
    foreach interval $intervals {
        lassign $interval i j
        set slew_centre [expr {([lindex $slews $i] + [lindex $slews $i+1]) / 2.0}]
        set load_centre [expr {([lindex $loads $j] + [lindex $loads $j+1]) / 2.0}]
        foreach edge {rise fall} {
            foreach {axis slew load} [list \
                slew $slew_centre [lindex $loads $j] slew $slew_centre [lindex $loads $j+1] \
                load [lindex $slews $i] $load_centre load [lindex $slews $i+1] $load_centre] {
                if {$axis ni $axes} continue
                set point [cell::point $context $description $event $edge $slew $load $step]
                dict set point interval $interval
                dict set point axis $axis
                lappend points $point
            }
        }
    }
    return $points
}

# The axes to split in each missed interval. Splitting an axis puts the two
# side midpoints along it into the table, and the estimate at the old centre
# becomes their mean. An axis cures the interval when that mean meets the
# centre within half the bound for both edges and figures. The open axis that
# cures with the least left is split alone; where none cures, every open axis
# is split.
proc cell::split_axes {context centres sides open} {
    set centre_of [dict create]
    foreach centre $centres {
        dict set centre_of [dict get $centre interval] [dict get $centre edge] $centre
    }
    set pairs [dict create]
    foreach side $sides {
        dict lappend pairs [list [dict get $side interval] [dict get $side axis] [dict get $side edge]] $side
    }
    set remaining [dict create]
    dict for {key pair} $pairs {
        lassign $key interval axis edge
        if {[llength $pair] != 2} {
            error "interval $interval has [llength $pair] $axis sides at $edge, not 2"
        }
        set centre [dict get $centre_of $interval $edge]
        foreach figure {delay transition} {
            set mean [expr {([dict get [lindex $pair 0] $figure] + [dict get [lindex $pair 1] $figure]) / 2.0}]
            lassign [cell::misses $context $mean [dict get $centre $figure]] missed error bound
            set ratio [expr {$error / $bound}]
            if {![dict exists $remaining $interval $axis] || $ratio > [dict get $remaining $interval $axis]} {
                dict set remaining $interval $axis $ratio
            }
        }
    }
    set split [dict create]
    dict for {interval ratios} $remaining {
        set best ""
        foreach axis $open {
            if {![dict exists $ratios $axis]} {
                error "interval $interval has no $axis sides"
            }
            set ratio [dict get $ratios $axis]
            if {$ratio <= 1.0 && ($best eq "" || $ratio < [dict get $ratios $best])} {
                set best $axis
            }
        }
        dict set split $interval [expr {$best ne "" ? [list $best] : $open}]
    }
    return $split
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

# STANDING ITEMS

# Rows for signoff/pending: a step that never settled, and for each arc the
# refinement misses whose interval was never split, counted by interval and
# described by the one furthest past its half bound
proc cell::standing {description} {
    set name [dict get $description name]
    set rows {}
    set step [dict get $description step]
    if {![dict get $step converged]} {
        set last [lindex [dict get $step study] end]
        lappend rows [list "isupply:step:$name" \
            "halving [format %.3g [expr {[dict get $last step] * 1e12}]] ps still [dict get $last where]; the smallest candidate step is used"]
    }
    set worst [dict create]
    set intervals [dict create]
    foreach miss [dict get $description misses] {
        set key "isupply:refine:$name/[dict get $miss pin]/[dict get $miss state]"
        dict set intervals $key [list [dict get $miss slew] [dict get $miss load]] 1
        set ratio [expr {[dict get $miss error] / [dict get $miss bound]}]
        if {![dict exists $worst $key] || $ratio > [dict get $worst $key error] / [dict get $worst $key bound]} {
            dict set worst $key $miss
        }
    }
    dict for {key miss} $worst {
        lappend rows [list $key "[dict size [dict get $intervals $key]] interval centres off the bilinear estimate by more than half the bound after the refinement limit, worst [format %.3g [dict get $miss pct]] % ([format %.3g [expr {[dict get $miss error] * 1e12}]] ps) in [dict get $miss edge] [dict get $miss figure] at [format %.4g [expr {[dict get $miss slew] * 1e12}]] ps, [format %.4g [expr {[dict get $miss load] * 1e15}]] fF"]
    }
    return $rows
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
    dict for {name choice} [cell::choose_steps $context $descriptions keys] {
        dict set descriptions $name step $choice
        puts "$name: time step [format %.3g [expr {[dict get $choice step] * 1e12}]] ps[expr {[dict get $choice converged] ? "" : " (halving never settled)"}]"
        foreach row [dict get $choice study] {
            puts [format "  %5.3g ps against %5.3g ps: %s" \
                [expr {[dict get $row step] * 1e12}] [expr {[dict get $row half] * 1e12}] [dict get $row where]]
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
            dict set tables [cell::job_name $description $event base] \
                [cell::add_points {} [cell::gather $results $description $event base]]
        }
        dict set descriptions $name leakage [dict get $results $name.leakage points]
    }

    # Refinement at half the bounds, a round at a time
    set refine [dict get $corner refine]
    set tested [dict create]
    set misses [dict create]
    for {set round 1} {$round <= [dict get $refine rounds] + 1} {incr round} {
        # Centres of the intervals not tested yet
        set jobs {}
        set owners {}
        dict for {name description} $descriptions {
            set step [dict get $description step step]
            foreach event [cell::arcs $description] {
                set pin [dict get $event pin]
                lassign [dict get $description index $pin] pin_slews pin_loads
                set key [list $name $pin [logic::state_name [dict get $event side]]]
                set done [expr {[dict exists $tested $key] ? [dict get $tested $key] : {}}]
                set points [cell::centre_points $context $description $event $pin_slews $pin_loads $done $step]
                if {[llength $points] == 0} continue
                lappend jobs {*}[cell::transient_jobs $context $description $event centre$round $points]
                lappend owners [list $name $event]
            }
        }
        if {[llength $jobs] == 0} break
        set results [run::jobs $root $cache $jobs]
        cell::note_keys keys $results
        set missed [dict create]
        set centre_runs [dict create]
        foreach owner $owners {
            lassign $owner name event
            set description [dict get $descriptions $name]
            set pin [dict get $event pin]
            set state [logic::state_name [dict get $event side]]
            lassign [dict get $description index $pin] pin_slews pin_loads
            set centres [cell::gather $results $description $event centre$round]
            foreach centre $centres {
                dict lappend tested [list $name $pin $state] \
                    [list [format %.6g [dict get $centre slew]] [format %.6g [dict get $centre load]]]
            }
            set table [dict get $tables [cell::job_name $description $event base]]
            dict set centre_runs [list $name $event] $centres
            foreach miss [cell::centre_misses $context $pin_slews $pin_loads $table $centres] {
                dict set miss pin $pin
                dict set miss state $state
                dict lappend misses $name $miss
                # An interval ranks by its largest miss
                set owner [list $name $event]
                set interval [dict get $miss interval]
                set ratio [expr {[dict get $miss error] / [dict get $miss bound]}]
                if {![dict exists $missed $owner $interval] || $ratio > [dict get $missed $owner $interval ratio]} {
                    dict set missed $owner $interval [dict merge $miss [dict create ratio $ratio]]
                }
            }
        }
        if {$round > [dict get $refine rounds] || [dict size $missed] == 0} break

        # Sides of the missed intervals tell the axis that bends. Only axes
        # with room for a point are simulated.
        set jobs {}
        set open [dict create]
        dict for {owner intervals} $missed {
            lassign $owner name event
            set description [dict get $descriptions $name]
            lassign [dict get $description index [dict get $event pin]] pin_slews pin_loads
            set axes {}
            foreach {axis index} [list slew $pin_slews load $pin_loads] {
                if {[llength $index] < [dict get $refine max_points]} {
                    lappend axes $axis
                }
            }
            if {[llength $axes] == 0} continue
            dict set open $owner $axes
            set points [cell::side_points $context $description $event $pin_slews $pin_loads \
                [dict keys $intervals] [dict get $description step step] $axes]
            lappend jobs {*}[cell::transient_jobs $context $description $event side$round $points]
        }
        set results [run::jobs $root $cache $jobs]
        cell::note_keys keys $results

        # The centre of each split axis joins the pin's index, largest miss first
        set additions [dict create]
        set side_runs [dict create]
        dict for {owner axes_open} $open {
            set intervals [dict get $missed $owner]
            lassign $owner name event
            set description [dict get $descriptions $name]
            set pin [dict get $event pin]
            lassign [dict get $description index $pin] pin_slews pin_loads
            set sides [cell::gather $results $description $event side$round]
            dict set side_runs $owner $sides
            set split [cell::split_axes $context [dict get $centre_runs $owner] $sides $axes_open]
            dict for {interval miss} $intervals {
                dict lappend additions [list $name $pin] [list $miss [dict get $split $interval] [dict get $miss ratio]]
            }
        }
        set jobs {}
        dict for {owner found} $additions {
            lassign $owner name pin
            set description [dict get $descriptions $name]
            lassign [dict get $description index $pin] new_slews new_loads
            foreach entry [lsort -real -decreasing -index 2 $found] {
                lassign $entry miss bent
                set slew [format %.6g [dict get $miss slew]]
                set load [format %.6g [dict get $miss load]]
                if {"slew" in $bent && $slew ni $new_slews && [llength $new_slews] < [dict get $refine max_points]} {
                    lappend new_slews $slew
                }
                if {"load" in $bent && $load ni $new_loads && [llength $new_loads] < [dict get $refine max_points]} {
                    lappend new_loads $load
                }
            }
            set new_slews [lsort -real $new_slews]
            set new_loads [lsort -real $new_loads]
            puts "$name $pin: round $round, [llength $found] intervals off, index now [llength $new_slews] slews by [llength $new_loads] loads"
            dict set descriptions $name index $pin [list $new_slews $new_loads]
            set description [dict get $descriptions $name]
            foreach event [cell::arcs $description] {
                if {[dict get $event pin] ne $pin} continue
                set base [cell::job_name $description $event base]
                # A centre or side run on the new index is that grid point's run
                set owner [list $name $event]
                foreach runs [list centre_runs side_runs] {
                    if {![dict exists [set $runs] $owner]} continue
                    foreach run [dict get [set $runs] $owner] {
                        if {[format %.6g [dict get $run slew]] in $new_slews && [format %.6g [dict get $run load]] in $new_loads} {
                            dict set tables $base [cell::add_points [dict get $tables $base] [list $run]]
                        }
                    }
                }
                set table [dict get $tables $base]
                set points {}
                foreach point [cell::grid_points $context $description $event $new_slews $new_loads [dict get $description step step]] {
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
        dict for {jobname result} $results {
            lassign [split $jobname .] name pass pin state
            set base [join [list $name base $pin $state] .]
            dict set tables $base [cell::add_points [dict get $tables $base] [dict get $result points]]
        }
    }

    # RESULTS
    set output [dict create]
    dict for {name description} $descriptions {
        set events {}
        foreach event [dict get $description events] {
            dict set event table [dict get $tables [cell::job_name $description $event base]]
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
