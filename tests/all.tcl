package require Tcl 8.6

# tcltest restores the environment it found after each file, so the kit
# location is set before the package loads
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
package require tcltest 2.5

set tests_folder [file dirname [file normalize [info script]]]
tcltest::configure -testdir $tests_folder {*}$argv

# Every file in one interpreter, totals kept across files
set tcltest::testSingleFile false
set unloaded 0
foreach path [lsort [glob -directory $tests_folder *.test]] {
    set name [file tail $path]
    set wanted 0
    foreach pattern [tcltest::matchFiles] {
        if {[string match $pattern $name]} {
            set wanted 1
        }
    }
    foreach pattern [tcltest::skipFiles] {
        if {[string match $pattern $name]} {
            set wanted 0
        }
    }
    if {!$wanted} continue
    puts $name
    incr tcltest::numTestFiles
    if {[catch {uplevel #0 [list source $path]} message]} {
        # A file that stops before its end counts as one failed test
        puts "$name stopped: $message"
        incr unloaded
    }
}

set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $unloaded}]
tcltest::cleanupTests 1
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
