package require Tcl 8.6
namespace eval device {}

# MODEL FILES

# SPICE number with its scale suffix: 650000u -> 0.65, 1e+06u -> 1.0
proc device::number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*$} $text -> value suffix]} {
        error "garbled SPICE number '$text'"
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$value * $scale}]
}

# Subcircuit names and the scale option of the corner's model files, with the
# files that they include in turn, read once a run
proc device::models {corner} {
    variable models
    set pending [kit::model_files $corner]
    if {[info exists models($pending)]} {
        return $models($pending)
    }
    set first $pending
    set seen {}
    set names {}
    set scales {}
    while {[llength $pending] > 0} {
        set path [file normalize [lindex $pending 0]]
        set pending [lrange $pending 1 end]
        if {$path in $seen} continue
        lappend seen $path
        foreach line [split [files::read $path] \n] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
                lappend names [string tolower $name]
            } elseif {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]} {
                lappend pending [file join [file dirname $path] $included]
            } elseif {[regexp -nocase {^\s*\.options?\s.*\mscale\s*=\s*(\S+)} $line -> scale]} {
                lappend scales [device::number $scale]
            }
        }
    }
    set scales [lsort -unique -real $scales]
    if {[llength $scales] > 1} {
        error "model files of section [dict get $corner section] set scale to each of {$scales}"
    }
    # SPICE's own scale when no file sets one
    if {[llength $scales] == 0} {
        set scales 1.0
    }
    set models($first) [dict create names [lsort -unique $names] scale [lindex $scales 0]]
    return $models($first)
}

# Kit name of a device
proc device::model {device} {
    return sky130_fd_pr__$device
}

proc device::polarity {device} {
    switch -glob -- $device {
        nfet_* { return n }
        pfet_* { return p }
        default { error "device $device is neither an nfet nor a pfet" }
    }
}

proc device::defined {models device} {
    if {[string tolower [device::model $device]] ni [dict get $models names]} {
        error "device $device: the model files define no subcircuit [device::model $device]"
    }
}

# SIZES

# Transistors of a cell netlist as {device w l}, W and L in SPICE units. The
# kit writes them as w=650000u l=150000u, which are 0.65 and 0.15 before the
# scale option of the model files.
proc device::instances {text cell} {
    regsub -all {\n\+} $text " " text
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $words 0]]} continue
        set parameters [lsearch -all -inline [lrange $words 1 end] *=*]
        set nodes [lsearch -all -inline -not [lrange $words 1 end] *=*]
        set model [lindex $nodes end]
        if {![regexp -nocase {^sky130_fd_pr__(.+)$} $model -> device]} {
            error "cell $cell: instance [lindex $words 0] of $model is no kit device"
        }
        set size [dict create]
        foreach parameter $parameters {
            lassign [split $parameter =] name value
            set name [string tolower $name]
            if {$name ni {w l}} {
                error "cell $cell: instance [lindex $words 0] sets $name, which the sweeps do not follow"
            }
            dict set size $name [device::number $value]
        }
        foreach name {w l} {
            if {![dict exists $size $name]} {
                error "cell $cell: instance [lindex $words 0] has no $name"
            }
        }
        lappend found [list [string tolower $device] [dict get $size w] [dict get $size l]]
    }
    if {[llength $found] == 0} {
        error "cell $cell: no transistors in its netlist"
    }
    return $found
}

# Every device size to sweep, as dicts {device polarity w l vdd}, W and L in
# um. The hd sizes come from the netlists of the devices cells, the chain
# sizes from the corner.
proc device::sizes {context} {
    set root [dict get $context root]
    set corner [dict get $context corner]
    set models [device::models $corner]
    set microns_per_unit [expr {[dict get $models scale] / 1e-6}]
    set found {}
    foreach cell [dict get $corner devices cells] {
        set path [cell::netlist_path $root $cell]
        if {![file isfile $path]} {
            error "netlist of $cell missing: $path (run bin/isupply netlists [dict get $corner name])"
        }
        foreach instance [device::instances [files::read $path] $cell] {
            lassign $instance device w l
            lappend found [list $device [expr {$w * $microns_per_unit}] [expr {$l * $microns_per_unit}] \
                [dict get $corner vdd]]
        }
    }
    dict for {device size} [dict get $corner devices chains] {
        lappend found [list $device [dict get $size w] [dict get $size l] [dict get $size vdd]]
    }
    set sizes {}
    set supplies [dict create]
    foreach entry [lsort -unique [lmap entry $found {
        lassign $entry device w l vdd
        list $device [deck::number $w] [deck::number $l] [deck::number $vdd]
    }]] {
        lassign $entry device w l vdd
        device::defined $models $device
        set size [dict create device $device polarity [device::polarity $device] w $w l $l vdd $vdd]
        # One supply a size, because the key and the job name hold none
        dict lappend supplies [device::key $size] $vdd
        if {[llength [dict get $supplies [device::key $size]]] > 1} {
            error "device size [device::key $size] is asked for at each of\
                [join [dict get $supplies [device::key $size]] { and }] V"
        }
        lappend sizes $size
    }
    return [lsort -command device::compare $sizes]
}

