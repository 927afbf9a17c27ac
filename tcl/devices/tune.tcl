package require Tcl 8.6
package require math::optimize
namespace eval tune {
    variable figures {delay transition peak_vpwr peak_vgnd}

    # Figures compared at the training and unseen points, the rail charges
    # besides the tuned ones
    variable compared {delay transition peak_vpwr peak_vgnd charge_vpwr charge_vgnd}
    variable unphysical 1e30

    # First simplex step in ln B and in alpha alike. A step of 0.1 moves B
    # by about 10 %, and an alpha of 1.2 to 1.5 by 7 to 8 %.
    variable step 0.1
    variable evaluations 0

    # The equivalent-inverter bound, 5 % or 2 ps, and 5 % or 20 uA for a
    # peak. Errors are taken over it, so that a delay near zero or a small
    # peak at a slow point weighs no more than a fast point's.
    variable bound {delay {pct 5 floor 2e-12} transition {pct 5 floor 2e-12}
        peak_vpwr {pct 5 floor 20e-6} peak_vgnd {pct 5 floor 20e-6}
        charge_vpwr {pct 5 floor 1e-15} charge_vgnd {pct 5 floor 1e-15}}
}

# The error of a figure over its bound; 1 is the bound itself
proc tune::excess {key predicted reference} {
    variable bound
    set allowance [expr {max([dict get $bound $key pct] / 100.0 * abs($reference), [dict get $bound $key floor])}]
    return [expr {($predicted - $reference) / $allowance}]
}

# Whether the error of a figure is within its bound, the larger of the
# share and the floor. The excess rounds in its division, so that 95 ps
# predicted against 100 ps measured, exactly 5 %, gives 1.0000000000000016.
# We decide instead in exact decimal arithmetic on the shortest decimal of
# each double, which is the number the files hold.
proc tune::within {key predicted reference} {
    variable bound
    if {![dict exists $bound $key]} {
        error "no bound for $key"
    }
    lassign [tune::decimal $predicted] predicted_digits predicted_exponent
    lassign [tune::decimal $reference] reference_digits reference_exponent
    lassign [tune::decimal [dict get $bound $key pct]] pct_digits pct_exponent
    lassign [tune::decimal [dict get $bound $key floor]] floor_digits floor_exponent
    set exponent [expr {min($predicted_exponent, $reference_exponent)}]
    set error [expr {abs($predicted_digits * 10 ** ($predicted_exponent - $exponent)
        - $reference_digits * 10 ** ($reference_exponent - $exponent))}]
    return [expr {[tune::at_most [expr {100 * $error}] $exponent \
            [expr {$pct_digits * abs($reference_digits)}] [expr {$pct_exponent + $reference_exponent}]]
        || [tune::at_most $error $exponent $floor_digits $floor_exponent]}]
}

# Whole digits and power of ten of the shortest decimal of a double. The
# text is taken apart by split, as a regexp of optional parts takes some
# hundred times longer and the bound is decided at every point.
proc tune::decimal {value} {
    if {[catch {expr {double($value)}} text]} {
        error "'$value' is not a finite number"
    }
    set parts [split $text e]
    set power [lindex $parts 1]
    set sign [expr {[string index $text 0] eq "-" ? "-" : ""}]
    set mantissa [split [string range [lindex $parts 0] [string length $sign] end] .]
    lassign $mantissa whole fraction
    if {[llength $parts] > 2 || [llength $mantissa] > 2 || ![string is digit -strict $whole]
        || ![string is digit $fraction] || ([llength $parts] == 2 && ![string is digit -strict [string trimleft $power -+]])} {
        error "'$value' is not a finite number"
    }
    # Leading zeros would make expr read the digits as octal
    set digits [string trimleft $whole$fraction 0]
    if {$digits eq ""} {
        set digits 0
    }
    if {$power eq ""} {
        set power 0
    }
    return [list $sign$digits [expr {[scan $power %d] - [string length $fraction]}]]
}

# Whether digits times a power of ten is at most other digits times another
proc tune::at_most {digits exponent other_digits other_exponent} {
    set low [expr {min($exponent, $other_exponent)}]
    return [expr {$digits * 10 ** ($exponent - $low) <= $other_digits * 10 ** ($other_exponent - $low)}]
}

# CHECKS

proc tune::number {what value} {
    if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
        error "$what '$value' is not a number"
    }
}

