package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project tcl measure.tcl]

proc near {expected actual {relative 1e-12}} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach a $expected b $actual {
        if {abs($a - $b) > $relative * max(abs($a), abs($b), 1e-300)} {
            return 0
        }
    }
    return 1
}

# CROSSINGS

# Two triangles and a rising edge: 0 to 1.8 V and back every 4 ps
set times [lmap t {0 1 2 3 4 5 6 7 8 9 10} {expr {$t * 1e-12}}]
set volts {0 0.9 1.8 0.9 0 0.9 1.8 0.9 0 0.9 1.8}

test measure-crossing-1 {first and last rise} -body {
    list [near 0.5e-12 [measure::crossing $times $volts 0.45 rise first]] \
        [near 8.5e-12 [measure::crossing $times $volts 0.45 rise last]]
} -result {1 1}

test measure-crossing-2 {first and last fall} -body {
    list [near 3.5e-12 [measure::crossing $times $volts 0.45 fall first]] \
        [near 7.5e-12 [measure::crossing $times $volts 0.45 fall last]]
} -result {1 1}

test measure-crossing-3 {level just past the maximum} -body {
    measure::crossing $times $volts 1.800001 rise first
} -returnCodes error -result {no rise crossing of 1.800001}

test measure-crossing-4 {crossing just after the limit counts} -body {
    near 4.5e-12 [measure::crossing $times $volts 0.45 rise first 4.499999e-12]
} -result 1

test measure-crossing-5 {crossing just before the limit is passed over} -body {
    near 8.5e-12 [measure::crossing $times $volts 0.45 rise first 4.500001e-12]
} -result 1

test measure-crossing-6 {no fall after the limit} -body {
    measure::crossing $times $volts 0.45 fall last 7.500001e-12
} -returnCodes error -result {no fall crossing of 0.45}

test measure-crossing-7 {unknown direction} -body {
    measure::crossing $times $volts 0.45 up
} -returnCodes error -result {crossing direction must be rise or fall, not up}

# INTEGRALS

# Triangle of 2 mA over 4 ps: area 4 fC
set triangle_times [lmap t {0 1 2 3 4} {expr {$t * 1e-12}}]
set triangle_amps {0 1e-3 2e-3 1e-3 0}

test measure-trapezoid-1 {whole triangle} -body {
    near 4e-15 [measure::trapezoid $triangle_times $triangle_amps]
} -result 1

test measure-trapezoid-2 {from and to inside sample intervals} -body {
    # 4 fC less 0.5 * 0.25 ps * 0.25 mA and 0.5 * 0.5 ps * 0.5 mA
    near 3.84375e-15 [measure::trapezoid $triangle_times $triangle_amps 0.25e-12 3.5e-12]
} -result 1

test measure-trapezoid-3 {from and to inside one interval} -body {
    near 0.75e-15 [measure::trapezoid $triangle_times $triangle_amps 1.25e-12 1.75e-12]
} -result 1

test measure-trapezoid-4 {lists of unequal length} -body {
    measure::trapezoid $triangle_times {0 1}
} -returnCodes error -match glob -result {trapezoid needs*}

# CHARGE AGREEMENT AT 0.5 % OR 0.01 fC

test measure-charges-1 {just inside 0.5 %, both orders} -body {
    list [measure::charges_agree 1e-12 1.0049e-12 0.5 1e-17] \
        [measure::charges_agree 1.0049e-12 1e-12 0.5 1e-17]
} -result {1 1}

test measure-charges-2 {just past 0.5 %, both orders} -body {
    list [measure::charges_agree 1e-12 1.00505e-12 0.5 1e-17] \
        [measure::charges_agree 1.00505e-12 1e-12 0.5 1e-17]
} -result {0 0}

test measure-charges-3 {just inside 0.01 fC, both orders} -body {
    list [measure::charges_agree 1e-16 1.099e-16 0.5 1e-17] \
        [measure::charges_agree 1.099e-16 1e-16 0.5 1e-17]
} -result {1 1}

test measure-charges-4 {just past 0.01 fC, both orders} -body {
    list [measure::charges_agree 1e-16 1.101e-16 0.5 1e-17] \
        [measure::charges_agree 1.101e-16 1e-16 0.5 1e-17]
} -result {0 0}

# INTERNAL ENERGY

test measure-energy-1 {output rise subtracts C VDD^2} -body {
    near [expr {1.8 * 1e-13 - 20e-15 * 1.8 * 1.8 - 1e-18}] \
        [measure::internal_energy 1.8 1e-13 20e-15 rise 1e-18]
} -result 1

test measure-energy-2 {output rise with a measured swing subtracts C VDD swing} -body {
    near [expr {1.8 * 1e-13 - 20e-15 * 1.8 * 1.79 - 1e-18}] \
        [measure::internal_energy 1.8 1e-13 20e-15 rise 1e-18 1.79]
} -result 1

