package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
set inverter_parts {run/files devices/fit characterise/measure run/deck run/job devices/device}
foreach part {run/files kit/corner kit/kit kit/netlist run/deck kit/logic characterise/measure run/cache run/run run/job characterise/cell characterise/reduce devices/fit devices/device kit/chain equinv/inverter} {
    source [file join $project tcl $part.tcl]
}
set corner [dict create]
source [file join $project config tt.tcl]
source [file join $project tests cases inverter_hd.tcl]
source [file join $project tests cases inverter_uncoupled.tcl]
source [file join $project tests cases inverter_railless.tcl]

# Thresholds and derate of the kit's tt Liberty header
set inverter_header {
    input_threshold_pct_rise 50 input_threshold_pct_fall 50
    output_threshold_pct_rise 50 output_threshold_pct_fall 50
    slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
    slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
    slew_derate_from_library 1
}
set inverter_shape [dict get $corner edge]
set inverter_integrator {per_ramp 160 per_transition 100 limit 2000000 settled_pct 0.1}

proc inverter_stage {edge slew load n p {n_width 0.65} {p_width 1.0}} {
    return [dict create edge $edge slew $slew load $load vdd 1.8 n $n p $p n_width $n_width p_width $p_width]
}

# A fit of unit length with no capacitance unless given
proc inverter_fit {device polarity args} {
    return [dict merge [dict create device $device polarity $polarity l 1.0 vdd 1.8 cg 0 cgd 0 cj 0] $args]
}

proc inverter_run {stage {integrator ""}} {
    if {$integrator eq ""} {
        set integrator $::inverter_integrator
    }
    return [inverter::integrate $stage $::inverter_header $::inverter_shape $integrator]
}

proc inverter_near {expected actual relative} {
    expr {abs($actual - $expected) <= $relative * abs($expected)}
}

# A device held off over the whole swing
set inverter_n_off [inverter_fit nfet_01v8 n vth0 2.0 b 1e-4 alpha 1.0 kv 0.01 lambda 0.0]
set inverter_p_off [inverter_fit pfet_01v8_hvt p vth0 2.0 b 1e-4 alpha 1.0 kv 0.01 lambda 0.0]

# BY HAND

# With vth0 0 and alpha 1 the current is b W/L Vin. The edge is symmetric
# about its 50 % crossing, so once it has ended the charge taken equals that
# of a step at the crossing, whatever the ramp, and the hand figures hold
# exactly. Kv 0.01 keeps the knee below 14 mV. I = 180 uA into 10 fF gives
# C VDD / 2I = 50 ps and 0.6 C VDD / I = 60 ps from 80 to 20 %.
set inverter_n_constant [inverter_fit nfet_01v8 n vth0 0.0 b 1e-4 alpha 1.0 kv 0.01 lambda 0.0]
set inverter_p_constant [inverter_fit pfet_01v8_hvt p vth0 0.0 b 1e-4 alpha 1.0 kv 0.01 lambda 0.0]

test inverter-current-1 {an n device at constant current meets C VDD / 2I within 0.1 %} -body {
    set result [inverter_run [inverter_stage rise 1e-12 10e-15 $inverter_n_constant $inverter_p_off 1.0 1.0]]
    list [inverter_near 50e-12 [dict get $result delay] 1e-3] [inverter_near 60e-12 [dict get $result transition] 1e-3]
} -result {1 1}

test inverter-current-2 {a p device at constant current meets C VDD / 2I within 0.1 %} -body {
    set result [inverter_run [inverter_stage fall 1e-12 10e-15 $inverter_n_off $inverter_p_constant 1.0 1.0]]
    list [inverter_near 50e-12 [dict get $result delay] 1e-3] [inverter_near 60e-12 [dict get $result transition] 1e-3]
} -result {1 1}

# A derate of 0.5 doubles the reported transition and halves the ramp, and
# leaves the delay
test inverter-current-3 {the slew derate scales the transition and not the delay} -body {
    set header [dict merge $inverter_header {slew_derate_from_library 0.5}]
    set result [inverter::integrate [inverter_stage rise 1e-12 10e-15 $inverter_n_constant $inverter_p_off 1.0 1.0] \
        $header $inverter_shape $inverter_integrator]
    list [inverter_near 50e-12 [dict get $result delay] 1e-3] [inverter_near 120e-12 [dict get $result transition] 1e-3] \
        [inverter_near [expr {1e-12 * 0.5 / 0.6}] [dict get $result ramp] 1e-12]
} -result {1 1 1}