# One device of the pair, by its role n or p
proc tune::device {role fit} {
    if {[catch {dict size $fit}]} {
        error "the $role device's fit is not a dict"
    }
    if {![dict exists $fit device]} {
        error "the $role device's fit lacks device"
    }
    set device [dict get $fit device]
    foreach key {polarity w l b alpha} {
        if {![dict exists $fit $key]} {
            error "fit of $device lacks $key"
        }
    }
    foreach key {w l b alpha} {
        set value [dict get $fit $key]
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "fit of $device: $key '$value' is not a number above 0"
        }
    }
    if {[dict get $fit polarity] ne $role} {
        error "$device has polarity [dict get $fit polarity] and is given as the $role device"
    }
}

proc tune::settings {settings} {
    foreach key {iterations tolerance} {
        if {[catch {dict exists $settings $key} exists] || !$exists} {
            error "second pass settings lack $key"
        }
    }
    set iterations [dict get $settings iterations]
    if {![string is integer -strict $iterations] || $iterations < 1} {
        error "second pass iterations '$iterations' is not a whole number of at least 1"
    }
    set tolerance [dict get $settings tolerance]
    if {![string is double -strict $tolerance] || !($tolerance > 0 && $tolerance < 1)} {
        error "second pass tolerance '$tolerance' is not a number above 0 and below 1"
    }
}

# The runs of one set of a reference inverter's entry, training or unseen,
# each with the ngspice figures that the second pass compares
proc tune::runs {reference set} {
    variable figures
    if {[catch {dict size $reference}]} {
        error "the reference inverter's entry is not a dict"
    }
    foreach key [list name vdd $set] {
        if {![dict exists $reference $key]} {
            error "the reference inverter's entry lacks $key"
        }
    }
    set name [dict get $reference name]
    set vdd [dict get $reference vdd]
    if {![string is double -strict $vdd] || !($vdd > 0 && $vdd < Inf)} {
        error "$name: vdd '$vdd' is not a number above 0"
    }
    set runs [dict get $reference $set]
    if {[catch {llength $runs} count] || $count == 0} {
        error "$name: no $set runs"
    }
    set index 0
    foreach run $runs {
        incr index
        if {[catch {dict size $run}]} {
            error "$name $set run $index is not a dict"
        }
        foreach key [concat {edge slew load} $figures] {
            if {![dict exists $run $key]} {
                error "$name $set run $index lacks $key"
            }
        }
        set where "$name $set run $index"
        foreach key {slew load} {
            tune::number "$where $key" [dict get $run $key]
        }
        set where "$name $set run $index ([tune::point_name $run])"
        foreach key $figures {
            set value [dict get $run $key]
            tune::number "$where $key" $value
            if {$value == 0} {
                error "$where: $key is 0, which leaves no relative error"
            }
        }
    }
    return $runs
}

proc tune::point_name {run} {
    return [format {input %s, %.4g ps into %.4g fF} [dict get $run edge] \
        [expr {[dict get $run slew] * 1e12}] [expr {[dict get $run load] * 1e15}]]
}

# MODEL

# A fit with B times a factor and alpha plus a shift
proc tune::moved {fit factor shift} {
    dict set fit b [expr {[dict get $fit b] * $factor}]
    dict set fit alpha [expr {[dict get $fit alpha] + $shift}]
    return $fit
}

# The integrator's figures of one run of the reference inverter
proc tune::predict {run vdd n p header shape integrator} {
    set stage [dict create edge [dict get $run edge] slew [dict get $run slew] load [dict get $run load] \
        vdd $vdd n $n p $p n_width [dict get $n w] p_width [dict get $p w]]
    return [inverter::integrate $stage $header $shape $integrator]
}

# Sum over the training runs of the squared errors of the delay, the
# transition and the main peak of each rail against ngspice, each over its
# bound. The
# coordinates are ln of the factor on B and the shift of alpha of the n and
# then the p device. A shift that takes alpha to 0 or below gives a large
# value, so that the simplex turns back.
# Each training point's share of the objective, in %, at the given
# coordinates, largest first
proc tune::shares {setup x_bn x_an x_bp x_ap} {
    variable figures
    dict with setup {}
    set n [tune::moved $n [expr {exp($x_bn)}] $x_an]
    set p [tune::moved $p [expr {exp($x_bp)}] $x_ap]
    set parts {}
    set total 0.0
    foreach run $runs {
        set result [tune::predict $run $vdd $n $p $header $shape $integrator]
        set part 0.0
        foreach key $figures {
            set part [expr {$part + [tune::excess $key [dict get $result $key] [dict get $run $key]] ** 2}]
        }
        lappend parts [list [tune::point_name $run] $part]
        set total [expr {$total + $part}]
    }
    set shares [lmap entry $parts {list [lindex $entry 0] [expr {$total > 0 ? 100.0 * [lindex $entry 1] / $total : 0.0}]}]
    return [lsort -real -decreasing -index 1 $shares]
}

