package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project tcl devices fit.tcl]

proc fit_near {expected actual relative} {
    expr {abs($actual - $expected) <= $relative * abs($expected)}
}

# Relative deviation of each fitted parameter in %
proc fit_deviations {expected fitted} {
    lmap name {vth0 b alpha kv lambda} {
        expr {100.0 * abs([dict get $fitted $name] / [dict get $expected $name] - 1.0)}
    }
}

# An alpha-power device as the sweeps would give it: 37 points a sweep from 0
# to VDD, Id(Vgs) at 0.05 V and VDD, five Id(Vds) curves from VDD/2 to VDD,
# gate and drain charges rising 1 fC a volt and the gate's charge during the
# drain ramp falling 0.25 fC a volt. Signs follow the polarity. A noise of 0
# leaves the currents exact, otherwise the k-th current is scaled by
# 1 + noise sin(2.399963 k).
proc fit_device {params device polarity w l vdd {noise 0}} {
    set sign [expr {$polarity eq "n" ? 1.0 : -1.0}]
    set steps {}
    for {set i 0} {$i < 36} {incr i} {
        lappend steps [expr {$i * $vdd / 36.0}]
    }
    lappend steps $vdd
    set signed [lmap v $steps {expr {$sign * $v}}]
    set k 0
    set data [dict create device $device polarity $polarity w $w l $l vdd $vdd]
    foreach name {idvg_lin idvg_sat} vds [list 0.05 $vdd] {
        set id {}
        foreach vgs $steps {
            set current [fit::current $params $w $l $vgs $vds]
            lappend id [expr {$sign * $current * (1.0 + $noise * sin(2.399963 * [incr k]))}]
        }
        dict set data $name [dict create vds [expr {$sign * $vds}] vgs $signed id $id]
    }
    set curves {}
    foreach share {0.5 0.625 0.75 0.875 1.0} {
        set vgs [expr {$share * $vdd}]
        set id {}
        foreach vds $steps {
            set current [fit::current $params $w $l $vgs $vds]
            lappend id [expr {$sign * $current * (1.0 + $noise * sin(2.399963 * [incr k]))}]
        }
        lappend curves [dict create vgs [expr {$sign * $vgs}] vds $signed id $id]
    }
    dict set data idvd $curves
    set charges [lmap v $signed {expr {1e-15 * $v}}]
    dict set data gate_charge [dict create vgs $signed q $charges]
    dict set data drain_charge [dict create vds $signed q $charges]
    dict set data gate_drain_charge [dict create vds $signed q [lmap v $signed {expr {-0.25e-15 * $v}}]]
    return $data
}

set nfet_params {vth0 0.43 b 5.5e-5 alpha 1.3 kv 0.8 lambda 0.05}
set pfet_params {vth0 0.62 b 2.0e-5 alpha 1.5 kv 1.1 lambda 0.1}
set nfet [fit_device $nfet_params nfet_01v8 n 0.42 0.15 1.8]
set pfet [fit_device $pfet_params pfet_01v8_hvt p 1.0 0.15 1.8]

# MODEL

set square {vth0 0.4 b 1e-4 alpha 2.0 kv 0.5 lambda 0.1}

test fit-current-1 {saturation and the parabola, by hand} -body {
    # Overdrive 0.5 V: Vdsat = 0.5 * 0.5 = 0.25 V. At 1 V, 1e-4 * 0.25 * 1.1;
    # at 0.125 V, x = 0.5, 1e-4 * 0.25 * 1.0125 * 1.5 * 0.5
    list [fit_near 2.75e-5 [fit::current $square 1 1 0.9 1.0] 1e-12] \
        [fit_near 1.8984375e-5 [fit::current $square 1 1 0.9 0.125] 1e-12]
} -result {1 1}

test fit-current-2 {W/L scales the current} -body {
    fit_near [expr {2.8 * 2.75e-5}] [fit::current $square 0.42 0.15 0.9 1.0] 1e-12
} -result 1

test fit-current-3 {no current at and below the threshold, some just above} -body {
    list [fit::current $square 1 1 0.4 1.0] [fit::current $square 1 1 0.3 1.0] \
        [expr {[fit::current $square 1 1 0.400001 1.0] > 0}]
} -result {0.0 0.0 1}

