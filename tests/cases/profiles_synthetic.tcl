# Synthetic rail profiles for tests/reconstruct.test, built from closed-form
# lobes. Each lobe {amplitude zero width a b} is the skewed pulse
# x^a (1 - x)^b over [zero, zero + width], its peak scaled to amplitude, so
# that zero points, peaks and half-height times are known to the bisection's
# precision and the pieces to Simpson's.

# Skewed pulse x^a (1-x)^b on [0, 1], its peak scaled to one
proc pulse {a b x} {
    if {$x <= 0 || $x >= 1} {
        return 0.0
    }
    set top [expr {$a / double($a + $b)}]
    return [expr {pow($x, $a) * pow(1 - $x, $b) / (pow($top, $a) * pow(1 - $top, $b))}]
}

# Current of lobes {amplitude zero width a b}, after the end point given
# as {time value tau} the end point's value decaying over tau
proc lobes_current {lobes time {tail {}}} {
    if {$tail ne "" && $time > [lindex $tail 0]} {
        lassign $tail end value tau
        return [expr {$value * exp(($end - $time) / $tau)}]
    }
    set sum 0.0
    foreach lobe $lobes {
        lassign $lobe amplitude zero width a b
        set sum [expr {$sum + $amplitude * [pulse $a $b [expr {($time - $zero) / $width}]]}]
    }
    return $sum
}

# Time where a lobe's pulse stands at level on one side of its peak
proc lobe_level {lobe level side} {
    lassign $lobe amplitude zero width a b
    set top [expr {$a / double($a + $b)}]
    lassign [expr {$side eq "left" ? [list 0.0 $top] : [list $top 1.0]}] low high
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set rising [expr {[pulse $a $b $middle] < $level}]
        if {$rising == ($side eq "left")} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$zero + 0.5 * ($low + $high) * $width}]
}

# Simpson's rule over [from, to]
proc lobes_charge {lobes tail from to {steps 400}} {
    if {$to <= $from} {
        return 0.0
    }
    set h [expr {($to - $from) / $steps}]
    set sum [expr {[lobes_current $lobes $from $tail] + [lobes_current $lobes $to $tail]}]
    for {set k 1} {$k < $steps} {incr k} {
        set sum [expr {$sum + (2 + 2 * ($k % 2)) * [lobes_current $lobes [expr {$from + $k * $h}] $tail]}]
    }
    return [expr {$sum * $h / 3.0}]
}

# Rail profile of touching or separate lobes of alternating sign, as the
# extraction documents it
proc synthetic_rail {lobes start stop leakage {tau 0}} {
    set main 0.0
    foreach lobe $lobes {
        if {abs([lindex $lobe 0]) > abs($main)} {
            set main [lindex $lobe 0]
        }
    }
    set band [expr {0.01 * abs($main)}]
    set points {}
    set halves {}
    set levels {}
    foreach lobe $lobes {
        lassign $lobe amplitude zero width a b
        set sign [expr {$amplitude > 0 ? "+" : "-"}]
        lappend points [list kind Z sign $sign time $zero value 0.0]
        lappend points [list kind P sign $sign time [expr {$zero + $a / double($a + $b) * $width}] value $amplitude]
        set half [list [lobe_level $lobe 0.5 left] [lobe_level $lobe 0.5 right]]
        lappend halves $half
        lappend levels [list [lobe_level $lobe 0.25 left] [lobe_level $lobe 0.1 left] \
            [lobe_level $lobe 0.25 right] [lobe_level $lobe 0.1 right]]
        if {abs($amplitude) >= 0.1 * abs($main)} {
            set last_half [list kind H sign $sign time [lindex $half 1] value [expr {0.5 * $amplitude}]]
        }
    }
    lappend points $last_half
    set last [lindex $lobes end]
    set sign [expr {[lindex $last 0] > 0 ? "+" : "-"}]
    lappend points [list kind E sign $sign time [lobe_level $last [expr {$band / abs([lindex $last 0])}] right] \
        value [expr {$sign eq "+" ? $band : -$band}]]
    set points [lsort -real -index 5 $points]
    set tail [expr {$tau > 0 ? [list [dict get [lindex $points end] time] [dict get [lindex $points end] value] $tau] : ""}]
    set edges [concat $start [lmap point $points {dict get $point time}] $stop]
    set pieces [lmap from [lrange $edges 0 end-1] to [lrange $edges 1 end] {lobes_charge $lobes $tail $from $to}]
    set profile [dict create leakage $leakage start $start stop $stop main $main band $band \
        points $points halves $halves levels $levels pieces $pieces]
    dict set profile integral [expr {[lobes_charge $lobes $tail $start $stop 4000] + $leakage * ($stop - $start)}]
    dict set profile shape [synthetic_shape $lobes $tail $profile]
    return $profile
}

