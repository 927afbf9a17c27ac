package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files devices/fit characterise/measure run/deck run/job devices/device equinv/inverter devices/tune} {
    source [file join $project tcl $part.tcl]
}
set corner [dict create]
source [file join $project config tt.tcl]
source [file join $project tests cases inverter_hd.tcl]
source [file join $project tests cases tune_sizes.tcl]

# Thresholds and derate of the kit's tt Liberty header
set tune_header {
    input_threshold_pct_rise 50 input_threshold_pct_fall 50
    output_threshold_pct_rise 50 output_threshold_pct_fall 50
    slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
    slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
    slew_derate_from_library 1
}

# An edge of four segments a blend and 40 steps a ramp keep a tuning of
# three points an edge to seconds. The training figures and the tuning use
# them alike.
set tune_shape {blend 0.1 segments 4}
set tune_integrator {per_ramp 40 per_transition 20 limit 2000000 settled_pct 0.1}
set tune_settings [dict get $corner second_pass]

proc tune_near {expected actual relative} {
    expr {abs($actual - $expected) <= $relative * abs($expected)}
}

# Runs of the hd reference inverter as the integrator gives them with the
# given pair, at the corners and the centre of the training grid's diagonal
proc tune_runs {n p {points {10e-12 0.5e-15 122.47e-12 7.4833e-15 1.5e-9 112e-15}}} {
    set runs {}
    foreach edge {rise fall} {
        foreach {slew load} $points {
            set run [dict create edge $edge slew $slew load $load]
            set result [tune::predict $run 1.8 $n $p $::tune_header $::tune_shape $::tune_integrator]
            lappend runs [dict merge $run [dict filter $result key delay transition peak_vpwr peak_vgnd charge_vpwr charge_vgnd]]
        }
    }
    return $runs
}

proc tune_reference {runs {set training}} {
    return [dict create name isupply_refinv_hd vdd 1.8 $set $runs \
        deck_keys {key-one key-two} ngspice ngspice-for-tests]
}

# The hd pair's fits 20 % off in B and alpha, each the other way
set tune_n_off [dict merge $inverter_hd::n [dict create b [expr {1.2 * 4.059e-5}] alpha [expr {0.8 * 1.200}]]]
set tune_p_off [dict merge $inverter_hd::p [dict create b [expr {0.8 * 1.205e-5}] alpha [expr {1.2 * 1.429}]]]
set tune_training [tune_reference [tune_runs $inverter_hd::n $inverter_hd::p]]

proc tune_pair {settings} {
    tune::pair $::tune_training $::tune_n_off $::tune_p_off $::tune_header $::tune_shape $::tune_integrator $settings
}

# Deviation of each tuned number from the hd pair's, in %
proc tune_deviations {tuned} {
    set deviations {}
    foreach role {n p} {
        foreach name {b alpha} {
            set expected [dict get [set ::inverter_hd::$role] $name]
            lappend deviations [expr {100.0 * abs([dict get $tuned second $role $name] / $expected - 1.0)}]
        }
    }
    return $deviations
}

# RECOVERY

test tune-pair-1 {known B and alpha of both devices within 0.5 % from 20 % off, stopped on the tolerance} -body {
    set tune_found [tune_pair $tune_settings]
    list [lmap deviation [tune_deviations $tune_found] {expr {$deviation < 0.5}}] \
        [dict get $tune_found stopped] \
        [expr {[dict get $tune_found iterations] < [dict get $tune_settings iterations]}] \
        [expr {[dict get $tune_found evaluations] > [dict get $tune_found iterations]}] \
        [expr {[dict get $tune_found objective end] < [dict get $tune_found objective start]}]
} -result {{1 1 1 1} tolerance 1 1 1}

test tune-pair-2 {a cap one iteration short of the stop gives another result and names the cap} -body {
    set needed [dict get $tune_found iterations]
    set short [tune_pair [dict merge $tune_settings [dict create iterations [expr {$needed - 1}]]]]
    # The last iteration may shrink the simplex about an unmoved best vertex,
    # so the capped run differs in the spread of its simplex
    list [dict get $short stopped] [expr {[dict get $short iterations] == $needed - 1}] \
        [expr {[dict get $short objective spread] > [dict get $tune_found objective spread]}]
} -result {count 1 1}

