package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files characterise/measure profiles/extract profiles/library profiles/reconstruct} {
    source [file join $project tcl $part.tcl]
}
source [file join $project tests cases profiles_synthetic.tcl]
source [file join $project tests cases profiles_uncorrected.tcl]

set reconstruct_slews {10e-12 100e-12 1000e-12}
set reconstruct_loads {1e-15 10e-15 100e-15}

# Largest relative difference of two equally long lists of numbers
proc reconstruct_off {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return inf
    }
    set worst 0.0
    foreach e $expected a $actual {
        set worst [expr {max($worst, abs($a - $e) / max(abs($e), 1e-30))}]
    }
    return $worst
}

# Every figure of a rail as one flat list of numbers
proc reconstruct_figures {rail} {
    set figures [lmap key {start stop leakage} {dict get $rail $key}]
    foreach point [dict get $rail points] {
        lappend figures [dict get $point time] [dict get $point value]
    }
    return [concat $figures {*}[dict get $rail halves] [dict get $rail pieces]]
}

proc reconstruct_interpolated {event slew load} {
    set result [profiles::interpolate $event VPWR $slew $load]
    list [dict get $result signature] [reconstruct_off [reconstruct_figures [linear_rail $slew $load]] [reconstruct_figures $result]]
}

# INTERPOLATION

set reconstruct_linear [linear_event $reconstruct_slews $reconstruct_loads]

test reconstruct-interpolate-1 {off the grid in both axes, every figure is bilinear} -body {
    lassign [reconstruct_interpolated $reconstruct_linear 31e-12 4.2e-15] signature off
    list $signature [expr {$off < 1e-12}]
} -result {{Z+ P+ Z- P- H- E-} 1}

test reconstruct-interpolate-2 {in the last interval of both axes} -body {
    lassign [reconstruct_interpolated $reconstruct_linear 640e-12 73e-15] signature off
    expr {$off < 1e-12}
} -result 1

test reconstruct-interpolate-3 {at a grid point the stored figures come back exactly} -body {
    reconstruct_interpolated $reconstruct_linear 100e-12 100e-15
} -result {{Z+ P+ Z- P- H- E-} 0.0}

test reconstruct-interpolate-4 {a hidden event is linear in slew, in its last interval} -body {
    set event [linear_event $reconstruct_slews {3e-15}]
    lassign [reconstruct_interpolated $event 270e-12 3e-15] signature off
    expr {$off < 1e-12}
} -result 1

test reconstruct-interpolate-5 {a bilinear estimate from corners that all differ is not any corner's} -body {
    set result [profiles::interpolate $reconstruct_linear VPWR 640e-12 73e-15]
    set peak [dict get [lindex [dict get $result points] 1] value]
    lmap index {{1 1} {2 1} {1 2} {2 2}} {
        expr {$peak != [dict get [lindex [dict get $reconstruct_linear grid $index VPWR points] 1] value]}
    }
} -result {1 1 1 1}

# MIXED CELL

set reconstruct_mixed [synthetic_event {10e-12 100e-12} {1e-15 10e-15} mixed_lobes]
set reconstruct_mixed_shapes [profiles::shapes $reconstruct_mixed VPWR]

test reconstruct-mixed-1 {the cell is mixed, one corner with a third lobe} -body {
    lmap index {{0 0} {1 0} {0 1} {1 1}} {
        profiles::kinds [dict get $reconstruct_mixed grid $index VPWR points]
    }
} -result {{Z+ P+ Z- P- H- E-} {Z+ P+ Z- P- H- E-} {Z+ P+ Z- P- H- E-} {Z+ P+ Z- P- Z+ P+ H+ E+}}

test reconstruct-mixed-2 {at each corner the stored points, halves and pieces come back exactly} -body {
    lmap index {{0 0} {1 0} {0 1} {1 1}} {
        lassign $index i j
        set result [profiles::reconstruct $reconstruct_mixed VPWR $reconstruct_mixed_shapes \
            [lindex {10e-12 100e-12} $i] [lindex {1e-15 10e-15} $j]]
        set stored [dict get $reconstruct_mixed grid $index VPWR]
        list [dict get $result signature] [reconstruct_off [reconstruct_figures $stored] [reconstruct_figures $result]]
    }
} -result {{{Z+ P+ Z- P- H- E-} 0.0} {{Z+ P+ Z- P- H- E-} 0.0} {{Z+ P+ Z- P- H- E-} 0.0} {{Z+ P+ Z- P- Z+ P+ H+ E+} 0.0}}