# 256 samples, each segment between warp times an equal share
proc synthetic_shape {lobes tail profile} {
    set warps [list [dict get $profile start] [dict get $profile stop]]
    foreach point [dict get $profile points] {
        lappend warps [dict get $point time]
    }
    foreach pair [concat [dict get $profile halves] [dict get $profile levels]] {
        lappend warps {*}$pair
    }
    set warps [lsort -real -unique $warps]
    set segments [expr {[llength $warps] - 1}]
    set times {}
    set segment 0
    foreach from [lrange $warps 0 end-1] to [lrange $warps 1 end] {
        set count [expr {255 / $segments + ($segment < 255 % $segments)}]
        for {set step 0} {$step < $count} {incr step} {
            lappend times [expr {$from + ($to - $from) * $step / double($count)}]
        }
        incr segment
    }
    lappend times [lindex $warps end]
    return [list $times [lmap time $times {lobes_current $lobes $time $tail}]]
}


# EVENTS

# Grid of rails from a proc of slew and load giving {lobes start stop
# leakage tau}
proc synthetic_event {slews loads maker} {
    set grid [dict create]
    set i 0
    foreach slew $slews {
        set j 0
        foreach load $loads {
            dict set grid "$i $j" VPWR [synthetic_rail {*}[$maker $slew $load]]
            incr j
        }
        incr i
    }
    return [dict create slews $slews loads $loads grid $grid]
}

# Two lobes whose heights, widths and skews move with log slew and log load
proc smooth_lobes {slew load} {
    set s [expr {log($slew / 10e-12) / log(100.0)}]
    set l [expr {log($load / 1e-15) / log(100.0)}]
    set zero [expr {-20e-12 - 0.3 * $slew}]
    set first [expr {60e-12 + 0.8 * $slew + 2000 * $load}]
    set second [expr {80e-12 + 0.5 * $slew + 1500 * $load}]
    set lobes [list \
        [list [expr {300e-6 * (1 + 0.5 * $l - 0.3 * $s)}] $zero $first [expr {2 + $s}] [expr {3 + 2 * $l}]] \
        [list [expr {-120e-6 * (1 + 0.3 * $s + 0.2 * $l)}] [expr {$zero + $first}] $second [expr {1.5 + $l}] [expr {2.5 + $s}]]]
    set start [expr {$zero - 20e-12 - 0.1 * $slew}]
    set stop [expr {$zero + $first + $second + 300e-12}]
    return [list $lobes $start $stop [expr {1e-9 * (1 + $s)}] 150e-12]
}

# Two lobes at every corner of one cell, a third at 100 ps into 10 fF
proc mixed_lobes {slew load} {
    set i [expr {$slew > 50e-12}]
    set j [expr {$load > 5e-15}]
    set first [expr {80e-12 * (1 + 0.5 * $i + 0.3 * $j)}]
    set second [expr {100e-12 * (1 + 0.2 * $i + 0.6 * $j)}]
    set lobes [list \
        [list [expr {250e-6 * (1 + 0.2 * $j - 0.1 * $i)}] 0.0 $first [expr {2.0 + 0.3 * $i}] [expr {3.0 + 0.4 * $j}]] \
        [list [expr {-150e-6 * (1 + 0.1 * $i + 0.2 * $j)}] $first $second [expr {1.8 + 0.2 * $j}] [expr {2.5 + 0.5 * $i}]]]
    if {$i && $j} {
        lappend lobes [list 60e-6 [expr {$first + $second}] 120e-12 2.0 2.5]
    }
    return [list $lobes -30e-12 600e-12 1e-9 150e-12]
}

# A slow input's main peak, flat within 0.5 % for 30 ps at 1.5 ns, from a
# symmetric pulse 600 ps wide, and a skewed faster one at 651 ps
proc flat_lobes {slew load} {
    if {$slew > 1e-9} {
        set lobe [list 85.9e-6 -200e-12 600e-12 2.0 2.0]
    } else {
        set lobe [list 80.2e-6 -120e-12 300e-12 2.6 1.7]
    }
    return [list [list $lobe] -300e-12 800e-12 2e-9 200e-12]
}

