package require Tcl 8.6
namespace eval inverter {
    # The output voltage of a step is taken when one more secant update would
    # move it by at most this share of the supply
    variable tolerance 1e-9
    variable iterations 60
}

# CHECKS

proc inverter::positive {what value} {
    if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
        error "$what '$value' is not a number above 0"
    }
}

proc inverter::count {what value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$what '$value' is not a whole number of at least 1"
    }
}

proc inverter::stage_values {stage} {
    if {[catch {dict size $stage}]} {
        error "stage is not a dict"
    }
    foreach key {edge slew load vdd n p n_width p_width} {
        if {![dict exists $stage $key]} {
            error "stage lacks $key"
        }
    }
    if {[dict get $stage edge] ni {rise fall}} {
        error "stage edge must be rise or fall, not '[dict get $stage edge]'"
    }
    foreach key {slew vdd n_width p_width} {
        inverter::positive "stage $key" [dict get $stage $key]
    }
    set load [dict get $stage load]
    if {![string is double -strict $load] || !($load >= 0 && $load < Inf)} {
        error "stage load '$load' is not a number of at least 0"
    }
}

# Thresholds of the library header for the input and the output edge
proc inverter::thresholds {header edge output_edge} {
    if {[catch {dict size $header}]} {
        error "thresholds are not a dict"
    }
    set keys [list input_threshold_pct_$edge output_threshold_pct_$output_edge]
    foreach which [list $edge $output_edge] {
        lappend keys slew_lower_threshold_pct_$which slew_upper_threshold_pct_$which
    }
    foreach key $keys {
        if {![dict exists $header $key]} {
            error "thresholds lack $key"
        }
        set value [dict get $header $key]
        if {![string is double -strict $value] || !($value > 0 && $value < 100)} {
            error "threshold $key '$value' is not a percentage above 0 and below 100"
        }
    }
    if {![dict exists $header slew_derate_from_library]} {
        error "thresholds lack slew_derate_from_library"
    }
    inverter::positive "threshold slew_derate_from_library" [dict get $header slew_derate_from_library]
    foreach which [list $edge $output_edge] {
        if {[dict get $header slew_lower_threshold_pct_$which] >= [dict get $header slew_upper_threshold_pct_$which]} {
            error "threshold slew_lower_threshold_pct_$which is not below slew_upper_threshold_pct_$which"
        }
    }
}

proc inverter::integrator_values {integrator} {
    if {[catch {dict size $integrator}]} {
        error "integrator is not a dict"
    }
    foreach key {per_ramp per_transition limit settled_pct} {
        if {![dict exists $integrator $key]} {
            error "integrator lacks $key"
        }
    }
    foreach key {per_ramp per_transition limit} {
        inverter::count "integrator $key" [dict get $integrator $key]
    }
    set settled [dict get $integrator settled_pct]
    if {![string is double -strict $settled] || !($settled > 0 && $settled < 100)} {
        error "integrator settled_pct '$settled' is not a percentage above 0 and below 100"
    }
}

# One device's fit for its place in the stage, as its law for fit::model and
# its capacitances in F: drain to its own rail, gate to drain, and the rest of
# the gate to its own rail. Lambda may not be negative, so that the step
# equation rises with the output voltage and has one root.
proc inverter::device {role fit width supply} {
    if {[catch {dict size $fit}]} {
        error "the $role device's fit is not a dict"
    }
    if {![dict exists $fit device]} {
        error "the $role device's fit lacks device"
    }
    set device [dict get $fit device]
    set named [device::polarity $device]
    foreach key {polarity l vdd vth0 b alpha kv lambda cg cgd cj} {
        if {![dict exists $fit $key]} {
            error "fit of $device lacks $key"
        }
    }
    set polarity [dict get $fit polarity]
    if {$polarity ne $named} {
        error "fit of $device has polarity '$polarity'"
    }
    if {$polarity ne $role} {
        error "$device has polarity $polarity and is given as the $role device"
    }
    foreach key {l vdd vth0 b alpha kv lambda cg cgd cj} {
        set value [dict get $fit $key]
        if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
            error "fit of $device: $key '$value' is not a number"
        }
        set $key $value
    }
    foreach key {l vdd b alpha kv} {
        if {!([set $key] > 0)} {
            error "fit of $device: $key [set $key] is not above 0"
        }
    }
    foreach key {lambda cg cgd cj} {
        if {[set $key] < 0} {
            error "fit of $device: $key [set $key] is below 0"
        }
    }
    if {$cgd > $cg} {
        error "fit of $device: cgd $cgd fF/um is above cg $cg fF/um"
    }
    if {$supply > $vdd} {
        error "fit of $device covers up to $vdd V, below the supply $supply V"
    }
    return [dict create device $device \
        law [list $vth0 $b $alpha $kv $lambda [expr {double($width) / $l}]] \
        drain [expr {1e-15 * $cj * $width}] \
        coupling [expr {1e-15 * $cgd * $width}] \
        rail [expr {1e-15 * ($cg - $cgd) * $width}]]
}

