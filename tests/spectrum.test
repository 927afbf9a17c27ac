package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files write/plot write/profile_plot} {
    source [file join $project tcl $part.tcl]
}

set spectrum_cases [file join $project tests cases]
set spectrum_pi [expr {acos(-1)}]

# Largest distance between two lists of {real imaginary} bins, taken
# relative to the largest magnitude of the second
proc spectrum_error {bins expected} {
    set worst 0.0
    set largest 0.0
    foreach bin $bins wanted $expected {
        lassign $bin real imaginary
        lassign $wanted wanted_real wanted_imaginary
        set worst [expr {max($worst, hypot($real - $wanted_real, $imaginary - $wanted_imaginary))}]
        set largest [expr {max($largest, hypot($wanted_real, $wanted_imaginary))}]
    }
    return [expr {$worst / $largest}]
}

# The same for lists of magnitudes
proc spectrum_magnitude_error {magnitudes expected} {
    set worst 0.0
    foreach magnitude $magnitudes wanted $expected {
        set worst [expr {max($worst, abs($magnitude - $wanted))}]
    }
    return [expr {$worst / [tcl::mathfunc::max {*}$expected]}]
}

# Largest phase error weighted by its bin's magnitude, relative to the
# largest magnitude, so that a null of undefined phase weighs nothing
proc spectrum_phase_error {bins expected} {
    set worst 0.0
    set largest 0.0
    foreach bin $bins wanted $expected {
        set magnitude [expr {hypot([lindex $wanted 0], [lindex $wanted 1])}]
        set turn [expr {atan2([lindex $bin 1], [lindex $bin 0]) - atan2([lindex $wanted 1], [lindex $wanted 0])}]
        set turn [expr {abs(atan2(sin($turn), cos($turn)))}]
        set worst [expr {max($worst, $magnitude * $turn)}]
        set largest [expr {max($largest, $magnitude)}]
    }
    return [expr {$worst / $largest}]
}

# Dirichlet kernel, the sum of exp(-2 pi i bin n / length) over n from 0 to
# count - 1, as exp(-i pi bin (count - 1) / length) sin(pi bin count /
# length) / sin(pi bin / length)
proc spectrum_dirichlet {count length bin} {
    if {$bin % $length == 0} {
        return [list [expr {double($count)}] 0.0]
    }
    set angle [expr {$::spectrum_pi * $bin / $length}]
    set height [expr {sin($angle * $count) / sin($angle)}]
    set phase [expr {-$angle * ($count - 1)}]
    return [list [expr {$height * cos($phase)}] [expr {$height * sin($phase)}]]
}

proc spectrum_times {count} {
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$index * 1e-12}]
    }
    return $times
}

# Two made-up profiles in A on the 1 ps grid, unlike in length and shape
proc spectrum_first_profile {} {
    set values {}
    for {set index 0} {$index < 300} {incr index} {
        lappend values [expr {50e-6 * exp(-$index / 40.0) * sin($index / 9.0)}]
    }
    return $values
}

proc spectrum_second_profile {} {
    set values {}
    for {set index 0} {$index < 410} {incr index} {
        lappend values [expr {-20e-6 * exp(-pow(($index - 120) / 35.0, 2)) + 3e-6 * cos($index / 17.0)}]
    }
    return $values
}

# Lists equal within 1e-12 of their largest value
proc spectrum_close {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    set largest [tcl::mathfunc::max {*}[lmap value $expected {expr {abs($value)}}]]
    foreach wanted $expected value $actual {
        if {abs($value - $wanted) > 1e-12 * $largest} {
            return 0
        }
    }
    return 1
}
customMatch close spectrum_close

# TRANSFORM

test spectrum-tone-1 {a cosine that the record holds 3 times matches its closed form in every bin} -body {
    set step 1e-12
    set values {}
    for {set index 0} {$index < 512} {incr index} {
        lappend values [expr {30e-6 * cos(2 * $spectrum_pi * 3 * $index / 512)}]
    }
    set bins [spectrum::transform $values $step]
    set expected {}
    for {set bin 0} {$bin <= 512} {incr bin} {
        lassign [spectrum_dirichlet 512 1024 [expr {$bin - 6}]] below_real below_imaginary
        lassign [spectrum_dirichlet 512 1024 [expr {$bin + 6}]] above_real above_imaginary
        lappend expected [list [expr {15e-6 * $step * ($below_real + $above_real)}] \
            [expr {15e-6 * $step * ($below_imaginary + $above_imaginary)}]]
    }
    list [llength $bins] [expr {[spectrum_error $bins $expected] <= 1e-9}]
} -result {513 1}

