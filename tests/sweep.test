package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project tcl characterise reduce.tcl]

# The sweep_* case files hold our nfet_01v8 W 0.65 um run at every 0.6 V, so
# a sweep of four points and two Id(Vds) curves, in the layout of wrdata.
# sweep_drain.txt is the drain file of the deck before the gate's charge was
# written beside the drain charge, and sweep_drain_gate.txt the one after.
set sweep_cases [file join $project tests cases]
set sweep_job {kind sweep device nfet_01v8 polarity n w 0.65 l 0.15 vdd 1.8 step 0.6 count 4
    curves 2 vds_linear 0.05 ramp 1.8e-10 leakage_pct 1}

proc sweep_text {name} {
    return [files::read [file join $::sweep_cases sweep_$name.txt]]
}

# The good text of each file that the deck writes
proc sweep_good {name} {
    return [sweep_text [expr {$name eq "drain" ? "drain_gate" : $name}]]
}

# Every number of a file but the time negated in its text, as a pfet's
# sweep writes them
proc sweep_negated {text} {
    set lines [split [string trim $text \n] \n]
    set header [lindex $lines 0]
    set timed [expr {[lindex $header 0] eq "time"}]
    set result [list $header]
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        set negated {}
        foreach word $words column [lsearch -all $words *] {
            if {$timed && $column == 0} {
                lappend negated $word
            } elseif {[string index $word 0] eq "-"} {
                lappend negated [string range $word 1 end]
            } else {
                lappend negated -$word
            }
        }
        lappend result " [join $negated {  }]"
    }
    return [join $result \n]\n
}

# Reduction in a folder of the good files, with texts replaced and files
# removed
proc sweep_reduce {job {texts {}} {removed {}}} {
    set folder [file normalize [exec mktemp -d /tmp/isupply-sweep.XXXXXX]]
    set here [pwd]
    try {
        foreach name $sweep::files {
            files::write [file join $folder $name] [sweep_good $name]
        }
        dict for {name text} $texts {
            files::write [file join $folder $name] $text
        }
        foreach name $removed {
            file delete [file join $folder $name]
        }
        cd $folder
        return [sweep::reduce $job]
    } finally {
        cd $here
        file delete -force $folder
    }
}

# GOOD SWEEPS

test sweep-1 {the case files reduce to the data of the contract} -body {
    set data [sweep_reduce $sweep_job]
    list [dict keys $data] [lrange $data 0 9] [dict get $data idvg_lin vds] [dict get $data idvg_sat vds] \
        [llength [dict get $data idvg_lin vgs]] [lmap curve [dict get $data idvd] {dict get $curve vgs}] \
        [dict keys [lindex [dict get $data idvd] 0]] [dict keys [dict get $data gate_charge]] \
        [dict keys [dict get $data drain_charge]] [dict keys [dict get $data gate_drain_charge]]
} -result {{device polarity w l vdd idvg_lin idvg_sat idvd gate_charge drain_charge gate_drain_charge} {device nfet_01v8 polarity n w 0.65 l 0.15 vdd 1.8} 0.05 1.8 4 {0.9 1.8} {vgs vds id} {vgs q} {vds q} {vds q}}

test sweep-2 {values stay as ngspice wrote them} -body {
    set data [sweep_reduce $sweep_job]
    list [lindex [dict get $data idvg_sat id] end] [lindex [dict get [lindex [dict get $data idvd] 1] id] 1] \
        [lindex [dict get $data drain_charge q] end] [dict get $data gate_drain_charge q] \
        [expr {[dict get $data gate_drain_charge vds] eq [dict get $data drain_charge vds]}]
} -result {2.961528685811e-04 2.436389189648e-04 4.629765804397e-16 {0.000000000000e+00 -9.611369029177e-17 -1.921580352258e-16 -2.881996992385e-16} 1}