# By device, then L, then W
proc device::compare {a b} {
    foreach key {device l w} {
        set x [dict get $a $key]
        set y [dict get $b $key]
        set order [expr {$key eq "device" ? [string compare $x $y] : ($x < $y ? -1 : ($x > $y ? 1 : 0))}]
        if {$order != 0} {
            return $order
        }
    }
    return 0
}

# nfet_01v8/w0.42/l0.15
proc device::key {size} {
    return [dict get $size device]/w[dict get $size w]/l[dict get $size l]
}

proc device::sweep_path {root corner size} {
    return [file join $root build devices $corner \
        [dict get $size device]_w[dict get $size w]_l[dict get $size l].sweep]
}

# JOBS

# Placeholders of every device deck. W and L go in as SPICE values before
# the models' scale option.
proc device::deck_values {context size title} {
    set corner [dict get $context corner]
    set units_per_micron [expr {1e-6 / [dict get [device::models $corner] scale]}]
    return [dict create title $title \
        models [join [dict get $context models] \n] \
        temperature [dict get $corner temperature] \
        gmin [dict get $corner gmin] \
        model [device::model [dict get $size device]] \
        w [deck::number [expr {[dict get $size w] * $units_per_micron}]] \
        l [deck::number [expr {[dict get $size l] * $units_per_micron}]]]
}

# Sign of the terminal voltages: negative for a pfet, whose source and body
# stay at ground
proc device::sign {size} {
    return [expr {[dict get $size polarity] eq "p" ? -1 : 1}]
}

proc device::identity {size pass} {
    return [dict create device [dict get $size device] w [dict get $size w] l [dict get $size l] pass $pass]
}

proc device::job_name {size pass} {
    return $pass.[dict get $size device].w[dict get $size w].l[dict get $size l]
}

# Every sweep of one size in one ngspice session
proc device::sweep_job {context size} {
    set sweep [dict get $context corner devices sweep]
    set sign [device::sign $size]
    set vdd [dict get $size vdd]
    set step [dict get $sweep step]
    set count [expr {round($vdd / $step) + 1}]
    set curves [dict get $sweep curves]
    set ramp [expr {($count - 1) * [dict get $sweep ramp_step]}]
    set values [dict merge [device::deck_values $context $size "[device::key $size] sweeps"] [dict create \
        vdd [deck::number [expr {$sign * $vdd}]] \
        step [deck::number [expr {$sign * $step}]] \
        vds_linear [deck::number [expr {$sign * [dict get $sweep vds_linear]}]] \
        vgs_first [deck::number [expr {$sign * $vdd / 2.0}]] \
        vgs_step [deck::number [expr {$sign * $vdd / 2.0 / ($curves - 1)}]] \
        ramp [deck::number $ramp] \
        ramp_step [deck::number [dict get $sweep ramp_step]]]]
    set deck [deck::fill [deck::template [dict get $context root] sweep] $values]
    set settings [dict merge $size [dict create kind sweep step $step count $count curves $curves \
        vds_linear [dict get $sweep vds_linear] ramp $ramp leakage_pct [dict get $sweep leakage_pct]]]
    return [dict create name [device::job_name $size sweep] identity [device::identity $size sweep] \
        deck $deck settings $settings]
}

# Drain current at one bias, magnitudes of Vgs and Vds in V
proc device::operating_point_job {context size vgs vds} {
    set sign [device::sign $size]
    set values [dict merge [device::deck_values $context $size "[device::key $size] Id at $vgs V, $vds V"] \
        [dict create vgs [deck::number [expr {$sign * $vgs}]] vds [deck::number [expr {$sign * $vds}]]]]
    set deck [deck::fill [deck::template [dict get $context root] operating_point] $values]
    set settings [dict merge $size [dict create kind operating_point \
        vgs [deck::number [expr {$sign * $vgs}]] vds [deck::number [expr {$sign * $vds}]]]]
    set name [device::job_name $size current]
    return [dict create name $name identity [device::identity $size current] deck $deck settings $settings]
}