test spectrum-tone-2 {the tone fits the padded length 6 times, so of the even bins only bin 6 holds it, at N/4 times the step and amplitude} -body {
    set step 1e-12
    set values {}
    for {set index 0} {$index < 512} {incr index} {
        lappend values [expr {30e-6 * cos(2 * $spectrum_pi * 3 * $index / 512)}]
    }
    set bins [spectrum::transform $values $step]
    set expected {}
    for {set bin 0} {$bin <= 512} {incr bin 2} {
        lappend expected [list [expr {$bin == 6 ? 30e-6 * 256 * $step : 0.0}] 0.0]
    }
    set even [lmap {bin odd} $bins {set bin}]
    expr {[spectrum_error $even $expected] <= 1e-9}
} -result 1

test spectrum-pulse-1 {a pulse of 64 samples padded to 1024 has the Dirichlet kernel's magnitudes} -body {
    set step 1e-12
    set values [lrepeat 512 0.0]
    for {set index 37} {$index < 101} {incr index} {
        lset values $index -40e-6
    }
    lassign [spectrum::magnitudes [spectrum_times 512] $values $step] frequencies magnitudes
    set expected {}
    for {set bin 0} {$bin <= 512} {incr bin} {
        set height [expr {$bin == 0 ? 64.0 : sin($spectrum_pi * $bin * 64 / 1024) / sin($spectrum_pi * $bin / 1024)}]
        lappend expected [expr {40e-6 * $step * abs($height)}]
    }
    list [llength $magnitudes] [expr {[spectrum_magnitude_error $magnitudes $expected] <= 1e-9}]
} -result {513 1}

test spectrum-pulse-2 {the pulse's phases are the kernel's, turned by its start at sample 37} -body {
    set step 1e-12
    set values [lrepeat 512 0.0]
    for {set index 37} {$index < 101} {incr index} {
        lset values $index -40e-6
    }
    set bins [spectrum::transform $values $step]
    set expected {}
    for {set bin 0} {$bin <= 512} {incr bin} {
        lassign [spectrum_dirichlet 64 1024 $bin] real imaginary
        set turn [expr {-2 * $spectrum_pi * $bin * 37 / 1024}]
        lappend expected [list [expr {-40e-6 * $step * ($real * cos($turn) - $imaginary * sin($turn))}] \
            [expr {-40e-6 * $step * ($real * sin($turn) + $imaginary * cos($turn))}]]
    }
    list [expr {[spectrum_phase_error $bins $expected] <= 1e-9}] [expr {[spectrum_error $bins $expected] <= 1e-9}]
} -result {1 1}

test spectrum-linear-1 {the transform of 0.7 p - 1.9 q is 0.7 P - 1.9 Q for profiles of 300 and 410 samples} -body {
    set step 1e-12
    set first [spectrum_first_profile]
    set second [spectrum_second_profile]
    set sum {}
    foreach one [concat $first [lrepeat 110 0.0]] other $second {
        lappend sum [expr {0.7 * $one - 1.9 * $other}]
    }
    set expected {}
    foreach one [spectrum::transform $first $step] other [spectrum::transform $second $step] {
        lappend expected [list [expr {0.7 * [lindex $one 0] - 1.9 * [lindex $other 0]}] \
            [expr {0.7 * [lindex $one 1] - 1.9 * [lindex $other 1]}]]
    }
    set bins [spectrum::transform $sum $step]
    list [llength $bins] [llength $expected] [expr {[spectrum_error $bins $expected] <= 1e-9}]
} -result {513 513 1}

test spectrum-shift-1 {a profile delayed by 25 ps is its transform times exp(-2 pi i k 25 / N)} -body {
    set step 1e-12
    set profile [lrange [spectrum_first_profile] 0 199]
    set delayed [concat [lrepeat 25 0.0] $profile]
    set bins [spectrum::transform [spectrum::uniform [spectrum_times 225] $delayed $step] $step]
    set expected {}
    set bin 0
    foreach pair [spectrum::transform [spectrum::uniform [spectrum_times 200] $profile $step] $step] {
        lassign $pair real imaginary
        set turn [expr {-2 * $spectrum_pi * $bin * 25 / 512}]
        lappend expected [list [expr {$real * cos($turn) - $imaginary * sin($turn)}] \
            [expr {$real * sin($turn) + $imaginary * cos($turn)}]]
        incr bin
    }
    list [llength $bins] [expr {[spectrum_error $bins $expected] <= 1e-9}]
} -result {257 1}

