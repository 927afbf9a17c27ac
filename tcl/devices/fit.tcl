package require Tcl 8.6
package require math::optimize
namespace eval fit {
    variable least_points 5
    variable least_charges 2
    variable fitted_above 0.1

    # Relative spread of the objective over the simplex, as nelderMead tests
    # it. On exact data the objective falls towards zero and the test becomes
    # an absolute one, the worst vertex below tolerance^2 / 2.
    variable tolerance 1e-8
    variable unphysical 1e30
}

# MODEL

# Magnitudes in V, A and um. Lambda scales the parabola of the linear region as
# well as the saturation current, so that both the current and its slope are
# continuous at Vdsat.
proc fit::current {params w l vgs vds} {
    set values {}
    foreach name {vth0 b alpha kv lambda} {
        if {![dict exists $params $name]} {
            error "parameters lack $name"
        }
        lappend values [dict get $params $name]
    }
    return [fit::model {*}$values [expr {double($w) / $l}] $vgs $vds]
}

proc fit::model {vth0 b alpha kv lambda ratio vgs vds} {
    if {$vgs <= $vth0} {
        return 0.0
    }
    set overdrive [expr {$vgs - $vth0}]
    set saturation [expr {$b * $ratio * $overdrive ** $alpha * (1.0 + $lambda * $vds)}]
    set knee [expr {$kv * $overdrive ** (0.5 * $alpha)}]
    if {$vds >= $knee} {
        return $saturation
    }
    set x [expr {$vds / $knee}]
    return [expr {$saturation * (2.0 - $x) * $x}]
}

# DATA

# Checks the sweeps of one device and returns them as magnitudes
proc fit::magnitudes {data} {
    variable least_points
    variable least_charges
    if {[catch {dict size $data}]} {
        error "device data is not a dict"
    }
    if {![dict exists $data device]} {
        error "device data lacks its device name"
    }
    set device [dict get $data device]
    foreach key {polarity w l vdd idvg_lin idvg_sat idvd gate_charge drain_charge gate_drain_charge} {
        if {![dict exists $data $key]} {
            error "$device: no $key"
        }
    }
    set polarity [dict get $data polarity]
    if {$polarity eq "n"} {
        set sign 1.0
    } elseif {$polarity eq "p"} {
        set sign -1.0
    } else {
        error "$device: polarity must be n or p, not '$polarity'"
    }
    set result [dict create device $device polarity $polarity]
    foreach key {w l vdd} {
        set value [dict get $data $key]
        if {![string is double -strict $value] || !($value > 0)} {
            error "$device: $key must be a positive number, not '$value'"
        }
        dict set result $key [expr {double($value)}]
    }
    foreach name {idvg_lin idvg_sat} {
        dict set result $name [fit::sweep $device $name [dict get $data $name] \
            $polarity $sign vds {vgs id} $least_points]
    }
    if {[catch {llength [dict get $data idvd]} count] || $count == 0} {
        error "$device idvd: not a list of curves"
    }
    set curves {}
    set index 0
    foreach curve [dict get $data idvd] {
        incr index
        set curve [fit::sweep $device "idvd curve $index" $curve \
            $polarity $sign vgs {vds id} $least_points]
        lappend curves [list [dict get $curve vgs] $curve]
    }
    dict set result idvd [lmap pair [lsort -real -index 0 $curves] {lindex $pair 1}]
    set vdd [dict get $result vdd]
    foreach name {gate_charge drain_charge gate_drain_charge} voltage {vgs vds vds} {
        set curve [fit::sweep $device $name [dict get $data $name] \
            $polarity $sign {} [list $voltage q] $least_charges]
        fit::spans_supply $device $name [dict get $curve $voltage] $vdd
        dict set result $name $curve
    }
    return $result
}

# One curve: numbers, lengths, signs and a rising sweep
proc fit::sweep {device name curve polarity sign scalars lists least} {
    if {[catch {dict size $curve}]} {
        error "$device $name: not a dict of vectors"
    }
    set result [dict create]
    foreach key [concat $scalars $lists] {
        if {![dict exists $curve $key]} {
            error "$device $name: no $key"
        }
    }
    foreach key $scalars {
        set value [dict get $curve $key]
        fit::number $device $name $key $value $polarity $sign
        dict set result $key [expr {$sign * $value}]
    }
    set length [llength [dict get $curve [lindex $lists 0]]]
    foreach key $lists {
        set values [dict get $curve $key]
        if {[llength $values] != $length} {
            error "$device $name: $key has [llength $values] values, [lindex $lists 0] has $length"
        }
        set magnitudes {}
        foreach value $values {
            fit::number $device $name $key $value $polarity $sign
            lappend magnitudes [expr {$sign * $value}]
        }
        dict set result $key $magnitudes
    }
    if {$length < $least} {
        error "$device $name: $length points, fewer than $least"
    }
    set swept [lindex $lists 0]
    set previous -inf
    foreach value [dict get $result $swept] {
        if {$value <= $previous} {
            error "$device $name: $swept does not rise in magnitude at $value"
        }
        set previous $value
    }
    return $result
}

