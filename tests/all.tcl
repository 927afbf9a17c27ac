package require Tcl 8.6

# tcltest restores the environment it found after each file, so the kit
# location is set before the package loads
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
package require tcltest 2.5

# Every file in one interpreter at global level, totals kept across files.
# Returns the count of files that stopped before their end.
proc run_files {folder} {
    set tcltest::testSingleFile false
    set stopped 0
    foreach path [lsort [glob -directory $folder *.test]] {
        set file [file tail $path]
        set wanted 0
        foreach pattern [tcltest::matchFiles] {
            if {[string match $pattern $file]} {
                set wanted 1
            }
        }
        foreach pattern [tcltest::skipFiles] {
            if {[string match $pattern $file]} {
                set wanted 0
            }
        }
        if {!$wanted} continue
        puts $file
        incr tcltest::numTestFiles
        if {[catch {uplevel #0 [list source $path]} message]} {
            puts "$file stopped: $message"
            incr stopped
        }
    }
    return $stopped
}

# The tests of tests/built/ read the build's results, so make check runs
# them after the build with the word built first
set tests_folder [file dirname [file normalize [info script]]]
if {[lindex $argv 0] eq "built"} {
    set tests_folder [file join $tests_folder built]
    set argv [lrange $argv 1 end]
}
tcltest::configure -testdir $tests_folder {*}$argv
set all_stopped [run_files $tests_folder]

# A file that stops before its end counts as one failed test
set all_passed $tcltest::numTests(Passed)
set all_failed [expr {$tcltest::numTests(Failed) + $all_stopped}]
tcltest::cleanupTests 1
puts "$all_passed passed, $all_failed failed"
exit [expr {$all_failed > 0}]