# The factor and the shift are what moved the first-pass pair
test tune-pair-3 {the factor and the shift take the first-pass pair to the tuned one} -body {
    set results {}
    foreach role {n p} first [list $tune_n_off $tune_p_off] {
        lappend results [tune_near [dict get $tune_found second $role b] \
            [expr {[dict get $first b] * [dict get $tune_found factor_b $role]}] 1e-12] \
            [tune_near [dict get $tune_found second $role alpha] \
            [expr {[dict get $first alpha] + [dict get $tune_found shift_alpha $role]}] 1e-12]
    }
    list $results [dict get $tune_found deck_keys] [dict get $tune_found ngspice] [dict get $tune_found points]
} -result {{1 1 1 1} {key-one key-two} ngspice-for-tests 6}

test tune-pair-4 {a cap of one iteration stops on the count} -body {
    set one [tune_pair [dict merge $tune_settings {iterations 1}]]
    list [dict get $one stopped] [dict get $one iterations]
} -result {count 1}

# OBJECTIVE

set tune_setup [dict create name isupply_refinv_hd vdd 1.8 runs [dict get $tune_training training] \
    n $inverter_hd::n p $inverter_hd::p header $tune_header shape $tune_shape integrator $tune_integrator]

test tune-objective-1 {zero at the pair that made the runs} -body {
    tune::objective $tune_setup 0.0 0.0 0.0 0.0
} -result 0.0

test tune-objective-2 {a shift to alpha 0 gives the large value, one just above it a number} -body {
    list [tune::objective $tune_setup 0.0 -1.2 0.0 0.0] [tune::objective $tune_setup 0.0 0.0 0.0 -1.429] \
        [expr {[tune::objective $tune_setup 0.0 0.0 0.0 [expr {-1.429 + 0.05}]] < 1e30}]
} -result {1e30 1e30 1}

# By hand: B of the n device 10 % high moves each figure, and the sum is
# the squares of the relative errors
# By hand: each error over the larger of 5 % of the figure and 2 ps or 20 uA
test tune-objective-3 {the sum of squared errors of the four figures over their bounds} -body {
    set n [tune::moved $inverter_hd::n 1.1 0.0]
    set sum 0.0
    foreach run [dict get $tune_training training] {
        set result [tune::predict $run 1.8 $n $inverter_hd::p $tune_header $tune_shape $tune_integrator]
        foreach key {delay transition peak_vpwr peak_vgnd} floor {2e-12 2e-12 20e-6 20e-6} {
            set allowance [expr {max(0.05 * abs([dict get $run $key]), $floor)}]
            set sum [expr {$sum + ([dict get $result $key] - [dict get $run $key]) ** 2 / $allowance ** 2}]
        }
    }
    tune_near $sum [tune::objective $tune_setup [expr {log(1.1)}] 0.0 0.0 0.0] 1e-9
} -result 1

# BOUND

# 95 ps against 100 ps is exactly 5 % in decimals, and the excess rounds
# past 1 in its division
test tune-within-1 {exactly 5 % passes high and low, where the excess of the low one is past 1} -body {
    list [tune::excess delay 9.5e-11 1e-10] [tune::within delay 9.5e-11 1e-10] \
        [tune::excess delay 1.05e-10 1e-10] [tune::within delay 1.05e-10 1e-10]
} -result {-1.0000000000000016 1 0.999999999999999 1}

# The doubles next to 1.05e-10 and 9.5e-11 away from 1e-10. The first has
# the excess of exactly 5 % low.
test tune-within-2 {past 5 % by the last digit of a double fails, high and low} -body {
    list [tune::excess delay 1.0500000000000001e-10 1e-10] [tune::within delay 1.0500000000000001e-10 1e-10] \
        [tune::within delay 9.499999999999998e-11 1e-10]
} -result {1.0000000000000016 0 0}

# 100 - 95.2381 = 4.7619 ps against 5 % of 95.2381 = 4.761905 ps, inside by
# 5e-6 ps. 100 - 95.238 = 4.762 ps against 4.7619 ps, past by 1e-4 ps.
test tune-within-3 {100 ps against 95.2381 ps is just inside 5 % and passes, against 95.238 ps just past and fails} -body {
    list [tune::within delay 1e-10 95.2381e-12] [tune::within delay 1e-10 95.238e-12]
} -result {1 0}