# Charges may carry any offset, so only their voltages are held to the polarity
proc fit::number {device name key value polarity sign} {
    if {![string is double -strict $value]} {
        error "$device $name: $key value '$value' is not a number"
    }
    # ngspice leaves a current of about 1e-21 A of either sign where Vds is 0
    set noise [expr {$key eq "id" ? 1e-12 : 1e-6}]
    if {$key ne "q" && $sign * $value < -$noise} {
        error "$device $name: $key value $value has the wrong sign for polarity $polarity"
    }
}

# The ends are compared within 1 uV, as a swept value may carry rounding
proc fit::spans_supply {device name voltages vdd} {
    if {abs([lindex $voltages 0]) > 1e-6 || abs([lindex $voltages end] - $vdd) > 1e-6} {
        error "$device $name: sweep runs from [lindex $voltages 0] to [lindex $voltages end] V, not 0 to $vdd V"
    }
}

# THRESHOLD

# Maximum-transconductance extrapolation on Id(Vgs) at a small Vds. The first
# of equal largest slopes is taken.
proc fit::threshold {vgs id vds} {
    if {[llength $vgs] != [llength $id] || [llength $vgs] < 3} {
        error "threshold needs two equal lists of at least three points"
    }
    set largest -inf
    for {set i 1} {$i < [llength $vgs] - 1} {incr i} {
        set slope [expr {([lindex $id $i+1] - [lindex $id $i-1]) / ([lindex $vgs $i+1] - [lindex $vgs $i-1])}]
        if {$slope > $largest} {
            set largest $slope
            set at $i
        }
    }
    if {!($largest > 0)} {
        error "threshold: the current does not rise with Vgs"
    }
    return [expr {[lindex $vgs $at] - [lindex $id $at] / $largest - 0.5 * $vds}]
}

# START

proc fit::start {data} {
    return [fit::start_values [fit::magnitudes $data]]
}

# Start taken from the sweeps themselves. Alpha is the log-log slope of the
# Vds = VDD curve between its top point and the point nearest half the top
# overdrive. Lambda is the slope of the top Id(Vds) curve over its last
# quarter, and Kv places the knee of that curve through its first point above
# zero. Sweeps that allow no start, such as a flat top curve, fail with the
# arithmetic error named.
proc fit::start_values {data} {
    variable fitted_above
    set device [dict get $data device]
    set ratio [expr {[dict get $data w] / [dict get $data l]}]
    try {
        dict with data idvg_lin {
            if {[catch {fit::threshold $vgs $id $vds} vth0]} {
                error "$device idvg_lin: $vth0"
            }
        }

        # Lambda
        set top [lindex [dict get $data idvd] end]
        set top_vgs [dict get $top vgs]
        set top_vds [dict get $top vds]
        set top_id [dict get $top id]
        set last [expr {[llength $top_vds] - 1}]
        set quarter [fit::nearest $top_vds [expr {0.75 * [lindex $top_vds end]}]]
        if {$quarter == $last} {
            error "$device idvd: top curve has no point in its last quarter"
        }
        set v1 [lindex $top_vds $quarter]
        set i1 [lindex $top_id $quarter]
        set v2 [lindex $top_vds end]
        set i2 [lindex $top_id end]
        set lambda [expr {($i2 - $i1) / ($i1 * $v2 - $i2 * $v1)}]

        # Alpha and B
        dict with data idvg_sat {
            set above {}
            foreach v $vgs {
                lappend above [expr {$v - $vth0}]
            }
            set middle [fit::nearest $above [expr {0.5 * [lindex $above end]}]]
            if {[lindex $above $middle] < $fitted_above || $middle == [llength $above] - 1} {
                error "$device idvg_sat: fewer than two points above the threshold [format %.3f $vth0] V plus $fitted_above V"
            }
            set alpha [expr {log([lindex $id end] / [lindex $id $middle]) / log([lindex $above end] / [lindex $above $middle])}]
            set b [expr {[lindex $id end] / ($ratio * [lindex $above end] ** $alpha * (1.0 + $lambda * $vds))}]
        }

        # Kv
        set first [lsearch -exact -real -not $top_vds 0.0]
        set v1 [lindex $top_vds $first]
        set saturation [expr {$i2 / (1.0 + $lambda * $v2) * (1.0 + $lambda * $v1)}]
        set share [expr {[lindex $top_id $first] / $saturation}]
        if {$share < 1.0} {
            set knee [expr {$v1 / (1.0 - sqrt(1.0 - $share))}]
        } else {
            set knee $v1
        }
        set kv [expr {$knee / ($top_vgs - $vth0) ** (0.5 * $alpha)}]
    } trap ARITH {message} {
        error "$device: no start from the sweeps, $message"
    }

    set start [dict create vth0 $vth0 b $b alpha $alpha kv $kv lambda $lambda]
    dict for {name value} $start {
        if {![string is double -strict $value] || $value in {Inf -Inf NaN}} {
            error "$device: start value of $name is $value"
        }
    }
    if {!($alpha > 0 && $b > 0 && $kv > 0)} {
        error "$device: start has alpha $alpha, B $b, Kv $kv, not all positive"
    }
    return $start
}