proc inverter::point_name {stage n p} {
    return [format {%s %g um with %s %g um at %g V, input %s, %.4g ps into %.4g fF} \
        [dict get $n device] [dict get $stage n_width] [dict get $p device] [dict get $stage p_width] \
        [dict get $stage vdd] [dict get $stage edge] \
        [expr {[dict get $stage slew] * 1e12}] [expr {[dict get $stage load] * 1e15}]]
}

# MODEL

# Channel current from drain to source. With the drain below the source the
# two swap, as the device is symmetric, so that the Miller kick past a rail
# meets the reverse current of the law rather than its parabola continued.
proc inverter::channel {vth0 b alpha kv lambda ratio vgs vds} {
    if {$vds >= 0.0} {
        return [fit::model $vth0 $b $alpha $kv $lambda $ratio $vgs $vds]
    }
    return [expr {-[fit::model $vth0 $b $alpha $kv $lambda $ratio [expr {$vgs - $vds}] [expr {-$vds}]]}]
}

# One step of BDF2 in the charge of the output node, q = C V - Cc Vin, as
#   floor V - known - span (Ip - In) = 0
# with floor = (1 + 2r) C and span = (1 + r) h for a step h that is r times
# the one before it, 3 C and 2 h at equal steps. The left side rises with V
# at a slope of at least floor, so a secant that leaves the bracket of known
# signs is replaced by bisection. Returns V, the n and p channel currents at
# V and the last slope.
proc inverter::solve {n_law p_law vdd floor vin known span guess slope point} {
    variable tolerance
    variable iterations
    set limit [expr {$tolerance * $vdd}]
    set low -Inf
    set high Inf
    set v $guess
    for {set count 0} {$count < $iterations} {incr count} {
        set i_n [inverter::channel {*}$n_law $vin $v]
        set i_p [inverter::channel {*}$p_law [expr {$vdd - $vin}] [expr {$vdd - $v}]]
        set residual [expr {$floor * $v - $known - $span * ($i_p - $i_n)}]
        if {$residual == 0.0} {
            return [list $v $i_n $i_p $slope]
        }
        if {$residual > 0} {
            set high $v
        } else {
            set low $v
        }

        # Secant slope, never below the floor
        if {$count > 0 && $v != $last} {
            set slope [expr {($residual - $last_residual) / ($v - $last)}]
        }
        if {!($slope >= $floor)} {
            set slope $floor
        }
        set next [expr {$v - $residual / $slope}]
        if {abs($next - $v) <= $limit} {
            return [list $v $i_n $i_p $slope]
        }
        # Both bounds are known whenever the secant leaves them
        if {!($next > $low && $next < $high)} {
            set next [expr {0.5 * ($low + $high)}]
        }
        set last $v
        set last_residual $residual
        set v $next
    }
    error "$point: no output voltage within [format %.3g $limit] V after $iterations iterations at Vin [format %.6g $vin] V"
}

# INTEGRATION

