package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project tcl characterise reduce.tcl]

proc near {expected actual {relative 1e-9}} {
    expr {abs($expected - $actual) <= $relative * max(abs($expected), abs($actual), 1e-300)}
}

# A log as the transient deck prints it, with two values a point
set good_log [join {
    "Circuit: * cell A base"
    "point 0 1.5E-14 2.0E-14"
    "point 1 -6.6E-17 5.1E-15"
    "points 2"
} \n]

# JOB LOGS

test reduce-log-1 {two points of two values} -body {
    reduce::point_lines $good_log 2 2
} -result {0 {1.5E-14 2.0E-14} 1 {-6.6E-17 5.1E-15}}

test reduce-log-2 {a measurement left empty} -body {
    reduce::point_lines [string map {"point 1 -6.6E-17 5.1E-15" "point 1 -6.6E-17 "} $good_log] 2 2
} -returnCodes error -result {empty measurement in: point 1 -6.6E-17 }

test reduce-log-3 {fewer points run than asked} -body {
    reduce::point_lines $good_log 3 2
} -returnCodes error -result {ngspice ran 2 points of 3}

test reduce-log-4 {a point line missing though the count is right} -body {
    reduce::point_lines [string map {"point 1 -6.6E-17 5.1E-15\n" ""} $good_log] 2 2
} -returnCodes error -result {ngspice wrote 1 point lines of 2}

test reduce-log-5 {no count line, as after a crash} -body {
    reduce::point_lines [string map {"points 2" ""} $good_log] 2 2
} -returnCodes error -result {ngspice ran no points of 2}

test reduce-log-6 {an unparsed value} -body {
    reduce::point_lines [string map {2.0E-14 nan} $good_log] 2 2
} -returnCodes error -result {unparsed value 'nan' in: point 0 1.5E-14 nan}

test reduce-log-8 {an infinite value} -body {
    reduce::point_lines [string map {2.0E-14 -inf} $good_log] 2 2
} -returnCodes error -result {unparsed value '-inf' in: point 0 1.5E-14 -inf}

test reduce-log-7 {error lines void a job, notes do not} -body {
    reduce::error_lines [join {
        "Note: Compatibility modes selected: hs a"
        "Error: no such vector a"
        "doAnalyses: TRAN:  Timestep too small; time = 8.6e-09"
        " meas tran q integ i(vpwr) from=0 to=1e-9 failed!"
        "Warning: singular matrix:  check node y"
        "tran simulation(s) aborted"
        "Reference value :  7.1e-10"
    } \n]
} -result {{Error: no such vector a} {doAnalyses: TRAN:  Timestep too small; time = 8.6e-09} {meas tran q integ i(vpwr) from=0 to=1e-9 failed!} {Warning: singular matrix:  check node y} {tran simulation(s) aborted}}

# NGSPICE CPU

proc reduce_cpu {text} {
    set folder [file normalize [exec mktemp -d /tmp/isupply-reduce.XXXXXX]]
    try {
        if {$text ne "missing"} {
            files::write [file join $folder ngspice.cpu] $text
        }
        return [reduce::cpu $folder]
    } finally {
        file delete -force $folder
    }
}

test reduce-cpu-1 {user and system seconds add} -body {
    reduce_cpu "1.250 0.125\n"
} -result 1.375

test reduce-cpu-2 {one figure only} -body {
    reduce_cpu "1.250\n"
} -returnCodes error -result {garbled ngspice.cpu: 1.250}

test reduce-cpu-3 {a word that is no number} -body {
    reduce_cpu "1.250 0.1s\n"
} -returnCodes error -result {garbled ngspice.cpu: 1.250 0.1s}

test reduce-cpu-4 {no file} -body {
    reduce_cpu missing
} -returnCodes error -match glob -result {file missing: */ngspice.cpu}

# RECORDED POINTS

# Three points of ngspice runs of the cold build's decks at 9ba85ee, an
# input fall with the output rising, an input rise with the output falling
# and a hidden event, each with the figures that tcl/characterise/reduce.tcl of that
# commit gave it
set reduce_cases [file join $project tests cases]
set recorded [files::read [file join $reduce_cases points.tcl]]