test fit-current-4 {continuous on both sides of Vdsat} -body {
    set at [fit::current $square 1 1 0.9 0.25]
    list [fit_near 2.5625e-5 $at 1e-12] \
        [fit_near $at [fit::current $square 1 1 0.9 [expr {0.25 - 1e-9}]] 1e-8] \
        [fit_near $at [fit::current $square 1 1 0.9 [expr {0.25 + 1e-9}]] 1e-8]
} -result {1 1 1}

test fit-current-5 {parameters lacking one} -body {
    fit::current {vth0 0.4 b 1e-4 alpha 2.0 kv 0.5} 1 1 0.9 1.0
} -returnCodes error -result {parameters lack lambda}

# THRESHOLD

test fit-threshold-1 {one peak of gm, by hand} -body {
    # Id 0 0 1 4 10 16 20 22 uA at Vgs 0 to 0.7 V. Central differences over
    # 0.2 V at 0.1 to 0.6 V give 5 20 45 60 50 30 uA/V, largest 60 at 0.4 V
    # where Id is 10 uA. Vth = 0.4 - 10/60 - 0.05/2 = 0.2083333 V.
    fit_near 0.20833333333 [fit::threshold {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7} \
        {0 0 1e-6 4e-6 10e-6 16e-6 20e-6 22e-6} 0.05] 1e-9
} -result 1

