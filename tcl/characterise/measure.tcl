package require Tcl 8.6
namespace eval measure {}

# WAVEFORM FILES

# Text waves from wrdata
proc measure::read_wave {path} {
    if {![file isfile $path]} {
        error "waveform file missing: $path"
    }
    set channel [open $path rb]
    set start [read $channel 6]
    close $channel
    if {$start eq "Title:"} {
        return [measure::read_raw $path]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set newline [string first \n $text]
    if {$newline < 0} {
        error "waveform file $path has fewer than two samples"
    }
    set names [regexp -all -inline {\S+} [string range $text 0 $newline-1]]
    set width [llength $names]
    if {$width < 2} {
        error "waveform file $path has no vector names"
    }
    set body [string trim [string range $text $newline+1 end]]
    set rows [expr {[regexp -all \n $body] + 1}]
    if {$rows < 2} {
        error "waveform file $path has fewer than two samples"
    }

    # Whole-file checks first, a line at a time only to name a fault. A
    # malformed number such as 1.2.3 passes the character check and fails in
    # the first expr that reads it.
    if {[regexp {[^-+0-9.eE \t\n\r]} $body] || [catch {llength $body} count] || $count != $width * $rows} {
        set row 1
        foreach line [split [string trim $body] \n] {
            incr row
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != $width} {
                error "waveform file $path line $row has [llength $words] values, not $width"
            }
            foreach word $words {
                if {![string is double -strict $word]} {
                    error "waveform file $path line $row: '$word' is not a number"
                }
            }
        }
        error "waveform file $path is garbled"
    }
    set wave [dict create]
    foreach name $names column [measure::columns $width $body] {
        dict set wave [string tolower $name] $column
    }
    return $wave
}

# Binary raw file. The header is read a line at a time and the data in one
# read, so that the data stays a byte array. Searched as a string, the data
# was turned into characters and back into bytes for binary scan, at about
# three times the cost of the scan.
proc measure::read_raw {path} {
    set channel [open $path rb]
    try {
        set header ""
        set found 0
        while {[gets $channel line] >= 0} {
            # The marker ends in a newline, so a last line without one is no marker
            if {[string match *Binary: $line] && ![eof $channel]} {
                append header [string range $line 0 end-7]
                set found 1
                break
            }
            append header $line\n
        }
        set body [read $channel]
    } finally {
        close $channel
    }
    if {!$found} {
        error "raw file $path has no binary section"
    }
    if {![regexp {(?n)^Flags:\s*real\s*$} $header]} {
        error "raw file $path is not a real transient"
    }
    if {![regexp {(?n)^No\. Variables:\s*([0-9]+)\s*$} $header -> width]
        || ![regexp {(?n)^No\. Points:\s*([0-9]+)\s*$} $header -> rows]} {
        error "raw file $path lacks its variable or point count"
    }
    set names {}
    set listing [string range $header [string first "Variables:\n" $header] end]
    foreach line [lrange [split [string trimright $listing] \n] 1 end] {
        if {![regexp {^\s+([0-9]+)\s+(\S+)\s+\S+} $line -> index name] || $index != [llength $names]} {
            error "raw file $path has a garbled variable line: $line"
        }
        lappend names [string tolower $name]
    }
    if {[llength $names] != $width || $width < 2 || $rows < 2} {
        error "raw file $path names [llength $names] variables of $width over $rows points"
    }
    if {[string length $body] != $width * $rows * 8} {
        error "raw file $path holds [string length $body] bytes of data, not [expr {$width * $rows * 8}]"
    }
    binary scan $body q* values
    set wave [dict create]
    foreach name $names column [measure::columns $width $values] {
        dict set wave $name $column
    }
    return $wave
}

# Splits a flat list into width columns in one pass. The loop is made into a
# procedure of its own for each width, because Tcl compiles a literal loop
# body and a body built at run time is about fifty times slower.
proc measure::columns {width values} {
    set name ::measure::columns_$width
    if {[info procs $name] eq ""} {
        set variables {}
        set appends {}
        set results {}
        for {set column 0} {$column < $width} {incr column} {
            lappend variables value$column
            append appends "lappend column$column \$value$column\n"
            lappend results "\$column$column"
        }
        proc $name {values} "foreach {$variables} \$values {\n$appends}\nlist [join $results { }]"
    }
    return [$name $values]
}