test tune-within-4 {exactly 2 ps passes against a small figure each way, where the excess is past 1, and the next double fails} -body {
    list [tune::excess transition 3e-12 1e-12] [tune::within transition 3e-12 1e-12] [tune::within transition 1e-12 3e-12] \
        [tune::within transition 3.0000000000000005e-12 1e-12] [tune::within transition 9.999999999999998e-13 3e-12]
} -result {1.0000000000000002 1 1 0 0}

test tune-within-5 {the larger allowance wins, 2 ps below 40 ps and 5 % above, high and low} -body {
    list [tune::within delay 32e-12 30e-12] [tune::within delay 28e-12 30e-12] \
        [tune::within delay 32.01e-12 30e-12] [tune::within delay 27.99e-12 30e-12] \
        [tune::within delay 104.9e-12 100e-12] [tune::within delay 95.1e-12 100e-12] \
        [tune::within delay 42e-12 40e-12] [tune::within delay 42.01e-12 40e-12]
} -result {1 1 0 0 1 1 1 0}

test tune-within-6 {a peak's floor is 20 uA exactly, of either sign, and past it fails} -body {
    list [tune::within peak_vgnd -30e-6 -50e-6] [tune::within peak_vpwr 70e-6 50e-6] \
        [tune::within peak_vgnd -29.99e-6 -50e-6] [tune::within peak_vpwr 70.01e-6 50e-6] \
        [tune::within peak_vpwr 420e-6 400e-6] [tune::within peak_vpwr 420.01e-6 400e-6]
} -result {1 1 0 0 1 0}

test tune-within-7 {a garbled or missing figure fails, and a figure without a bound} -body {
    lmap arguments {{delay soon 1e-10} {delay 1e-10 {}} {delay Inf 1e-10} {delay 1e-10 NaN} {nokit 1e-10 1e-10}} {
        catch {tune::within {*}$arguments} message
        set message
    }
} -result {{'soon' is not a finite number} {'' is not a finite number} {'Inf' is not a finite number} {'NaN' is not a finite number} {no bound for nokit}}

test tune-decimal-1 {the shortest decimal of a double as whole digits and a power of ten} -body {
    lmap value {9.5e-11 -3e-05 315.0 1e+20 0.0 0.000285 95.2381e-12 2e-12} {tune::decimal $value}
} -result {{95 -12} {-3 -5} {3150 -1} {1 20} {0 -1} {285 -6} {952381 -16} {2 -12}}

# INPUTS

proc tune_fails {reference {n ""} {p ""} {settings ""}} {
    if {$n eq ""} { set n $::tune_n_off }
    if {$p eq ""} { set p $::tune_p_off }
    if {$settings eq ""} { set settings $::tune_settings }
    tune::pair $reference $n $p $::tune_header $::tune_shape $::tune_integrator $settings
}

test tune-input-1 {a training run without its VGND peak fails and names the run} -body {
    set runs [dict get $tune_training training]
    lset runs 4 [dict remove [lindex $runs 4] peak_vgnd]
    tune_fails [tune_reference $runs]
} -returnCodes error -result {isupply_refinv_hd training run 5 lacks peak_vgnd}

test tune-input-2 {a garbled training delay fails and names the point} -body {
    set runs [dict get $tune_training training]
    lset runs 0 [dict merge [lindex $runs 0] {delay 1.0.4e-11}]
    tune_fails [tune_reference $runs]
} -returnCodes error -result {isupply_refinv_hd training run 1 (input rise, 10 ps into 0.5 fF) delay '1.0.4e-11' is not a number}

test tune-input-3 {a training figure of 0 fails} -body {
    set runs [dict get $tune_training training]
    lset runs 3 [dict merge [lindex $runs 3] {peak_vpwr 0.0}]
    tune_fails [tune_reference $runs]
} -returnCodes error -result {isupply_refinv_hd training run 4 (input fall, 10 ps into 0.5 fF): peak_vpwr is 0, which leaves no relative error}

test tune-input-4 {an empty training set fails} -body {
    tune_fails [tune_reference {}]
} -returnCodes error -result {isupply_refinv_hd: no training runs}

