package require Tcl 8.6
package require math::fourier
namespace eval spectrum {}
namespace eval profile_plot {
    # Spectrum grid in seconds
    variable step 1e-12

    # Plotted frequencies below this, in Hz
    variable cut 200e9

    # Rail colours in order
    variable colours {#9400d3 #009e73 #0072b2 #e69f00 #56b4e9 #e51e10}
}

# SPECTRUM

# Compare the magnitude as well, since Inf and NaN pass string is double
proc spectrum::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) <= 1.7976931348623157e308}} finite]} {
        return 0
    }
    return $finite
}

proc spectrum::check_step {step} {
    if {![spectrum::finite $step] || $step <= 0} {
        error "spectrum: step \"$step\" is not a finite number above zero"
    }
}

proc spectrum::check_numbers {numbers what} {
    set index 0
    foreach number $numbers {
        if {![spectrum::finite $number]} {
            error "spectrum: $what at sample $index is not a finite number: \"$number\""
        }
        incr index
    }
}

proc spectrum::check_waveform {times values} {
    if {[llength $times] != [llength $values]} {
        error "spectrum: [llength $times] times and [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "spectrum: a waveform needs at least 2 samples, this one has [llength $times]"
    }
    spectrum::check_numbers $times time
    spectrum::check_numbers $values value
    for {set index 1} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] <= [lindex $times $index-1]} {
            error "spectrum: time [lindex $times $index] at sample $index does not rise above [lindex $times $index-1]"
        }
    }
}

# Linear resampling on the step grid
proc spectrum::uniform {times values step} {
    spectrum::check_step $step
    spectrum::check_waveform $times $values
    set first [lindex $times 0]
    set last [lindex $times end]

    # Allow 1e-9 of a step in the count and hold the last grid time at the
    # last sample, since a window of whole steps can come out a rounding short
    set count [expr {int(floor(($last - $first) / $step + 1e-9)) + 1}]
    set last_interval [expr {[llength $times] - 2}]
    set index 0
    set resampled {}
    for {set sample 0} {$sample < $count} {incr sample} {
        set time [expr {min($first + $sample * $step, $last)}]
        while {$index < $last_interval && [lindex $times $index+1] <= $time} {
            incr index
        }
        lassign [lrange $times $index $index+1] before after
        lassign [lrange $values $index $index+1] earlier later
        lappend resampled [expr {double($earlier) + ($later - $earlier) * ($time - $before) / ($after - $before)}]
    }
    return $resampled
}

# Pad with zeros to a power of two that holds at least twice the samples,
# so that a delayed or summed waveform cannot wrap round. math::fourier::dft
# takes its FFT only on a power of two and the quadratic sum otherwise.
proc spectrum::padded {count} {
    set length 1
    while {$length < 2 * $count} {
        set length [expr {2 * $length}]
    }
    return $length
}

# Each bin is the DFT sum over exp(-2 pi i k n / N) times the step, so that
# bin 0 is the charge in A s of the samples summed as rectangles.
proc spectrum::transform {values step} {
    spectrum::check_step $step
    if {[llength $values] == 0} {
        error "spectrum: no values to transform"
    }
    spectrum::check_numbers $values value
    set length [spectrum::padded [llength $values]]
    set samples [lmap value $values {expr {double($value)}}]
    lappend samples {*}[lrepeat [expr {$length - [llength $values]}] 0.0]
    set bins [lrange [math::fourier::dft $samples] 0 [expr {$length / 2}]]
    return [lmap bin $bins {
        lassign $bin real imaginary
        list [expr {$real * $step}] [expr {$imaginary * $step}]
    }]
}

# Frequencies in Hz, magnitudes in A s
proc spectrum::magnitudes {times values step} {
    set bins [spectrum::transform [spectrum::uniform $times $values $step] $step]
    set length [expr {2 * ([llength $bins] - 1)}]
    set frequencies {}
    set magnitudes {}
    set index 0
    foreach bin $bins {
        lassign $bin real imaginary
        lappend frequencies [expr {$index / ($length * $step)}]
        lappend magnitudes [expr {hypot($real, $imaginary)}]
        incr index
    }
    return [list $frequencies $magnitudes]
}

# PLOT

# One trace a rail and run
proc profile_plot::traces {rails} {
    variable step
    variable colours
    if {[catch {dict size $rails} size] || $size == 0} {
        error "no rails to plot"
    }
    set traces {}
    set place 0
    dict for {rail runs} $rails {
        set colour [lindex $colours [expr {$place % [llength $colours]}]]
        incr place
        foreach run {transistor reconstruction} label {{transistor run} reconstruction} {
            if {[catch {dict get $runs $run} waveform] || [llength $waveform] != 2} {
                error "$rail has no $run waveform of times and currents"
            }
            lassign $waveform times currents
            if {[catch {spectrum::magnitudes $times $currents $step} spectrum]} {
                error "$rail $run: $spectrum"
            }
            lappend traces [dict create label "$rail $label" colour $colour dashed [expr {$run eq "reconstruction"}] \
                times $times currents $currents spectrum [profile_plot::below_cut {*}$spectrum "$rail $run"]]
        }
    }
    return $traces
}