# Step count of each vertex of the edge from the first sample, one step
# before the foot, and the input's slope after and before each vertex
proc inverter::vertices {point times volts step} {
    set counts {}
    foreach time $times {
        set count [expr {$time / $step}]
        if {abs($count - round($count)) > 1e-6} {
            error "$point: edge vertex at [format %.6g $time] s is not a whole number of steps of [format %.6g $step] s"
        }
        lappend counts [expr {round($count) + 1}]
    }
    set after {}
    for {set index 0} {$index < [llength $times] - 1} {incr index} {
        lappend after [expr {([lindex $volts $index+1] - [lindex $volts $index]) \
            / ([lindex $times $index+1] - [lindex $times $index])}]
    }
    lappend after 0.0
    return [list $counts $after [linsert [lrange $after 0 end-1] 0 0.0]]
}

# Input level at a step of the edge and its slope on each side of a vertex
proc inverter::input {counts volts after before index count} {
    set first [lindex $counts $index]
    if {$index == [llength $counts] - 1} {
        return [list [lindex $volts end] [expr {$count == $first ? [list [lindex $before end] 0.0] : 0.0}]]
    }
    set level [lindex $volts $index]
    set vin [expr {$level + ([lindex $volts $index+1] - $level) \
        * double($count - $first) / ([lindex $counts $index+1] - $first)}]
    set rates [lindex $after $index]
    if {$count == $first} {
        set rates [list [lindex $before $index] $rates]
    }
    return [list $vin $rates]
}

# One integration from rest one step before the foot of the input edge
# until the edge has ended and the output is within the band of its final
# rail, at step while the edge moves and at step_after once it has ended.
# Times are from the foot. The rail currents take the displacement currents
# through each device's drain and gate-to-rail capacitance, with the input's
# slope exact and the output's from the node equation. At a vertex of the
# edge the input's slope jumps, and the currents are sampled twice at its
# time, before and after the jump, so that peaks and charges hold both
# sides. VPWR is the current into the cell from VPWR and VGND the current
# out of the cell into VGND, the signs of ngspice's -i(vpwr) and i(vgnd).
#
# After the edge the step grows by a ratio r, about 100 at 10 ps into
# 100 fF. The first step after it takes BDF2's coefficients for unequal
# steps, which stay second order and are the fixed-step ones at r = 1. One
# backward-Euler step there instead moved that point's fall delay by
# 0.004 %, where these coefficients keep it within 0.00004 % of a run at
# the edge's step throughout. An error in the edge's last difference is
# carried over scaled by r^2 / (1 + 2r), and each equal step after it
# damps it by a third.
proc inverter::run {setup step step_after} {
    dict with setup {}
    lassign [inverter::vertices $point $times $volts $step] counts after before
    set last_index [expr {[llength $counts] - 1}]
    set end_count [lindex $counts end]
    set end_time [expr {($end_count - 1) * $step}]
    set index 0
    set vin [lindex $volts 0]
    set vin_previous $vin
    set v $start
    set v_previous $v
    set previous_step $step
    set slope [expr {3.0 * $total}]
    set sample_times [expr {-$step}]
    set inputs $vin
    set outputs $v
    set vpwr $rest_p
    set vgnd $rest_n
    set count 0
    while {!($count >= $end_count && abs($v - $target) <= $band)} {
        if {[incr count] > $limit} {
            error "$point: needs more than $limit steps of [format %.4g $step] s and [format %.4g $step_after] s"
        }

        # Input
        if {$count <= $end_count} {
            while {$index < $last_index && [lindex $counts $index+1] <= $count} {
                incr index
            }
            lassign [inverter::input $counts $volts $after $before $index $count] vin_next rates
            set this_step $step
            set time [expr {($count - 1) * $step}]
        } else {
            set vin_next [lindex $volts end]
            set rates 0.0
            set this_step $step_after
            set time [expr {$end_time + ($count - $end_count) * $step_after}]
        }

        # Output
        set ratio [expr {$this_step / $previous_step}]
        set floor [expr {(1.0 + 2.0 * $ratio) * $total}]
        set known [expr {(1.0 + 2.0 * $ratio) * $coupling * $vin_next \
            + (1.0 + $ratio) ** 2 * ($total * $v - $coupling * $vin) \
            - $ratio ** 2 * ($total * $v_previous - $coupling * $vin_previous)}]
        lassign [inverter::solve $n_law $p_law $vdd $floor $vin_next $known [expr {(1.0 + $ratio) * $this_step}] \
            [expr {$v + $ratio * ($v - $v_previous)}] $slope $point] v_next i_n i_p slope

        # Samples
        foreach rate $rates {
            set dv [expr {($i_p - $i_n + $coupling * $rate) / $total}]
            lappend sample_times $time
            lappend inputs $vin_next
            lappend outputs $v_next
            lappend vpwr [expr {$i_p - $drain_p * $dv - $rail_p * $rate}]
            lappend vgnd [expr {$i_n + $drain_n * $dv + $rail_n * $rate}]
        }
        set previous_step $this_step
        set v_previous $v
        set v $v_next
        set vin_previous $vin
        set vin $vin_next
    }
    return [dict create steps $count time $sample_times input $inputs output $outputs vpwr $vpwr vgnd $vgnd]
}

