package require Tcl 8.6
namespace eval sweep {}

# Voltages of a sweep may differ from the asked grid by this much
set sweep::grid_tolerance 1e-6

# Files that the sweep deck writes
set sweep::files {idvg_lin idvg_sat idvd gate drain}

# FILES

# Named columns of a wrdata file, each of count finite numbers
proc sweep::table {path names count} {
    if {![file isfile $path]} {
        error "sweep file missing: $path"
    }
    set wave [measure::read_wave $path]
    foreach name $names {
        if {![dict exists $wave $name]} {
            error "sweep file $path lacks column $name"
        }
        foreach value [dict get $wave $name] {
            if {![reduce::finite $value]} {
                error "sweep file $path: '$value' in column $name is not a finite number"
            }
        }
    }
    set rows [llength [dict get $wave [lindex $names 0]]]
    if {$rows != $count} {
        error "sweep file $path holds $rows points of $count"
    }
    return $wave
}

# Voltages on the grid that the deck asked for
proc sweep::grid {path name values first step} {
    set index 0
    foreach value $values {
        set asked [expr {$first + $index * $step}]
        if {abs($value - $asked) > $sweep::grid_tolerance} {
            error "sweep file $path: point $index of $name is $value V, not $asked V"
        }
        incr index
    }
}

# A capacitance is positive, so the charge at the end of a ramp has the sign
# of its voltage
proc sweep::charge_sign {path charges voltage} {
    set charge [lindex $charges end]
    if {$charge * $voltage <= 0} {
        error "sweep file $path: charge $charge C at $voltage V has the wrong sign"
    }
}

# The gate's charge at the end of the drain ramp has the other sign, since
# the drain pulls charge through the capacitance between them
proc sweep::coupling_sign {path charges voltage} {
    set charge [lindex $charges end]
    if {$charge * $voltage >= 0} {
        error "sweep file $path: gate charge $charge C at a drain of $voltage V has the wrong sign"
    }
}

# THE SWEEPS OF ONE SIZE

# Reduction of a sweep job in its folder
proc sweep::reduce {job} {
    set sign [expr {[dict get $job polarity] eq "p" ? -1 : 1}]
    set vdd [dict get $job vdd]
    set count [dict get $job count]
    set curves [dict get $job curves]
    set step [expr {$sign * [dict get $job step]}]
    set supply [expr {$sign * $vdd}]
    set data [dict create]
    foreach key {device polarity w l vdd} {
        dict set data $key [dict get $job $key]
    }

    # Id(Vgs)
    foreach {name vds} [list idvg_lin [expr {$sign * [dict get $job vds_linear]}] idvg_sat $supply] {
        set wave [sweep::table $name {vgs id} $count]
        sweep::grid $name vgs [dict get $wave vgs] 0.0 $step
        dict set data $name [dict create vds [format %.6g $vds] vgs [dict get $wave vgs] id [dict get $wave id]]
    }

    # Id(Vds), curve after curve
    set wave [sweep::table idvd {vds vgs id} [expr {$curves * $count}]]
    set family {}
    for {set curve 0} {$curve < $curves} {incr curve} {
        set vgs [expr {$supply / 2.0 + $curve * $supply / 2.0 / ($curves - 1)}]
        set first [expr {$curve * $count}]
        set last [expr {$first + $count - 1}]
        set vds [lrange [dict get $wave vds] $first $last]
        sweep::grid idvd vds $vds 0.0 $step
        sweep::grid idvd "vgs of curve [expr {$curve + 1}]" [lrange [dict get $wave vgs] $first $last] $vgs 0.0
        lappend family [dict create vgs [format %.6g $vgs] vds $vds id [lrange [dict get $wave id] $first $last]]
    }
    dict set data idvd $family

    # Gate charge
    set wave [sweep::table gate {vgs q} $count]
    sweep::grid gate vgs [dict get $wave vgs] 0.0 $step
    sweep::charge_sign gate [dict get $wave q] $supply
    dict set data gate_charge [dict create vgs [dict get $wave vgs] q [dict get $wave q]]

    # Drain charge, and the gate's charge during the same ramp
    set wave [sweep::table drain {vds q q_gate} $count]
    sweep::grid drain vds [dict get $wave vds] 0.0 $step
    sweep::charge_sign drain [dict get $wave q] $supply
    sweep::coupling_sign drain [dict get $wave q_gate] $supply
    dict set data drain_charge [dict create vds [dict get $wave vds] q [dict get $wave q]]
    dict set data gate_drain_charge [dict create vds [dict get $wave vds] q [dict get $wave q_gate]]

    # Off current in the drain charge
    set off [lindex [dict get $data idvg_sat id] 0]
    set charge [lindex [dict get $data drain_charge q] end]
    set share [expr {100.0 * abs($off) * [dict get $job ramp] / abs($charge)}]
    if {$share > [dict get $job leakage_pct]} {
        error "sweep file drain: the off current $off A over the [dict get $job ramp] s ramp\
            could carry [format %.3g $share] % of the drain charge $charge C, above [dict get $job leakage_pct] %"
    }
    return $data
}

# SECOND SIMULATIONS

# The one current that the operating-point deck prints
proc sweep::current {log} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^current\s*=\s*(\S+)\s*$} $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "ngspice.log holds [llength $values] current lines, not one"
    }
    set value [lindex $values 0]
    if {![reduce::finite $value]} {
        error "ngspice.log: current '$value' is not a finite number"
    }
    return $value
}

proc sweep::operating_point {job log} {
    return [dict create vgs [dict get $job vgs] vds [dict get $job vds] id [sweep::current $log]]
}

# Capacitance at each bias and its mean over the swing, by the trapezoid rule
proc sweep::small_signal {job log} {
    set asked [dict get $job biases]
    set lines [reduce::point_lines $log [llength $asked] 2]
    set biases {}
    set capacitances {}
    for {set index 0} {$index < [llength $asked]} {incr index} {
        if {![dict exists $lines $index]} {
            error "ngspice.log has no point $index"
        }
        lassign [dict get $lines $index] bias capacitance
        set wanted [lindex $asked $index]
        if {abs($bias - $wanted) > $sweep::grid_tolerance} {
            error "ngspice.log: point $index at $bias V, not $wanted V"
        }
        lappend biases $bias
        lappend capacitances $capacitance
    }
    set swing [expr {[lindex $biases end] - [lindex $biases 0]}]
    set mean [expr {[measure::trapezoid $biases $capacitances] / $swing}]
    return [dict create terminal [dict get $job terminal] bias $biases capacitance $capacitances mean $mean]
}