proc fit::nearest {values target} {
    set best 0
    set index 0
    foreach value $values {
        if {abs($value - $target) < abs([lindex $values $best] - $target)} {
            set best $index
        }
        incr index
    }
    return $best
}

# FIT

# Points of every Id curve as a flat list of curve, Vgs, Vds and Id. A point at
# Vds = 0 carries no current in the model or the device and is left out.
proc fit::points {data vth0} {
    variable fitted_above
    set points {}
    foreach name {idvg_lin idvg_sat} {
        dict with data $name {
            foreach v $vgs i $id {
                if {$v > $vth0 + $fitted_above && $vds > 0} {
                    lappend points $name $v $vds $i
                }
            }
        }
    }
    foreach curve [dict get $data idvd] {
        dict with curve {
            if {$vgs > $vth0 + $fitted_above} {
                foreach v $vds i $id {
                    if {$v > 0} {
                        lappend points idvd $vgs $v $i
                    }
                }
            }
        }
    }
    foreach {name v vd i} $points {
        if {!($i > 0)} {
            error "[dict get $data device] $name: no current at Vgs $v V, Vds $vd V, above the threshold [format %.3f $vth0] V plus $fitted_above V"
        }
    }
    return $points
}

# Sum of squared relative current errors over scaled parameters. Parameters
# that make no sense give a large value, so that the simplex turns back.
proc fit::objective {points ratio scales x_vth0 x_b x_alpha x_kv x_lambda} {
    variable unphysical
    lassign $scales s_vth0 s_b s_alpha s_kv s_lambda
    set vth0 [expr {$x_vth0 * $s_vth0}]
    set b [expr {$x_b * $s_b}]
    set alpha [expr {$x_alpha * $s_alpha}]
    set kv [expr {$x_kv * $s_kv}]
    set lambda [expr {$x_lambda * $s_lambda}]
    if {!($alpha > 0 && $b > 0 && $kv > 0)} {
        return $unphysical
    }
    set sum 0.0
    try {
        foreach {name vgs vds id} $points {
            if {1.0 + $lambda * $vds <= 0} {
                return $unphysical
            }
            set error [expr {([fit::model $vth0 $b $alpha $kv $lambda $ratio $vgs $vds] - $id) / $id}]
            set sum [expr {$sum + $error * $error}]
        }
    } trap ARITH {} {
        return $unphysical
    }
    return [expr {min($sum, $unphysical)}]
}

# Nelder-Mead over parameters scaled to their start (Vth0 and lambda to VDD),
# so that one simplex step suits them all. The nelderMead of tcllib counts
# each pass of its loop twice in nIter and in -maxiter, so we pass it twice
# our count and halve what it reports.
proc fit::fit {data iterations} {
    variable tolerance
    if {![string is integer -strict $iterations] || $iterations < 1} {
        error "iteration count must be a positive integer, not '$iterations'"
    }
    set data [fit::magnitudes $data]
    set start [fit::start_values $data]
    set vdd [dict get $data vdd]
    set scales [list $vdd [dict get $start b] [dict get $start alpha] [dict get $start kv] [expr {1.0 / $vdd}]]
    set x {}
    foreach name {vth0 b alpha kv lambda} scale $scales {
        lappend x [expr {[dict get $start $name] / $scale}]
    }
    set points [fit::points $data [dict get $start vth0]]
    set ratio [expr {[dict get $data w] / [dict get $data l]}]
    set found [math::optimize::nelderMead [list fit::objective $points $ratio $scales] $x \
        -ftol $tolerance -maxiter [expr {2 * $iterations}] -scale {0.05 0.05 0.05 0.05 0.05}]
    set params [dict create]
    foreach name {vth0 b alpha kv lambda} value [dict get $found x] scale $scales {
        dict set params $name [expr {$value * $scale}]
    }
    set result [dict create device [dict get $data device] polarity [dict get $data polarity] \
        w [dict get $data w] l [dict get $data l] vdd $vdd]
    set result [dict merge $result $params]
    dict set result iterations [expr {[dict get $found nIter] / 2}]
    dict set result stopped [expr {[dict get $found status] eq "ok" ? "tolerance" : "count"}]
    dict set result selection_vth [dict get $start vth0]
    dict set result residuals [fit::region_errors $data $params [dict get $start vth0]]
    return $result
}