test sweep-3 {a pfet sweep keeps its negative voltages and currents} -body {
    set texts [dict create]
    foreach name $sweep::files {
        dict set texts $name [sweep_negated [sweep_good $name]]
    }
    set job [dict replace $sweep_job device pfet_01v8_hvt polarity p w 1]
    set data [sweep_reduce $job $texts]
    list [dict get $data idvg_lin vds] [dict get $data idvg_sat vds] \
        [lmap curve [dict get $data idvd] {dict get $curve vgs}] \
        [lindex [dict get $data idvg_sat vgs] end] [lindex [dict get $data gate_charge q] end] \
        [lindex [dict get $data gate_drain_charge vds] end] [lindex [dict get $data gate_drain_charge q] end]
} -result {-0.05 -1.8 {-0.9 -1.8} -1.800000000000e+00 -1.472365266167e-15 -1.800000000000e+00 2.881996992385e-16}

test sweep-4 {nfet files under a pfet job fail on the grid} -body {
    sweep_reduce [dict replace $sweep_job polarity p]
} -returnCodes error -result {sweep file idvg_lin: point 1 of vgs is 6.000000000000e-01 V, not -0.6 V}

# GARBLED AND MISSING FILES

test sweep-5 {a missing column} -body {
    sweep_reduce $sweep_job [dict create idvd [sweep_text idvd_missing_column]]
} -returnCodes error -result {sweep file idvd lacks column id}

test sweep-6 {a value that is no number} -body {
    sweep_reduce $sweep_job [dict create gate [sweep_text gate_not_number]]
} -returnCodes error -result {waveform file gate line 3: '3.5378O8088524e-16' is not a number}

test sweep-7 {fewer points than asked} -body {
    sweep_reduce $sweep_job [dict create idvg_sat [sweep_text idvg_sat_short]]
} -returnCodes error -result {sweep file idvg_sat holds 3 points of 4}

test sweep-8 {nan in a charge} -body {
    sweep_reduce $sweep_job [dict create drain [sweep_text drain_nan]]
} -returnCodes error -result {waveform file drain is garbled}

test sweep-9 {a value beyond a double} -body {
    sweep_reduce $sweep_job [dict create idvg_lin [sweep_text idvg_lin_overflow]]
} -returnCodes error -result {sweep file idvg_lin: '1.0e999' in column id is not a finite number}

test sweep-10 {a missing sweep file} -body {
    sweep_reduce $sweep_job {} gate
} -returnCodes error -result {sweep file missing: gate}

test sweep-11 {more points than asked} -body {
    sweep_reduce [dict replace $sweep_job count 3 step 0.9]
} -returnCodes error -result {sweep file idvg_lin holds 4 points of 3}

# GRID, CURVES AND CHARGE SIGN

test sweep-12 {a voltage 1.1 uV off the grid fails, 0.9 uV passes} -body {
    set off [string map {"6.000000000000e-01   6.000000000000e-01" "6.000000000000e-01   6.000011000000e-01"} [sweep_text idvg_lin]]
    set near [string map {"6.000000000000e-01   6.000000000000e-01" "6.000000000000e-01   6.000009000000e-01"} [sweep_text idvg_lin]]
    list [catch {sweep_reduce $sweep_job [dict create idvg_lin $off]} message] $message \
        [catch {sweep_reduce $sweep_job [dict create idvg_lin $near]}]
} -result {1 {sweep file idvg_lin: point 1 of vgs is 6.000011000000e-01 V, not 0.6 V} 0}

test sweep-13 {an Id(Vds) curve at the wrong gate voltage} -body {
    set text [string map {"1.800000000000e+00  -4.558" "1.350000000000e+00  -4.558"} [sweep_text idvd]]
    sweep_reduce $sweep_job [dict create idvd $text]
} -returnCodes error -result {sweep file idvd: point 0 of vgs of curve 2 is 1.350000000000e+00 V, not 1.8 V}