# A recorded point reduced in a folder of its own, with changes to its point
proc reduce_recorded {name {changes {}}} {
    global recorded reduce_cases
    set case [dict get $recorded $name]
    set folder [file normalize [exec mktemp -d /tmp/isupply-points.XXXXXX]]
    file copy [file join $reduce_cases point_$name.raw] [file join $folder wave0]
    set here [pwd]
    cd $folder
    try {
        return [reduce::transient_point [dict get $case job] 0 \
            [dict merge [dict get $case point] $changes] [dict get $case charges]]
    } finally {
        cd $here
        file delete -force $folder
    }
}

# Figures that differ from the recorded ones, as {name ours recorded}. The
# rail profiles came later than the recording and are tested apart.
proc recorded_differences {name} {
    set ours [dict remove [reduce_recorded $name] profile_vpwr profile_vgnd]
    set theirs [dict get $::recorded $name result]
    set differ {}
    foreach key [lsort -unique [concat [dict keys $ours] [dict keys $theirs]]] {
        set mine [expr {[dict exists $ours $key] ? [dict get $ours $key] : "none"}]
        set other [expr {[dict exists $theirs $key] ? [dict get $theirs $key] : "none"}]
        if {$mine ne $other} {
            lappend differ [list $key $mine $other]
        }
    }
    return $differ
}

test reduce-recorded-1 {output rising, every figure as recorded} -body {
    recorded_differences output_rise
} -result {}

test reduce-recorded-2 {output falling, every figure as recorded} -body {
    recorded_differences output_fall
} -result {}

test reduce-recorded-3 {hidden event, every figure as recorded} -body {
    recorded_differences hidden
} -result {}

test reduce-recorded-4 {keys in the recorded order, the rail profiles after them} -body {
    set keys [dict keys [reduce_recorded output_rise]]
    list [expr {[lsearch -all -inline -not -glob $keys profile_*] eq [dict keys [dict get $recorded output_rise result]]}] \
        [lsearch -all -inline -glob $keys profile_*]
} -result {1 {profile_vpwr profile_vgnd}}

# The pieces and the leakage over the window against ngspice's integral
proc recorded_pieces {name} {
    set result [reduce_recorded $name]
    lmap rail {vpwr vgnd} {
        set profile [dict get $result profile_$rail]
        set sum [expr {[tcl::mathop::+ {*}[dict get $profile pieces]] \
            + [dict get $profile leakage] * ([dict get $profile stop] - [dict get $profile start])}]
        measure::charges_agree $sum [dict get $result integral_$rail] 0.5 0.01e-15
    }
}

test reduce-pieces-1 {output rising: each rail's pieces add up to meas integ} -body {
    recorded_pieces output_rise
} -result {1 1}

test reduce-pieces-2 {output falling: each rail's pieces add up to meas integ} -body {
    recorded_pieces output_fall
} -result {1 1}

test reduce-pieces-3 {hidden event: each rail's pieces add up to meas integ} -body {
    recorded_pieces hidden
} -result {1 1}

# POINT WAVES

test reduce-wave-1 {a stop 0.9 fs past the last sample} -body {
    dict get [reduce_recorded output_rise {stop 3.280009e-10}] delay
} -result [dict get $recorded output_rise result delay]

test reduce-wave-2 {a stop 1.1 fs past the last sample} -body {
    reduce_recorded output_rise {stop 3.280011e-10}
} -returnCodes error -result {point 0 stopped at 3.28e-10 s, not 3.280011e-10 s}

test reduce-wave-3 {a stimulus that the wave lacks} -body {
    set case [dict get $recorded output_rise]
    set folder [file normalize [exec mktemp -d /tmp/isupply-points.XXXXXX]]
    file copy [file join $reduce_cases point_output_rise.raw] [file join $folder wave0]
    set here [pwd]
    cd $folder
    try {
        reduce::point_wave [dict replace [dict get $case job] stimulus vin_b] 0 3.28e-10
    } finally {
        cd $here
        file delete -force $folder
    }
} -returnCodes error -result {waveform wave0 lacks i(vin_b)}