# Two lobes of a hidden event, -63.3 and +51.4 uA at 23.05 ps, shaped
# otherwise at 10 ps
proc hidden_lobes {slew load} {
    if {$slew > 20e-12} {
        set lobes {{-63.3e-6 -10e-12 40e-12 1.6 2.8} {51.4e-6 30e-12 90e-12 2.4 1.5}}
    } else {
        set lobes {{-48.0e-6 -8e-12 25e-12 2.5 1.9} {66.0e-6 17e-12 60e-12 1.5 3.2}}
    }
    return [list $lobes -40e-12 500e-12 1e-10 250e-12]
}

# Every field of a rail bilinear in slew (ns) and load (100 fF), each
# {base slew load both}, with corners that all differ
set linear_fields {
    start {-30e-12 -5e-12 -4e-12 -1e-12}
    stop {400e-12 90e-12 70e-12 20e-12}
    leakage {1e-9 0.4e-9 0.3e-9 0.2e-9}
    main {200e-6 30e-6 -20e-6 10e-6}
    band {2e-6 0.3e-6 -0.2e-6 0.1e-6}
    times {
        {-10e-12 3e-12 2e-12 1e-12} {20e-12 6e-12 4e-12 3e-12} {50e-12 8e-12 5e-12 2e-12}
        {80e-12 9e-12 7e-12 4e-12} {110e-12 7e-12 9e-12 5e-12} {140e-12 5e-12 8e-12 6e-12}
    }
    values {
        {0.0 0.0 0.0 0.0} {200e-6 30e-6 -20e-6 10e-6} {0.0 0.0 0.0 0.0}
        {-90e-6 -12e-6 8e-6 -5e-6} {-45e-6 -6e-6 4e-6 -3e-6} {-2e-6 -0.3e-6 0.2e-6 -0.1e-6}
    }
    halves {
        {{12e-12 5e-12 3e-12 2e-12} {31e-12 7e-12 5e-12 4e-12}}
        {{70e-12 8e-12 6e-12 3e-12} {110e-12 7e-12 9e-12 5e-12}}
    }
    levels {
        {{8e-12 5e-12 3e-12 2e-12} {4e-12 4e-12 3e-12 1e-12} {38e-12 7e-12 5e-12 4e-12} {44e-12 8e-12 5e-12 3e-12}}
        {{62e-12 8e-12 6e-12 3e-12} {56e-12 8e-12 5e-12 2e-12} {120e-12 7e-12 9e-12 5e-12} {130e-12 6e-12 8e-12 5e-12}}
    }
    pieces {
        {0.1e-15 0.02e-15 0.03e-15 0.01e-15} {3e-15 0.5e-15 0.4e-15 0.2e-15} {2e-15 0.3e-15 0.6e-15 0.1e-15}
        {-1.5e-15 -0.2e-15 -0.3e-15 -0.1e-15} {-1.1e-15 -0.4e-15 -0.2e-15 -0.2e-15}
        {-0.6e-15 -0.1e-15 -0.2e-15 -0.05e-15} {-0.3e-15 -0.05e-15 -0.07e-15 -0.02e-15}
    }
}
set linear_kinds {{Z +} {P +} {Z -} {P -} {H -} {E -}}

proc bilinear {coefficients slew load} {
    lassign $coefficients base a b c
    set s [expr {$slew / 1e-9}]
    set l [expr {$load / 100e-15}]
    return [expr {$base + $a * $s + $b * $l + $c * $s * $l}]
}

# The rail at a slew and load straight from the fields
proc linear_rail {slew load} {
    set rail [dict create]
    foreach key {start stop leakage main band} {
        dict set rail $key [bilinear [dict get $::linear_fields $key] $slew $load]
    }
    dict set rail points [lmap kind $::linear_kinds time [dict get $::linear_fields times] value [dict get $::linear_fields values] {
        list kind [lindex $kind 0] sign [lindex $kind 1] time [bilinear $time $slew $load] value [bilinear $value $slew $load]
    }]
    dict set rail halves [lmap pair [dict get $::linear_fields halves] {
        lmap side $pair {bilinear $side $slew $load}
    }]
    dict set rail levels [lmap sides [dict get $::linear_fields levels] {
        lmap side $sides {bilinear $side $slew $load}
    }]
    dict set rail pieces [lmap piece [dict get $::linear_fields pieces] {bilinear $piece $slew $load}]
    return $rail
}

# Grid of linear rails
proc linear_event {slews loads} {
    set grid [dict create]
    set i 0
    foreach slew $slews {
        set j 0
        foreach load $loads {
            dict set grid "$i $j" VPWR [linear_rail $slew $load]
            incr j
        }
        incr i
    }
    return [dict create slews $slews loads $loads grid $grid]
}