# Delay and transition at the library's thresholds, as reduce::delay_slew
# takes them, the input crossing from the edge's own vertices. Charges and
# peaks of both rails as measure::rail gives them.
proc inverter::figures {setup header samples} {
    dict with setup {}
    set vdd_pct [expr {$vdd / 100.0}]
    set in_level [expr {[dict get $header input_threshold_pct_$edge] * $vdd_pct}]
    set input_time [measure::crossing $times $volts $in_level $edge first]
    set levels [lmap name {output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        expr {[dict get $header ${name}_$output_edge] * $vdd_pct}
    }]
    if {[catch {measure::last_crossings [dict get $samples time] [dict get $samples output] \
            $levels $output_edge} crossings]} {
        error "$point: $crossings"
    }
    lassign $crossings output_time lower_time upper_time
    set result [dict create point $point output_edge $output_edge \
        input_time $input_time output_time $output_time delay [expr {$output_time - $input_time}] \
        transition [expr {abs($upper_time - $lower_time) / [dict get $header slew_derate_from_library]}]]
    set times [dict get $samples time]
    foreach rail {vpwr vgnd} {
        lassign [measure::rail $times [dict get $samples $rail] [lindex $times 0] [lindex $times end]] \
            charge main opposite
        dict set result charge_$rail $charge
        dict set result peak_$rail $main
        dict set result opposite_$rail $opposite
    }
    return $result
}

# The largest step not above the given one that divides the spacing of the
# edge's vertices, ramp times blend over segments, so that every corner of
# the edge is a time point, as ngspice's breakpoints make it. No step is
# above the spacing. With the corners between time points, the opposite
# VPWR lobe at the end of the hd pair's 10 ps edge into 0.5 fF moved by
# 0.49 % when the step was halved.
proc inverter::aligned {spacing step} {
    return [expr {$spacing / ceil($spacing / $step - 1e-9)}]
}

# STAGE

# The characterisation's input edge at one slew, from the foot, as times,
# levels, ramp and the spacing of its vertices
proc inverter::edge {header shape slew edge from vdd} {
    foreach key {blend segments} {
        if {[catch {dict exists $shape $key} exists] || !$exists} {
            error "edge shape lacks $key"
        }
    }
    set ramp [job::ramp [dict create header $header] $slew $edge]
    set blend [dict get $shape blend]
    set segments [dict get $shape segments]
    set times {}
    set volts {}
    foreach vertex [deck::edge_shape $blend $segments] {
        lassign $vertex time share
        lappend times [expr {$time * $ramp}]
        lappend volts [expr {$from + $share * ($vdd - 2.0 * $from)}]
    }
    return [list $times $volts $ramp [expr {$ramp * $blend / $segments}]]
}