test sweep-14 {a drain charge of the wrong sign, as from a swapped current} -body {
    set text [string map {1.718929687108e-16 -1.718929687108e-16 3.229833039065e-16 -3.229833039065e-16
        4.629765804397e-16 -4.629765804397e-16} [sweep_good drain]]
    sweep_reduce $sweep_job [dict create drain $text]
} -returnCodes error -result {sweep file drain: charge -4.629765804397e-16 C at 1.8 V has the wrong sign}

test sweep-15 {a gate charge that ends at the wrong sign} -body {
    set text [string map {1.472365266167e-15 -1.472365266167e-15} [sweep_text gate]]
    sweep_reduce $sweep_job [dict create gate $text]
} -returnCodes error -result {sweep file gate: charge -1.472365266167e-15 C at 1.8 V has the wrong sign}

# The off current at Vgs = 0 and Vds = VDD over the whole ramp, against the
# drain charge at VDD
test sweep-16 {off current just above its share of the drain charge fails, just below passes} -body {
    set share [expr {100.0 * 1.249885611676e-13 * 1.8e-10 / 4.629765804397e-16}]
    set below [dict replace $sweep_job leakage_pct [expr {0.99 * $share}]]
    set above [dict replace $sweep_job leakage_pct [expr {1.01 * $share}]]
    list [catch {sweep_reduce $below} message] [string match {sweep file drain: the off current 1.249885611676e-13 A over the 1.8e-10 s ramp could carry 4.86e-06 % of the drain charge 4.629765804397e-16 C, above *} $message] \
        [catch {sweep_reduce $above}]
} -result {1 1 0}

# GATE CHARGE DURING THE DRAIN RAMP

test sweep-gate-drain-1 {the drain file of the deck before the gate's charge} -body {
    sweep_reduce $sweep_job [dict create drain [sweep_text drain]]
} -returnCodes error -result {sweep file drain lacks column q_gate}

test sweep-gate-drain-2 {a gate charge that is no number} -body {
    sweep_reduce $sweep_job [dict create drain [sweep_text drain_gate_not_number]]
} -returnCodes error -result {waveform file drain line 4: '-1.92158O352258e-16' is not a number}

test sweep-gate-drain-3 {a row without its gate charge} -body {
    sweep_reduce $sweep_job [dict create drain [sweep_text drain_gate_short_row]]
} -returnCodes error -result {waveform file drain line 5 has 3 values, not 4}

test sweep-gate-drain-4 {a gate charge beyond a double} -body {
    set text [string map {-1.921580352258e-16 -1.0e999} [sweep_good drain]]
    sweep_reduce $sweep_job [dict create drain $text]
} -returnCodes error -result {sweep file drain: '-1.0e999' in column q_gate is not a finite number}

# The gate's charge falls as an nfet's drain rises, and rises as a pfet's
# falls. An end at zero fails as well.
test sweep-gate-drain-5 {a gate charge that ends with the sign of the drain, nfet and pfet} -body {
    set nfet [string map {-2.881996992385e-16 2.881996992385e-16} [sweep_good drain]]
    set pfet [sweep_negated $nfet]
    set texts [dict create]
    foreach name $sweep::files {
        dict set texts $name [sweep_negated [sweep_good $name]]
    }
    dict set texts drain $pfet
    list [catch {sweep_reduce $sweep_job [dict create drain $nfet]} n] $n \
        [catch {sweep_reduce [dict replace $sweep_job polarity p] $texts} p] $p
} -result {1 {sweep file drain: gate charge 2.881996992385e-16 C at a drain of 1.8 V has the wrong sign} 1 {sweep file drain: gate charge -2.881996992385e-16 C at a drain of -1.8 V has the wrong sign}}

