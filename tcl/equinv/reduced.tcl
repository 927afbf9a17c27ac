package require Tcl 8.6
namespace eval reduced {}

# CELL NETLIST

# Transistors by instance name, W and L in SPICE units, as the reduction
# reads them
proc reduced::devices {text cell} {
    set devices [dict create]
    foreach device [equinv::devices $text $cell 1.0] {
        dict set devices [dict get $device name] [dict create \
            nodes [lmap terminal {drain gate source body} {dict get $device $terminal}] \
            model [device::model [dict get $device device]] w [dict get $device w] l [dict get $device l]]
    }
    return $devices
}

# Polarity of a kit model, n or p
proc reduced::polarity {model} {
    if {![regexp {^sky130_fd_pr__(.+)$} $model -> device]} {
        error "model $model is no kit device"
    }
    return [device::polarity $device]
}

# The kit's style, w=650000u for 0.65 SPICE units
proc reduced::size {value} {
    return [format %.6gu [expr {$value * 1e6}]]
}

# ARC

# Keys that a part of the arc needs
proc reduced::keys {part keys what} {
    if {[catch {dict size $part}]} {
        error "$what is no dict"
    }
    foreach key $keys {
        if {![dict exists $part $key]} {
            error "$what has no $key"
        }
    }
}

# Arc name for errors
proc reduced::label {cell arc} {
    if {[catch {dict get $cell name} name]} {
        set name "cell without a name"
    }
    foreach key {pin state input_edge} {
        if {[catch {dict exists $arc $key} found] || !$found} {
            return "$name arc {[string range $arc 0 60]}"
        }
    }
    return "$name arc [dict get $arc pin]/[dict get $arc state] [dict get $arc input_edge]"
}

# One arc as a subcircuit of the cell's name and ports
proc reduced::netlist {cell arc {form length}} {
    set label [reduced::label $cell $arc]
    try {
        reduced::keys $cell {name netlist} "the cell"
        set name [dict get $cell name]
        set text [files::read [dict get $cell netlist]]
        if {![regexp -nocase -line {^\.subckt\s+(\S+)} $text -> subcircuit] || $subcircuit ne $name} {
            error "[dict get $cell netlist] holds no subcircuit $name"
        }
        set ports [netlist::ports $text]
        foreach rail {VGND VPWR} {
            if {$rail ni $ports} {
                error "the cell has no port $rail"
            }
        }
        set devices [reduced::devices $text $name]
        reduced::keys $arc {pin side state input_edge stages} "the arc"
        if {[catch {dict size [dict get $arc side]}]} {
            error "garbled side state"
        }
        if {$form ni {length multiplier}} {
            error "no form '$form' of the folded device: length or multiplier"
        }
        set stages [dict get $arc stages]
        if {[llength $stages] == 0} {
            error "no stages"
        }
        set moving [list [dict get $arc pin]]
        set index 0
        foreach stage $stages {
            reduced::keys $stage {input output n p removed} "stage [incr index]"
            lappend moving [dict get $stage output]
        }
        set lines {}
        set drawn {}
        set input [dict get $arc pin]
        set index 0
        foreach stage $stages {
            incr index
            set context [dict create devices $devices ports $ports side [dict get $arc side] form $form \
                moving $moving input $input last [expr {$index == [llength $stages]}] drawn $drawn]
            lassign [reduced::stage $context $stage $index] stage_lines drawn
            lappend lines {*}$stage_lines
            set input [dict get $stage output]
        }
    } on error message {
        error "$label: $message"
    }
    return ".subckt $name [join $ports { }]\n[join $lines \n]\n.ends\n"
}

# Lines of one stage and the devices drawn so far
proc reduced::stage {context stage index} {
    set input [dict get $stage input]
    set output [dict get $stage output]
    if {$input ne [dict get $context input]} {
        error "stage $index takes $input, not [dict get $context input]"
    }
    set ports [dict get $context ports]
    set last [dict get $context last]
    if {$output eq $input || $output in {VGND VPWR VNB VPB}} {
        error "stage $index drives $output"
    }
    if {($output in $ports) != $last} {
        error "stage $index drives $output, which [expr {$last ? "is no port" : "is a port"}]"
    }
    set known 0
    dict for {name device} [dict get $context devices] {
        if {$output in [dict get $device nodes]} {
            set known 1
        }
    }
    if {!$known} {
        error "stage $index drives $output, which no device of the cell touches"
    }
    set drawn [dict get $context drawn]
    set lines {}
    foreach polarity {n p} rail {VGND VPWR} {
        set fold [dict get $stage $polarity]
        lappend lines [reduced::fold [dict get $context devices] $fold $polarity \
            Xfold${index}_$polarity $output $input $rail [dict get $context form]]
        lappend drawn {*}[dict get $fold devices]
    }
    foreach name [dict get $stage removed] {
        lappend lines [reduced::removed $context $name]
        lappend drawn $name
    }
    foreach name [lsort $drawn] {
        if {[llength [lsearch -all -exact $drawn $name]] > 1} {
            error "device $name is drawn twice"
        }
    }
    return [list $lines $drawn]
}