# Small-signal capacitance of the gate (source and drain tied) or of the
# drain (gate off) over biases from 0 to the supply. The deck gets the
# magnitudes and the sign apart, because compose reads "0 -0.1" as one
# difference.
proc device::small_signal_job {context size terminal} {
    set settings [dict get $context corner devices small_signal]
    set sign [device::sign $size]
    set vdd [dict get $size vdd]
    set count [dict get $settings biases]
    set magnitudes {}
    for {set index 0} {$index < $count} {incr index} {
        lappend magnitudes [deck::number [expr {double($vdd) * $index / ($count - 1)}]]
    }
    set biases [lmap magnitude $magnitudes {
        expr {$magnitude == 0 ? 0 : [deck::number [expr {$sign * $magnitude}]]}
    }]
    switch -- $terminal {
        gate    { lassign {vg 1 0} source gate_ac drain_ac }
        drain   { lassign {vd 0 1} source gate_ac drain_ac }
        default { error "small-signal terminal must be gate or drain, not $terminal" }
    }
    set values [dict merge [device::deck_values $context $size "[device::key $size] $terminal capacitance"] \
        [dict create source $source gate_ac $gate_ac drain_ac $drain_ac \
            magnitudes [deck::vector $magnitudes] sign $sign count $count \
            frequency [deck::number [dict get $settings frequency]]]]
    set deck [deck::fill [deck::template [dict get $context root] small_signal] $values]
    set job_settings [dict merge $size [dict create kind small_signal terminal $terminal \
        biases $biases frequency [dict get $settings frequency]]]
    set pass ${terminal}_capacitance
    return [dict create name [device::job_name $size $pass] identity [device::identity $size $pass] \
        deck $deck settings $job_settings]
}

# RUNS

proc device::run {context jobs} {
    return [run::jobs [dict get $context root] [dict get $context corner name] \
        [cell::cache_context $context] $jobs]
}

# The one result of a pass of a size, with its key and CPU
proc device::found {results size pass} {
    set wanted [device::identity $size $pass]
    dict for {name result} $results {
        if {[dict get $result identity] eq $wanted} {
            return $result
        }
    }
    error "no $pass result for [device::key $size]"
}

# Its one point
proc device::result {results size pass} {
    return [lindex [dict get [device::found $results $size $pass] points] 0]
}

# Sweeps of every size in one run, keyed by device, W and L. The ngspice
# seconds of the jobs go to the variable named by cpu_variable.
proc device::sweeps {context {cpu_variable ""}} {
    set sizes [device::sizes $context]
    set results [device::run $context [lmap size $sizes {device::sweep_job $context $size}]]
    if {$cpu_variable ne ""} {
        upvar 1 $cpu_variable cpu
        set cpu [device::cpu $results]
    }
    set sweeps [dict create]
    foreach size $sizes {
        dict set sweeps [device::key $size] [device::result $results $size sweep]
    }
    return $sweeps
}

# ngspice seconds of a set of results
proc device::cpu {results} {
    set seconds 0.0
    dict for {name result} $results {
        set seconds [expr {$seconds + [dict get $result cpu]}]
    }
    return $seconds
}

# SECOND SIMULATIONS

# Drain current at |Vgs| = vgs and |Vds| = vds by an operating point
proc device::current {context size vgs vds} {
    set results [device::run $context [list [device::operating_point_job $context $size $vgs $vds]]]
    return [dict get [device::result $results $size current] id]
}

# Small-signal capacitance at each bias and its mean over the swing
proc device::capacitance {context size terminal} {
    set job [device::small_signal_job $context $size $terminal]
    set results [device::run $context [list $job]]
    return [device::result $results $size ${terminal}_capacitance]
}

# FITS