# RESIDUALS

# Over the points that the fit used, which its start's threshold chose
proc fit::residuals {data params} {
    set selection ""
    if {[dict exists $params selection_vth]} {
        set selection [dict get $params selection_vth]
    }
    return [fit::region_errors [fit::magnitudes $data] $params $selection]
}

# Relative current error in % over saturation, the linear region and the
# Id(Vds) points past the knee, with the worst point of each, and Cg, Cgd
# and Cj
proc fit::region_errors {data params {selection ""}} {
    set device [dict get $data device]
    foreach name {vth0 b alpha kv lambda} {
        if {![dict exists $params $name]} {
            error "$device: parameters lack $name"
        }
        set value [dict get $params $name]
        if {![string is double -strict $value]} {
            error "$device: parameter $name '$value' is not a number"
        }
        set $name $value
    }
    set ratio [expr {[dict get $data w] / [dict get $data l]}]
    set regions [dict create saturation {} linear {} output {}]
    if {$selection eq ""} {
        set selection $vth0
    }
    foreach {name vgs vds id} [fit::points $data $selection] {
        set knee [expr {$kv * ($vgs - $vth0) ** (0.5 * $alpha)}]
        set error [expr {100.0 * ([fit::model $vth0 $b $alpha $kv $lambda $ratio $vgs $vds] - $id) / $id}]
        set point [list $error [dict create curve $name vgs $vgs vds $vds]]
        if {$vds >= $knee} {
            dict lappend regions saturation $point
            if {$name eq "idvd"} {
                dict lappend regions output $point
            }
        } else {
            dict lappend regions linear $point
        }
    }
    set result [dict create]
    dict for {region points} $regions {
        if {$points eq ""} {
            error "$device: no points in the $region region"
        }
        set sum 0.0
        set worst -1.0
        foreach point $points {
            lassign $point error at
            set sum [expr {$sum + $error * $error}]
            if {abs($error) > $worst} {
                set worst [expr {abs($error)}]
                set where $at
            }
        }
        dict set result $region [dict create points [llength $points] \
            rms [expr {sqrt($sum / [llength $points])}] worst $worst at $where]
    }
    return [dict merge $result [fit::capacitances $data]]
}

# CAPACITANCE

# Cg from the gate ramp, Cgd from the gate's charge during the drain ramp,
# and Cj the rest of the drain charge, so that no charge counts twice. All
# in fF/um, from magnitudes.
proc fit::capacitances {data} {
    set device [dict get $data device]
    foreach name {gate_charge drain_charge gate_drain_charge} key {cg drain cgd} \
        voltage {vgs vds vds} direction {with with against} {
        set voltages [dict get $data $name $voltage]
        set swing [expr {[lindex $voltages end] - [lindex $voltages 0]}]
        if {[catch {fit::capacitance [dict get $data $name q] $swing [dict get $data w] $direction} value]} {
            error "$device $name: $value"
        }
        set $key $value
    }
    set cj [expr {$drain - $cgd}]
    if {!($cj > 0)} {
        set size $device/w[format %g [dict get $data w]]/l[format %g [dict get $data l]]
        error "$size: Cj, the drain charge over the swing [format %.4g $drain] fF/um\
            less Cgd [format %.4g $cgd] fF/um, is [format %.4g $cj] fF/um, not positive"
    }
    return [dict create cg $cg cgd $cgd cj $cj]
}

# Charge over swing per um of width, in fF/um, from charges in C along the
# sweep, the swing in V and the width in um. The charge must move with the
# swing, for a pfet both fall. The gate's charge during the drain ramp moves
# against the swing, and its capacitance is minus the charge over swing.
proc fit::capacitance {charges swing w {direction with}} {
    variable least_charges
    if {[llength $charges] < $least_charges} {
        error "capacitance needs at least $least_charges charges, not [llength $charges]"
    }
    foreach value [list [lindex $charges 0] [lindex $charges end] $swing $w] {
        if {![string is double -strict $value]} {
            error "capacitance: '$value' is not a number"
        }
    }
    if {!($w > 0) || $swing == 0} {
        error "capacitance needs a positive width and a swing, not $w um and $swing V"
    }
    switch -- $direction {
        with    { set sense 1 }
        against { set sense -1 }
        default { error "capacitance: direction must be with or against, not '$direction'" }
    }
    set moved [expr {[lindex $charges end] - [lindex $charges 0]}]
    if {!($sense * $moved * $swing > 0)} {
        if {$sense > 0} {
            error "charge moves by $moved C over a swing of $swing V"
        }
        error "charge moves by $moved C over a swing of $swing V, not against it"
    }
    return [expr {1e15 * $sense * $moved / $swing / $w}]
}