# The folded device of one network. The kit bins nfet_01v8 and
# pfet_01v8_hvt from 0.42 um wide, so a fold narrower than its devices, such
# as the 0.1625 um of the nand4_1 stack, is drawn at their width with L
# scaled by the same factor (0.65 um at 0.6 um), which keeps W/L. Devices of
# unequal width give the widest. That length puts the device in another
# model bin than the cell's (nshort_model.37 against .40 for nfet_01v8), so
# the multiplier form draws it at the devices' own size with m set to the
# fold's share of it, the device that the integrator's fit stands for.
proc reduced::fold {devices fold polarity name output input rail {form length}} {
    reduced::keys $fold {model l width devices} "its $polarity device"
    set model [dict get $fold model]
    set width [dict get $fold width]
    set length [dict get $fold l]
    foreach key {width l} value [list $width $length] {
        if {![string is double -strict $value] || $value <= 0} {
            error "its $polarity device has $key '$value'"
        }
    }
    if {[reduced::polarity $model] ne $polarity} {
        error "its $polarity device is $model"
    }
    if {[dict exists $fold device] && [device::model [dict get $fold device]] ne $model} {
        error "its $polarity device is [dict get $fold device] of model $model"
    }
    set members [dict get $fold devices]
    if {[llength $members] == 0} {
        error "its $polarity device folds no devices"
    }
    set widest 0.0
    foreach member $members {
        if {![dict exists $devices $member]} {
            error "unknown device $member"
        }
        set device [dict get $devices $member]
        if {[dict get $device model] ne $model} {
            error "device $member is [dict get $device model], not $model"
        }
        set units [dict get $device l]
        set bulk [lindex [dict get $device nodes] 3]
        if {![info exists first]} {
            set first [list $units $bulk]
        } elseif {abs($units / [lindex $first 0] - 1) > 1e-9 || $bulk ne [lindex $first 1]} {
            error "devices [join $members { }] differ in length or bulk"
        }
        set widest [expr {max($widest, [dict get $device w])}]
    }
    # Lengths do not fold, so the fold's length gives the microns of a SPICE unit
    set microns [expr {$length / $units}]
    if {$width < $widest * $microns * (1 - 1e-9) && $form eq "multiplier"} {
        set share [expr {$width / ($widest * $microns)}]
        return "$name $output $input $rail $bulk $model w=[reduced::size $widest] l=[reduced::size $units] m=[format %.6g $share]"
    } elseif {$width < $widest * $microns * (1 - 1e-9)} {
        set w $widest
        set l [expr {$units * $widest * $microns / $width}]
    } else {
        set w [expr {$width / $microns}]
        set l $units
    }
    return "$name $output $input $rail $bulk $model w=[reduced::size $w] l=[reduced::size $l]"
}

# A removed device as the cell has it, its gate on the rail that holds it
# off. The rail follows the polarity, because a gate on an internal node has
# no level in the side state.
proc reduced::removed {context name} {
    set devices [dict get $context devices]
    if {![dict exists $devices $name]} {
        error "unknown device $name"
    }
    set device [dict get $devices $name]
    set polarity [reduced::polarity [dict get $device model]]
    set gate [lindex [dict get $device nodes] 1]
    set off [expr {$polarity eq "n" ? 0 : 1}]
    if {$gate in [dict get $context moving]} {
        error "removed device $name is gated by the moving node $gate"
    }
    set side [dict get $context side]
    if {[dict exists $side $gate] && [dict get $side $gate] != $off} {
        error "removed device $name is held on by $gate = [dict get $side $gate]"
    }
    set rail [expr {$off ? "VPWR" : "VGND"}]
    lassign [dict get $device nodes] drain gate source body
    return "$name $drain $rail $source $body [dict get $device model] w=[reduced::size [dict get $device w]] l=[reduced::size [dict get $device l]]"
}
