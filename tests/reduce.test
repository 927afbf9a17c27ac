package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project tcl reduce.tcl]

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

cleanupTests