# CROSSINGS

# A NaN or infinite sample fails, since comparisons with NaN are false and
# a crossing search would pass over it
proc measure::finite {name values} {
    set index 0
    foreach value $values {
        if {!($value > -Inf && $value < Inf)} {
            error "$name sample $index is $value"
        }
        incr index
    }
}

# Crossing time, interpolated linearly
proc measure::crossing {times values level direction {which first} {after -inf}} {
    if {$direction ni {rise fall}} {
        error "crossing direction must be rise or fall, not $direction"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossing needs two equal lists of at least two samples"
    }
    set rising [expr {$direction eq "rise"}]
    set found {}
    set count [llength $times]
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    # By index, because the first crossing is often near the start and
    # copies of the whole lists would cost more than the search
    for {set index 1} {$index < $count} {incr index} {
        set time [lindex $times $index]
        set value [lindex $values $index]
        if {$rising ? ($previous_value < $level && $value >= $level)
                : ($previous_value > $level && $value <= $level)} {
            set at [expr {$previous_time + ($level - $previous_value) \
                * ($time - $previous_time) / ($value - $previous_value)}]
            if {$at >= $after} {
                if {$which eq "first"} {
                    return $at
                }
                set found $at
            }
        }
        set previous_time $time
        set previous_value $value
    }
    if {$found eq ""} {
        error "no $direction crossing of $level"
    }
    return $found
}

# Last crossing of each level, in one pass. A sample pair can cross a level
# only if it reaches from beyond the lowest level to the highest, which is
# tested first.
proc measure::last_crossings {times values levels direction} {
    if {$direction ni {rise fall}} {
        error "crossing direction must be rise or fall, not $direction"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossing needs two equal lists of at least two samples"
    }
    if {[llength $levels] == 0} {
        error "crossings of no levels"
    }
    set rising [expr {$direction eq "rise"}]
    set lowest [tcl::mathfunc::min {*}$levels]
    set highest [tcl::mathfunc::max {*}$levels]
    set found [lrepeat [llength $levels] {}]
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$rising ? ($previous_value < $highest && $value >= $lowest)
                : ($previous_value > $lowest && $value <= $highest)} {
            set which 0
            foreach level $levels {
                if {$rising ? ($previous_value < $level && $value >= $level)
                        : ($previous_value > $level && $value <= $level)} {
                    lset found $which [expr {$previous_time + ($level - $previous_value) \
                        * ($time - $previous_time) / ($value - $previous_value)}]
                }
                incr which
            }
        }
        set previous_time $time
        set previous_value $value
    }
    foreach level $levels at $found {
        if {$at eq ""} {
            error "no $direction crossing of $level"
        }
    }
    return $found
}

# INTEGRALS AND POWER