# A resistor from the law: with Kv 1e-6 the device is saturated above a few
# microvolts, and the current b W/L Vin (1 + lambda Vds) at full drive is
# (V + 1/lambda) / R with R = 1 / (b VDD lambda), a resistor to a source of
# -1/lambda, 1 mV here. R = 10 kOhm into 10 fF. By the same symmetry
# V + 1/lambda = (VDD + 1/lambda) exp(-(t - t50) / RC) once the edge has
# ended, and the 80 % crossing comes 22 ps after a 10 ps edge's 50 %.
set inverter_lambda 1000.0
set inverter_b [expr {1.0 / (1e4 * 1.8 * $inverter_lambda)}]
set inverter_n_resistor [inverter_fit nfet_01v8 n vth0 0.0 b $inverter_b alpha 1.0 kv 1e-6 lambda $inverter_lambda]
set inverter_p_resistor [inverter_fit pfet_01v8_hvt p vth0 0.0 b $inverter_b alpha 1.0 kv 1e-6 lambda $inverter_lambda]

proc inverter_exponential {result} {
    set tau 100e-12
    set offset [expr {1.0 / $::inverter_lambda}]
    set delay [expr {$tau * log((1.8 + $offset) / (0.9 + $offset))}]
    set transition [expr {$tau * log((1.44 + $offset) / (0.36 + $offset))}]
    list [inverter_near $delay [dict get $result delay] 1e-3] [inverter_near $transition [dict get $result transition] 1e-3]
}

test inverter-resistor-1 {an n resistor discharges the load on the exponential} -body {
    inverter_exponential [inverter_run [inverter_stage rise 10e-12 10e-15 $inverter_n_resistor $inverter_p_off 1.0 1.0]]
} -result {1 1}

test inverter-resistor-2 {a p resistor charges the load on the exponential} -body {
    inverter_exponential [inverter_run [inverter_stage fall 10e-12 10e-15 $inverter_n_off $inverter_p_resistor 1.0 1.0]]
} -result {1 1}

# RAIL SIGNS

# With one device held off and only its gate-to-rail capacitance of 1 fF,
# its rail carries that capacitance's displacement current alone: 1 fF x
# 1.8 V / 16.667 ps = 108 uA along the straight part of a 10 ps edge, with no
# lobe of the other sign, and 1.8 fC in all. A rising input draws it out of
# the cell into VPWR through the p device, a falling one out of VGND into
# the cell through the n device, so both read negative in the signs of
# ngspice's -i(vpwr) and i(vgnd).
proc inverter_displacement {edge} {
    if {$edge eq "rise"} {
        set n $::inverter_n_constant
        set p [dict merge $::inverter_p_off {cg 1.0}]
        set rail vpwr
    } else {
        set n [dict merge $::inverter_n_off {cg 1.0}]
        set p $::inverter_p_constant
        set rail vgnd
    }
    set result [inverter_run [inverter_stage $edge 10e-12 10e-15 $n $p 1.0 1.0]]
    list [inverter_near [expr {-1e-15 * 1.8 * 0.6 / 10e-12}] [dict get $result peak_$rail] 1e-9] \
        [dict get $result opposite_$rail] \
        [inverter_near -1.8e-15 [dict get $result charge_$rail] 1e-9]
}

test inverter-sign-1 {an input rise draws VPWR current out of the cell through the p gate} -body {
    inverter_displacement rise
} -result {1 0.0 1}

test inverter-sign-2 {an input fall draws VGND current into the cell through the n gate} -body {
    inverter_displacement fall
} -result {1 0.0 1}

# STEP RULE

# While the edge moves: the lesser of ramp / per_ramp and coarse transition /
# per_transition, taken down to a whole fraction of the vertex spacing, ramp
# x 0.1 / 16. After it: coarse transition / per_transition alone. On the hd
# pair at 10 ps into 0.5 fF the coarse rise transition is about 6.4 ps and
# the fall about 14.8 ps, so the transition term wins on the rise and the
# ramp term on the fall.
proc inverter_rule {result} {
    set spacing [expr {[dict get $result ramp] * 0.1 / 16}]
    set wanted [expr {min([dict get $result ramp] / 160.0, [dict get $result coarse_transition] / 100.0)}]
    set expected [expr {$spacing / ceil($spacing / $wanted - 1e-9)}]
    list [inverter_near $expected [dict get $result step] 1e-12] \
        [expr {[dict get $result step] < [dict get $result coarse_step]}] \
        [inverter_near [expr {[dict get $result coarse_transition] / 100.0}] [dict get $result step_after] 1e-12]
}

