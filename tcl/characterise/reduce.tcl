package require Tcl 8.6
set reduce_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $reduce_root tcl run files.tcl]
source [file join $reduce_root tcl characterise measure.tcl]
source [file join $reduce_root tcl run cache.tcl]
source [file join $reduce_root tcl devices sweep.tcl]
source [file join $reduce_root tcl profiles extract.tcl]
namespace eval reduce {}

# Lines that void the job
proc reduce::error_lines {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)|\merror:|failed!|aborted|singular matrix|timestep too small} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Point lines, counted
proc reduce::point_lines {log count width} {
    set points [dict create]
    set declared ""
    foreach line [split $log \n] {
        if {[regexp {^points\s+(\S+)} $line -> declared]} continue
        if {![regexp {^point\s} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $width + 2} {
            error "empty measurement in: $line"
        }
        foreach word [lrange $words 1 end] {
            if {![reduce::finite $word]} {
                error "unparsed value '$word' in: $line"
            }
        }
        dict set points [expr {int([lindex $words 1])}] [lrange $words 2 end]
    }
    if {$declared eq "" || int($declared) != $count} {
        error "ngspice ran [expr {$declared eq "" ? "no" : int($declared)}] points of $count"
    }
    if {[dict size $points] != $count} {
        error "ngspice wrote [dict size $points] point lines of $count"
    }
    return $points
}

# Tcl takes nan and inf for doubles, and ngspice can print either for a
# measurement that went wrong
proc reduce::finite {word} {
    return [expr {[string is double -strict $word] && ![catch {expr {abs($word) < inf}} finite] && $finite}]
}

proc reduce::negate {values} {
    return [lmap value $values {expr {-$value}}]
}

proc reduce::threshold {job name edge} {
    return [expr {[dict get $job header ${name}_$edge] / 100.0 * [dict get $job vdd]}]
}

# TRANSIENT POINTS

# Vectors of a point's wave by their part, the supply current turned to flow
# into the cell
proc reduce::point_wave {job index stop} {
    set wave [measure::read_wave wave$index]
    set names [dict create \
        input [string tolower "v([dict get $job input])"] \
        output [string tolower "v([dict get $job output])"] \
        supply i(vpwr) \
        ground i(vgnd) \
        stimulus [string tolower "i([dict get $job stimulus])"]]
    dict for {part name} $names {
        if {![dict exists $wave $name]} {
            error "waveform wave$index lacks $name"
        }
    }
    set times [dict get $wave time]
    if {abs([lindex $times end] - $stop) > 1e-15} {
        error "point $index stopped at [lindex $times end] s, not $stop s"
    }
    set vectors [dict create time $times]
    dict for {part name} $names {
        dict set vectors $part [dict get $wave $name]
    }
    # Currents fail in arithmetic, the voltages only here
    foreach part {input output} {
        measure::finite "waveform wave$index [dict get $names $part]" [dict get $vectors $part]
    }
    dict set vectors supply [reduce::negate [dict get $vectors supply]]
    return $vectors
}

# Our charges against ngspice's meas integ
proc reduce::invariant {job index ours theirs} {
    set agreement [dict get $job charge_agreement]
    set invariant 1
    foreach name {VPWR VGND} mine $ours other $theirs {
        if {![measure::charges_agree $mine $other [dict get $agreement pct] [dict get $agreement absolute]]} {
            # The step study records a coarse step that breaks the invariant and rejects it
            if {[dict get $job invariant] eq "fatal"} {
                error "point $index: $name charge $mine C by trapezoid against $other C by meas integ"
            }
            set invariant 0
        }
    }
    return $invariant
}

proc reduce::transient_point {job index point charges} {
    set vdd [dict get $job vdd]
    set stop [dict get $point stop]
    set wave [reduce::point_wave $job $index $stop]
    set times [dict get $wave time]
    set edge [dict get $point edge]
    set output_edge [dict get $point output_edge]

    # Charge invariant, peaks
    lassign [measure::rail $times [dict get $wave supply] 0 $stop] charge_vpwr main(VPWR) opposite(VPWR)
    lassign [measure::rail $times [dict get $wave ground] 0 $stop] charge_vgnd main(VGND) opposite(VGND)
    lassign $charges integral_vpwr integral_vgnd
    set integral_vpwr [expr {-$integral_vpwr}]
    set invariant [reduce::invariant $job $index \
        [list $charge_vpwr $charge_vgnd] [list $integral_vpwr $integral_vgnd]]

    # Input crossing, input charge
    set input_level [reduce::threshold $job input_threshold_pct $edge]
    set input_time [measure::crossing $times [dict get $wave input] $input_level $edge first]
    set result [dict merge $point [dict create invariant $invariant \
        charge_vpwr $charge_vpwr charge_vgnd $charge_vgnd \
        integral_vpwr $integral_vpwr integral_vgnd $integral_vgnd \
        peak_vpwr $main(VPWR) peak_vgnd $main(VGND) \
        opposite_vpwr $opposite(VPWR) opposite_vgnd $opposite(VGND) \
        input_charge [expr {abs([measure::trapezoid $times [dict get $wave stimulus] 0 $stop])}]]]

    # Settling, leakage before the input moves
    lassign [reduce::settling $job $point $wave \
        [dict create VPWR $charge_vpwr VGND $charge_vgnd] [array get main]] settled why leakage
    dict set result settled $settled
    if {!$settled && ![dict get $job allow_unsettled]} {
        error "point $index: not settled by $stop s ($why)"
    }

    # Delay and slew
    if {$output_edge ne "none" && ($settled || [dict get $job allow_unsettled])} {
        set result [dict merge $result [reduce::delay_slew $job $index $wave $output_edge $settled $input_time]]
    }

    # Rail profiles from the input's half swing
    set half_time [measure::crossing $times [dict get $wave input] [expr {0.5 * $vdd}] $edge first]
    set relative [lmap time $times {expr {$time - $half_time}}]
    foreach name {vpwr vgnd} part {supply ground} {
        set profile [profiles::extract_rail $relative [dict get $wave $part] $vdd [dict get $job lead]]
        dict set profile shape [lmap value [dict get $profile shape] {format %.6g $value}]
        dict set result profile_$name $profile
    }

    # Energy
    set leakage_energy [expr {$vdd * $leakage * $stop}]
    dict set result leakage_energy $leakage_energy
    set output [dict get $wave output]
    set swing [expr {[lindex $output end] - [lindex $output 0]}]
    dict set result energy [measure::internal_energy $vdd $charge_vpwr \
        [dict get $point load] $output_edge $leakage_energy $swing]
    return $result
}

# Settled output, and rail currents of an arc back within the band of their
# main peak, around the leakage before the event. A hidden event's stack
# nodes charge through off transistors with a current that falls as 1/t, so
# its rail charges must instead stop moving over the last stretch of the
# window. Returns the verdict, its reasons and the VPWR leakage current.
proc reduce::settling {job point wave charges main} {
    set vdd [dict get $job vdd]
    set stop [dict get $point stop]
    set output_edge [dict get $point output_edge]
    set times [dict get $wave time]

    # Settled output
    set final [lindex [dict get $wave output] end]
    switch -- $output_edge {
        rise    { set target $vdd }
        fall    { set target 0.0 }
        none    { set target [expr {[dict get $point output_level] ? $vdd : 0.0}] }
    }
    set band [expr {[dict get $job settled_pct] / 100.0}]
    set settled [expr {abs($final - $target) <= $band * $vdd}]
    set why "output at [format %.4g $final] V against $target V"

    # Rails
    set lead [dict get $job lead]
    foreach {name rail} [list VPWR [dict get $wave supply] VGND [dict get $wave ground]] {
        set leakage($name) [expr {[measure::trapezoid $times $rail 0 $lead] / $lead}]
        if {$output_edge eq "none"} {
            set from [expr {$stop - [dict get $job charge_stretch]}]
            set total [expr {[dict get $charges $name] - $leakage($name) * $stop}]
            set last [expr {[measure::trapezoid $times $rail $from $stop] - $leakage($name) * ($stop - $from)}]
            set allowed [expr {max([dict get $job charge_pct] / 100.0 * abs($total), [dict get $job charge_floor])}]
            if {abs($last) > $allowed} {
                set settled 0
                append why ", $name charge moves [format %.4g $last] C over the last [format %.4g [expr {$stop - $from}]] s"
            }
        } else {
            set rest [expr {abs([lindex $rail end] - $leakage($name))}]
            if {$rest > $band * abs([dict get $main $name])} {
                set settled 0
                append why ", $name [format %.4g $rest] A off its leakage"
            }
        }
    }
    return [list $settled $why $leakage(VPWR)]
}

# Delay from the input crossing and slew of the output. A load sweep runs
# past the largest slew, where crossings may be missing, and a point that
# did not settle then has neither.
proc reduce::delay_slew {job index wave output_edge settled input_time} {
    set levels [lmap name {output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        reduce::threshold $job $name $output_edge
    }]
    if {[catch {measure::last_crossings [dict get $wave time] [dict get $wave output] $levels $output_edge} crossings]} {
        if {$settled} {
            error "point $index: $crossings"
        }
        return {}
    }
    lassign $crossings output_time lower_time upper_time
    return [dict create delay [expr {$output_time - $input_time}] \
        transition [expr {abs($upper_time - $lower_time) / [dict get $job header slew_derate_from_library]}]]
}

# LEAKAGE POINTS

proc reduce::leakage_point {job values} {
    set vdd [dict get $job vdd]
    set power [expr {-$vdd * [lindex $values 0]}]
    foreach level [dict get $job levels] current [lrange $values 1 end] {
        set power [expr {$power - $level * $current}]
    }
    return $power
}

# JOB

# ngspice's user and system seconds, as bin/run-job records them
proc reduce::cpu {folder} {
    set words [regexp -all -inline {\S+} [files::read [file join $folder ngspice.cpu]]]
    if {[llength $words] != 2 || ![reduce::finite [lindex $words 0]] || ![reduce::finite [lindex $words 1]]} {
        error "garbled ngspice.cpu: $words"
    }
    return [expr {[lindex $words 0] + [lindex $words 1]}]
}

proc reduce::job {folder} {
    set job [files::read [file join $folder job.tcl]]
    set log [files::read [file join $folder ngspice.log]]

    # ngspice status and errors
    set status [string trim [files::read [file join $folder ngspice.status]]]
    if {$status ne "0"} {
        error "ngspice exited with status $status"
    }
    set errors [reduce::error_lines $log]
    if {[llength $errors] > 0} {
        error "ngspice printed: [lindex $errors 0]"
    }
    set results {}
    set here [pwd]
    cd $folder
    try {
        switch -- [dict get $job kind] {
            transient {
                set points [dict get $job points]
                set lines [reduce::point_lines $log [llength $points] 2]
                set index 0
                foreach point $points {
                    lappend results [reduce::transient_point $job $index $point [dict get $lines $index]]
                    incr index
                }
            }
            leakage {
                set points [dict get $job points]
                set width [expr {1 + [llength [dict get $job inputs]]}]
                set lines [reduce::point_lines $log [llength $points] $width]
                set index 0
                foreach point $points {
                    set levels {}
                    foreach pin [dict get $job inputs] {
                        lappend levels [expr {[dict get $point $pin] ? [dict get $job vdd] : 0.0}]
                    }
                    dict set job levels $levels
                    lappend results [dict merge $point \
                        [dict create power [reduce::leakage_point $job [dict get $lines $index]]]]
                    incr index
                }
            }
            sweep {
                set results [list [sweep::reduce $job]]
            }
            operating_point {
                set results [list [sweep::operating_point $job $log]]
            }
            small_signal {
                set results [list [sweep::small_signal $job $log]]
            }
            default {
                error "unknown job kind [dict get $job kind]"
            }
        }
    } finally {
        foreach wave [glob -nocomplain wave* {*}$sweep::files] {
            file delete $wave
        }
        cd $here
    }
    return [dict create points $results ngspice [dict get $job ngspice] cpu [reduce::cpu $folder]]
}

# A job folder reduced by a reducer proc into the cache, or its failure
# written beside it
proc reduce::store {folder reducer} {
    if {[catch {$reducer $folder} result]} {
        files::write [file join $folder failed] $result\n
        puts stderr "job [file normalize $folder] failed: $result"
        exit 1
    }
    set job [files::read [file join $folder job.tcl]]
    cache::store [dict get $job cache] [dict get $job key] $result
}

if {[info exists argv0] && [file tail $argv0] eq "reduce.tcl"} {
    reduce::store [lindex $argv 0] reduce::job
}