test spectrum-charge-1 {bin 0 is the charge of the samples as rectangles} -body {
    lassign [spectrum::magnitudes {0 1e-12 2e-12} {1e-6 2e-6 -0.5e-6} 1e-12] frequencies magnitudes
    list [llength $magnitudes] [expr {abs([lindex $magnitudes 0] - 2.5e-18) <= 1e-12 * 2.5e-18}]
} -result {5 1}

test spectrum-charge-2 {the bins stand 1 / (N step) apart from 0 Hz} -body {
    lindex [spectrum::magnitudes {0 1e-12 2e-12} {1e-6 2e-6 -0.5e-6} 1e-12] 0
} -match close -result {0 125e9 250e9 375e9 500e9}

test spectrum-padding-1 {the padded length is the first power of two holding twice the samples} -body {
    lmap count {1 2 3 4 5 64 512 513} {spectrum::padded $count}
} -result {2 4 8 8 16 128 1024 2048}

# RESAMPLING

test spectrum-uniform-1 {values between samples, on them and in the last interval} -body {
    spectrum::uniform {0 4e-12 6e-12 10e-12} {1 5 -3 2} 1e-12
} -match close -result {1 2 3 4 5 1 -3 -1.75 -0.5 0.75 2}

test spectrum-uniform-2 {a grid of 1.5 ps does not divide the 10 ps window and ends before its last time} -body {
    spectrum::uniform {0 4e-12 6e-12 10e-12} {1 5 -3 2} 1.5e-12
} -match close -result {1 2.5 4 3 -3 -1.125 0.75}

test spectrum-uniform-3 {the grid starts at the first time, not at zero} -body {
    spectrum::uniform {-3e-12 1e-12 2.5e-12} {2 -2 1} 2e-12
} -match close -result {2 0 -2}

test spectrum-uniform-4 {a window of 100 steps in floating point keeps its last sample} -body {
    llength [spectrum::uniform {0 1e-10} {0 1} 1e-12]
} -result 101

test spectrum-uniform-5 {a window short of 100 steps by 1e-8 of a step ends at sample 99, and by 1e-11 of a step at sample 100} -body {
    list [llength [spectrum::uniform [list 0 [expr {(100 - 1e-8) * 1e-12}]] {0 1} 1e-12]] \
        [lindex [spectrum::uniform [list 0 [expr {(100 - 1e-11) * 1e-12}]] {0 1} 1e-12] end]
} -result {100 1.0}

# GARBLED INPUT

test spectrum-garbled-1 {unequal lists fail} -body {
    spectrum::uniform {0 1e-12 2e-12} {1 2} 1e-12
} -returnCodes error -result {spectrum: 3 times and 2 values}

test spectrum-garbled-2 {one sample or none fails} -body {
    list [catch {spectrum::uniform {0} {1} 1e-12} message] $message [catch {spectrum::uniform {} {} 1e-12} message] $message
} -result {1 {spectrum: a waveform needs at least 2 samples, this one has 1} 1 {spectrum: a waveform needs at least 2 samples, this one has 0}}

test spectrum-garbled-3 {times that fall or repeat fail} -body {
    list [catch {spectrum::uniform {0 2e-12 1e-12} {1 2 3} 1e-12} message] $message \
        [catch {spectrum::uniform {0 1e-12 1e-12} {1 2 3} 1e-12} message] $message
} -result {1 {spectrum: time 1e-12 at sample 2 does not rise above 2e-12} 1 {spectrum: time 1e-12 at sample 2 does not rise above 1e-12}}

test spectrum-garbled-4 {a value or a time that is not a number fails} -body {
    list [catch {spectrum::uniform {0 1e-12 2e-12} {1 x 3} 1e-12} message] $message \
        [catch {spectrum::uniform {0 1e-12 {}} {1 2 3} 1e-12} message] $message \
        [catch {spectrum::transform {1 {2 3}} 1e-12} message] $message
} -result {1 {spectrum: value at sample 1 is not a finite number: "x"} 1 {spectrum: time at sample 2 is not a finite number: ""} 1 {spectrum: value at sample 1 is not a finite number: "2 3"}}

test spectrum-garbled-5 {Inf, -Inf, NaN and a number past the double's range fail} -body {
    lmap value {Inf -Inf NaN 1e400} {
        list [catch {spectrum::uniform {0 1e-12} [list 1 $value] 1e-12} message] $message
    }
} -result {{1 {spectrum: value at sample 1 is not a finite number: "Inf"}} {1 {spectrum: value at sample 1 is not a finite number: "-Inf"}} {1 {spectrum: value at sample 1 is not a finite number: "NaN"}} {1 {spectrum: value at sample 1 is not a finite number: "1e400"}}}