# Sweeps and first-pass fits of every size. A fit keeps the key of its sweep
# deck, the ngspice version, the ngspice seconds of its sweep and the Tcl
# seconds of its fit.
proc device::fits {context} {
    set iterations [dict get $context corner devices fit iterations]
    set sizes [device::sizes $context]
    set results [device::run $context [lmap size $sizes {device::sweep_job $context $size}]]
    set fits [dict create]
    foreach size $sizes {
        set found [device::found $results $size sweep]
        set data [lindex [dict get $found points] 0]
        set start [clock microseconds]
        set fit [fit::fit $data $iterations]
        dict set fit fit_seconds [expr {([clock microseconds] - $start) / 1e6}]
        dict set fit sweep_seconds [dict get $found cpu]
        dict set fit deck_key [dict get $found key]
        dict set fit ngspice [dict get $found ngspice]
        foreach key {cg cgd cj} {
            dict set fit $key [dict get $fit residuals $key]
        }
        # Full drive, where a switching cell's output starts to move
        set vdd [dict get $size vdd]
        set measured [expr {abs([lindex [dict get $data idvg_sat id] end])}]
        set fitted [fit::current $fit [dict get $size w] [dict get $size l] $vdd $vdd]
        dict set fit full_drive [dict create fitted $fitted measured $measured \
            error_pct [expr {100.0 * ($fitted - $measured) / $measured}]]
        dict set fits [device::key $size] [list $data $fit]
    }
    return $fits
}

proc device::fit_path {root corner size} {
    set w [format %g [dict get $size w]]
    set l [format %g [dict get $size l]]
    return [file join $root build devices $corner [dict get $size device]_w${w}_l${l}.fit]
}

# REPORT

proc device::report {corner fits} {
    set name [dict get $corner name]
    set lines [list "# Device fits at $name" ""]
    lappend lines "Generated by `make reports/devices_$name.md` (bin/isupply device-report $name) from the fits in build/devices/$name/. Do not edit."
    lappend lines ""
    lappend lines "Each device size is fitted on its own sweeps with the alpha-power law of Sakurai and Newton, Id = B (W/L) (Vgs - Vth0)^alpha (1 + lambda Vds) in saturation and the parabola below Vdsat = Kv (Vgs - Vth0)^(alpha/2), pfets on magnitudes. The fitter is tcllib's Nelder-Mead on the relative current error of the points with Vgs above Vth + 0.1 V, from a start taken from the sweeps, with at most [dict get $corner devices fit iterations] iterations. Residuals are the RMS and the worst relative current error over the points that the fit used, split into saturation (Vds above Vdsat), the linear region (Vds below Vdsat) and the output-conductance points (the Id(Vds) points above Vdsat). Id at VDD compares the fitted current at Vgs = Vds = VDD with the sweep's. Cg is the gate charge of the gate ramp over the swing per um of width. Cgd is the gate's charge during the drain ramp, with the gate off, over the swing per um, and Cj the drain charge over the swing per um less Cgd, so that no charge counts twice. A fit whose saturation RMS or Id at VDD passes [dict get $corner devices fit target_pct] % stands in signoff/pending."
    lappend lines ""
    lappend lines "| Device | W (um) | L (um) | VDD (V) | Vth0 (V) | B (A/V^alpha) | alpha | Kv | lambda (1/V) | Cg (fF/um) | Cgd (fF/um) | Cj (fF/um) | Saturation RMS / worst (%) | Linear RMS / worst (%) | Output RMS / worst (%) | Id at VDD, fit against sweep (%) | Iterations | Stopped on |"
    lappend lines "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    set sweep_seconds 0.0
    set fit_seconds 0.0
    foreach fit $fits {
        # A fit written before Cgd was taken
        foreach key {cg cgd cj} {
            if {![dict exists $fit $key]} {
                error "fit of [dict get $fit device]/w[format %g [dict get $fit w]]/l[format %g [dict get $fit l]]\
                    lacks $key (run bin/isupply devices $name)"
            }
        }
        set residuals [dict get $fit residuals]
        set cells [list [dict get $fit device] [format %g [dict get $fit w]] [format %g [dict get $fit l]] \
            [format %g [dict get $fit vdd]] [format %.4g [dict get $fit vth0]] [format %.4g [dict get $fit b]] \
            [format %.4g [dict get $fit alpha]] [format %.4g [dict get $fit kv]] [format %.4g [dict get $fit lambda]] \
            [format %.4g [dict get $fit cg]] [format %.4g [dict get $fit cgd]] [format %.4g [dict get $fit cj]]]
        foreach region {saturation linear output} {
            lappend cells "[format %.3g [dict get $residuals $region rms]] / [format %.3g [dict get $residuals $region worst]]"
        }
        lappend cells [format %+.3g [dict get $fit full_drive error_pct]] [dict get $fit iterations] [dict get $fit stopped]
        lappend lines "| [join $cells { | }] |"
        set sweep_seconds [expr {$sweep_seconds + [dict get $fit sweep_seconds]}]
        set fit_seconds [expr {$fit_seconds + [dict get $fit fit_seconds]}]
    }
    set first [lindex $fits 0]
    lappend lines "" "The sweeps took [format %.1f $sweep_seconds] s of ngspice CPU in [llength $fits] jobs ([dict get $first ngspice]), and the fits [format %.1f $fit_seconds] s of Tcl."
    return [join $lines \n]
}

