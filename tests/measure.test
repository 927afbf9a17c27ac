package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project tcl characterise measure.tcl]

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

# LAST CROSSINGS OF SEVERAL LEVELS

test measure-last-1 {each level's last rise as crossing finds it, levels in both orders} -body {
    set levels {0.45 0.9 1.35}
    set alone [lmap level $levels {measure::crossing $times $volts $level rise last}]
    list [expr {[measure::last_crossings $times $volts $levels rise] eq $alone}] \
        [expr {[measure::last_crossings $times $volts [lreverse $levels] rise] eq [lreverse $alone]}] \
        [near {8.5e-12 9e-12 9.5e-12} $alone]
} -result {1 1 1}

test measure-last-2 {each level's last fall, levels in both orders} -body {
    set levels {0.45 0.9 1.35}
    set alone [lmap level $levels {measure::crossing $times $volts $level fall last}]
    list [expr {[measure::last_crossings $times $volts $levels fall] eq $alone}] \
        [expr {[measure::last_crossings $times $volts [lreverse $levels] fall] eq [lreverse $alone]}] \
        [near {7.5e-12 7e-12 6.5e-12} $alone]
} -result {1 1 1}

test measure-last-3 {a level just inside the maximum is crossed} -body {
    near [expr {9e-12 + 0.899999 / 0.9 * 1e-12}] [lindex [measure::last_crossings $times $volts {0.45 1.799999} rise] 1] 1e-9
} -result 1

test measure-last-4 {a level just past the maximum fails, in either order} -body {
    list [catch {measure::last_crossings $times $volts {0.45 1.800001} rise} first] $first \
        [catch {measure::last_crossings $times $volts {1.800001 0.45} rise} second] $second
} -result {1 {no rise crossing of 1.800001} 1 {no rise crossing of 1.800001}}

test measure-last-5 {a level just below the minimum fails} -body {
    measure::last_crossings $times $volts {-0.000001 0.9} fall
} -returnCodes error -result {no fall crossing of -0.000001}

test measure-last-6 {no levels, unequal lists, unknown direction} -body {
    list [catch {measure::last_crossings $times $volts {} rise} first] $first \
        [catch {measure::last_crossings $times {0 1} {0.9} rise} second] $second \
        [catch {measure::last_crossings $times $volts {0.9} up} third] $third
} -result {1 {crossings of no levels} 1 {crossing needs two equal lists of at least two samples} 1 {crossing direction must be rise or fall, not up}}

test measure-last-7 {a value that is no number} -body {
    measure::last_crossings $times [lreplace $volts 5 5 0.9.1] {0.45 0.9} rise
} -returnCodes error -match glob -result {*non-numeric*}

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

# WINDOWS

# The windowed sum as it was before its loop started at the window, with
# max() and min(), kept to compare the faster loop with
proc reference_trapezoid {times values from to} {
    set sum 0.0
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set start [expr {max($previous_time, $from)}]
        set end [expr {min($time, $to)}]
        if {$end > $start} {
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set value_start [expr {$previous_value + $slope * ($start - $previous_time)}]
            set value_end [expr {$previous_value + $slope * ($end - $previous_time)}]
            set sum [expr {$sum + 0.5 * ($value_start + $value_end) * ($end - $start)}]
        }
        if {$time >= $to} break
        set previous_time $time
        set previous_value $value
    }
    return $sum
}

# Uneven steps over 200 samples and a current of both signs
expr {srand(7)}
set uneven_times {0.0}
set uneven_amps {}
for {set i 0} {$i < 200} {incr i} {
    lappend uneven_times [expr {[lindex $uneven_times end] + (0.2 + rand()) * 1e-12}]
    lappend uneven_amps [expr {(rand() - 0.4) * 1e-3}]
}
set uneven_times [lrange $uneven_times 0 end-1]
set uneven_end [lindex $uneven_times end]

test measure-window-1 {windows from a sample, just after it, inside an interval and to the end, equal to the old sum} -body {
    set sample [lindex $uneven_times 120]
    set differ {}
    foreach {from to} [list 0 20e-12 $sample $uneven_end [expr {$sample * (1 + 1e-15)}] $uneven_end \
            [expr {$sample + 0.3e-12}] [lindex $uneven_times 150] 1e-12 [expr {$uneven_end * (1 - 1e-15)}] \
            [expr {$uneven_end - 2e-12}] $uneven_end 5e-12 5.1e-12] {
        set ours [measure::trapezoid $uneven_times $uneven_amps $from $to]
        if {$ours ne [reference_trapezoid $uneven_times $uneven_amps $from $to]} {
            lappend differ [list $from $to $ours]
        }
    }
    set differ
} -result {}

test measure-window-2 {a window that ends before it starts holds nothing} -body {
    measure::trapezoid $uneven_times $uneven_amps 50e-12 40e-12
} -result 0.0

test measure-window-3 {a window wholly past the last sample holds nothing} -body {
    measure::trapezoid $uneven_times $uneven_amps [expr {$uneven_end * 2}] [expr {$uneven_end * 3}]
} -result 0.0

# PEAKS

test measure-peak-1 {the larger extremum, with its sign, in both orders} -body {
    list [measure::main_peak {0 2e-3 -3e-3}] [measure::main_peak {0 -3e-3 2e-3}] \
        [measure::main_peak {0 3e-3 -2e-3}] [measure::main_peak {0 -2e-3 3e-3}]
} -result {-3e-3 -3e-3 3e-3 3e-3}

test measure-peak-2 {of two extrema of one size the first, in both orders} -body {
    list [measure::main_peak {1e-3 -1e-3}] [measure::main_peak {-1e-3 1e-3}]
} -result {1e-3 -1e-3}