# At the cell's middle every corner weighs a quarter, and the three corners
# without the third lobe give it zero charge
test reconstruct-mixed-3 {inside the cell the third lobe keeps a quarter of its charge} -body {
    set result [profiles::reconstruct $reconstruct_mixed VPWR $reconstruct_mixed_shapes 55e-12 5.5e-15]
    set corner [dict get $reconstruct_mixed grid {1 1} VPWR]
    set lobe [tcl::mathop::+ {*}[lrange [dict get $result pieces] 6 8]]
    set whole [tcl::mathop::+ {*}[lrange [dict get $corner pieces] 5 7]]
    lassign [dict get $result waveform] times currents
    set points [dict get $result points]
    set measured [lindex [profiles::charges $times $currents [list [dict get [lindex $points 5] time] [dict get [lindex $points 8] time]]] 0]
    list [dict get $result signature] [expr {abs($lobe / $whole - 0.25) < 1e-12}] \
        [expr {abs($measured / $lobe - 1) < 1e-9}] [dict get $result sources]
} -result {{Z+ P+ Z- P- H- Z+ P+ H+ E+} 1 1 {{1 1} {1 1} {1 1}}}

# A lobe that only one grid point has cannot be rebuilt there from another
# grid point's shape, so it takes that grid point's own, the rest of the
# rebuild still comes from the others, and the notes say so
test reconstruct-mixed-4 {a lobe that occurs at one grid point only takes its own shape there} -body {
    set invariant [profiles::invariant $reconstruct_mixed VPWR $reconstruct_mixed_shapes]
    list [dict get $invariant pass] [lmap index {{0 0} {1 0} {0 1} {1 1}} {dict get $invariant points $index pass}] \
        [lindex [dict get $invariant points {1 1} notes] end]
} -result {1 {1 1 1 1} {1 lobes from the grid point's own shape, which no other shape has}}

test reconstruct-mixed-5 {without the grid point's own shape the lobe has none} -body {
    set others [lmap shape $reconstruct_mixed_shapes {
        expr {[lrange $shape 0 1] eq {1 1} ? [continue] : $shape}
    }]
    profiles::reconstruct $reconstruct_mixed VPWR $others 100e-12 10e-15 {1 1}
} -returnCodes error -result {no permitted shape has lobe 2 (Z+ P+ H+ E+) of VPWR at 100e-12 s, 10e-15 F}

# SHAPES

set reconstruct_smooth [synthetic_event $reconstruct_slews $reconstruct_loads smooth_lobes]

test reconstruct-shapes-1 {corners and middle of a grid of one signature} -body {
    lmap shape [profiles::shapes $reconstruct_smooth VPWR] {
        list [lrange $shape 0 2] [llength [lindex $shape 3]] [llength [lindex $shape 4]]
    }
} -result {{{0 0 {Z+ P+ Z- P- H- E-}} 256 256} {{2 0 {Z+ P+ Z- P- H- E-}} 256 256} {{0 2 {Z+ P+ Z- P- H- E-}} 256 256} {{2 2 {Z+ P+ Z- P- H- E-}} 256 256} {{1 1 {Z+ P+ Z- P- H- E-}} 256 256}}

test reconstruct-shapes-2 {a signature the corners and middle lack gets its nearest grid point} -body {
    set event $reconstruct_smooth
    foreach index {{0 1} {1 2}} {
        dict set event grid $index VPWR [dict get $reconstruct_mixed grid {1 1} VPWR]
    }
    lmap shape [profiles::shapes $event VPWR] {lrange $shape 0 1}
} -result {{0 0} {2 0} {0 2} {2 2} {1 1} {0 1}}

# INVARIANT

test reconstruct-invariant-1 {every grid point of a smooth event rebuilt from another's shape} -body {
    set invariant [profiles::invariant $reconstruct_smooth VPWR [profiles::shapes $reconstruct_smooth VPWR]]
    dict for {name worst} [dict get $invariant worst] {
        puts [format "reconstruct-invariant-1: worst %s %.3g at %s" $name {*}$worst]
    }
    dict get $invariant pass
} -result 1

proc reconstruct_patched {fault} {
    set child [interp create]
    $child eval [list source [file join $::project tcl profiles extract.tcl]]
    set text [files::read [file join $::project tcl profiles reconstruct.tcl]]
    foreach {original replacement} $fault {
        set count [regexp -all -- "***=$original" $text]
        if {$count != 1} {
            interp delete $child
            error "the fault's original occurs $count times in tcl/profiles/reconstruct.tcl"
        }
        set text [string map [list $original $replacement] $text]
    }
    $child eval $text
    return $child
}

test reconstruct-invariant-2 {a copy without the charge correction fails on the piece charges only} -setup {
    set child [reconstruct_patched $profiles_uncorrected]
} -body {
    set shapes [profiles::shapes $reconstruct_smooth VPWR]
    set invariant [$child eval [list profiles::invariant $reconstruct_smooth VPWR $shapes]]
    set worst [dict get $invariant worst]
    list [dict get $invariant pass] [expr {[lindex [dict get $worst piece_fc] 0] > 0.01}] \
        [lindex [dict get $worst zero_error] 0] [lindex [dict get $worst sign_changes] 0] \
        [expr {[lindex [dict get $worst peak_error] 0] < 1e-9}]
} -cleanup {
    interp delete $child
} -result {0 1 0.0 0 1}

# Off by x of the pieces' sum, the integral is off by x / (1 + x) of itself
test reconstruct-invariant-3 {an integral 0.502 % above the pieces passes, 0.503 % fails at its grid point alone} -body {
    lmap share {1.00502 1.00503} {
        set event $reconstruct_smooth
        set rail [dict get $event grid {2 1} VPWR]
        set total [expr {[tcl::mathop::+ {*}[dict get $rail pieces]] + [dict get $rail leakage] * ([dict get $rail stop] - [dict get $rail start])}]
        dict set event grid {2 1} VPWR integral [expr {$total * $share}]
        set invariant [profiles::invariant $event VPWR [profiles::shapes $event VPWR]]
        list [dict get $invariant pass] [lindex [dict get $invariant worst integral_pct] 1] \
            [lmap index [profiles::grid_indexes $event] {dict get $invariant points $index pass}]
    }
} -result {{1 {2 1} {1 1 1 1 1 1 1 1 1}} {0 {2 1} {1 1 1 1 1 1 1 0 1}}}

test reconstruct-invariant-4 {a grid point without its integral fails and is named} -body {
    set event $reconstruct_smooth
    dict unset event grid {1 2} VPWR integral
    profiles::invariant $event VPWR [profiles::shapes $event VPWR]
} -returnCodes error -result {VPWR at grid point 1 2 lacks integral}

test reconstruct-invariant-5 {every shape excluded fails} -body {
    set event [synthetic_event {10e-12} {1e-15} smooth_lobes]
    profiles::invariant $event VPWR [profiles::shapes $event VPWR]
} -result {pass 0 points {{0 0} {pass 0 error {no reference shape may be used for VPWR}}} worst {zero_error {{} {}} peak_error {{} {}} peak_time_error {{} {}} stray {{} {}} piece_pct {{} {}} piece_fc {{} {}} sign_changes {{} {}} integral_pct {{} {}} integral_fc {{} {}}}}

# Rails of the smooth lobes sampled every 0.5 ps over a lead of 50 ps and
# put through the extraction, their shapes expanded as the library does
proc reconstruct_extracted {slews loads} {
    set grid [dict create]
    foreach slew $slews i [profiles::indices $slews] {
        foreach load $loads j [profiles::indices $loads] {
            lassign [smooth_lobes $slew $load] lobes start stop leakage
            set times {}
            set currents {}
            for {set step 0} {$start - 50e-12 + $step * 0.5e-12 <= $stop} {incr step} {
                set time [expr {$start - 50e-12 + $step * 0.5e-12}]
                lappend times $time
                lappend currents [expr {[lobes_current $lobes $time] + $leakage}]
            }
            set rail [profiles::expanded [profiles::extract_rail $times $currents 1.8 50e-12]]
            dict set rail integral [measure::trapezoid $times $currents]
            dict set grid "$i $j" VPWR $rail
        }
    }
    return [dict create slews $slews loads $loads grid $grid]
}

# The lobes end a few picoseconds after the end point and the current is
# zero after them. With the tail sampled evenly, some 12 ps apart, the
# trapezoid from the end point's band value to the next sample gave the
# tail 0.011 to 0.012 fC that no knot could take away, past the 0.01 fC
# floor. The tail's samples now crowd towards the end point.
test reconstruct-extracted-1 {the invariant on extracted rails of the smooth lobes} -body {
    set event [reconstruct_extracted $reconstruct_slews $reconstruct_loads]
    set invariant [profiles::invariant $event VPWR [profiles::shapes $event VPWR]]
    dict for {index figures} [dict get $invariant points] {
        if {![dict get $figures pass]} {
            puts [format "reconstruct-extracted-1: %s fails, worst piece %.3g %% or %.3g fC, %s" $index \
                [dict get $figures piece_pct] [dict get $figures piece_fc] [dict get $figures notes]]
        }
    }
    dict get $invariant pass
} -result 1

# NEGATIVE KNOTS

# One piece from 0 to 10 ps between fixed factors of 1, its shape a flat
# 10 uA, so its charge is 0.1 fC at the fallback factor. A stored charge
# of 0.04 fC needs a knot of -0.2 at its middle.
set hat_knots {{0 fixed 1.0} {5e-12 free 0} {10e-12 fixed 1.0}}
set hat_times {0 2.5e-12 5e-12 7.5e-12 10e-12}
set hat_shape {10e-6 10e-6 10e-6 10e-6 10e-6}

test reconstruct-hat-1 {a negative knot gives way to the fallback and a triangle that keeps the piece's charge and its ends} -body {
    lassign [profiles::hats $hat_knots {-0.2} $hat_times $hat_shape {0 10e-12} {0.06e-15} 0.1e-6 20e-6] times currents free notes
    list [format %.6g [expr {[lindex [profiles::charges $times $currents {0 10e-12}] 0] * 1e15}]] \
        [format %.6g [expr {[lindex $currents 0] * 1e6}]] [format %.6g [expr {[lindex $currents end] * 1e6}]] \
        [format %.6g [expr {[lindex $currents 2] * 1e6}]] $free $notes
} -result {0.06 10 10 2 1.0 {{piece 0: its knot came out of range, a triangle of -8e-06 A adds its charge}}}

test reconstruct-hat-2 {a knot of zero is kept and adds no triangle} -body {
    lassign [profiles::hats $hat_knots {0.0} $hat_times $hat_shape {0 10e-12} {0.05e-15} 0.1e-6 20e-6] times currents free notes
    list $times [lmap current $currents {format %.6g [expr {$current * 1e6}]}] $free $notes
} -result {{0 2.5e-12 5e-12 7.5e-12 10e-12} {10 5 0 5 10} 0.0 {}}

test reconstruct-hat-3 {a triangle that drives its piece just past the band against its charge stops the rebuild} -body {
    profiles::hats $hat_knots {-0.2} $hat_times $hat_shape {0 10e-12} {0.049495e-15} 0.1e-6 20e-6
} -returnCodes error -result {piece 0: the triangle that gives it its charge drives the current to -1.01e-07 A at 5e-12 s}

test reconstruct-hat-4 {a triangle just inside the band against its charge is kept} -body {
    format %.4g [lindex [profiles::hats $hat_knots {-0.2} $hat_times $hat_shape {0 10e-12} {0.049505e-15} 0.1e-6 20e-6] 1 2]
} -result -9.9e-08

test reconstruct-hat-5 {a triangle that drives its piece past the main peak stops the rebuild} -body {
    profiles::hats $hat_knots {3.0} $hat_times $hat_shape {0 10e-12} {0.2e-15} 0.1e-6 20e-6
} -returnCodes error -result {piece 0: the triangle that gives it its charge drives the current to 3e-05 A at 5e-12 s}

# LIMITS

test reconstruct-limit-1 {a charge 0.499 % off passes and 0.501 % off fails} -body {
    list [lindex [profiles::charge_error 200e-15 [expr {200e-15 * 1.00499}]] 2] \
        [lindex [profiles::charge_error 200e-15 [expr {200e-15 * 1.00501}]] 2]
} -result {1 0}

test reconstruct-limit-2 {below 2 fC the floor of 0.01 fC holds, just past it fails} -body {
    list [lindex [profiles::charge_error 1e-15 1.0099e-15] 2] [lindex [profiles::charge_error 1e-15 1.0101e-15] 2] \
        [lindex [profiles::charge_error -1e-15 -0.9901e-15] 2] [lindex [profiles::charge_error 0.0 -0.0101e-15] 2]
} -result {1 0 1 0}

# A stored rail with one positive peak of 100 uA at 10 ps and no negative
# lobe, against sampled waveforms
set reconstruct_peaked {
    start 0.0 stop 100e-12 main 100e-6 band 1e-6
    points {{kind Z sign + time 0.0 value 0.0} {kind P sign + time 10e-12 value 100e-6} {kind H sign + time 20e-12 value 50e-6} {kind E sign + time 40e-12 value 1e-6}}
}

test reconstruct-limit-3 {a peak 0.9e-9 off passes, 1.1e-9 off fails} -body {
    lmap share {0.9e-9 1.1e-9} {
        lindex [profiles::peak_figures $reconstruct_peaked {0.0 10e-12 20e-12 100e-12} \
            [list 0.0 [expr {100e-6 * (1 + $share)}] 50e-6 0.0]] 3
    }
} -result {1 0}

test reconstruct-limit-4 {the largest value one sample off the peak time fails} -body {
    lmap figure [profiles::peak_figures $reconstruct_peaked {0.0 10e-12 11e-12 20e-12 100e-12} {0.0 99e-6 100e-6 50e-6 0.0}] {
        format %.3g $figure
    }
} -result {0 1e-12 0 0}

test reconstruct-limit-5 {a negative dip at the band passes, just past it fails} -body {
    lmap dip {-1e-6 -1.01e-6} {
        lindex [profiles::peak_figures $reconstruct_peaked {0.0 10e-12 20e-12 60e-12 100e-12} [list 0.0 100e-6 50e-6 $dip 0.0]] 3
    }
} -result {1 0}

test reconstruct-limit-6 {a sign change outside the band away from a stored zero point counts} -body {
    set zeros {{0.0 +} {50e-12 -}}
    list [profiles::sign_changes {0.0 10e-12 49e-12 51e-12 60e-12} {0.0 5e-6 2e-6 -2e-6 -5e-6} 1e-6 $zeros] \
        [profiles::sign_changes {0.0 10e-12 30e-12 40e-12 60e-12} {0.0 5e-6 2e-6 -2e-6 -5e-6} 1e-6 $zeros] \
        [profiles::sign_changes {0.0 10e-12 30e-12 40e-12 60e-12} {0.0 5e-6 0.5e-6 -0.5e-6 0.0} 1e-6 $zeros]
} -result {0 1 0}

test reconstruct-limit-7 {the worst of unequal figures, greater first} -body {
    profiles::worst {{0 0} {piece_fc 0.3} {0 1} {piece_fc 0.2}} piece_fc
} -result {0.3 {0 0}}

test reconstruct-limit-8 {the worst of unequal figures, greater second} -body {
    profiles::worst {{0 0} {piece_fc 0.2} {0 1} {piece_fc 0.3}} piece_fc
} -result {0.3 {0 1}}

# FLAT TOP AND FIVE PIECES

test reconstruct-flat-1 {a flat peak rebuilt from another point's shape keeps its time within 2 ps} -body {
    set event [synthetic_event {651e-12 1.5e-9} {0.5e-15} flat_lobes]
    set lobes [lindex [flat_lobes 1.5e-9 0.5e-15] 0]
    set flat {}
    for {set time 60e-12} {$time < 140e-12} {set time [expr {$time + 0.1e-12}]} {
        if {[lobes_current $lobes $time] >= 0.995 * 85.9e-6} {
            lappend flat $time
        }
    }
    set result [profiles::reconstruct $event VPWR [profiles::shapes $event VPWR] 651e-12 0.5e-15 {0 0}]
    lassign [dict get $result waveform] times currents
    lassign [profiles::extreme $currents +] largest index
    set stored [lindex [dict get $event grid {0 0} VPWR points] 1]
    set off [expr {[lindex $times $index] - [dict get $stored time]}]
    puts [format "reconstruct-flat-1: flat within 0.5 %% for %.1f ps at 1.5 ns, largest value %.3f ps off the stored peak time" \
        [expr {([lindex $flat end] - [lindex $flat 0]) * 1e12}] [expr {$off * 1e12}]]
    list [expr {[lindex $flat end] - [lindex $flat 0] >= 27e-12}] [dict get $result sources] \
        [expr {abs($off) <= 2e-12}] [expr {abs($largest / [dict get $stored value] - 1) < 1e-9}]
} -result {1 {{1 0}} 1 1}

test reconstruct-pieces-1 {two lobes rebuilt from a differently shaped point keep every piece} -body {
    set event [synthetic_event {10e-12 23.05e-12} {1e-15} hidden_lobes]
    set result [profiles::reconstruct $event VPWR [profiles::shapes $event VPWR] 23.05e-12 1e-15 {1 0}]
    set stored [dict get $event grid {1 0} VPWR]
    lassign [dict get $result waveform] times currents
    set bounds [concat [dict get $stored start] [lmap point [dict get $stored points] {dict get $point time}] [dict get $stored stop]]
    set errors [lmap piece [dict get $stored pieces] measured [profiles::charges $times $currents $bounds] {
        profiles::charge_error $piece $measured
    }]
    puts "reconstruct-pieces-1: [llength $errors] pieces, errors {pct fC within} $errors"
    list [dict get $result signature] [dict get $result sources] [lsort -unique [lmap error $errors {lindex $error 2}]]
} -result {{Z- P- Z+ P+ H+ E+} {{0 0} {0 0}} 1}

# ERRORS

test reconstruct-error-1 {a missing rail fails and is named} -body {
    profiles::reconstruct $reconstruct_smooth VGND [profiles::shapes $reconstruct_smooth VPWR] 30e-12 3e-15
} -returnCodes error -result {grid point 0 0 has no VGND rail}

test reconstruct-error-2 {a point of a kind the extraction never gives fails and is named} -body {
    set event $reconstruct_smooth
    dict set event grid {0 1} VPWR points [lreplace [dict get $event grid {0 1} VPWR points] 2 2 {kind Q sign - time 1e-11 value 0.0}]
    profiles::reconstruct $event VPWR [profiles::shapes $reconstruct_smooth VPWR] 30e-12 3e-15
} -returnCodes error -result {VPWR at grid point 0 1: point 2 has kind 'Q'}

test reconstruct-error-3 {a point without its time fails and is named} -body {
    set event $reconstruct_smooth
    dict set event grid {1 1} VPWR points [lreplace [dict get $event grid {1 1} VPWR points] 1 1 {kind P sign + value 1e-4 size 1}]
    profiles::interpolate $event VPWR 30e-12 30e-15
} -returnCodes error -result {VPWR at grid point 1 1: point 1 lacks time}

test reconstruct-error-4 {a half point in a lobe without a peak fails} -body {
    set event $reconstruct_smooth
    set points [dict get $event grid {0 0} VPWR points]
    set time [dict get [lindex $points 2] time]
    dict set event grid {0 0} VPWR points [linsert $points 3 [list kind H sign - time $time value -1e-5]]
    profiles::interpolate $event VPWR 10e-12 1e-15
} -returnCodes error -result {VPWR at grid point 0 0: the points hold 2 half points, not one}

test reconstruct-error-5 {a slew above the grid fails and is named} -body {
    profiles::reconstruct $reconstruct_smooth VPWR [profiles::shapes $reconstruct_smooth VPWR] 2e-9 3e-15
} -returnCodes error -result {slew 2e-9 s lies outside the grid's slews, 10e-12 to 1000e-12 s}

test reconstruct-error-6 {a load below the grid fails and is named} -body {
    profiles::interpolate $reconstruct_smooth VPWR 30e-12 0.5e-15
} -returnCodes error -result {load 0.5e-15 F lies outside the grid's loads, 1e-15 to 100e-15 F}

test reconstruct-error-7 {a hidden event's load other than its own fails} -body {
    profiles::interpolate [linear_event $reconstruct_slews {3e-15}] VPWR 30e-12 4e-15
} -returnCodes error -result {load 4e-15 F is not the grid's one load, 3e-15 F}

test reconstruct-error-8 {pieces one short fail} -body {
    set event $reconstruct_smooth
    dict set event grid {2 2} VPWR pieces [lrange [dict get $event grid {2 2} VPWR pieces] 1 end]
    profiles::interpolate $event VPWR 1000e-12 100e-15
} -returnCodes error -result {VPWR at grid point 2 2: 6 pieces for 6 points}

test reconstruct-error-9 {a fault whose original is not in the source stops the test} -body {
    reconstruct_patched {{set factor 0.0} {set factor 1.0}}
} -returnCodes error -result {the fault's original occurs 0 times in tcl/profiles/reconstruct.tcl}

cleanupTests