test inverter-step-1 {the transition term sets the step when it is the lesser} -body {
    inverter_rule [inverter_run [inverter_stage rise 10e-12 0.5e-15 $inverter_hd::n $inverter_hd::p]]
} -result {1 1 1}

test inverter-step-2 {the ramp term sets the step when it is the lesser} -body {
    inverter_rule [inverter_run [inverter_stage fall 10e-12 0.5e-15 $inverter_hd::n $inverter_hd::p]]
} -result {1 0 1}

# The shortest transition by hand: the n device at constant current, 180 uA
# at full drive, takes 0.6 x 1.8 V x 10 fF / 180 uA = 60 ps from 80 to 20 %,
# and the current tests measure just that
test inverter-shortest-1 {the shortest transition of a constant current by hand} -body {
    set setup [inverter::setup [inverter_stage rise 1e-12 10e-15 $inverter_n_constant $inverter_p_off 1.0 1.0] \
        $inverter_header $inverter_shape $inverter_integrator]
    inverter_near 60e-12 [dict get $setup shortest] 1e-12
} -result 1

# After the edge the coarse run takes the larger of its ramp step and the
# shortest transition over per_transition: the shortest transition at 10 ps
# into 100 fF (0.75 ns on the fall, against 1.05 ns measured) and the ramp
# step at 10 ps into 0.5 fF (0.104 ps, where the shortest rise transition
# of 4.7 ps gives 0.047 ps)
proc inverter_coarse_after {stage} {
    set setup [inverter::setup $stage $::inverter_header $::inverter_shape $::inverter_integrator]
    set result [inverter_run $stage]
    set bound [expr {[dict get $setup shortest] / 100.0}]
    list [expr {$bound > [dict get $result coarse_step]}] \
        [inverter_near [expr {max($bound, [dict get $result coarse_step])}] [dict get $result coarse_step_after] 1e-12] \
        [expr {[dict get $setup shortest] < [dict get $result transition]}]
}

test inverter-step-3 {the shortest transition sets the coarse step after the edge when it is the larger} -body {
    inverter_coarse_after [inverter_stage fall 10e-12 100e-15 $inverter_hd::n $inverter_hd::p]
} -result {1 1 1}

test inverter-step-4 {the ramp term sets the coarse step after the edge when it is the larger} -body {
    inverter_coarse_after [inverter_stage rise 10e-12 0.5e-15 $inverter_hd::n $inverter_hd::p]
} -result {0 1 1}

# HALVING

# A second run on the same setup at half of both of the first run's steps,
# the one while the edge moves and the one after it. Returns the figures
# that moved by more than 0.1 %.
proc inverter_halving {stage} {
    set first [inverter_run $stage]
    set setup [inverter::setup $stage $::inverter_header $::inverter_shape $::inverter_integrator]
    set samples [inverter::run $setup [expr {[dict get $first step] / 2}] [expr {[dict get $first step_after] / 2}]]
    set second [inverter::figures $setup $::inverter_header $samples]
    set moved {}
    foreach name {delay transition peak_vpwr peak_vgnd opposite_vpwr opposite_vgnd charge_vpwr charge_vgnd} {
        set a [dict get $first $name]
        set b [dict get $second $name]
        if {abs($b - $a) > 1e-3 * abs($a)} {
            lappend moved $name $a $b
        }
    }
    return $moved
}

test inverter-halving-1 {halving the steps at 10 ps into 0.5 fF moves no figure by 0.1 %} -body {
    lmap edge {rise fall} {
        inverter_halving [inverter_stage $edge 10e-12 0.5e-15 $inverter_hd::n $inverter_hd::p]
    }
} -result {{} {}}

test inverter-halving-2 {halving the steps at 1.5 ns into 100 fF moves no figure by 0.1 %} -body {
    lmap edge {rise fall} {
        inverter_halving [inverter_stage $edge 1.5e-9 100e-15 $inverter_hd::n $inverter_hd::p]
    }
} -result {{} {}}