test measure-peak-3 {the opposite extremum for each sign of the main, in both orders} -body {
    list [measure::opposite_peak {0 2e-3 -1e-3 -0.5e-3} 2e-3] [measure::opposite_peak {0 -0.5e-3 -1e-3 2e-3} 2e-3] \
        [measure::opposite_peak {0 -2e-3 1e-3 0.5e-3} -2e-3] [measure::opposite_peak {0 0.5e-3 1e-3 -2e-3} -2e-3]
} -result {-1e-3 -1e-3 1e-3 1e-3}

test measure-peak-4 {a current of one sign has no opposite peak} -body {
    list [measure::opposite_peak {0 1e-3 2e-3} 2e-3] [measure::opposite_peak {0 -1e-3 -2e-3} -2e-3]
} -result {0.0 0.0}

test measure-peak-5 {a current that stays at zero} -body {
    list [measure::main_peak {0.0 0.0}] [measure::opposite_peak {0.0 0.0} 0.0]
} -result {0.0 0.0}

test measure-peak-6 {an empty waveform} -body {
    list [catch {measure::main_peak {}} first] $first [catch {measure::opposite_peak {} 1} second] $second
} -result {1 {main peak of an empty waveform} 1 {opposite peak of an empty waveform}}

test measure-peak-7 {a value that is no number} -body {
    measure::main_peak {0 1e-3 1.2.3}
} -returnCodes error -match glob -result {*non-numeric*}

# RAILS IN ONE PASS

# The integral and the peaks of a rail as the three separate procedures give them
proc rail_apart {times values from to} {
    set main [measure::main_peak $values]
    return [list [measure::trapezoid $times $values $from $to] $main [measure::opposite_peak $values $main]]
}

test measure-rail-1 {integral and peaks of currents of either sign, extrema in both orders} -body {
    set ramp {0 1e-12 2e-12 3e-12 4e-12}
    set differ {}
    foreach values {{0 2e-3 -3e-3 1e-3 0} {0 -3e-3 2e-3 1e-3 0} {0 3e-3 -2e-3 -1e-3 0} {0 -2e-3 3e-3 -1e-3 0}
            {1e-3 -1e-3 0 0 0} {-1e-3 1e-3 0 0 0} {2e-3 1e-3 1e-3 1e-3 1e-3} {0.0 0.0 0.0 0.0 0.0}} {
        if {[measure::rail $ramp $values 0 4e-12] ne [rail_apart $ramp $values 0 4e-12]} {
            lappend differ $values
        }
    }
    list $differ [measure::rail $uneven_times $uneven_amps 0 $uneven_end] \
        [expr {[measure::rail $uneven_times $uneven_amps 0 $uneven_end] eq [rail_apart $uneven_times $uneven_amps 0 $uneven_end]}]
} -match glob -result {{} {* * *} 1}

test measure-rail-2 {an integral that stops just short of the last sample} -body {
    set short [expr {$uneven_end * (1 - 1e-15)}]
    set ours [measure::rail $uneven_times $uneven_amps 0 $short]
    list [expr {$ours eq [rail_apart $uneven_times $uneven_amps 0 $short]}] \
        [expr {[lindex $ours 0] ne [measure::trapezoid $uneven_times $uneven_amps]}]
} -result {1 1}

test measure-rail-3 {an integral that starts just after the first sample} -body {
    expr {[measure::rail $uneven_times $uneven_amps 1e-27 $uneven_end] eq [rail_apart $uneven_times $uneven_amps 1e-27 $uneven_end]}
} -result 1

test measure-rail-4 {lists of unequal length} -body {
    measure::rail $triangle_times {0 1}  0 4e-12
} -returnCodes error -result {rail needs two equal lists of at least two samples}

test measure-rail-5 {a value that is no number} -body {
    measure::rail $triangle_times {0 1e-3 1.2.3 1e-3 0} 0 4e-12
} -returnCodes error -match glob -result {*non-numeric*}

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

test measure-raw-6 {a marker line without its newline at the end of the file} -body {
    set path [file join $raw_folder unended]
    set channel [open $path wb]
    puts -nonewline $channel "$raw_header\nBinary:"
    close $channel
    measure::read_wave $path
} -returnCodes error -match glob -result {raw file * has no binary section}

test measure-raw-7 {data whose bytes spell the marker stay data} -body {
    binary scan "Binary:\n" q marker
    set wave [measure::read_wave [raw_file [file join $raw_folder marker] $raw_header [list 0 $marker 1e-12 -2e-6 2e-12 $marker]]]
    expr {[dict get $wave i(vpwr)] eq [list $marker -2e-6 $marker]}
} -result 1

file delete -force $raw_folder

# FINITE SAMPLES

test measure-finite-1 {a NaN sample in a voltage fails, naming its place} -body {
    binary scan [binary format q5 {0 0 NaN 0 1.8}] q* values
    measure::finite v(y) $values
} -returnCodes error -result {v(y) sample 2 is NaN}

test measure-finite-2 {infinite samples of either sign fail} -body {
    binary scan [binary format q3 {0 Inf 1.8}] q* rising
    binary scan [binary format q3 {1.8 -Inf 0}] q* falling
    list [catch {measure::finite v(a) $rising} first] $first [catch {measure::finite v(a) $falling} second] $second
} -result {1 {v(a) sample 1 is Inf} 1 {v(a) sample 1 is -Inf}}

test measure-finite-3 {the largest and least doubles pass} -body {
    measure::finite v(a) {0 1.7976931348623157e308 -1.7976931348623157e308 4.9e-324}
} -result {}

cleanupTests