test spectrum-garbled-6 {a step of 0, below 0, not finite or not a number fails} -body {
    concat [lmap step {0 -1e-12 Inf x} {
        list [catch {spectrum::uniform {0 1e-12} {1 2} $step} message] $message
    }] [list [list [catch {spectrum::transform {1 2} 0} message] $message]]
} -result {{1 {spectrum: step "0" is not a finite number above zero}} {1 {spectrum: step "-1e-12" is not a finite number above zero}} {1 {spectrum: step "Inf" is not a finite number above zero}} {1 {spectrum: step "x" is not a finite number above zero}} {1 {spectrum: step "0" is not a finite number above zero}}}

test spectrum-garbled-7 {nothing to transform fails} -body {
    spectrum::transform {} 1e-12
} -returnCodes error -result {spectrum: no values to transform}

# PLOT

set spectrum_root [file normalize [exec mktemp -d /tmp/isupply-spectrum.XXXXXX]]

# A made-up rail, a lobe of the given height and its echo, from 20 ps
# before the input's crossing
proc spectrum_waveform {count height centre} {
    set times {}
    set currents {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {($index - 20) * 1e-12}]
        lappend currents [expr {$height * exp(-pow(($index - $centre) / 15.0, 2)) * sin(($index - 20) / 9.0)}]
    }
    return [list $times $currents]
}

proc spectrum_rails {} {
    return [dict create \
        VPWR [dict create transistor [spectrum_waveform 300 120e-6 60] reconstruction [spectrum_waveform 300 115e-6 62]] \
        VGND [dict create transistor [spectrum_waveform 280 -80e-6 65] reconstruction [spectrum_waveform 280 -82e-6 64]]]
}

test spectrum-plot-1 {a made-up case draws a PNG, and its data file and script go after the good run} -body {
    set png [profile_plot::draw [file join $spectrum_root made_up.png] "made-up cell A rise" [spectrum_rails]]
    set channel [open $png rb]
    set signature [read $channel 8]
    close $channel
    list [expr {$png eq [file join $spectrum_root made_up.png]}] [expr {$signature eq "\x89PNG\r\n\x1a\n"}] \
        [lsort [glob -tails -directory $spectrum_root made_up.*]]
} -result {1 1 made_up.png}

test spectrum-plot-2 {a gnuplot error fails naming the plot, and leaves no PNG but the data file and script} -body {
    list [catch {profile_plot::draw [file join $spectrum_root made_up.png] "made-up cell A rise" [spectrum_rails] \
        [file join $spectrum_cases gnuplot_fails.sh]} message] $message [lsort [glob -tails -directory $spectrum_root made_up.*]]
} -match glob -result {1 {profile plot */made_up.png (made-up cell A rise): gnuplot */gnuplot_fails.sh failed on */made_up.gp: "*made_up.gp" line 1: unknown or ambiguous terminal type} {made_up.dat made_up.gp}}

test spectrum-plot-3 {a made-up gnuplot path fails naming the plot} -body {
    profile_plot::draw [file join $spectrum_root made_up.png] "made-up cell A rise" [spectrum_rails] /opt/nokit/bin/gnuplot
} -returnCodes error -match glob -result {profile plot */made_up.png (made-up cell A rise): gnuplot not found: /opt/nokit/bin/gnuplot}

test spectrum-plot-4 {a PNG not written fails, and an earlier PNG does not stand for it} -body {
    profile_plot::draw [file join $spectrum_root made_up.png] "made-up cell A rise" [spectrum_rails]
    list [catch {profile_plot::draw [file join $spectrum_root made_up.png] "made-up cell A rise" [spectrum_rails] \
        [file join $spectrum_cases gnuplot_silent.sh]} message] $message [file exists [file join $spectrum_root made_up.png]]
} -match glob -result {1 {profile plot */made_up.png (made-up cell A rise): gnuplot */gnuplot_silent.sh wrote no PNG */made_up.png from */made_up.gp} 0}

test spectrum-plot-5 {an empty PNG fails naming the plot} -body {
    profile_plot::draw [file join $spectrum_root made_up.png] "made-up cell A rise" [spectrum_rails] \
        [file join $spectrum_cases gnuplot_empty.sh]
} -returnCodes error -match glob -result {profile plot */made_up.png (made-up cell A rise): gnuplot */gnuplot_empty.sh wrote an empty PNG */made_up.png from */made_up.gp}