# Bins from 1 up to the cut
proc profile_plot::below_cut {frequencies magnitudes name} {
    variable cut
    set below {}
    foreach frequency [lrange $frequencies 1 end] magnitude [lrange $magnitudes 1 end] {
        if {$frequency >= $cut} break
        lappend below [list $frequency $magnitude]
    }
    if {[llength $below] == 0} {
        error "$name: no frequency bin between 0 and [expr {$cut / 1e9}] GHz"
    }
    return $below
}

# Currents, then spectra, a block a trace
proc profile_plot::data {traces} {
    set blocks {}
    foreach trace $traces {
        set lines [list "# [dict get $trace label]: time (ps), current (uA)"]
        foreach time [dict get $trace times] current [dict get $trace currents] {
            lappend lines [format {%.10g %.10g} [expr {$time * 1e12}] [expr {$current * 1e6}]]
        }
        lappend blocks [join $lines \n]
    }
    foreach trace $traces {
        set lines [list "# [dict get $trace label]: frequency (GHz), DFT magnitude (fC)"]
        foreach bin [dict get $trace spectrum] {
            lassign $bin frequency magnitude
            lappend lines [format {%.10g %.10g} [expr {$frequency * 1e-9}] [expr {$magnitude * 1e15}]]
        }
        lappend blocks [join $lines \n]
    }
    return "[join $blocks \n\n\n]\n"
}

# Plot clauses of one panel
proc profile_plot::curves {data traces panel} {
    set index [expr {$panel eq "currents" ? 0 : [llength $traces]}]
    return [join [lmap trace $traces {
        set colour "linecolor rgb [plot::quote [dict get $trace colour]]"
        set count [llength [dict get $trace [expr {$panel eq "currents" ? "times" : "spectrum"}]]]
        if {[dict get $trace dashed]} {
            set style "linespoints linestyle 2 $colour pointinterval [expr {max(1, $count / 40)}]"
        } else {
            set style "lines $colour linewidth 2"
        }
        set curve "[plot::quote $data] index $index using 1:2 with $style title [plot::quote [dict get $trace label]]"
        incr index
        set curve
    }] ", \\\n    "]
}

# Choose the terminal inside the script, so that the gnuplot that draws is
# the one asked for pngcairo. The libgd png terminal of gnuplot 6.0 draws
# dashes solid, so there the reconstruction carries open circles instead.
proc profile_plot::script {data png title traces} {
    variable cut
    set lines [list "if (strstrt(GPVAL_TERMINALS, \"pngcairo\") > 0) \{" \
        "    set terminal pngcairo size 900,1100 noenhanced" "    set style line 2 dashtype 2 linewidth 2 pointsize 0" \
        "\} else \{" \
        "    set terminal png size 900,1100 noenhanced" "    set style line 2 linewidth 1 pointtype 6 pointsize 0.8" "\}"]
    lappend lines "set output [plot::quote $png]" "set multiplot layout 2,1 title [plot::quote $title]" "set grid"

    # CURRENTS
    lappend lines "set key top right" "set xlabel [plot::quote {Time from the input's 50 % crossing (ps)}]" "set ylabel 'Current (uA)'"
    lappend lines "plot [profile_plot::curves $data $traces currents]"

    # SPECTRA
    lappend lines "set key bottom left" "set logscale x" "set xrange \[*:[expr {$cut / 1e9}]\]" "set yrange \[0:*\]"
    lappend lines "set xlabel 'Frequency (GHz)'" "set ylabel 'DFT magnitude (fC)'"
    lappend lines "plot [profile_plot::curves $data $traces spectra]"
    lappend lines "unset multiplot"
    return "[join $lines \n]\n"
}

# PNG of the rails' currents and spectra
proc profile_plot::draw {path title rails {gnuplot ""}} {
    if {$gnuplot eq ""} {
        set gnuplot $plot::gnuplot
    }
    set stem [file rootname $path]
    set data $stem.dat
    set script $stem.gp
    try {
        if {[file extension $path] ne ".png"} {
            error "the path does not end in .png"
        }

        # Remove the earlier PNG first, so that it cannot stand for a plot
        # that fails
        file delete -force $path
        set traces [profile_plot::traces $rails]
        files::write $data [profile_plot::data $traces]
        files::write $script [profile_plot::script $data $path $title $traces]
        plot::run $gnuplot $script $path
    } on error {message} {
        error "profile plot $path ([string map {\n { }} $title]): $message"
    }

    # Data and script kept only after a failure
    file delete $data $script
    return $path
}