test reduce-wave-4 {no wave file} -body {
    set folder [file normalize [exec mktemp -d /tmp/isupply-points.XXXXXX]]
    set here [pwd]
    cd $folder
    try {
        reduce::point_wave [dict get $recorded output_rise job] 0 3.28e-10
    } finally {
        cd $here
        file delete -force $folder
    }
} -returnCodes error -result {waveform file missing: wave0}

# CHARGE INVARIANT AT 0.5 % OR 0.01 fC

proc invariant_of {ours theirs {mode record}} {
    reduce::invariant [dict create charge_agreement {pct 0.5 absolute 1e-17} invariant $mode] 3 $ours $theirs
}

test reduce-invariant-1 {each rail just inside 0.5 %, both orders} -body {
    list [invariant_of {1.0049e-12 1e-12} {1e-12 1e-12}] [invariant_of {1e-12 1e-12} {1.0049e-12 1e-12}] \
        [invariant_of {1e-12 1.0049e-12} {1e-12 1e-12}] [invariant_of {1e-12 1e-12} {1e-12 1.0049e-12}]
} -result {1 1 1 1}

test reduce-invariant-2 {each rail just past 0.5 %, both orders, recorded} -body {
    list [invariant_of {1.00505e-12 1e-12} {1e-12 1e-12}] [invariant_of {1e-12 1e-12} {1.00505e-12 1e-12}] \
        [invariant_of {1e-12 1.00505e-12} {1e-12 1e-12}] [invariant_of {1e-12 1e-12} {1e-12 1.00505e-12}]
} -result {0 0 0 0}

test reduce-invariant-3 {just past 0.5 % when a broken invariant is fatal} -body {
    invariant_of {1e-12 1e-12} {1e-12 1.00505e-12} fatal
} -returnCodes error -result {point 3: VGND charge 1e-12 C by trapezoid against 1.00505e-12 C by meas integ}

test reduce-invariant-4 {a charge that is no number} -body {
    invariant_of {1e-12 1.2.3} {1e-12 1e-12}
} -returnCodes error -match glob -result {*non-numeric*}

# DELAY AND SLEW

# Output falling from 1.8 V to 0 over 20 to 60 ps: 80 % at 28 ps, 50 % at
# 40 ps and 20 % at 52 ps
set slew_job [dict create vdd 1.8 header {output_threshold_pct_fall 50
    slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1}]
proc slew_of {output {settled 1} {derate 1}} {
    set job [dict set ::slew_job header slew_derate_from_library $derate]
    reduce::delay_slew $job 4 [dict create time {0 2e-11 4e-11 6e-11 8e-11} output $output] fall $settled 1e-11
}

test reduce-slew-1 {delay from the input crossing, slew between 20 and 80 %, derated} -body {
    set first [slew_of {1.8 1.8 0.9 0 0}]
    set derated [slew_of {1.8 1.8 0.9 0 0} 1 0.5]
    list [near 3e-11 [dict get $first delay]] [near 2.4e-11 [dict get $first transition]] \
        [near 4.8e-11 [dict get $derated transition]]
} -result {1 1 1}

test reduce-slew-2 {output ending just below 20 %} -body {
    near 3e-11 [dict get [slew_of {1.8 1.8 0.9 0.359999 0.359999}] delay]
} -result 1

test reduce-slew-3 {output ending just above 20 % on a settled point} -body {
    slew_of {1.8 1.8 0.9 0.360001 0.360001}
} -returnCodes error -match glob -result {point 4: no fall crossing of 0.36*}

test reduce-slew-4 {output ending just above 20 % on an unsettled point} -body {
    slew_of {1.8 1.8 0.9 0.360001 0.360001} 0
} -result {}

test reduce-slew-5 {an output sample that is no number} -body {
    slew_of {1.8 1.8 0.9.1 0 0}
} -returnCodes error -match glob -result {*non-numeric*}

cleanupTests