test measure-energy-3 {output fall and no output edge keep the load} -body {
    set expected [expr {1.8 * 1e-13 - 1e-18}]
    list [near $expected [measure::internal_energy 1.8 1e-13 20e-15 fall 1e-18]] \
        [near $expected [measure::internal_energy 1.8 1e-13 20e-15 none 1e-18]]
} -result {1 1}

test measure-energy-4 {unknown edge} -body {
    measure::internal_energy 1.8 1e-13 20e-15 up 1e-18
} -returnCodes error -match glob -result {output edge must be*}

# SLOWEST STATE

test measure-slowest-1 {two tables, both orders} -body {
    set first {{1 5} {3 2}}
    set second {{4 2} {1 6}}
    list [measure::slowest [list $first $second]] [measure::slowest [list $second $first]]
} -result {{{4 5} {3 6}} {{4 5} {3 6}}}

test measure-slowest-2 {three tables, every order} -body {
    set tables {{{9 1} {2 3}} {{1 8} {7 3}} {{2 2} {1 6}}}
    set results {}
    foreach order {{0 1 2} {0 2 1} {1 0 2} {1 2 0} {2 0 1} {2 1 0}} {
        lappend results [measure::slowest [lmap i $order {lindex $tables $i}]]
    }
    lsort -unique $results
} -result {{{9 8} {7 6}}}

test measure-slowest-3 {rows of differing length} -body {
    measure::slowest {{{1 2} {3 4}} {{1 2 3} {4 5 6}}}
} -returnCodes error -result {tables differ in shape}

test measure-slowest-4 {differing row count, both orders} -body {
    list [catch {measure::slowest {{{1 2}} {{1 2} {3 4}}}} first] $first \
        [catch {measure::slowest {{{1 2} {3 4}} {{1 2}}}} second] $second
} -result {1 {tables differ in shape} 1 {tables differ in shape}}

test measure-slowest-5 {no tables} -body {
    measure::slowest {}
} -returnCodes error -result {slowest of no tables}

# WAVEFORM FILES

set cases [file join $project tests cases]

test measure-read-1 {columns by lower-case vector name} -body {
    set wave [measure::read_wave [file join $cases wave_good.txt]]
    list [dict keys $wave] [lindex [dict get $wave i(vpwr)] end]
} -result {{time v(a) v(y) i(vpwr)} -1.30000000e-05}

test measure-read-2 {non-numeric value} -body {
    measure::read_wave [file join $cases wave_garbled_value.txt]
} -returnCodes error -match glob -result {*line 4: '1.79997o00e+00' is not a number}

test measure-read-3 {short row} -body {
    measure::read_wave [file join $cases wave_short_row.txt]
} -returnCodes error -match glob -result {*line 4 has 3 values, not 4}

test measure-read-4 {missing file} -body {
    measure::read_wave [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {waveform file missing: *}

# A raw file as ngspice writes it with filetype=binary, made in the test
proc raw_file {path header values} {
    set channel [open $path wb]
    puts -nonewline $channel "$header\nBinary:\n[binary format q* $values]"
    close $channel
    return $path
}

set raw_header "Title: * test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\ti(vpwr)\tcurrent"
set raw_folder [file normalize [exec mktemp -d /tmp/isupply-raw.XXXXXX]]

test measure-raw-1 {binary columns by name, told apart from a text file by their title} -body {
    set wave [measure::read_wave [raw_file [file join $raw_folder good] $raw_header {0 -1e-6 1e-12 -2e-6 2e-12 -3e-6}]]
    list [dict keys $wave] [dict get $wave time] [dict get $wave i(vpwr)]
} -result {{time i(vpwr)} {0.0 1e-12 2e-12} {-1e-6 -2e-6 -3e-6}}

test measure-raw-2 {one value short} -body {
    measure::read_wave [raw_file [file join $raw_folder short] $raw_header {0 -1e-6 1e-12 -2e-6 2e-12}]
} -returnCodes error -match glob -result {raw file * holds 40 bytes of data, not 48}

test measure-raw-3 {no point count} -body {
    measure::read_wave [raw_file [file join $raw_folder count] [string map {"No. Points: 3" ""} $raw_header] {0 0 1 1 2 2}]
} -returnCodes error -match glob -result {raw file * lacks its variable or point count}

test measure-raw-4 {complex data} -body {
    measure::read_wave [raw_file [file join $raw_folder complex] [string map {real complex} $raw_header] {0 0 1 1 2 2}]
} -returnCodes error -match glob -result {raw file * is not a real transient}

test measure-raw-5 {no binary section} -body {
    set path [file join $raw_folder text]
    set channel [open $path w]
    puts $channel $raw_header
    close $channel
    measure::read_wave $path
} -returnCodes error -match glob -result {raw file * has no binary section}

file delete -force $raw_folder

cleanupTests