# A stage input given as levels at equal spacing from time 0, as a later
# stage of a chain takes the output of the one before it. It starts at the
# rail that the edge leaves and ends at the other, so that the stage is at
# rest before and after. Ramp is the time that the step rule takes as the
# edge's ramp.
proc inverter::waveform {point waveform from to} {
    if {[catch {dict size $waveform}]} {
        error "$point: input waveform is not a dict"
    }
    foreach key {spacing ramp volts} {
        if {![dict exists $waveform $key]} {
            error "$point: input waveform lacks $key"
        }
    }
    foreach key {spacing ramp} {
        inverter::positive "$point: input waveform $key" [dict get $waveform $key]
    }
    set volts [dict get $waveform volts]
    if {[llength $volts] < 2} {
        error "$point: input waveform has fewer than 2 levels"
    }
    foreach level $volts {
        if {![string is double -strict $level] || !($level > -Inf && $level < Inf)} {
            error "$point: input waveform level '$level' is not a number"
        }
    }
    if {[lindex $volts 0] != $from || [lindex $volts end] != $to} {
        error "$point: input waveform runs from [lindex $volts 0] to [lindex $volts end] V, not from $from to $to V"
    }
    set spacing [dict get $waveform spacing]
    set times {}
    for {set index 0} {$index < [llength $volts]} {incr index} {
        lappend times [expr {$index * $spacing}]
    }
    return [list $times $volts [dict get $waveform ramp] $spacing]
}

# Capacitances of the output node in F: the coupling of input and output,
# drain to each rail, input to each rail, and held, from the output to nodes
# that sources outside the cell hold, which like the load adds to no rail's
# current. A reduced stage gives its own, summed over the cell's devices;
# otherwise they follow the two widths.
proc inverter::capacitance {point stage n p} {
    set keys {coupling drain_n drain_p rail_n rail_p held}
    if {![dict exists $stage capacitance]} {
        return [dict create coupling [expr {[dict get $n coupling] + [dict get $p coupling]}] \
            drain_n [dict get $n drain] drain_p [dict get $p drain] rail_n [dict get $n rail] rail_p [dict get $p rail] \
            held 0.0]
    }
    set given [dict get $stage capacitance]
    if {[catch {dict size $given}]} {
        error "$point: stage capacitance is not a dict"
    }
    set capacitance [dict create]
    foreach key $keys {
        if {![dict exists $given $key]} {
            error "$point: stage capacitance lacks $key"
        }
        set value [dict get $given $key]
        if {![string is double -strict $value] || !($value >= 0 && $value < Inf)} {
            error "$point: stage capacitance $key '$value' is not a number of at least 0"
        }
        dict set capacitance $key $value
    }
    return $capacitance
}

# Checks of one stage and everything that its runs share. Besides what
# inverter::run takes, the setup holds the ramp, the spacing of the edge's
# vertices and the shortest output transition: the slew thresholds' share
# of the swing at the pulling device's current with gate and drain at the
# supply. No point between the thresholds draws more from that device, and
# the input's coupling only works against the output, so no transition is
# shorter.
proc inverter::setup {stage header shape integrator} {
    inverter::stage_values $stage
    inverter::integrator_values $integrator
    set edge [dict get $stage edge]
    set output_edge [expr {$edge eq "rise" ? "fall" : "rise"}]
    inverter::thresholds $header $edge $output_edge
    set vdd [expr {double([dict get $stage vdd])}]
    set n [inverter::device n [dict get $stage n] [dict get $stage n_width] $vdd]
    set p [inverter::device p [dict get $stage p] [dict get $stage p_width] $vdd]
    set point [inverter::point_name $stage $n $p]

    # Input edge
    set from [expr {$edge eq "rise" ? 0.0 : $vdd}]
    if {[dict exists $stage waveform]} {
        lassign [inverter::waveform $point [dict get $stage waveform] $from [expr {$vdd - $from}]] \
            times volts ramp spacing
    } else {
        lassign [inverter::edge $header $shape [dict get $stage slew] $edge $from $vdd] times volts ramp spacing
    }

    # Output node
    set capacitance [inverter::capacitance $point $stage $n $p]
    dict with capacitance {}
    set total [expr {[dict get $stage load] + $drain_n + $drain_p + $coupling + $held}]
    if {!($total > 0)} {
        error "$point: the output node carries no capacitance"
    }
    set start [expr {$vdd - $from}]
    set rest_n [inverter::channel {*}[dict get $n law] $from $start]
    set rest_p [inverter::channel {*}[dict get $p law] [expr {$vdd - $from}] [expr {$vdd - $start}]]
    if {$rest_n != 0.0 || $rest_p != 0.0} {
        error "$point: the stage conducts at rest (n [format %.4g $rest_n] A, p [format %.4g $rest_p] A)"
    }

    # Shortest transition
    set role [expr {$edge eq "rise" ? "n" : "p"}]
    set drive [inverter::channel {*}[dict get [set $role] law] $vdd $vdd]
    if {!($drive > 0)} {
        error "$point: the $role device carries no current at full drive"
    }
    set share [expr {([dict get $header slew_upper_threshold_pct_$output_edge] \
        - [dict get $header slew_lower_threshold_pct_$output_edge]) / 100.0}]
    set shortest [expr {$share * $vdd * $total / $drive / [dict get $header slew_derate_from_library]}]

    return [dict create point $point edge $edge output_edge $output_edge vdd $vdd \
        times $times volts $volts start $start target $from \
        band [expr {[dict get $integrator settled_pct] / 100.0 * $vdd}] \
        limit [dict get $integrator limit] total $total coupling $coupling \
        n_law [dict get $n law] p_law [dict get $p law] rest_n $rest_n rest_p $rest_p \
        drain_n $drain_n drain_p $drain_p rail_n $rail_n rail_p $rail_p \
        ramp $ramp spacing $spacing shortest $shortest]
}