test tune-input-5 {an entry without training runs fails} -body {
    tune_fails [dict remove $tune_training training]
} -returnCodes error -result {the reference inverter's entry lacks training}

test tune-input-6 {a garbled B fails and names the device} -body {
    tune_fails $tune_training [dict merge $tune_n_off {b 4.0.59e-5}]
} -returnCodes error -result {fit of nfet_01v8: b '4.0.59e-5' is not a number above 0}

test tune-input-7 {a fit without alpha fails} -body {
    tune_fails $tune_training $tune_n_off [dict remove $tune_p_off alpha]
} -returnCodes error -result {fit of pfet_01v8_hvt lacks alpha}

test tune-input-8 {an n fit given as the p device fails} -body {
    tune_fails $tune_training $tune_n_off $tune_n_off
} -returnCodes error -result {nfet_01v8 has polarity n and is given as the p device}

test tune-input-9 {a fit that is not a dict fails} -body {
    tune_fails $tune_training {nfet_01v8}
} -returnCodes error -result {the n device's fit is not a dict}

test tune-input-10 {a cap of 0 iterations fails} -body {
    tune_fails $tune_training "" "" {iterations 0 tolerance 1e-6}
} -returnCodes error -result {second pass iterations '0' is not a whole number of at least 1}

test tune-input-11 {a garbled tolerance fails} -body {
    tune_fails $tune_training "" "" {iterations 400 tolerance 1e-6e}
} -returnCodes error -result {second pass tolerance '1e-6e' is not a number above 0 and below 1}

test tune-input-12 {an entry without its ngspice version fails} -body {
    tune_fails [dict remove $tune_training ngspice]
} -returnCodes error -result {isupply_refinv_hd: the reference inverter's entry lacks ngspice}

test tune-input-13 {a fit that the integrator refuses fails with the point and the numbers tried} -body {
    tune_fails $tune_training [dict remove $tune_n_off kv]
} -returnCodes error -result {isupply_refinv_hd second pass at B 4.8708e-05 and 9.64e-06, alpha 0.96 and 1.7148: fit of nfet_01v8 lacks kv}

# CARRYING

set tune_sizes [tune_sizes::sizes]

# A tuning of the hd pair's sizes in tests/cases/tune_sizes.tcl by hand:
# B of the n device 10 % up and alpha 0.05 up, B of the p device 10 %
# down and alpha 0.05 down
proc tune_tuned {{factors {n 1.1 p 0.9}} {shifts {n 0.05 p -0.05}}} {
    set first [dict create n [lindex [dict get $::tune_sizes nfet_01v8/w0.65/l0.15] 1] \
        p [lindex [dict get $::tune_sizes pfet_01v8_hvt/w1/l0.15] 1]]
    set second [dict create]
    foreach role {n p} {
        dict set second $role [tune::moved [dict get $first $role] [dict get $factors $role] [dict get $shifts $role]]
    }
    return [dict create name isupply_refinv_hd first $first second $second factor_b $factors shift_alpha $shifts \
        stopped tolerance iterations 120 evaluations 210 seconds 6.5 deck_keys {key-one key-two} ngspice ngspice-for-tests]
}

test tune-carry-1 {B times the factor and alpha plus the shift at every size of the flavour, by hand} -body {
    set carried [tune::carry [tune_tuned] $tune_sizes]
    set results [lsort [dict keys $carried]]
    foreach key {nfet_01v8/w0.42/l0.15 nfet_01v8/w0.65/l0.15 pfet_01v8_hvt/w0.79/l0.15 pfet_01v8_hvt/w1/l0.15} \
        b {6.38e-5 6.05e-5 1.89e-5 1.8e-5} alpha {1.33 1.35 1.40 1.45} {
        lappend results [tune_near $b [dict get $carried $key fit b] 1e-12] \
            [tune_near $alpha [dict get $carried $key fit alpha] 1e-12]
    }
    set results
} -result {nfet_01v8/w0.42/l0.15 nfet_01v8/w0.65/l0.15 pfet_01v8_hvt/w0.79/l0.15 pfet_01v8_hvt/w1/l0.15 1 1 1 1 1 1 1 1}

test tune-carry-2 {the other numbers of each fit stay} -body {
    set carried [tune::carry [tune_tuned] $tune_sizes]
    set kept {}
    dict for {key entry} $carried {
        set first [lindex [dict get $tune_sizes $key] 1]
        foreach name {device polarity w l vdd vth0 kv lambda cg cgd cj selection_vth deck_key ngspice} {
            if {[dict get $entry fit $name] ne [dict get $first $name]} {
                lappend kept $key $name
            }
        }
    }
    set kept
} -result {}

# The sweeps are the first-pass laws, so the error in saturation at a bias
# is factor Vov^shift - 1, with lambda the same on both sides. For the
# 0.42 um nfet (Vth0 0.43 V) it grows with Vov to 1.1 x 1.37^0.05 - 1 =
# 11.7 % at Vgs = 1.8 V, and for the 1.0 um pfet (Vth0 0.62 V) it is
# 0.9 x 1.18^-0.05 - 1 = -10.7 % there. Each is computed below from the
# sweep's current at Vgs = Vds = 1.8 V and the tuned numbers.
test tune-residual-1 {the worst saturation error after the second pass at one bias, by hand} -body {
    set carried [tune::carry [tune_tuned] $tune_sizes]
    set results {}
    foreach key {nfet_01v8/w0.42/l0.15 pfet_01v8_hvt/w1/l0.15} b {6.38e-5 1.8e-5} alpha {1.33 1.45} {
        lassign [dict get $tune_sizes $key] data first
        set w [dict get $first w]
        set vov [expr {1.8 - [dict get $first vth0]}]
        set measured [expr {abs([lindex [dict get $data idvg_sat id] end])}]
        set model [expr {$b * $w / 0.15 * $vov ** $alpha * (1.0 + [dict get $first lambda] * 1.8)}]
        set expected [expr {100.0 * ($model / $measured - 1.0)}]
        set after [dict get $carried $key after saturation]
        lappend results [format %.1f $expected] [tune_near [expr {abs($expected)}] [dict get $after worst] 1e-6] \
            [format %.2f [dict get $after at vgs]] [expr {[dict get $carried $key before saturation worst] < 1e-9}]
    }
    set results
} -result {11.7 1 1.80 1 -10.7 1 1.80 1}

test tune-residual-2 {the residual after is the second-pass fit's own} -body {
    set carried [tune::carry [tune_tuned] $tune_sizes]
    set entry [dict get $carried pfet_01v8_hvt/w0.79/l0.15]
    expr {[dict get $entry after] eq [dict get $entry fit residuals]}
} -result 1

test tune-carry-3 {a first-pass fit other than the one tuned fails} -body {
    set entry [dict get $tune_sizes nfet_01v8/w0.65/l0.15]
    lset entry 1 [dict merge [lindex $entry 1] {b 5.6e-5}]
    tune::carry [tune_tuned] [dict merge $tune_sizes [dict create nfet_01v8/w0.65/l0.15 $entry]]
} -returnCodes error -result {nfet_01v8/w0.65/l0.15: the first-pass fit carries to b 6.16e-05, not the tuned 6.05e-05, so it is not the fit that the second pass started from}

test tune-carry-4 {a flavour device with no size fails} -body {
    tune::carry [tune_tuned] [dict filter $tune_sizes key nfet_*]
} -returnCodes error -result {no first-pass fits of pfet_01v8_hvt to carry the second pass to}

test tune-carry-5 {a sweep of another size fails} -body {
    set entry [dict get $tune_sizes nfet_01v8/w0.42/l0.15]
    lset entry 0 [lindex [dict get $tune_sizes nfet_01v8/w0.65/l0.15] 0]
    tune::carry [tune_tuned] [dict merge $tune_sizes [dict create nfet_01v8/w0.42/l0.15 $entry]]
} -returnCodes error -result {the sweep data of nfet_01v8/w0.42/l0.15 does not match the fit in w}

test tune-carry-6 {an entry that is not a pair fails} -body {
    tune::carry [tune_tuned] [dict merge $tune_sizes {nfet_01v8/w0.42/l0.15 {a b c}}]
} -returnCodes error -result {nfet_01v8/w0.42/l0.15: not a pair of sweep data and first-pass fit}

# SECOND-PASS FIT

# Full drive of the 0.79 um pfet (Vth0 0.64 V) by hand: 0.9 x 1.16^-0.05 - 1
# = -10.67 %

test tune-fit-1 {the second-pass fit names its pass, its move and what tuned it} -body {
    lassign [dict get $tune_sizes pfet_01v8_hvt/w0.79/l0.15] data first
    set fit [tune::second_fit $first [tune_tuned] $data]
    list [dict get $fit pass] [dict get $fit factor_b] [dict get $fit shift_alpha] [dict get $fit tuned_by] \
        [dict get $fit reference_deck_keys] [dict get $fit reference_ngspice] [dict get $fit iterations] \
        [dict get $fit stopped] [format %.4g [dict get $fit full_drive error_pct]]
} -result {second 0.9 -0.05 isupply_refinv_hd {key-one key-two} ngspice-for-tests 120 tolerance -10.67}

test tune-fit-2 {a device outside the pair fails} -body {
    lassign [dict get $tune_sizes nfet_01v8_lvt/w0.65/l0.15] data first
    tune::second_fit $first [tune_tuned] $data
} -returnCodes error -result {nfet_01v8_lvt is not a device of the pair that isupply_refinv_hd tuned}

# UNSEEN ERRORS

# Rows whose delay errors are 3 % and -5 %, in both orders: the worst is
# the -5 % one wherever it stands. RMS = sqrt((9 + 25) / 2) = 4.123 %.
proc tune_rows {first second} {
    set rows {}
    foreach error [list $first $second] name {one two} {
        set reference {delay 100e-12 transition 50e-12 peak_vpwr -1e-4 peak_vgnd 2e-4 charge_vpwr 3e-14 charge_vgnd 1e-14}
        set predicted [dict merge $reference [dict create delay [expr {100e-12 * (1.0 + $error)}]]]
        lappend rows [dict create point $name predicted $predicted reference $reference]
    }
    return $rows
}

test tune-summary-1 {the worst of unequal errors, the larger second} -body {
    set delay [dict get [tune::summary [tune_rows 0.03 -0.05]] delay]
    list [dict get $delay point] [format %.3f [dict get $delay worst_pct]] [format %.3f [dict get $delay rms_pct]] \
        [format %.3g [dict get $delay worst_error]] [dict get $delay points]
} -result {two -5.000 4.123 -5e-12 2}

test tune-summary-2 {the worst of unequal errors, the larger first} -body {
    set delay [dict get [tune::summary [tune_rows -0.05 0.03]] delay]
    list [dict get $delay point] [format %.3f [dict get $delay worst_pct]] [format %.3f [dict get $delay rms_pct]]
} -result {one -5.000 4.123}

# A peak of -100 uA predicted as -90 uA is 10 % short in magnitude, and
# the error reads -10 % whatever the sign of the peak
test tune-summary-3 {the error of a negative peak keeps its direction} -body {
    set row [dict create point one reference {delay 1 transition 1 peak_vpwr -1e-4 peak_vgnd 1 charge_vpwr 1 charge_vgnd 1}]
    dict set row predicted {delay 1 transition 1 peak_vpwr -0.9e-4 peak_vgnd 1 charge_vpwr 1 charge_vgnd 1}
    format %.3f [dict get [tune::summary [list $row]] peak_vpwr worst_pct]
} -result -10.000

test tune-summary-4 {no rows fail} -body {
    tune::summary {}
} -returnCodes error -result {no runs to summarise}

# The second pair is the one that made the runs, so its errors are zero
# and the first pair's are not
test tune-compare-1 {first-pass and second-pass errors at runs the fit never saw} -body {
    set unseen [tune_reference [tune_runs $inverter_hd::n $inverter_hd::p {33e-12 2.1e-15}] unseen]
    set compared [tune::compare $unseen unseen [dict create n $tune_n_off p $tune_p_off] \
        [dict create n $inverter_hd::n p $inverter_hd::p] $tune_header $tune_shape $tune_integrator]
    set results {}
    foreach key {delay transition peak_vpwr peak_vgnd} {
        lappend results [expr {abs([dict get $compared first $key worst_pct]) > 1}] \
            [dict get $compared second $key rms_pct]
    }
    list $results [dict get $compared second delay points] [dict get $compared first delay point]
} -match glob -result {{1 0.0 1 0.0 1 0.0 1 0.0} 2 {input * 33 ps into 2.1 fF}}

test tune-compare-2 {a set without runs fails} -body {
    tune::compare [tune_reference {} unseen] unseen [dict create n $tune_n_off p $tune_p_off] \
        [dict create n $inverter_hd::n p $inverter_hd::p] $tune_header $tune_shape $tune_integrator
} -returnCodes error -result {isupply_refinv_hd: no unseen runs}

test tune-compare-3 {a pair without its p fit fails} -body {
    tune::compare $tune_training training [dict create n $tune_n_off] \
        [dict create n $inverter_hd::n p $inverter_hd::p] $tune_header $tune_shape $tune_integrator
} -returnCodes error -result {the first pair lacks its p fit}

cleanupTests