test fit-threshold-2 {two peaks of gm, the larger first and then second} -body {
    # Vgs 0.3 to 1.0 V. First curve: gm 30 35 15 15 25 20 uA/V, the larger
    # peak 35 at 0.5 V with Id 6 uA, Vth = 0.5 - 6/35 - 0.025 = 0.3035714 V.
    # Second curve: gm 20 25 15 20 35 25 uA/V, the larger peak 35 at 0.8 V
    # with Id 10 uA, Vth = 0.8 - 10/35 - 0.025 = 0.4892857 V.
    set vgs {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
    list [fit_near 0.30357142857 [fit::threshold $vgs {0 1e-6 6e-6 8e-6 9e-6 11e-6 14e-6 15e-6} 0.05] 1e-9] \
        [fit_near 0.48928571429 [fit::threshold $vgs {0 1e-6 4e-6 6e-6 7e-6 10e-6 14e-6 15e-6} 0.05] 1e-9]
} -result {1 1}

test fit-threshold-3 {equal peaks, the first is taken} -body {
    # Currents in uA and Vgs in steps of 0.25 V, so that the slopes are exact
    # and equal: gm 6 8 6 4 8 8 uA/V, the first 8 at 0.5 V with Id 3 uA,
    # Vth = 0.5 - 3/8 - 0.025 = 0.1 V. The later peaks would give 0.35 and
    # 0.225 V.
    fit_near 0.1 [fit::threshold {0 0.25 0.5 0.75 1.0 1.25 1.5 1.75} {0 1 3 5 6 7 10 11} 0.05] 1e-12
} -result 1

test fit-threshold-4 {a flat curve} -body {
    fit::threshold {0 0.1 0.2 0.3} {1e-6 1e-6 1e-6 1e-6} 0.05
} -returnCodes error -result {threshold: the current does not rise with Vgs}

test fit-threshold-5 {two points, and lists of unequal length} -body {
    list [catch {fit::threshold {0 0.1} {0 1e-6} 0.05} first] $first \
        [catch {fit::threshold {0 0.1 0.2} {0 1e-6} 0.05} second] $second
} -result {1 {threshold needs two equal lists of at least three points} 1 {threshold needs two equal lists of at least three points}}

# START

test fit-start-1 {start within 15 % of the truth, both polarities} -body {
    # The extrapolated threshold of an alpha-power curve lies below Vth0,
    # since gm peaks where the knee meets Vds = 0.05 V, just above Vth0
    set deviations {}
    foreach data [list $nfet $pfet] params [list $nfet_params $pfet_params] {
        lappend deviations {*}[fit_deviations $params [fit::start $data]]
    }
    expr {[tcl::mathfunc::max {*}$deviations] < 15}
} -result 1

test fit-start-2 {a flat Id(Vgs) curve and a top Id(Vds) curve without current} -body {
    set flat [dict get $nfet idvg_lin]
    dict set flat id [lmap i [dict get $flat id] {expr {1e-6}}]
    set curves [dict get $nfet idvd]
    set top [lindex $curves end]
    dict set top id [lmap i [dict get $top id] {expr {0.0}}]
    list [catch {fit::start [dict replace $nfet idvg_lin $flat]} threshold] $threshold \
        [catch {fit::start [dict replace $nfet idvd [lreplace $curves end end $top]]} knee] $knee
} -result {1 {nfet_01v8 idvg_lin: threshold: the current does not rise with Vgs} 1 {nfet_01v8: no start from the sweeps, domain error: argument not in valid range}}

# FIT

test fit-fit-1 {exact nfet set, each parameter within 0.1 %} -body {
    set nfet_fit [fit::fit $nfet 5000]
    list [expr {[tcl::mathfunc::max {*}[fit_deviations $nfet_params $nfet_fit]] < 0.1}] \
        [dict get $nfet_fit stopped] [dict get $nfet_fit device] [dict get $nfet_fit polarity]
} -result {1 tolerance nfet_01v8 n}

test fit-fit-2 {exact pfet set with negative signs, each parameter within 0.1 %} -body {
    set pfet_fit [fit::fit $pfet 5000]
    list [expr {[tcl::mathfunc::max {*}[fit_deviations $pfet_params $pfet_fit]] < 0.1}] \
        [dict get $pfet_fit stopped] [dict get $pfet_fit device] [dict get $pfet_fit polarity]
} -result {1 tolerance pfet_01v8_hvt p}

# The noise is 1 + 0.01 sin(2.399963 k) on the k-th current, at most 1 % and
# 0.71 % RMS. Linearising the relative current error about the true
# parameters over the fitted points (234 nfet, 226 pfet), noise of that RMS
# gives standard deviations of at most 0.13 % for Vth0, 0.28 % for B, 0.17 %
# for alpha, 0.29 % for Kv and 3.5 % for lambda, which only the slopes of the
# saturated Id(Vds) tails fix (fit-spread-1 works them out). We allow three
# standard deviations: 1 % for Vth0, B, alpha and Kv, and 11 % for lambda.

# Standard deviation in % of each parameter for relative noise of the given
# RMS, from the Jacobian of the relative current error by forward differences
proc fit_spread {data params rms} {
    package require math::linearalgebra
    set magnitudes [fit::magnitudes $data]
    set w [dict get $magnitudes w]
    set l [dict get $magnitudes l]
    set points [fit::points $magnitudes [dict get [fit::start $data] vth0]]
    set rows {}
    foreach {name vgs vds id} $points {
        set current [fit::current $params $w $l $vgs $vds]
        set row {}
        foreach key {vth0 b alpha kv lambda} {
            set moved [dict replace $params $key [expr {[dict get $params $key] * (1.0 + 1e-6)}]]
            lappend row [expr {([fit::current $moved $w $l $vgs $vds] / $current - 1.0) / 1e-6}]
        }
        lappend rows $row
    }
    set normal [math::linearalgebra::matmul [math::linearalgebra::transpose $rows] $rows]
    set inverse [math::linearalgebra::solveGauss $normal [math::linearalgebra::mkIdentity 5]]
    set spread {}
    for {set i 0} {$i < 5} {incr i} {
        lappend spread [format %.3f [expr {100.0 * $rms * sqrt([lindex $inverse $i $i])}]]
    }
    list [expr {[llength $points] / 4}] $spread
}

test fit-spread-1 {linearised spread behind the noisy tolerance} -body {
    # RMS of a sine of amplitude 1 %
    set rms [expr {0.01 / sqrt(2.0)}]
    set results {}
    foreach data [list $nfet $pfet] params [list $nfet_params $pfet_params] {
        lassign [fit_spread $data $params $rms] points spread
        lappend results $points [lmap figure $spread stated {0.13 0.28 0.17 0.29 3.5} {
            expr {$figure <= $stated}
        }]
    }
    set results
} -result {234 {1 1 1 1 1} 226 {1 1 1 1 1}}
test fit-fit-3 {noisy sets of both polarities, within three standard deviations} -body {
    set results {}
    foreach params [list $nfet_params $pfet_params] device {nfet_01v8 pfet_01v8_hvt} polarity {n p} w {0.42 1.0} {
        set noisy [fit::fit [fit_device $params $device $polarity $w 0.15 1.8 0.01] 5000]
        set deviations [fit_deviations $params $noisy]
        lappend results [dict get $noisy stopped] [expr {[tcl::mathfunc::max {*}[lrange $deviations 0 3]] < 1}] \
            [expr {[lindex $deviations 4] < 11}]
    }
    set results
} -result {tolerance 1 1 tolerance 1 1}

test fit-fit-4 {stopped on count one iteration short, on tolerance at the count} -body {
    set needed [dict get $nfet_fit iterations]
    set short [fit::fit $nfet [expr {$needed - 1}]]
    set enough [fit::fit $nfet $needed]
    list [dict get $short stopped] [expr {[dict get $short iterations] == $needed - 1}] \
        [dict get $enough stopped] [expr {[dict get $enough iterations] == $needed}]
} -result {count 1 tolerance 1}

test fit-fit-5 {iteration count that is not a positive integer} -body {
    list [catch {fit::fit $nfet 0} zero] $zero [catch {fit::fit $nfet ten} word] $word
} -result {1 {iteration count must be a positive integer, not '0'} 1 {iteration count must be a positive integer, not 'ten'}}

test fit-fit-6 {residuals of the exact fits are below 0.001 %, capacitances by hand} -body {
    # 1 fC a volt over 0.42 um and 1.0 um for Cg, 0.25 fC a volt for Cgd,
    # and Cj the 0.75 fC a volt that the drain charge holds besides
    set results {}
    foreach result [list $nfet_fit $pfet_fit] cg {2.380952381 1.0} cgd {0.5952380952 0.25} cj {1.785714286 0.75} {
        set residuals [dict get $result residuals]
        foreach region {saturation linear output} {
            lappend results [expr {[dict get $residuals $region worst] < 0.001}]
        }
        lappend results [fit_near $cg [dict get $residuals cg] 1e-9] [fit_near $cgd [dict get $residuals cgd] 1e-9] \
            [fit_near $cj [dict get $residuals cj] 1e-9]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test fit-objective-1 {parameters that make no sense give a large value} -body {
    set points {idvd 0.9 1.0 2.75e-5}
    set scales {1 1 1 1 1}
    list [fit::objective $points 1.0 $scales 0.4 1e-4 0 0.5 0.1] \
        [fit::objective $points 1.0 $scales 0.4 1e-4 2 0 0.1] \
        [fit::objective $points 1.0 $scales 0.4 0 2 0.5 0.1] \
        [fit::objective $points 1.0 $scales 0.4 1e-4 2 0.5 -1] \
        [expr {[fit::objective $points 1.0 $scales 0.4 1e-4 2 0.5 0.1] < 1e-20}]
} -result {1e30 1e30 1e30 1e30 1}

test fit-objective-2 {a current too large to represent gives the same large value} -body {
    fit::objective {idvd 0.9 1.0 2.75e-5} 1.0 {1 1 1 1 1} -1 1e-4 1e6 0.5 0.1
} -result 1e30

# DATA CHECKS

test fit-sign-1 {an nfet curve in a pfet set} -body {
    fit::start [dict replace $pfet idvg_sat [dict get $nfet idvg_sat]]
} -returnCodes error -result {pfet_01v8_hvt idvg_sat: vds value 1.8 has the wrong sign for polarity p}

test fit-sign-2 {a pfet curve in an nfet set} -body {
    fit::start [dict replace $nfet idvd [lreplace [dict get $nfet idvd] 2 2 [lindex [dict get $pfet idvd] 2]]]
} -returnCodes error -result {nfet_01v8 idvd curve 3: vgs value -1.35 has the wrong sign for polarity n}

test fit-sign-3 {pfet currents of the wrong sign under right voltages} -body {
    set curve [dict get $pfet idvg_lin]
    dict set curve id [lmap i [dict get $curve id] {expr {-$i}}]
    fit::start [dict replace $pfet idvg_lin $curve]
} -returnCodes error -match glob -result {pfet_01v8_hvt idvg_lin: id value * has the wrong sign for polarity p}

# ngspice leaves about 1e-21 A of either sign where Vds is 0
test fit-sign-4 {a wrong-sign current of 0.9 pA passes, 1.1 pA fails} -body {
    set curve [dict get $nfet idvg_lin]
    set results {}
    foreach current {-0.9e-12 -1.1e-12} {
        dict set curve id [lreplace [dict get $curve id] 0 0 $current]
        lappend results [catch {fit::start [dict replace $nfet idvg_lin $curve]} message]
    }
    set results
} -result {0 1}

test fit-data-1 {a missing curve} -body {
    fit::fit [dict remove $nfet drain_charge] 100
} -returnCodes error -result {nfet_01v8: no drain_charge}

test fit-data-2 {a curve lacking a vector} -body {
    fit::start [dict replace $nfet idvg_lin [dict remove [dict get $nfet idvg_lin] id]]
} -returnCodes error -result {nfet_01v8 idvg_lin: no id}

test fit-data-3 {a value that is not a number} -body {
    set curve [dict get $nfet idvg_sat]
    dict set curve id [lreplace [dict get $curve id] 20 20 1.2.3e-4]
    fit::start [dict replace $nfet idvg_sat $curve]
} -returnCodes error -result {nfet_01v8 idvg_sat: id value '1.2.3e-4' is not a number}

test fit-data-4 {lists of unequal length} -body {
    set curve [lindex [dict get $nfet idvd] 0]
    dict set curve id [lrange [dict get $curve id] 0 end-1]
    fit::start [dict replace $nfet idvd [lreplace [dict get $nfet idvd] 0 0 $curve]]
} -returnCodes error -result {nfet_01v8 idvd curve 1: id has 36 values, vds has 37}

test fit-data-5 {a curve that is not a dict, and no idvd curves} -body {
    list [catch {fit::start [dict replace $nfet gate_charge {vgs {0 1.8} q}]} garbled] $garbled \
        [catch {fit::start [dict replace $nfet idvd {}]} empty] $empty
} -result {1 {nfet_01v8 gate_charge: not a dict of vectors} 1 {nfet_01v8 idvd: not a list of curves}}

test fit-data-6 {a sweep that does not rise} -body {
    set curve [dict get $nfet idvg_lin]
    dict set curve vgs [lreplace [dict get $curve vgs] 3 3 0.1]
    fit::start [dict replace $nfet idvg_lin $curve]
} -returnCodes error -result {nfet_01v8 idvg_lin: vgs does not rise in magnitude at 0.1}

test fit-data-7 {polarity, width and a missing device name} -body {
    list [catch {fit::start [dict replace $nfet polarity x]} polarity] $polarity \
        [catch {fit::start [dict replace $nfet w -0.42]} width] $width \
        [catch {fit::start [dict remove $nfet device]} name] $name
} -result {1 {nfet_01v8: polarity must be n or p, not 'x'} 1 {nfet_01v8: w must be a positive number, not '-0.42'} 1 {device data lacks its device name}}

test fit-data-8 {charge sweep ends within 1 uV of VDD, and just past} -body {
    set inside [dict get $nfet gate_charge]
    dict set inside vgs [lreplace [dict get $inside vgs] end end 1.8000009]
    set outside [dict get $nfet drain_charge]
    dict set outside vds [lreplace [dict get $outside vds] end end 1.7999989]
    list [dict size [fit::start [dict replace $nfet gate_charge $inside]]] \
        [catch {fit::start [dict replace $nfet drain_charge $outside]} message] $message
} -result {5 1 {nfet_01v8 drain_charge: sweep runs from 0.0 to 1.7999989 V, not 0 to 1.8 V}}

# A small set for the residuals: W = L, Vth0 0.4 V, alpha 2, Kv 0.5, no
# lambda, VDD 1.2 V, five points a sweep. Above Vth0 + 0.1 V stand Vgs 0.6,
# 0.9 and 1.2 V with Vdsat 0.1, 0.25 and 0.4 V. Id(Vgs) at 0.05 V gives 3
# linear points, at 1.2 V 3 saturated ones. Id(Vds) at Vgs 0.6, 0.9 and 1.2 V
# over 0.3 to 1.2 V gives 11 saturated points and one linear (1.2 V, 0.3 V).
# Saturation holds 14 points, the linear region 4, output conductance 11.
set small_params {vth0 0.4 b 1e-4 alpha 2.0 kv 0.5 lambda 0.0}

proc fit_small {scales {points 5}} {
    global small_params
    set steps [lrange {0 0.3 0.6 0.9 1.2} 0 $points-1]
    set data [dict create device nfet_01v8 polarity n w 1.0 l 1.0 vdd 1.2]
    foreach name {idvg_lin idvg_sat} vds {0.05 1.2} {
        set id [lmap vgs $steps {fit::current $small_params 1 1 $vgs $vds}]
        dict set data $name [dict create vds $vds vgs $steps id $id]
    }
    set curves {}
    foreach vgs {0.6 0.9 1.2} {
        set id [lmap vds $steps {fit::current $small_params 1 1 $vgs $vds}]
        lappend curves [dict create vgs $vgs vds $steps id $id]
    }
    dict set data idvd $curves
    dict set data gate_charge {vgs {0 1.2} q {0 1.2e-15}}
    dict set data drain_charge {vds {0 1.2} q {0 0.6e-15}}
    dict set data gate_drain_charge {vds {0 1.2} q {0 -0.24e-15}}
    foreach {name index factor} $scales {
        if {$name eq "idvd"} {
            set curves [dict get $data idvd]
            set curve [lindex $curves [lindex $index 0]]
            dict set curve id [lreplace [dict get $curve id] [lindex $index 1] [lindex $index 1] \
                [expr {$factor * [lindex [dict get $curve id] [lindex $index 1]]}]]
            dict set data idvd [lreplace $curves [lindex $index 0] [lindex $index 0] $curve]
        } else {
            set curve [dict get $data $name]
            dict set curve id [lreplace [dict get $curve id] $index $index \
                [expr {$factor * [lindex [dict get $curve id] $index]}]]
            dict set data $name $curve
        }
    }
    return $data
}

proc fit_region {residuals region} {
    set figures [dict get $residuals $region]
    list [dict get $figures points] [format %.4f [dict get $figures rms]] \
        [format %.4f [dict get $figures worst]] [dict get $figures at]
}

test fit-residuals-1 {exact small set, five points a sweep} -body {
    set residuals [fit::residuals [fit_small {}] $small_params]
    list [fit_region $residuals saturation] [fit_region $residuals linear] \
        [fit_region $residuals output] [dict get $residuals cg] [format %.6g [dict get $residuals cgd]] \
        [format %.6g [dict get $residuals cj]]
} -result {{14 0.0000 0.0000 {curve idvg_sat vgs 0.6 vds 1.2}} {4 0.0000 0.0000 {curve idvg_lin vgs 0.6 vds 0.05}} {11 0.0000 0.0000 {curve idvd vgs 0.6 vds 0.3}} 1.0 0.2 0.3}

test fit-residuals-2 {four points a sweep, one fewer than the least} -body {
    fit::residuals [fit_small {} 4] $small_params
} -returnCodes error -result {nfet_01v8 idvg_lin: 4 points, fewer than 5}

test fit-residuals-3 {one outlier in the linear region} -body {
    # Id at Vgs 0.9 V, Vds 0.05 V measured 25 % high: the model is 20 % low
    # there. RMS over the 4 linear points sqrt(20^2 / 4) = 10 %.
    set residuals [fit::residuals [fit_small {idvg_lin 3 1.25}] $small_params]
    list [fit_region $residuals linear] [dict get $residuals saturation worst]
} -result {{4 10.0000 20.0000 {curve idvg_lin vgs 0.9 vds 0.05}} 0.0}

test fit-residuals-4 {two unequal errors in saturation, the larger first and then second} -body {
    # Errors of 20 % and 25 % among 14 points: RMS sqrt((400 + 625) / 14) =
    # 8.5565 %. The output region holds the idvd point alone among 11.
    set larger_second [fit::residuals [fit_small {idvg_sat 2 1.25 idvd {2 4} 0.8}] $small_params]
    set larger_first [fit::residuals [fit_small {idvg_sat 2 0.8 idvd {2 4} 1.25}] $small_params]
    list [fit_region $larger_second saturation] [fit_region $larger_second output] \
        [fit_region $larger_first saturation] [fit_region $larger_first output]
} -result {{14 8.5565 25.0000 {curve idvd vgs 1.2 vds 1.2}} {11 7.5378 25.0000 {curve idvd vgs 1.2 vds 1.2}} {14 8.5565 25.0000 {curve idvg_sat vgs 0.6 vds 1.2}} {11 6.0302 20.0000 {curve idvd vgs 1.2 vds 1.2}}}

test fit-residuals-5 {parameters lacking one, or garbled} -body {
    list [catch {fit::residuals [fit_small {}] [dict remove $small_params kv]} missing] $missing \
        [catch {fit::residuals [fit_small {}] [dict replace $small_params kv 0.5x]} garbled] $garbled
} -result {1 {nfet_01v8: parameters lack kv} 1 {nfet_01v8: parameter kv '0.5x' is not a number}}

test fit-residuals-6 {a measured current of zero where the model conducts} -body {
    fit::residuals [fit_small {idvd {1 2} 0}] $small_params
} -returnCodes error -result {nfet_01v8 idvd: no current at Vgs 0.9 V, Vds 0.6 V, above the threshold 0.400 V plus 0.1 V}

test fit-residuals-7 {a knee past every point leaves saturation empty} -body {
    fit::residuals [fit_small {}] [dict replace $small_params kv 100.0]
} -returnCodes error -result {nfet_01v8: no points in the saturation region}

# CAPACITANCE

test fit-capacitance-1 {linear charge of 2.5 fC a volt over 0.5 um} -body {
    set charges [lmap v {0 0.45 0.9 1.35 1.8} {expr {0.1e-15 + 2.5e-15 * $v}}]
    fit_near 5.0 [fit::capacitance $charges 1.8 0.5] 1e-12
} -result 1

test fit-capacitance-2 {pfet: charge and swing both fall} -body {
    set charges [lmap v {0 -0.45 -0.9 -1.35 -1.8} {expr {-0.1e-15 + 2.5e-15 * $v}}]
    fit_near 5.0 [fit::capacitance $charges -1.8 0.5] 1e-12
} -result 1

test fit-capacitance-3 {charge against the swing, both ways} -body {
    list [catch {fit::capacitance {0 4.5e-15} -1.8 0.5} rising] $rising \
        [catch {fit::capacitance {0 -4.5e-15} 1.8 0.5} falling] $falling
} -result {1 {charge moves by 4.5e-15 C over a swing of -1.8 V} 1 {charge moves by -4.5e-15 C over a swing of 1.8 V}}

test fit-capacitance-4 {one charge, a word, no swing} -body {
    list [catch {fit::capacitance {1e-15} 1.8 0.5} one] $one \
        [catch {fit::capacitance {0 abc} 1.8 0.5} word] $word \
        [catch {fit::capacitance {0 1e-15} 0 0.5} none] $none
} -result {1 {capacitance needs at least 2 charges, not 1} 1 {capacitance: 'abc' is not a number} 1 {capacitance needs a positive width and a swing, not 0.5 um and 0 V}}

test fit-capacitance-5 {pfet gate charge of the wrong sign in a device set} -body {
    set curve [dict get $pfet gate_charge]
    dict set curve q [lmap q [dict get $curve q] {expr {-$q}}]
    fit::residuals [dict replace $pfet gate_charge $curve] $pfet_params
} -returnCodes error -result {pfet_01v8_hvt gate_charge: charge moves by -1.8e-15 C over a swing of 1.8 V}

test fit-capacitance-6 {against the swing: falling charge of an nfet, rising charge of a pfet} -body {
    list [format %.6g [fit::capacitance {0 -0.45e-15} 1.8 0.5 against]] \
        [format %.6g [fit::capacitance {0 0.45e-15} -1.8 0.5 against]] \
        [catch {fit::capacitance {0 0.45e-15} 1.8 0.5 against} with] $with \
        [catch {fit::capacitance {0 -0.45e-15} 1.8 0.5 across} word] $word
} -result {0.5 0.5 1 {charge moves by 4.5e-16 C over a swing of 1.8 V, not against it} 1 {capacitance: direction must be with or against, not 'across'}}

# THE GATE-DRAIN CAPACITANCE AND THE REST OF THE DRAIN CHARGE

# The small set's drain charge is 0.6 fC at 1.2 V over 1 um, 0.5 fF/um. A
# gate charge of -0.6 fC gives Cgd of the same 0.5 fF/um and leaves Cj at
# zero. 1 % more leaves -0.005 fF/um, 1 % less 0.005 fF/um.
proc fit_small_coupling {charge} {
    return [dict replace [fit_small {}] gate_drain_charge [dict create vds {0 1.2} q [list 0 $charge]]]
}

test fit-cj-1 {Cgd equal to the drain charge over the swing or 1 % above fails, naming the size, 1 % below passes} -body {
    set results {}
    foreach charge {-0.6e-15 -0.606e-15} {
        lappend results [catch {fit::residuals [fit_small_coupling $charge] $small_params} message] $message
    }
    lappend results [format %.4g [dict get [fit::residuals [fit_small_coupling -0.594e-15] $small_params] cj]]
} -result {1 {nfet_01v8/w1/l1: Cj, the drain charge over the swing 0.5 fF/um less Cgd 0.5 fF/um, is 0 fF/um, not positive} 1 {nfet_01v8/w1/l1: Cj, the drain charge over the swing 0.5 fF/um less Cgd 0.505 fF/um, is -0.005 fF/um, not positive} 0.005}

test fit-cj-2 {a pfet whose gate charge takes the whole drain charge fails the fit} -body {
    set curve [dict get $pfet gate_drain_charge]
    dict set curve q [lmap q [dict get $pfet drain_charge q] {expr {-$q}}]
    fit::fit [dict replace $pfet gate_drain_charge $curve] 5000
} -returnCodes error -result {pfet_01v8_hvt/w1/l0.15: Cj, the drain charge over the swing 1 fF/um less Cgd 1 fF/um, is 0 fF/um, not positive}

test fit-cj-3 {an nfet gate charge that rises with the drain} -body {
    fit::residuals [fit_small_coupling 0.24e-15] $small_params
} -returnCodes error -result {nfet_01v8 gate_drain_charge: charge moves by 2.4e-16 C over a swing of 1.2 V, not against it}

test fit-cj-4 {no gate charge of the drain ramp, a garbled one, one short of the supply} -body {
    list [catch {fit::start [dict remove $nfet gate_drain_charge]} missing] $missing \
        [catch {fit::start [dict replace $nfet gate_drain_charge {vds {0 1.8} q}]} garbled] $garbled \
        [catch {fit::residuals [fit_small_coupling -0.24e-15x] $small_params} word] $word \
        [catch {fit::residuals [dict replace [fit_small {}] gate_drain_charge {vds {0 1.1} q {0 -0.24e-15}}] $small_params} short] $short
} -result {1 {nfet_01v8: no gate_drain_charge} 1 {nfet_01v8 gate_drain_charge: not a dict of vectors} 1 {nfet_01v8 gate_drain_charge: q value '-0.24e-15x' is not a number} 1 {nfet_01v8 gate_drain_charge: sweep runs from 0.0 to 1.1 V, not 0 to 1.2 V}}

test fit-residuals-points-1 {the residuals cover the points that the fit used} -body {
    set result [fit::fit $nfet 2000]
    set used [expr {[llength [fit::points [fit::magnitudes $nfet] [dict get $result selection_vth]]] / 4}]
    set residuals [dict get $result residuals]
    expr {[dict get $residuals saturation points] + [dict get $residuals linear points] == $used}
} -result 1

cleanupTests