# One CMOS stage driven by the characterisation's input edge. Stage: edge
# (of the input, rise or fall), slew and load in s and F, vdd, the n and p
# fits as dicts of the .fit files and their widths n_width and p_width in
# um. Header: the library's thresholds and slew derate. Shape: the corner's
# edge blend and segments. Integrator: per_ramp and per_transition, the
# counts of steps a ramp and a transition, limit, the most steps of one
# run, and settled_pct, the band around the final rail that ends a run.
#
# A coarse run gives the output transition, as the characterisation's step
# rule takes its transition from a coarse run of the point itself. While the
# edge moves the coarse run steps at the ramp over per_ramp, and after it
# at the larger of that and the shortest transition over per_transition, so
# that a fast edge into a large load does not cross the long tail at the
# ramp's step. The run that gives the figures steps at the lesser of the
# ramp over per_ramp and the transition over per_transition while the edge
# moves, and at the transition over per_transition after it.
proc inverter::integrate {stage header shape integrator} {
    set setup [inverter::setup $stage $header $shape $integrator]
    set ramp [dict get $setup ramp]
    set spacing [dict get $setup spacing]
    set per_ramp [dict get $integrator per_ramp]
    set per_transition [dict get $integrator per_transition]
    try {
        set coarse [inverter::aligned $spacing [expr {$ramp / $per_ramp}]]
        set coarse_after [expr {max($coarse, [dict get $setup shortest] / $per_transition)}]
        set samples [inverter::run $setup $coarse $coarse_after]
        set coarse_steps [dict get $samples steps]
        set coarse_transition [dict get [inverter::figures $setup $header $samples] transition]
        set step [inverter::aligned $spacing [expr {min($coarse, $coarse_transition / $per_transition)}]]
        set step_after [expr {$coarse_transition / $per_transition}]
        set samples [inverter::run $setup $step $step_after]
        set result [inverter::figures $setup $header $samples]
    } trap ARITH {message} {
        error "[dict get $setup point]: $message"
    }
    return [dict merge $result [dict create ramp $ramp step $step step_after $step_after \
        steps [dict get $samples steps] coarse_step $coarse coarse_step_after $coarse_after \
        coarse_steps $coarse_steps coarse_transition $coarse_transition \
        samples [dict remove $samples steps]]]
}

# CHAIN