test spectrum-plot-6 {gnuplot past its time is stopped and fails naming the plot} -setup {
    set saved $plot::seconds
    set plot::seconds 1
} -body {
    profile_plot::draw [file join $spectrum_root made_up.png] "made-up cell A rise" [spectrum_rails] \
        [file join $spectrum_cases gnuplot_sleeps.sh]
} -cleanup {
    set plot::seconds $saved
} -returnCodes error -match glob -result {profile plot */made_up.png (made-up cell A rise): gnuplot */gnuplot_sleeps.sh timed out after 1 s on */made_up.gp}

test spectrum-plot-7 {a rail without its reconstruction, no rails and a garbled current fail naming the plot} -body {
    set rails [spectrum_rails]
    set lacking [dict remove [dict get $rails VGND] reconstruction]
    set garbled [dict get $rails VGND transistor]
    lset garbled 1 3 NaN
    set path [file join $spectrum_root made_up.png]
    list [catch {profile_plot::draw $path title [dict replace $rails VGND $lacking]} message] $message \
        [catch {profile_plot::draw $path title {}} message] $message \
        [catch {profile_plot::draw $path title [dict replace $rails VGND [dict replace [dict get $rails VGND] reconstruction $garbled]]} message] $message
} -match glob -result {1 {profile plot */made_up.png (title): VGND has no reconstruction waveform of times and currents} 1 {profile plot */made_up.png (title): no rails to plot} 1 {profile plot */made_up.png (title): VGND reconstruction: spectrum: value at sample 3 is not a finite number: "NaN"}}

test spectrum-plot-8 {a path that is not a PNG fails and leaves the file that it names alone} -body {
    set path [file join $spectrum_root made_up.gp]
    files::write $path "set output \"earlier.png\"\n"
    list [catch {profile_plot::draw $path title [spectrum_rails]} message] $message [files::read $path]
} -match glob -result "1 {profile plot */made_up.gp (title): the path does not end in .png} {set output \"earlier.png\"\n}"

test spectrum-plot-9 {the spectra start at bin 1 and stop below 200 GHz} -body {
    set traces [profile_plot::traces [spectrum_rails]]
    set frequencies [lmap bin [dict get [lindex $traces 0] spectrum] {lindex $bin 0}]
    list [llength $traces] [llength $frequencies] [expr {[lindex $frequencies 0] == 1 / 1024e-12}] \
        [expr {[lindex $frequencies end] < 200e9}] [expr {[lindex $frequencies end] + 1 / 1024e-12 >= 200e9}]
} -result {4 204 1 1 1}

test spectrum-plot-10 {3 samples give one bin below the cut, at 125 GHz, and 2 samples none, which fails} -body {
    set two [dict create transistor {{0 1e-12} {1e-6 2e-6}} reconstruction {{0 1e-12} {1e-6 2e-6}}]
    set three [dict create transistor {{0 1e-12 2e-12} {1e-6 2e-6 1e-6}} reconstruction {{0 1e-12 2e-12} {1e-6 2e-6 1e-6}}]
    set bins [dict get [lindex [profile_plot::traces [dict create VPWR $three]] 0] spectrum]
    lassign [lindex $bins 0] frequency magnitude
    list [llength $bins] [expr {$frequency == 125e9}] [expr {abs($magnitude - (1 + sqrt(2)) * sqrt(2) * 1e-18) <= 1e-12 * 1e-18}] \
        [catch {profile_plot::traces [dict create VPWR $two]} message] $message
} -result {1 1 1 1 {VPWR transistor: no frequency bin between 0 and 200.0 GHz}}

test spectrum-plot-11 {the script takes pngcairo when gnuplot has it and png otherwise, and draws the spectra on a logarithmic axis} -body {
    set lines [split [profile_plot::script data.dat out.png title [profile_plot::traces [spectrum_rails]]] \n]
    list [lindex $lines 0] {*}[lsearch -all -inline -regexp $lines {terminal|logscale|xrange|dashtype|pointtype}]
} -result [list "if (strstrt(GPVAL_TERMINALS, \"pngcairo\") > 0) \{" {    set terminal pngcairo size 900,1100 noenhanced} \
    {    set style line 2 dashtype 2 linewidth 2 pointsize 0} {    set terminal png size 900,1100 noenhanced} \
    {    set style line 2 linewidth 1 pointtype 6 pointsize 0.8} {set logscale x} {set xrange [*:200.0]}]

file delete -force $spectrum_root

cleanupTests