test inverter-halving-3 {halving the steps at 10 ps into 100 fF moves no figure by 0.1 %} -body {
    lmap edge {rise fall} {
        inverter_halving [inverter_stage $edge 10e-12 100e-15 $inverter_hd::n $inverter_hd::p]
    }
} -result {{} {}}

# LIMIT

proc inverter_needed {} {
    set result [inverter_run [inverter_stage rise 10e-12 0.5e-15 $::inverter_hd::n $::inverter_hd::p]]
    return [expr {max([dict get $result steps], [dict get $result coarse_steps])}]
}

test inverter-limit-1 {an integration of exactly the limit passes} -body {
    set needed [inverter_needed]
    set result [inverter_run [inverter_stage rise 10e-12 0.5e-15 $inverter_hd::n $inverter_hd::p] \
        [dict merge $inverter_integrator [dict create limit $needed]]]
    expr {max([dict get $result steps], [dict get $result coarse_steps]) == $needed}
} -result 1

test inverter-limit-2 {one step over the limit fails and names the point} -body {
    set needed [inverter_needed]
    set limit [expr {$needed - 1}]
    catch {inverter_run [inverter_stage rise 10e-12 0.5e-15 $inverter_hd::n $inverter_hd::p] \
        [dict merge $inverter_integrator [dict create limit $limit]]} message
    string match "nfet_01v8 0.65 um with pfet_01v8_hvt 1 um at 1.8 V, input rise, 10 ps into 0.5 fF:\
        needs more than $limit steps of *" $message
} -result 1

# MILLER

# The gate-drain capacitance carries the input's step onto the output before
# the pulling device takes over, so the output first moves the way the input
# does: above VDD when the input rises, below 0 when it falls. Without the
# coupling it can only leave its rail towards the other one.
proc inverter_excursions {interpreter} {
    set excursions {}
    foreach edge {rise fall} {
        set result [interp eval $interpreter [list inverter::integrate \
            [inverter_stage $edge 10e-12 0.5e-15 $::inverter_hd::n $::inverter_hd::p] \
            $::inverter_header $::inverter_shape $::inverter_integrator]]
        set output [dict get $result samples output]
        if {$edge eq "rise"} {
            lappend excursions [expr {[tcl::mathfunc::max {*}$output] - 1.8}]
        } else {
            lappend excursions [expr {[tcl::mathfunc::min {*}$output]}]
        }
    }
    return $excursions
}

test inverter-miller-1 {the output overshoots its rail the way the input moves} -body {
    lassign [inverter_excursions {}] above below
    list [expr {$above > 0}] [expr {$below < 0}]
} -result {1 1}

# A child interpreter holding a copy of tcl/equinv/inverter.tcl with a deliberate
# fault of tests/cases applied, each original found exactly once
proc inverter_patched {fault} {
    set child [interp create]
    $child eval [list set auto_path $::auto_path]
    foreach part $::inverter_parts {
        $child eval [list source [file join $::project tcl $part.tcl]]
    }
    set text [files::read [file join $::project tcl equinv inverter.tcl]]
    foreach {original replacement} $fault {
        set count [regexp -all -- "***=$original" $text]
        if {$count != 1} {
            interp delete $child
            error "the fault's original occurs $count times in tcl/equinv/inverter.tcl"
        }
        set text [string map [list $original $replacement] $text]
    }
    $child eval $text
    return $child
}

test inverter-miller-2 {a copy without the gate-drain coupling does not overshoot} -setup {
    set child [inverter_patched $inverter_uncoupled]
} -body {
    lassign [inverter_excursions $child] above below
    list [expr {$above <= 0}] [expr {$below >= 0}]
} -cleanup {
    interp delete $child
} -result {1 1}