# Levels of a run's output at equal spacing from its first sample, ending
# at the rail it settles to. Of two samples at one time the later is taken.
proc inverter::resampled {times levels spacing final} {
    set first [lindex $times 0]
    set last [lindex $times end]
    set count [expr {int(floor(($last - $first) / $spacing))}]
    set volts {}
    set index 0
    set end [expr {[llength $times] - 1}]
    for {set step 0} {$step <= $count} {incr step} {
        set time [expr {$first + $step * $spacing}]
        while {$index < $end - 1 && [lindex $times $index+1] <= $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $levels $index]
        set v1 [lindex $levels $index+1]
        if {$t1 > $t0 && $time < $t1} {
            lappend volts [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        } else {
            lappend volts $v1
        }
    }
    lappend volts $final
    return $volts
}

# Sum of the stages' rail currents on the union of their sample times, each
# stage at rest before its first sample and after its last
proc inverter::summed {runs rail} {
    set union {}
    foreach run $runs {
        lappend union {*}[dict get $run time]
    }
    set union [lsort -real -unique $union]
    set total [lrepeat [llength $union] 0.0]
    foreach run $runs {
        set times [dict get $run time]
        set values [dict get $run $rail]
        set end [expr {[llength $times] - 1}]
        set index 0
        set position 0
        foreach time $union {
            if {$time >= [lindex $times 0] && $time <= [lindex $times end]} {
                while {$index < $end && [lindex $times $index+1] <= $time} {
                    incr index
                }
                if {$index == $end || [lindex $times $index] == $time} {
                    set value [lindex $values $index]
                } else {
                    set t0 [lindex $times $index]
                    set v0 [lindex $values $index]
                    set value [expr {$v0 + ([lindex $values $index+1] - $v0) \
                        * ($time - $t0) / ([lindex $times $index+1] - $t0)}]
                }
                lset total $position [expr {[lindex $total $position] + $value}]
            }
            incr position
        }
    }
    return [list $union $total]
}

# A chain of stages, each driven by the output of the one before it. The
# first stage takes the characterisation's edge at its slew. A later stage
# takes the output before it at a spacing of its ramp over per_ramp, the
# ramp being the straight ramp of that output's transition. Each stage but
# the last carries the next one's input capacitance as its load, as the
# reduction gives it. Delay is from the first input to the last output at
# the library's thresholds, the transition the last output's, and peaks and
# charges are of the stages' summed rail currents.
proc inverter::chain {stages header shape integrator} {
    if {[catch {llength $stages} count] || $count == 0} {
        error "a chain needs at least one stage"
    }
    set runs {}
    set offset 0.0
    set previous {}
    foreach stage $stages {
        if {[llength $runs] > 0} {
            set before [lindex $runs end]
            set output_edge [dict get $before output_edge]
            set share [expr {([dict get $header slew_upper_threshold_pct_$output_edge] \
                - [dict get $header slew_lower_threshold_pct_$output_edge]) / 100.0}]
            set ramp [expr {[dict get $before transition] * [dict get $header slew_derate_from_library] / $share}]
            set spacing [expr {$ramp / [dict get $integrator per_ramp]}]
            set samples [dict get $before samples]
            set vdd [dict get $stage vdd]
            set final [expr {$output_edge eq "rise" ? $vdd : 0.0}]
            dict set stage edge $output_edge
            dict set stage slew [dict get $before transition]
            dict set stage waveform [dict create spacing $spacing ramp $ramp \
                volts [inverter::resampled [dict get $samples time] [dict get $samples output] $spacing $final]]
            set offset [expr {$offset + [lindex [dict get $samples time] 0]}]
        }
        set result [inverter::integrate $stage $header $shape $integrator]
        dict set result offset $offset
        lappend runs $result
    }
    return [inverter::chain_figures $runs $header]
}

proc inverter::chain_figures {runs header} {
    set first [lindex $runs 0]
    set last [lindex $runs end]
    if {[llength $runs] == 1} {
        return [dict merge $first [dict create stages [list [dict remove $first samples]]]]
    }
    set shifted {}
    foreach run $runs {
        set samples [dict get $run samples]
        set offset [dict get $run offset]
        dict set samples time [lmap time [dict get $samples time] {expr {$time + $offset}}]
        lappend shifted $samples
    }
    set result [dict create point [dict get $first point] output_edge [dict get $last output_edge] \
        delay [expr {[dict get $last output_time] + [dict get $last offset] - [dict get $first input_time]}] \
        transition [dict get $last transition]]
    foreach rail {vpwr vgnd} {
        lassign [inverter::summed $shifted $rail] times values
        lassign [measure::rail $times $values [lindex $times 0] [lindex $times end]] charge main opposite
        dict set result charge_$rail $charge
        dict set result peak_$rail $main
        dict set result opposite_$rail $opposite
    }
    dict set result stages [lmap run $runs {dict remove $run samples}]
    return $result
}