proc measure::trapezoid {times values {from -inf} {to inf}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "trapezoid needs two equal lists of at least two samples"
    }
    if {$from <= [lindex $times 0] && $to >= [lindex $times end]} {
        return [measure::trapezoid_whole $times $values]
    }
    # Intervals that end at or before from add nothing, so the sum starts
    # after them. The loop runs by index, as a window is often short.
    set count [llength $times]
    set first 1
    while {$first < $count && [lindex $times $first] <= $from} {
        incr first
    }
    set sum 0.0
    set previous_time [lindex $times $first-1]
    set previous_value [lindex $values $first-1]
    for {set index $first} {$index < $count} {incr index} {
        set time [lindex $times $index]
        set value [lindex $values $index]
        # The larger and the smaller as max() and min() give them, which
        # are Tcl procedures and cost more than the rest of the loop
        set start [expr {$from > $previous_time ? $from : $previous_time}]
        set end [expr {$to < $time ? $to : $time}]
        if {$end > $start} {
            set span [expr {$time - $previous_time}]
            set slope [expr {($value - $previous_value) / $span}]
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

# Fast path over every sample
proc measure::trapezoid_whole {times values} {
    set sum 0.0
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set sum [expr {$sum + ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    return [expr {0.5 * $sum}]
}

# Largest extremum, with its sign
proc measure::main_peak {values} {
    if {[llength $values] == 0} {
        error "main peak of an empty waveform"
    }
    set peak 0.0
    set size 0.0
    foreach value $values {
        if {$value > $size} {
            set peak $value
            set size $value
        } elseif {-$value > $size} {
            set peak $value
            set size [expr {-$value}]
        }
    }
    return $peak
}

# Largest extremum of the other sign
proc measure::opposite_peak {values main} {
    if {[llength $values] == 0} {
        error "opposite peak of an empty waveform"
    }
    set peak 0.0
    if {$main >= 0} {
        foreach value $values {
            if {$value < $peak} {
                set peak $value
            }
        }
    } else {
        foreach value $values {
            if {$value > $peak} {
                set peak $value
            }
        }
    }
    return $peak
}

# Integral from..to, main peak and opposite peak of a rail current, as
# trapezoid, main_peak and opposite_peak give them, in one pass when the
# integral covers every sample
proc measure::rail {times values from to} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "rail needs two equal lists of at least two samples"
    }
    if {!($from <= [lindex $times 0] && $to >= [lindex $times end])} {
        set main [measure::main_peak $values]
        return [list [measure::trapezoid $times $values $from $to] $main [measure::opposite_peak $values $main]]
    }
    set sum 0.0
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    set main 0.0
    set size 0.0
    set least 0.0
    set greatest 0.0
    # First sample
    if {$previous_value > 0} {
        set main $previous_value
        set size $previous_value
        set greatest $previous_value
    } elseif {$previous_value < 0} {
        set main $previous_value
        set size [expr {-$previous_value}]
        set least $previous_value
    }
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set sum [expr {$sum + ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
        if {$value > $size} {
            set main $value
            set size $value
        } elseif {-$value > $size} {
            set main $value
            set size [expr {-$value}]
        }
        if {$value < $least} {
            set least $value
        } elseif {$value > $greatest} {
            set greatest $value
        }
    }
    if {$main >= 0} {
        return [list [expr {0.5 * $sum}] $main $least]
    }
    return [list [expr {0.5 * $sum}] $main $greatest]
}

proc measure::charges_agree {first second percent absolute} {
    set difference [expr {abs($first - $second)}]
    set scale [expr {max(abs($first), abs($second))}]
    return [expr {$difference <= $absolute || $difference <= $percent / 100.0 * $scale}]
}

# Internal energy: VDD times the VPWR charge, less the load's C VDD^2 when the
# output rises, less leakage over the window. The load term is C VDD times the
# output's swing over the window, which is C VDD^2 once the output has settled,
# so an output a few millivolts short of the rail does not leave C VDD dV in
# a small difference of large numbers.
proc measure::internal_energy {vdd charge_vpwr load output_edge leakage_energy {swing ""}} {
    if {$swing eq ""} {
        set swing $vdd
    }
    switch -- $output_edge {
        rise    { set load_energy [expr {$load * $vdd * $swing}] }
        fall    -
        none    { set load_energy 0.0 }
        default { error "output edge must be rise, fall or none, not $output_edge" }
    }
    return [expr {$vdd * $charge_vpwr - $load_energy - $leakage_energy}]
}

# TABLES

# Pointwise largest of tables
proc measure::slowest {tables} {
    if {[llength $tables] == 0} {
        error "slowest of no tables"
    }
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        if {[llength $table] != [llength $result]} {
            error "tables differ in shape"
        }
        set i 0
        foreach row $table {
            if {[llength $row] != [llength [lindex $result $i]]} {
                error "tables differ in shape"
            }
            set j 0
            foreach value $row {
                if {$value > [lindex $result $i $j]} {
                    lset result $i $j $value
                }
                incr j
            }
            incr i
        }
    }
    return $result
}

proc measure::geometric {minimum maximum points} {
    if {$points < 2 || !($maximum > $minimum) || !($minimum > 0)} {
        error "geometric grid needs 0 < minimum < maximum and two points"
    }
    set ratio [expr {pow(double($maximum) / $minimum, 1.0 / ($points - 1))}]
    set grid {}
    for {set i 0} {$i < $points} {incr i} {
        lappend grid [expr {$i == $points - 1 ? double($maximum) : $minimum * pow($ratio, $i)}]
    }
    return $grid
}