proc tune::objective {setup x_bn x_an x_bp x_ap} {
    variable evaluations
    variable figures
    variable unphysical
    incr evaluations
    dict with setup {}
    set n [tune::moved $n [expr {exp($x_bn)}] $x_an]
    set p [tune::moved $p [expr {exp($x_bp)}] $x_ap]
    if {!([dict get $n alpha] > 0 && [dict get $p alpha] > 0)} {
        return $unphysical
    }
    set sum 0.0
    foreach run $runs {
        if {[catch {tune::predict $run $vdd $n $p $header $shape $integrator} result]} {
            error [format {%s second pass at B %.6g and %.6g, alpha %.6g and %.6g: %s} $name \
                [dict get $n b] [dict get $p b] [dict get $n alpha] [dict get $p alpha] $result]
        }
        foreach key $figures {
            set error [tune::excess $key [dict get $result $key] [dict get $run $key]]
            set sum [expr {$sum + $error * $error}]
        }
    }
    return [expr {min($sum, $unphysical)}]
}

# TUNING

# B and alpha of the n and p device of one flavour pair, tuned from their
# first-pass fits to the reference inverter's training runs. The run stops
# on nelderMead's tolerance or after the settings' count of iterations,
# whichever comes first. The nelderMead of tcllib counts each pass of its
# loop twice in nIter and in -maxiter, so we pass it twice our count and
# halve what it reports, as fit::fit does.
proc tune::pair {reference n p header shape integrator settings} {
    variable evaluations
    variable step
    tune::device n $n
    tune::device p $p
    tune::settings $settings
    set runs [tune::runs $reference training]
    foreach key {deck_keys ngspice} {
        if {![dict exists $reference $key]} {
            error "[dict get $reference name]: the reference inverter's entry lacks $key"
        }
    }
    set setup [dict create name [dict get $reference name] vdd [dict get $reference vdd] runs $runs \
        n $n p $p header $header shape $shape integrator $integrator]
    set objective [list tune::objective $setup]
    set start_value [{*}$objective 0.0 0.0 0.0 0.0]

    # Simplex from the first pass
    set evaluations 0
    set started [clock microseconds]
    set found [math::optimize::nelderMead $objective {0.0 0.0 0.0 0.0} \
        -ftol [dict get $settings tolerance] -maxiter [expr {2 * [dict get $settings iterations]}] \
        -scale [lrepeat 4 $step]]
    set seconds [expr {([clock microseconds] - $started) / 1e6}]

    # Tuned pair
    lassign [dict get $found x] x_bn x_an x_bp x_ap
    set factor [dict create n [expr {exp($x_bn)}] p [expr {exp($x_bp)}]]
    set shift [dict create n $x_an p $x_ap]
    set second [dict create]
    foreach role {n p} fit [list $n $p] {
        dict set second $role [tune::moved $fit [dict get $factor $role] [dict get $shift $role]]
    }
    return [dict create name [dict get $reference name] \
        first [dict create n $n p $p] second $second factor_b $factor shift_alpha $shift \
        stopped [expr {[dict get $found status] eq "ok" ? "tolerance" : "count"}] \
        iterations [expr {[dict get $found nIter] / 2}] evaluations $evaluations \
        shares [dict create first [tune::shares $setup 0.0 0.0 0.0 0.0] \
            second [tune::shares $setup {*}[dict get $found x]]] \
        seconds $seconds objective [dict create start $start_value end [dict get $found y] \
            spread [expr {[tcl::mathfunc::max {*}[dict get $found yvec]] - [tcl::mathfunc::min {*}[dict get $found yvec]]}]] \
        settings $settings points [llength $runs] \
        deck_keys [dict get $reference deck_keys] ngspice [dict get $reference ngspice]]
}

# CARRYING