test inverter-patched-1 {a fault whose original is not in the source stops the test} -body {
    inverter_patched {{rail [expr {2e-15}]} {rail 0.0}}
} -returnCodes error -result {the fault's original occurs 0 times in tcl/equinv/inverter.tcl}

# ERRORS

proc inverter_hd_stage {args} {
    set stage [inverter_stage rise 10e-12 0.5e-15 $::inverter_hd::n $::inverter_hd::p]
    return [dict merge $stage $args]
}

test inverter-error-1 {an n fit given as the p device fails and names it} -body {
    inverter_run [inverter_hd_stage p $inverter_hd::n]
} -returnCodes error -result {nfet_01v8 has polarity n and is given as the p device}

test inverter-error-2 {a p fit given as the n device fails and names it} -body {
    inverter_run [inverter_hd_stage n $inverter_hd::p]
} -returnCodes error -result {pfet_01v8_hvt has polarity p and is given as the n device}

test inverter-error-3 {a fit without kv fails and names the key} -body {
    inverter_run [inverter_hd_stage n [dict remove $inverter_hd::n kv]]
} -returnCodes error -result {fit of nfet_01v8 lacks kv}

test inverter-error-4 {a fit without cgd fails and names the key} -body {
    inverter_run [inverter_hd_stage p [dict remove $inverter_hd::p cgd]]
} -returnCodes error -result {fit of pfet_01v8_hvt lacks cgd}

test inverter-error-5 {a garbled alpha fails and names the key} -body {
    inverter_run [inverter_hd_stage n [dict merge $inverter_hd::n {alpha 1.2.0}]]
} -returnCodes error -result {fit of nfet_01v8: alpha '1.2.0' is not a number}

test inverter-error-6 {a fit of a device the kit does not name fails} -body {
    inverter_run [inverter_hd_stage n [dict merge $inverter_hd::n {device nokit_fet}]]
} -returnCodes error -result {device nokit_fet is neither an nfet nor a pfet}

test inverter-error-7 {a fit whose polarity is not its name's fails} -body {
    inverter_run [inverter_hd_stage n [dict merge $inverter_hd::n {polarity p}]]
} -returnCodes error -result {fit of nfet_01v8 has polarity 'p'}

test inverter-error-8 {a fit that is not a dict fails} -body {
    inverter_run [inverter_hd_stage p {device}]
} -returnCodes error -result {the p device's fit is not a dict}

test inverter-error-9 {a fit without its device name fails} -body {
    inverter_run [inverter_hd_stage p [dict remove $inverter_hd::p device]]
} -returnCodes error -result {the p device's fit lacks device}

test inverter-error-10 {an infinite b fails and names the key} -body {
    inverter_run [inverter_hd_stage n [dict merge $inverter_hd::n {b Inf}]]
} -returnCodes error -result {fit of nfet_01v8: b 'Inf' is not a number}

test inverter-error-11 {a kv of 0 fails} -body {
    inverter_run [inverter_hd_stage n [dict merge $inverter_hd::n {kv 0}]]
} -returnCodes error -result {fit of nfet_01v8: kv 0 is not above 0}

# LIMITS OF THE CHECKS

test inverter-check-1 {cgd equal to cg passes} -body {
    set p [dict merge $inverter_hd::p {cgd 1.002}]
    dict exists [inverter_run [inverter_hd_stage p $p]] delay
} -result 1

test inverter-check-2 {cgd just above cg fails} -body {
    inverter_run [inverter_hd_stage p [dict merge $inverter_hd::p {cgd 1.00200001}]]
} -returnCodes error -result {fit of pfet_01v8_hvt: cgd 1.00200001 fF/um is above cg 1.002 fF/um}

test inverter-check-3 {a lambda just below 0 fails} -body {
    inverter_run [inverter_hd_stage n [dict merge $inverter_hd::n {lambda -1e-9}]]
} -returnCodes error -result {fit of nfet_01v8: lambda -1e-9 is below 0}

test inverter-check-4 {a supply above the fit's range fails} -body {
    inverter_run [inverter_hd_stage n [dict merge $inverter_hd::n {vdd 1.79}]]
} -returnCodes error -result {fit of nfet_01v8 covers up to 1.79 V, below the supply 1.8 V}

test inverter-check-5 {a width of 0 fails} -body {
    inverter_run [inverter_hd_stage n_width 0]
} -returnCodes error -result {stage n_width '0' is not a number above 0}

test inverter-check-6 {a negative load fails} -body {
    inverter_run [inverter_hd_stage load -1e-18]
} -returnCodes error -result {stage load '-1e-18' is not a number of at least 0}

test inverter-check-7 {an edge that is neither rise nor fall fails} -body {
    inverter_run [inverter_hd_stage edge up]
} -returnCodes error -result {stage edge must be rise or fall, not 'up'}

test inverter-check-8 {a stage without its load fails} -body {
    inverter_run [dict remove [inverter_hd_stage] load]
} -returnCodes error -result {stage lacks load}

test inverter-check-9 {a per_ramp of 0 fails} -body {
    inverter_run [inverter_hd_stage] [dict merge $inverter_integrator {per_ramp 0}]
} -returnCodes error -result {integrator per_ramp '0' is not a whole number of at least 1}

test inverter-check-10 {an integrator without its limit fails} -body {
    inverter_run [inverter_hd_stage] [dict remove $inverter_integrator limit]
} -returnCodes error -result {integrator lacks limit}

test inverter-check-11 {a settled band of 100 % fails} -body {
    inverter_run [inverter_hd_stage] [dict merge $inverter_integrator {settled_pct 100}]
} -returnCodes error -result {integrator settled_pct '100' is not a percentage above 0 and below 100}

test inverter-check-12 {thresholds without the output's fail} -body {
    inverter::integrate [inverter_hd_stage] [dict remove $inverter_header output_threshold_pct_fall] \
        $inverter_shape $inverter_integrator
} -returnCodes error -result {thresholds lack output_threshold_pct_fall}

test inverter-check-13 {a garbled threshold fails} -body {
    inverter::integrate [inverter_hd_stage] [dict merge $inverter_header {slew_upper_threshold_pct_rise 8O}] \
        $inverter_shape $inverter_integrator
} -returnCodes error -result {threshold slew_upper_threshold_pct_rise '8O' is not a percentage above 0 and below 100}

test inverter-check-14 {slew thresholds in the wrong order fail} -body {
    inverter::integrate [inverter_hd_stage] \
        [dict merge $inverter_header {slew_lower_threshold_pct_fall 80 slew_upper_threshold_pct_fall 20}] \
        $inverter_shape $inverter_integrator
} -returnCodes error -result {threshold slew_lower_threshold_pct_fall is not below slew_upper_threshold_pct_fall}

test inverter-check-15 {an edge whose corners fall off the step grid fails} -body {
    inverter::integrate [inverter_hd_stage] $inverter_header {blend 0.15 segments 16} $inverter_integrator
} -returnCodes error -match glob -result {nfet_01v8 0.65 um with pfet_01v8_hvt 1 um at 1.8 V, input rise, 10 ps into 0.5 fF: edge vertex at * s is not a whole number of steps of * s}

test inverter-check-16 {an edge shape without its segments fails} -body {
    inverter::integrate [inverter_hd_stage] $inverter_header {blend 0.1} $inverter_integrator
} -returnCodes error -result {edge shape lacks segments}

test inverter-check-17 {a stage that conducts at rest fails} -body {
    inverter_run [inverter_hd_stage n [dict merge $inverter_hd::n {vth0 -0.1}]]
} -returnCodes error -match glob -result {nfet_01v8 0.65 um with pfet_01v8_hvt 1 um at 1.8 V, input rise, 10 ps into 0.5 fF: the stage conducts at rest (n * A, p 0 A)}

test inverter-check-18 {an output node with no capacitance fails} -body {
    inverter_run [inverter_stage rise 10e-12 0 $inverter_n_constant $inverter_p_off]
} -returnCodes error -result {nfet_01v8 0.65 um with pfet_01v8_hvt 1 um at 1.8 V, input rise, 10 ps into 0 fF: the output node carries no capacitance}

test inverter-check-19 {a step equation left unsolved fails and names the point} -setup {
    set kept $inverter::iterations
    set inverter::iterations 1
} -body {
    inverter_run [inverter_hd_stage]
} -cleanup {
    set inverter::iterations $kept
} -returnCodes error -match glob -result {nfet_01v8 0.65 um with pfet_01v8_hvt 1 um at 1.8 V, input rise, 10 ps into 0.5 fF: no output voltage within * V after 1 iterations at Vin * V}

# The pulling device must conduct at full drive, or the output never moves
# and the shortest transition has no current to divide by
test inverter-check-20 {an n device with its threshold at the supply fails on a rising input} -body {
    inverter_run [inverter_hd_stage n [dict merge $inverter_hd::n {vth0 1.8}]]
} -returnCodes error -result {nfet_01v8 0.65 um with pfet_01v8_hvt 1 um at 1.8 V, input rise, 10 ps into 0.5 fF: the n device carries no current at full drive}

test inverter-check-21 {a p device with its threshold at the supply fails on a falling input} -body {
    inverter_run [inverter_hd_stage edge fall p [dict merge $inverter_hd::p {vth0 1.8}]]
} -returnCodes error -result {nfet_01v8 0.65 um with pfet_01v8_hvt 1 um at 1.8 V, input fall, 10 ps into 0.5 fF: the p device carries no current at full drive}

test inverter-check-22 {an n device with its threshold 10 mV below the supply switches} -body {
    set result [inverter_run [inverter_hd_stage n [dict merge $inverter_hd::n {vth0 1.79}]]]
    expr {[dict get $result delay] > 0}
} -result 1

# SOLVE

# The root does not depend on the guess, from far above or far below it
proc inverter_root {guess} {
    set n [list 0.7794 4.059e-5 1.2 0.548 0.4625 [expr {0.65 / 0.15}]]
    set p [list 0.889 1.205e-5 1.429 0.686 0.5907 [expr {1.0 / 0.15}]]
    lindex [inverter::solve $n $p 1.8 3e-15 1.2 2.7e-15 2e-13 $guess 3e-15 here] 0
}

test inverter-solve-1 {guesses above and below give one root} -body {
    set root [inverter_root 0.9]
    list [expr {abs([inverter_root 50.0] - $root) < 1e-8}] [expr {abs([inverter_root -50.0] - $root) < 1e-8}]
} -result {1 1}

# RAIL CHARGE

# With the p device held off, VGND carries the n channel, which takes the
# load, the p drain, both gate-drain capacitances over twice the swing and
# no crowbar, and the n gate-to-rail capacitance, while the n drain's own
# junction current returns to VGND:
#   Q(VGND) = (C_load + Cj_p + 2 (Cgd_n + Cgd_p) + Cg_n - Cgd_n) VDD
#   Q(VPWR) = (Cj_p - (Cg_p - Cgd_p)) VDD
# in fF: n 0.65 um, p 1.0 um, load 10 fF.
test inverter-charge-1 {the VGND charge of a falling output by hand within 1 %} -body {
    set p [dict merge $inverter_hd::p {vth0 2.0}]
    set result [inverter_run [inverter_stage rise 100e-12 10e-15 $inverter_hd::n $p]]
    set cj_p 0.2552
    set cgd [expr {2 * (0.25 * 0.65 + 0.25 * 1.0)}]
    set rail_n [expr {(1.258 - 0.25) * 0.65}]
    set rail_p [expr {1.002 - 0.25}]
    list [inverter_near [expr {(10 + $cj_p + $cgd + $rail_n) * 1.8e-15}] [dict get $result charge_vgnd] 0.01] \
        [inverter_near [expr {($cj_p - $rail_p) * 1.8e-15}] [dict get $result charge_vpwr] 0.01]
} -result {1 1}

# With both devices on, the crowbar charge flows through both rails, and
# their difference is what the input and the load exchange with the cell:
# (C_load + 2 Cgd + Cg_n - Cgd_n + Cg_p - Cgd_p) VDD, out through VGND on a
# rising input and in through VPWR on a falling one
test inverter-charge-2 {the rails differ by the load's and the input's charge within 1 %} -body {
    set exchanged [expr {(10 + 2 * (0.25 * 0.65 + 0.25 * 1.0) + (1.258 - 0.25) * 0.65 + (1.002 - 0.25)) * 1.8e-15}]
    lmap edge {rise fall} sign {1 -1} {
        set result [inverter_run [inverter_stage $edge 100e-12 10e-15 $inverter_hd::n $inverter_hd::p]]
        inverter_near $exchanged [expr {$sign * ([dict get $result charge_vgnd] - [dict get $result charge_vpwr])}] 0.01
    }
} -result {1 1}


# REVIEW CASE Q1 IN NGSPICE

# A test-local root whose code, decks, corner and cells are the project's
set inverter_root [file normalize [exec mktemp -d /tmp/isupply-inverter.XXXXXX]]
foreach folder {decks tcl config cells bin} {
    file link -symbolic [file join $inverter_root $folder] [file join $project $folder]
}
set inverter_corner [corner::read $project tt]
set inverter_context [cell::context $inverter_root $inverter_corner]
files::write [file join $inverter_root build netlists isupply_refinv_hd.sp] \
    [chain::committed $project $inverter_corner isupply_refinv_hd]

# Sizes of the hd reference pair and their first-pass fits: the sweeps of
# the two sizes through the runner and fit::fit, with Cg, Cgd and Cj taken
# as device::fits takes them. The fits of all nine sizes of the corner take
# about 15 s and these two about 3 s.
proc inverter_reference_fits {} {
    global inverter_context inverter_corner
    set sizes [dict map {polarity size} [chain::sizes $inverter_corner isupply_refinv_hd] {
        dict merge $size [dict create polarity $polarity]
    }]
    set results [device::run $inverter_context [lmap size [dict values $sizes] {
        device::sweep_job $inverter_context $size
    }]]
    return [dict map {polarity size} $sizes {
        set fit [fit::fit [device::result $results $size sweep] [dict get $inverter_corner devices fit iterations]]
        foreach key {cg cgd cj} {
            dict set fit $key [dict get $fit residuals $key]
        }
        list $size $fit
    }]
}

# The reference inverter at one point, run and reduced as the
# characterisation does
proc inverter_ngspice {edge slew load step} {
    global inverter_root inverter_context
    set description [cell::describe $inverter_context isupply_refinv_hd]
    # The largest-load sweep only sets the window here
    dict set description sweep {0.5e-15 20e-12 10e-15 100e-12}
    dict set description sweep_delay {0.5e-15 20e-12 10e-15 100e-12}
    set event [lindex [cell::arcs $description] 0]
    set point [job::point $inverter_context $description $event $edge $slew $load $step]
    set job [job::transient $inverter_context $description $event base [list $point]]
    set folder [file join $inverter_root run[incr ::inverter_count]]
    files::write [file join $folder deck.sp] [dict get $job deck]
    files::write [file join $folder .spiceinit] [run::spiceinit]
    exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1} sh $folder
    set settings [dict get $job settings]
    set lines [reduce::point_lines [files::read [file join $folder ngspice.log]] 1 2]
    set here [pwd]
    cd $folder
    try {
        return [reduce::transient_point $settings 0 [lindex [dict get $settings points] 0] [dict get $lines 0]]
    } finally {
        cd $here
    }
}

# Review case Q1 on the hd reference inverter, input rise at 10 ps into
# 0.5 fF, at ngspice's floor step. The input's displacement current through
# the p device's gate to its source and body goes straight to VPWR. Without
# that path the VPWR current is the p channel's and its drain's alone, and
# the output node, and so the delay, does not change.
test inverter-ngspice-1 {the VPWR peak within 20 % of ngspice's, and more than half off without the input-to-rail path} -setup {
    set child [inverter_patched $inverter_railless]
} -body {
    set fits [inverter_reference_fits]
    lassign [dict get $fits n] n_size n_fit
    lassign [dict get $fits p] p_size p_fit
    set stage [dict create edge rise slew 10e-12 load 0.5e-15 vdd [dict get $n_size vdd] \
        n $n_fit p $p_fit n_width [dict get $n_size w] p_width [dict get $p_size w]]
    set arguments [list $stage [dict get $inverter_context header] [dict get $inverter_corner edge] \
        [dict get $inverter_corner integrator]]
    set with [inverter::integrate {*}$arguments]
    set without [$child eval [list inverter::integrate {*}$arguments]]
    set ngspice [inverter_ngspice rise 10e-12 0.5e-15 0.0625e-12]
    set reference [dict get $ngspice peak_vpwr]
    puts [format "inverter-ngspice-1: VPWR peak %.4g uA in ngspice, %.4g uA by the integrator (%+.1f %%),\
        %.4g uA without the path (%+.1f %%, opposite lobe %.4g uA); Cgd %.4g and %.4g fF/um" \
        [expr {$reference * 1e6}] [expr {[dict get $with peak_vpwr] * 1e6}] \
        [expr {100.0 * ([dict get $with peak_vpwr] / $reference - 1)}] \
        [expr {[dict get $without peak_vpwr] * 1e6}] \
        [expr {100.0 * ([dict get $without peak_vpwr] / $reference - 1)}] \
        [expr {[dict get $without opposite_vpwr] * 1e6}] [dict get $n_fit cgd] [dict get $p_fit cgd]]
    list [expr {abs([dict get $with peak_vpwr] - $reference) <= 0.2 * abs($reference)}] \
        [expr {abs([dict get $without peak_vpwr] - $reference) > 0.5 * abs($reference)}] \
        [expr {[dict get $without delay] == [dict get $with delay]}]
} -cleanup {
    interp delete $child
} -result {1 1 1}

file delete -force $inverter_root
cleanupTests
