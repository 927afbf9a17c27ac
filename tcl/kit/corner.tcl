package require Tcl 8.6
namespace eval corner {}

# Required keys
set corner::required {
    name kit library section liberty vdd temperature gmin
    {slew minimum} {slew maximum} {slew points}
    {load minimum} {load points}
    {largest_load input_slew} {largest_load from} {largest_load to}
    {largest_load points} {largest_load step} {largest_load round}
    {step candidates} {step coarse} {step transition_divisor} {step tolerance_pct}
    {step floors delay} {step floors transition} {step floors peak_vpwr}
    {step floors peak_vgnd} {step floors opposite_vpwr} {step floors opposite_vgnd}
    {step floors charge_vpwr} {step floors charge_vgnd}
    job_points
    {refine rounds} {refine max_points} {refine bound_pct} {refine bound_ps}
    {refine profile peak_pct} {refine profile peak_floor} {refine profile charge_pct}
    {refine profile charge_floor} {refine profile time_pct} {refine profile time_floor}
    {window lead} {window settle} {window settle_per_slew} {window hidden_settle} {window settled_pct}
    {window charge_stretch} {window charge_pct} {window charge_floor} {window extensions}
    {edge blend} {edge segments}
    {charge_agreement pct} {charge_agreement absolute}
    cells chains references {unseen points} {unseen seed}
    {unseen profile_arc} {unseen profile_hidden} {unseen profile_seed}
    {playback peak_pct} {playback peak_floor} {playback charge_pct} {playback charge_floor}
    {playback time_pct} {playback time_floor} {playback significance}
    {integrator per_ramp} {integrator per_transition} {integrator limit} {integrator settled_pct}
    {second_pass iterations} {second_pass tolerance}
    {devices cells} {devices chains}
    {devices sweep step} {devices sweep vds_linear} {devices sweep curves}
    {devices sweep ramp_step} {devices sweep leakage_pct}
    {devices small_signal frequency} {devices small_signal biases}
    {devices fit iterations} {devices fit target_pct}
}

# Numbers above zero
set corner::positive {
    vdd gmin {slew minimum} {load minimum}
    {largest_load input_slew} {largest_load from} {largest_load step} {largest_load round}
    {step coarse} {step transition_divisor} {step tolerance_pct}
    {step floors delay} {step floors transition} {step floors peak_vpwr}
    {step floors peak_vgnd} {step floors opposite_vpwr} {step floors opposite_vgnd}
    {step floors charge_vpwr} {step floors charge_vgnd}
    {refine bound_pct} {refine bound_ps}
    {refine profile peak_pct} {refine profile peak_floor} {refine profile charge_pct}
    {refine profile charge_floor} {refine profile time_pct} {refine profile time_floor}
    {playback peak_pct} {playback peak_floor} {playback charge_pct} {playback charge_floor}
    {playback time_pct} {playback time_floor} {playback significance}
    {window settle} {window settle_per_slew} {window hidden_settle} {window settled_pct}
    {window charge_stretch} {window charge_pct} {window charge_floor}
    {edge blend} {charge_agreement pct} {charge_agreement absolute}
    {integrator settled_pct} {second_pass tolerance}
    {devices sweep step} {devices sweep vds_linear} {devices sweep ramp_step}
    {devices sweep leakage_pct} {devices small_signal frequency} {devices fit target_pct}
}

# Counts and their least values
set corner::counts {
    {slew points} 2 {load points} 2 {largest_load points} 2 job_points 1
    {refine rounds} 0 {refine max_points} 2 {window extensions} 0 {edge segments} 1 {unseen points} 1 {unseen seed} 1
    {unseen profile_arc} 1 {unseen profile_hidden} 1 {unseen profile_seed} 1
    {integrator per_ramp} 1 {integrator per_transition} 1 {integrator limit} 1 {second_pass iterations} 1
    {devices sweep curves} 2 {devices small_signal biases} 2 {devices fit iterations} 1
}

# Corner file, checked before any job
proc corner::read {root name} {
    set path [file join $root config $name.tcl]
    if {![file isfile $path]} {
        error "unknown corner $name: no $path"
    }
    return [corner::load $path $name]
}

proc corner::load {path name} {
    set corner [dict create]
    if {[catch {source $path} message]} {
        error "corner file $path: $message"
    }
    corner::check $path $corner $name
    return $corner
}