# Every first-pass size of the pair's two devices moved by the pair's
# factor on B and shift of alpha, with the I-V residuals of the sweep before
# and after. Sizes as device::fits gives them, a dict of {data fit} by
# device key. The pair's own size must carry to the tuned numbers, so that
# a first-pass fit other than the one tuned cannot slip in.
proc tune::carry {tuned sizes} {
    set devices [dict create]
    foreach role {n p} {
        dict set devices [dict get $tuned first $role device] $role
    }
    set result [dict create]
    dict for {key entry} $sizes {
        if {[catch {llength $entry} count] || $count != 2} {
            error "$key: not a pair of sweep data and first-pass fit"
        }
        lassign $entry data first
        if {[catch {dict get $first device} device]} {
            error "$key: the first-pass fit is not a dict with its device"
        }
        if {![dict exists $devices $device]} continue
        set second [tune::second_fit $first $tuned $data]
        tune::own_size $key $tuned [dict get $devices $device] $first $second
        dict set result $key [dict create device $device w [dict get $first w] l [dict get $first l] \
            before [fit::residuals $data $first] after [dict get $second residuals] fit $second]
    }
    dict for {device role} $devices {
        if {[lsearch -exact [lmap entry [dict values $result] {dict get $entry device}] $device] < 0} {
            error "no first-pass fits of $device to carry the second pass to"
        }
    }
    return $result
}

# The size that was tuned, found by its width and length
proc tune::own_size {key tuned role first second} {
    set tuned_fit [dict get $tuned second $role]
    if {[dict get $first w] != [dict get $tuned_fit w] || [dict get $first l] != [dict get $tuned_fit l]} {
        return
    }
    foreach name {b alpha} {
        set expected [dict get $tuned_fit $name]
        if {abs([dict get $second $name] - $expected) > 1e-9 * abs($expected)} {
            error [format {%s: the first-pass fit carries to %s %.6g, not the tuned %.6g, so it is not\
                the fit that the second pass started from} $key $name [dict get $second $name] $expected]
        }
    }
}

# SECOND-PASS FIT

# The first-pass fit with B and alpha moved, and the residuals, the current
# at full drive and the counts of the second pass in place of the first's.
# The deck keys and ngspice version of the reference runs name what tuned it.
proc tune::second_fit {first tuned data} {
    set device [dict get $first device]
    set role ""
    foreach candidate {n p} {
        if {[dict get $tuned first $candidate device] eq $device} {
            set role $candidate
        }
    }
    if {$role eq ""} {
        error "$device is not a device of the pair that [dict get $tuned name] tuned"
    }
    tune::device $role $first
    foreach key {device w l} {
        if {[catch {dict get $data $key} value] || $value != [dict get $first $key]} {
            error "the sweep data of $device/w[dict get $first w]/l[dict get $first l] does not match the fit in $key"
        }
    }
    set factor [dict get $tuned factor_b $role]
    set shift [dict get $tuned shift_alpha $role]
    set second [tune::moved $first $factor $shift]
    dict set second residuals [fit::residuals $data $second]
    dict set second full_drive [tune::full_drive $data $second]
    return [dict merge $second [dict create pass second factor_b $factor shift_alpha $shift \
        tuned_by [dict get $tuned name] iterations [dict get $tuned iterations] \
        stopped [dict get $tuned stopped] evaluations [dict get $tuned evaluations] \
        tune_seconds [dict get $tuned seconds] \
        reference_deck_keys [dict get $tuned deck_keys] reference_ngspice [dict get $tuned ngspice]]]
}

# The fitted current at Vgs = Vds = VDD against the sweep's, as the first
# pass reports it
proc tune::full_drive {data fit} {
    set vdd [dict get $fit vdd]
    set measured [expr {abs([lindex [dict get $data idvg_sat id] end])}]
    set fitted [fit::current $fit [dict get $fit w] [dict get $fit l] $vdd $vdd]
    return [dict create fitted $fitted measured $measured error_pct [expr {100.0 * ($fitted - $measured) / $measured}]]
}

# ERRORS