# SECOND PASS

proc device::percent_pair {summary figure} {
    return "[format %.3g [dict get $summary $figure rms_pct]] / [format %+.3g [dict get $summary $figure worst_pct]]"
}

# The second pass of each flavour pair: its tuned numbers, the errors of the
# integrator with the first-pass and the second-pass fits against ngspice at
# the training and the unseen points, and the I-V cost at every size
proc device::second_report {corner tunes} {
    set name [dict get $corner name]
    set lines [list "## Second pass" ""]
    lappend lines "Each flavour pair is tuned on its reference inverter: B and alpha of its n and p device are moved so that the inverter integrator meets ngspice's delay, transition and main rail peaks at the 9 training points an edge, each error taken over the bound of 5 % or 2 ps (20 uA for a peak). The change is carried to every size of the flavour as a factor on B and a shift of alpha. The unseen points are 12 an edge drawn between the training grid's lines and run directly; no fit saw them. Errors are RMS and worst in %, the worst point being the one furthest past its bound, and the RMS over the bound weighs each error by it, 1 being the bound."
    lappend lines "" "| Reference | B factor n / p | alpha shift n / p | Stopped on | Iterations | Evaluations | Tuning time, one thread (s) |" "| --- | --- | --- | --- | --- | --- | --- |"
    foreach tune $tunes {
        set tuned [dict get $tune tuned]
        lappend lines "| [dict get $tune name] | [format %.4g [dict get $tuned factor_b n]] / [format %.4g [dict get $tuned factor_b p]] | [format %+.4g [dict get $tuned shift_alpha n]] / [format %+.4g [dict get $tuned shift_alpha p]] | [dict get $tuned stopped] | [dict get $tuned iterations] | [dict get $tuned evaluations] | [format %.1f [dict get $tuned seconds]] |"
    }
    lappend lines "" "| Reference | Points | Figure | RMS over the bound, first / second | First pass RMS / worst (%) | Worst point, first pass | Second pass RMS / worst (%) | Worst point, second pass |" "| --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach tune $tunes {
        foreach set {training unseen} {
            foreach figure {delay transition peak_vpwr peak_vgnd charge_vpwr charge_vgnd} {
                set first [dict get $tune $set first]
                set second [dict get $tune $set second]
                lappend lines "| [dict get $tune name] | $set ([dict get $second $figure points]) | $figure | [format %.3g [dict get $first $figure rms_excess]] / [format %.3g [dict get $second $figure rms_excess]] | [device::percent_pair $first $figure] | [dict get $first $figure point] | [device::percent_pair $second $figure] | [dict get $second $figure point] |"
            }
        }
    }
    lappend lines "" "The training point with the largest share of each pass's objective, first pass and second pass:" ""
    foreach tune $tunes {
        set first [lindex [dict get $tune tuned shares first] 0]
        set second [lindex [dict get $tune tuned shares second] 0]
        lappend lines "* [dict get $tune name]: [lindex $first 0], [format %.3g [lindex $first 1]] % of the first pass's, and [lindex $second 0], [format %.3g [lindex $second 1]] % of the second pass's."
    }
    lappend lines "" "The second pass changes the I-V residuals of every size of its flavour as follows." "" "| Device | W (um) | L (um) | Saturation RMS before / after (%) | Linear RMS before / after (%) | Output RMS before / after (%) |" "| --- | --- | --- | --- | --- | --- |"
    foreach tune $tunes {
        dict for {key entry} [dict get $tune residuals] {
            set cells [list [dict get $entry device] [format %g [dict get $entry w]] [format %g [dict get $entry l]]]
            foreach region {saturation linear output} {
                lappend cells "[format %.3g [dict get $entry before $region rms]] / [format %.3g [dict get $entry after $region rms]]"
            }
            lappend lines "| [join $cells { | }] |"
        }
    }
    set keys [lsort -unique [concat {*}[lmap tune $tunes {dict get $tune tuned deck_keys}]]]
    set versions [lsort -unique [lmap tune $tunes {dict get $tune tuned ngspice}]]
    lappend lines "" "The reference runs behind these figures have the deck hash [string range [cache::text_digest [join $keys \n]] 0 15] ([join $versions {, }])."
    return [join $lines \n]
}