proc corner::check {path corner name} {
    # Missing keys
    set problems {}
    foreach key $corner::required {
        if {[catch {dict exists $corner {*}$key} found] || !$found} {
            lappend problems "lacks $key"
        }
    }
    if {[llength $problems] > 0} {
        error "corner file $path: [join $problems {, }]"
    }
    # Numbers and counts
    if {[dict get $corner name] ne $name} {
        lappend problems "name [dict get $corner name] is not the file's name $name"
    }
    foreach key [concat $corner::positive {temperature {window lead}}] {
        set value [dict get $corner {*}$key]
        if {![string is double -strict $value]} {
            lappend problems "$key '$value' is not a number"
        } elseif {$key ni {temperature {window lead}} && $value <= 0} {
            lappend problems "$key $value is not above 0"
        }
    }
    foreach {key least} $corner::counts {
        set value [dict get $corner {*}$key]
        if {![string is integer -strict $value] || $value < $least} {
            lappend problems "$key '$value' is not a whole number of at least $least"
        }
    }
    if {[llength $problems] > 0} {
        error "corner file $path: [join $problems {, }]"
    }
    # Ranges of the grids
    foreach {low high} {{slew minimum} {slew maximum} {largest_load from} {largest_load to}} {
        set a [dict get $corner {*}$low]
        set b [dict get $corner {*}$high]
        if {![string is double -strict $b]} {
            lappend problems "$high '$b' is not a number"
        } elseif {$b <= $a} {
            lappend problems "$low $a is not below $high $b"
        }
    }
    # Each candidate halves the last
    set candidates [dict get $corner step candidates]
    if {[llength $candidates] < 2} {
        lappend problems "step candidates {$candidates} hold fewer than two steps"
    }
    set previous ""
    foreach candidate $candidates {
        if {![string is double -strict $candidate] || $candidate <= 0} {
            lappend problems "step candidate '$candidate' is not above 0"
            break
        }
        if {$previous ne "" && abs($candidate - $previous / 2.0) > 1e-9 * $previous} {
            lappend problems "step candidate $candidate is not half of $previous"
        }
        set previous $candidate
    }
    if {[lindex $candidates 0] ne "" && [dict get $corner step coarse] != [lindex $candidates 0]} {
        lappend problems "step coarse [dict get $corner step coarse] is not the first candidate [lindex $candidates 0]"
    }
    if {[dict get $corner window charge_stretch] >= [dict get $corner window hidden_settle]} {
        lappend problems "window charge_stretch [dict get $corner window charge_stretch] is not below window hidden_settle [dict get $corner window hidden_settle]"
    }
    # Cell functions
    if {[dict size [dict get $corner cells]] == 0} {
        lappend problems "cells is empty"
    }
    dict for {cell settings} [dict get $corner cells] {
        if {[catch {dict exists $settings function} found] || !$found} {
            lappend problems "cell $cell lacks function"
        }
    }
    if {[llength $problems] > 0} {
        error "corner file $path: [join $problems {, }]"
    }
    corner::check_devices $path $corner
    corner::check_edge $path $corner
}

# The two blends of an edge must not meet
proc corner::check_edge {path corner} {
    set blend [dict get $corner edge blend]
    if {$blend >= 1} {
        error "corner file $path: edge blend $blend is not below 1"
    }
}

# Device cells, chain sizes and the sweep step
proc corner::check_devices {path corner} {
    set problems {}
    if {[llength [dict get $corner devices cells]] == 0} {
        lappend problems "devices cells is empty"
    }
    set supplies [list [dict get $corner vdd]]
    if {[catch {dict size [dict get $corner devices chains]}]} {
        lappend problems "devices chains is not a dict"
    } else {
        dict for {device size} [dict get $corner devices chains] {
            foreach key {w l vdd} {
                if {[catch {dict get $size $key} value]} {
                    lappend problems "chain device $device lacks $key"
                } elseif {![string is double -strict $value] || $value <= 0} {
                    lappend problems "chain device $device $key '$value' is not above 0"
                } elseif {$key eq "vdd"} {
                    lappend supplies $value
                }
            }
        }
    }
    # Whole steps to each supply
    set step [dict get $corner devices sweep step]
    set linear [dict get $corner devices sweep vds_linear]
    foreach supply [lsort -unique -real $supplies] {
        set steps [expr {$supply / $step}]
        if {abs($steps - round($steps)) > 1e-6} {
            lappend problems "devices sweep step $step does not divide the supply $supply V"
        }
        if {$linear >= $supply} {
            lappend problems "devices sweep vds_linear $linear is not below the supply $supply V"
        }
    }
    if {[llength $problems] > 0} {
        error "corner file $path: [join $problems {, }]"
    }
}