# The integrator with the first-pass and with the second-pass pair against
# the ngspice runs of one set of the reference inverter's entry. First and
# second are dicts {n fit p fit}.
proc tune::compare {reference set first second header shape integrator} {
    set runs [tune::runs $reference $set]
    set result [dict create]
    foreach pass {first second} pair [list $first $second] {
        foreach role {n p} {
            if {[catch {dict get $pair $role} fit]} {
                error "the $pass pair lacks its $role fit"
            }
            tune::device $role $fit
        }
        set rows {}
        foreach run $runs {
            set predicted [tune::predict $run [dict get $reference vdd] \
                [dict get $pair n] [dict get $pair p] $header $shape $integrator]
            lappend rows [dict create point [tune::point_name $run] predicted $predicted reference $run]
        }
        dict set result $pass [tune::summary $rows]
    }
    return $result
}

# RMS relative error in % of each figure over the rows, the RMS of its
# errors over the bound, and the worst point by its error over the bound, each row {point name predicted figures
# reference figures}. The worst is the first of equal largest excesses, and
# it keeps its sign, its error in %, s or A, and its point.
proc tune::summary {rows} {
    variable compared
    if {[llength $rows] == 0} {
        error "no runs to summarise"
    }
    set result [dict create]
    foreach key $compared {
        set sum 0.0
        set excess_sum 0.0
        set worst -1.0
        foreach row $rows {
            set predicted [dict get $row predicted $key]
            set reference [dict get $row reference $key]
            set error [expr {100.0 * ($predicted / $reference - 1.0)}]
            set sum [expr {$sum + $error * $error}]
            set excess [expr {abs([tune::excess $key $predicted $reference])}]
            set excess_sum [expr {$excess_sum + $excess * $excess}]
            if {$excess > $worst} {
                set worst $excess
                set found [dict create worst_pct $error worst_error [expr {$predicted - $reference}] \
                    worst_excess $excess predicted $predicted reference $reference point [dict get $row point]]
            }
        }
        dict set result $key [dict merge [dict create points [llength $rows] \
            rms_pct [expr {sqrt($sum / [llength $rows])}] \
            rms_excess [expr {sqrt($excess_sum / [llength $rows])}]] $found]
    }
    return $result
}

# FILES

# First-pass sweeps and fits of the corner by file name, as {data fit}
proc tune::first_pass_sizes {root name} {
    set sizes [dict create]
    foreach path [lsort [glob -nocomplain -directory [file join $root build devices $name] *.fit]] {
        set sweep [file rootname $path].sweep
        if {![file isfile $sweep]} {
            error "no sweep beside the fit $path (run bin/isupply devices $name)"
        }
        dict set sizes [file rootname [file tail $path]] [list [files::read $sweep] [files::read $path]]
    }
    return $sizes
}

# The second pass of one flavour pair, its fits written beside the first
# pass's under second/, and its summary
proc tune::flavour {root corner reference} {
    set name [dict get $corner name]
    set path [reference::path $root $corner $reference]
    if {![file isfile $path]} {
        error "no runs of $reference at $name: $path (run bin/isupply references $name)"
    }
    set runs [files::read $path]
    set sizes [tune::first_pass_sizes $root $name]
    dict for {role size} [chain::sizes $corner $reference] {
        set key [file rootname [file tail [device::fit_path $root $name $size]]]
        if {![dict exists $sizes $key]} {
            error "no first-pass fit $key for $reference (run bin/isupply devices $name)"
        }
        set first($role) [lindex [dict get $sizes $key] 1]
    }
    set header [kit::header [kit::file_of $corner liberty]]
    set shape [dict get $corner edge]
    set integrator [dict get $corner integrator]
    set tuned [tune::pair $runs $first(n) $first(p) $header $shape $integrator [dict get $corner second_pass]]
    set carried [tune::carry $tuned $sizes]
    set folder [file join $root build devices $name second]
    dict for {key entry} $carried {
        files::write [file join $folder $key.fit] [dict get $entry fit]\n
    }
    set pairs [list [dict get $tuned first] [dict get $tuned second]]
    set summary [dict create name $reference tuned [dict remove $tuned first second] \
        first [dict get $tuned first] second [dict get $tuned second] \
        training [tune::compare $runs training {*}$pairs $header $shape $integrator] \
        unseen [tune::compare $runs unseen {*}$pairs $header $shape $integrator] \
        residuals [dict map {key entry} $carried {dict filter $entry key device w l before after}]]
    files::write [tune::summary_path $root $corner $reference] $summary\n
    return $summary
}

proc tune::summary_path {root corner reference} {
    return [file join $root build devices [dict get $corner name] second $reference.tune]
}