test sweep-gate-drain-6 {a gate charge that ends at zero fails, just below zero passes} -body {
    set zero [string map {-2.881996992385e-16 0.000000000000e+00} [sweep_good drain]]
    set below [string map {-2.881996992385e-16 -1.000000000000e-30} [sweep_good drain]]
    list [catch {sweep_reduce $sweep_job [dict create drain $zero]} message] $message \
        [lindex [dict get [sweep_reduce $sweep_job [dict create drain $below]] gate_drain_charge q] end]
} -result {1 {sweep file drain: gate charge 0.000000000000e+00 C at a drain of 1.8 V has the wrong sign} -1.000000000000e-30}

# THROUGH THE JOB REDUCTION

test sweep-17 {a sweep job reduces to one point and its raw files go} -setup {
    set folder [file normalize [exec mktemp -d /tmp/isupply-sweep.XXXXXX]]
    foreach name $sweep::files {
        files::write [file join $folder $name] [sweep_good $name]
    }
    files::write [file join $folder job.tcl] [dict replace $sweep_job ngspice ngspice-45]
    files::write [file join $folder ngspice.log] "Note: Simulation executed from .control section\n"
    files::write [file join $folder ngspice.status] 0\n
    files::write [file join $folder ngspice.cpu] "0.250 0.030\n"
} -body {
    set result [reduce::job $folder]
    list [dict keys $result] [llength [dict get $result points]] \
        [dict get [lindex [dict get $result points] 0] device] [dict get $result cpu] \
        [lsort [glob -tails -directory $folder *]]
} -cleanup {
    file delete -force $folder
} -result {{points ngspice cpu} 1 nfet_01v8 0.28 {job.tcl ngspice.cpu ngspice.log ngspice.status}}

# OPERATING POINT

test sweep-current-1 {the printed current} -body {
    sweep::current "Doing analysis at TEMP = 25.000000\ncurrent = 2.961528685811e-04\n"
} -result 2.961528685811e-04

test sweep-current-2 {no current line, as after a failed op} -body {
    sweep::current "Doing analysis at TEMP = 25.000000\n"
} -returnCodes error -result {ngspice.log holds 0 current lines, not one}

test sweep-current-3 {two current lines} -body {
    sweep::current "current = 1e-4\ncurrent = 2e-4\n"
} -returnCodes error -result {ngspice.log holds 2 current lines, not one}

test sweep-current-4 {a current that is not finite} -body {
    sweep::current "current = nan\n"
} -returnCodes error -result {ngspice.log: current 'nan' is not a finite number}

# SMALL SIGNAL

set small_job {terminal gate biases {0 0.9 1.8}}
set small_log "point 0 0 1e-15\npoint 1 0.9 2E-15\npoint 2 1.8 2e-15\npoints 3\n"

test sweep-small-1 {capacitance at each bias and the trapezoid mean} -body {
    set result [sweep::small_signal $small_job $small_log]
    list [dict get $result bias] [dict get $result capacitance] [format %.6g [dict get $result mean]]
} -result {{0 0.9 1.8} {1e-15 2E-15 2e-15} 1.75e-15}

test sweep-small-2 {a pfet's negative biases give a positive mean} -body {
    set log [string map {" 0.9 " " -0.9 " " 1.8 " " -1.8 "} $small_log]
    format %.6g [dict get [sweep::small_signal {terminal drain biases {0 -0.9 -1.8}} $log] mean]
} -result 1.75e-15

test sweep-small-3 {a point at another bias than asked} -body {
    sweep::small_signal {terminal gate biases {0 0.9 1.7}} $small_log
} -returnCodes error -result {ngspice.log: point 2 at 1.8 V, not 1.7 V}

test sweep-small-4 {a point missing} -body {
    sweep::small_signal $small_job [string map {"point 1 0.9 2E-15\n" ""} $small_log]
} -returnCodes error -result {ngspice wrote 2 point lines of 3}

test sweep-small-5 {a capacitance left empty} -body {
    sweep::small_signal $small_job [string map {"0.9 2E-15" "0.9"} $small_log]
} -returnCodes error -result {empty measurement in: point 1 0.9}

cleanupTests
