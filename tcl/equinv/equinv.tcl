package require Tcl 8.6
namespace eval equinv {
    variable rails {VPWR 1 VGND 0 VPB 1 VNB 0}
    variable figures {delay transition peak_vpwr peak_vgnd}
}

# DEVICES

# Transistors of a subcircuit as dicts {name drain gate source body device
# polarity w l}, W and L in um
proc equinv::devices {text cell microns_per_unit} {
    regsub -all {\n\+} $text " " text
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $words 0]]} continue
        set nodes [lsearch -all -inline -not [lrange $words 1 end] *=*]
        if {[llength $nodes] != 5} {
            error "cell $cell: instance [lindex $words 0] has [llength $nodes] nodes and model, not drain, gate, source, body and model"
        }
        lassign $nodes drain gate source body model
        if {![regexp -nocase {^sky130_fd_pr__(.+)$} $model -> device]} {
            error "cell $cell: instance [lindex $words 0] of $model is no kit device"
        }
        set device [string tolower $device]
        set entry [dict create name [lindex $words 0] drain $drain gate $gate source $source body $body \
            device $device polarity [device::polarity $device]]
        foreach parameter [lsearch -all -inline [lrange $words 1 end] *=*] {
            lassign [split $parameter =] key value
            set key [string tolower $key]
            if {$key in {w l}} {
                # Nine digits, so that 790000u reads as 0.79 and not 0.7899999999999999
                dict set entry $key [expr {double([format %.9g [expr {[device::number $value] * $microns_per_unit}]])}]
            }
        }
        foreach key {w l} {
            if {![dict exists $entry $key]} {
                error "cell $cell: instance [lindex $words 0] has no $key"
            }
        }
        lappend found $entry
    }
    if {[llength $found] == 0} {
        error "cell $cell: no transistors in its netlist"
    }
    return $found
}

proc equinv::size_key {device} {
    return [format {%s_w%g_l%g} [dict get $device device] [dict get $device w] [dict get $device l]]
}

# SWITCH LEVEL

# Level of every node for given levels of the rails and inputs: 1 or 0 where
# conducting devices join the node to one rail, x where they join it to
# none. Nodes are settled in turn until none changes, so that a node gated
# by another stage's output follows it.
proc equinv::levels {devices given} {
    set levels $given
    set nodes {}
    foreach device $devices {
        foreach terminal {drain source} {
            set node [dict get $device $terminal]
            if {![dict exists $given $node]} {
                lappend nodes $node
            }
        }
    }
    set nodes [lsort -unique $nodes]
    for {set round 0} {$round <= [llength $devices]} {incr round} {
        set next $given
        foreach node $nodes {
            dict set next $node [equinv::node_level $devices $levels $given $node]
        }
        if {$next eq $levels} {
            return $levels
        }
        set levels $next
    }
    error "node levels do not settle after [llength $devices] rounds"
}

# Rails that a node reaches through conducting devices
proc equinv::node_level {devices levels given node} {
    set seen [dict create $node 1]
    set queue [list $node]
    set reached {}
    while {[llength $queue] > 0} {
        set queue [lassign $queue here]
        foreach device $devices {
            if {[equinv::conducts $device $levels] != 1} continue
            foreach {from to} {drain source source drain} {
                if {[dict get $device $from] ne $here} continue
                set other [dict get $device $to]
                if {[dict exists $seen $other]} continue
                dict set seen $other 1
                if {[dict exists $given $other]} {
                    lappend reached [dict get $given $other]
                } else {
                    lappend queue $other
                }
            }
        }
    }
    set reached [lsort -unique $reached]
    if {[llength $reached] > 1} {
        error "node $node is driven to both rails"
    }
    if {[llength $reached] == 0} {
        return x
    }
    return $reached
}

# 1 when the device conducts, 0 when it is off, x when its gate is unknown
proc equinv::conducts {device levels} {
    set gate [dict get $device gate]
    if {![dict exists $levels $gate] || [dict get $levels $gate] eq "x"} {
        return x
    }
    set level [dict get $levels $gate]
    return [expr {[dict get $device polarity] eq "n" ? $level : !$level}]
}

# Devices whose drain or source joins the nodes of the output's channel-
# connected group, the rails ending it
proc equinv::group {devices output given} {
    set nodes [dict create $output 1]
    set queue [list $output]
    set members {}
    while {[llength $queue] > 0} {
        set queue [lassign $queue here]
        foreach device $devices {
            if {$here ni [list [dict get $device drain] [dict get $device source]]} continue
            if {[dict get $device name] ni $members} {
                lappend members [dict get $device name]
            }
            foreach terminal {drain source} {
                set node [dict get $device $terminal]
                if {[dict exists $given $node] || [dict exists $nodes $node]} continue
                dict set nodes $node 1
                lappend queue $node
            }
        }
    }
    return [list [lmap device $devices {
        expr {[dict get $device name] in $members ? $device : [continue]}
    }] [dict keys $nodes]]
}

# FOLDING

# One device for the conducting path from the output to the rail: parallel
# devices add their widths, series ones combine as 1/W = sum(1/Wi), and a
# branch that ends at a node of no other device carries no current and goes.
# The devices must share one model and length. The fit is that of the size
# with the largest total width in the path, as the kit bins its models by
# size.
proc equinv::fold {devices output rail where} {
    set edges {}
    foreach device $devices {
        lappend edges [list [dict get $device drain] [dict get $device source] [dict get $device w] \
            [list [dict get $device name]]]
    }
    if {[llength $edges] == 0} {
        error "$where: no device conducts between $output and $rail"
    }
    set lengths [lsort -unique -real [lmap device $devices {dict get $device l}]]
    set models [lsort -unique [lmap device $devices {dict get $device device}]]
    if {[llength $lengths] > 1 || [llength $models] > 1} {
        equinv::no_rule "$where: the path from $output to $rail joins [join $models {, }] at lengths [join $lengths {, }] um, which one width cannot stand for"
    }
    while {[llength $edges] > 1} {
        set before [llength $edges]
        set edges [equinv::parallel [equinv::dangling $edges $output $rail]]
        set edges [equinv::series $edges $output $rail]
        if {[llength $edges] == $before} break
    }
    if {[llength $edges] != 1 || [lsort [lrange [lindex $edges 0] 0 1]] ne [lsort [list $output $rail]]} {
        equinv::no_rule "$where: the devices from $output to $rail do not fold into series and parallel parts"
    }
    lassign [lindex $edges 0] a b width names
    set widths [dict create]
    foreach device $devices {
        if {[dict get $device name] ni $names} continue
        set key [equinv::size_key $device]
        set sum [expr {[dict exists $widths $key] ? [dict get $widths $key] : 0.0}]
        dict set widths $key [expr {$sum + [dict get $device w]}]
    }
    set fit [lindex [lsort -stride 2 -index 1 -real -decreasing $widths] 0]
    set first [lindex $devices 0]
    return [dict create device [dict get $first device] model [device::model [dict get $first device]] \
        l [dict get $first l] width $width fit $fit devices [lsort -dictionary $names]]
}

# Edges without those that end at a node which no other edge meets
proc equinv::dangling {edges output rail} {
    while 1 {
        set degree [dict create]
        foreach edge $edges {
            foreach node [lrange $edge 0 1] {
                dict incr degree $node
            }
        }
        set kept [lmap edge $edges {
            lassign $edge a b
            if {($a ni [list $output $rail] && [dict get $degree $a] == 1)
                    || ($b ni [list $output $rail] && [dict get $degree $b] == 1) || $a eq $b} continue
            set edge
        }]
        if {[llength $kept] == [llength $edges]} {
            return $kept
        }
        set edges $kept
    }
}

# Edges between the same two nodes as one, widths added
proc equinv::parallel {edges} {
    set merged [dict create]
    foreach edge $edges {
        lassign $edge a b width names
        set ends [lsort [list $a $b]]
        if {[dict exists $merged $ends]} {
            lassign [dict get $merged $ends] sum joined
            dict set merged $ends [list [expr {$sum + $width}] [concat $joined $names]]
        } else {
            dict set merged $ends [list $width $names]
        }
    }
    set result {}
    dict for {ends entry} $merged {
        lappend result [concat $ends $entry]
    }
    return $result
}

# The two edges at an inner node that only they meet as one, 1/W summed
proc equinv::series {edges output rail} {
    set at [dict create]
    foreach edge $edges index [lsearch -all $edges *] {
        foreach node [lrange $edge 0 1] {
            dict lappend at $node $index
        }
    }
    dict for {node indices} $at {
        if {$node in [list $output $rail] || [llength $indices] != 2} continue
        lassign $indices first second
        lassign [lindex $edges $first] a1 b1 w1 n1
        lassign [lindex $edges $second] a2 b2 w2 n2
        set one [expr {$a1 eq $node ? $b1 : $a1}]
        set two [expr {$a2 eq $node ? $b2 : $a2}]
        set joined [list $one $two [expr {1.0 / (1.0 / $w1 + 1.0 / $w2)}] [concat $n1 $n2]]
        set kept [lreplace [lreplace $edges $second $second] $first $first]
        return [linsert $kept 0 $joined]
    }
    return $edges
}

# REDUCTION

# An arc that the reduction's rules do not cover, as against a fault of the
# inputs. Such an arc is left out and listed by name.
proc equinv::no_rule {message} {
    return -code error -errorcode {EQUINV NORULE} $message
}

# One arc of a cell as a chain of stages. The pin moves from one level to
# the other with the side inputs held, and each stage runs from a switching
# node to the switching node that its devices drive, until the output.
proc equinv::reduce {cell devices output pin side input_edge fits} {
    variable rails
    set where "$cell $pin/[logic::state_name $side] input $input_edge"
    set from [expr {$input_edge eq "rise" ? 0 : 1}]
    set given [dict merge $rails $side]
    set before [equinv::levels $devices [dict merge $given [dict create $pin $from]]]
    set after [equinv::levels $devices [dict merge $given [dict create $pin [expr {!$from}]]]]
    if {[dict get $before $output] eq [dict get $after $output] || "x" in [list [dict get $before $output] [dict get $after $output]]} {
        error "$where: the output $output does not switch"
    }
    set stages {}
    set input $pin
    set edge $input_edge
    while {$input ne $output} {
        if {[llength $stages] >= [llength $devices]} {
            error "$where: no chain of stages reaches $output"
        }
        set stage [equinv::stage $devices $given $before $after $input $edge $output $fits "$where, stage [expr {[llength $stages] + 1}]"]
        lappend stages $stage
        set input [dict get $stage output]
        set edge [dict get $stage output_edge]
    }
    # Each stage but the last carries the input side of the next
    for {set index 0} {$index < [llength $stages] - 1} {incr index} {
        lset stages $index [dict replace [lindex $stages $index] load [dict get [lindex $stages $index+1] input_capacitance]]
    }
    lset stages end [dict replace [lindex $stages end] load point]
    return [dict create pin $pin side $side state [logic::state_name $side] input_edge $input_edge \
        output_edge [dict get [lindex $stages end] output_edge] \
        input_capacitance [dict get [lindex $stages 0] input_capacitance] stages $stages]
}

# The group of channel-joined devices that the input gates and whose output
# switches, as one equivalent inverter
proc equinv::stage {devices given before after input edge output fits where} {
    set gated [lmap device $devices {expr {[dict get $device gate] eq $input ? $device : [continue]}}]
    if {[llength $gated] == 0} {
        error "$where: no device is gated by $input"
    }
    set found {}
    foreach device $gated {
        set start [dict get $device drain]
        if {[dict exists $given $start]} {
            set start [dict get $device source]
        }
        if {[dict exists $given $start]} continue
        lassign [equinv::group $devices $start $given] members nodes
        set names [lsort [lmap member $members {dict get $member name}]]
        if {[dict exists $found $names]} continue
        set outputs [lmap node $nodes {
            expr {[equinv::switching $node $before $after] && ($node eq $output || [equinv::gates $devices $node]) ? $node : [continue]}
        }]
        if {[llength $outputs] > 1} {
            equinv::no_rule "$where: the devices gated by $input drive [join $outputs { and }], which switch together"
        }
        if {[llength $outputs] == 1} {
            dict set found $names [list $members $nodes [lindex $outputs 0]]
        }
    }
    if {[dict size $found] != 1} {
        equinv::no_rule "$where: $input drives [dict size $found] switching stage outputs, not one"
    }
    lassign [lindex [dict values $found] 0] members nodes stage_output
    foreach device $members {
        set gate [dict get $device gate]
        if {$gate ne $input && [equinv::switching $gate $before $after]} {
            equinv::no_rule "$where: [dict get $device name] of the stage driving $stage_output is gated by $gate, which switches in another stage"
        }
    }
    set stage [equinv::inverter $members $nodes $given $before $after $input $edge $stage_output $fits $where]

    # Input side: the whole gate of every device on the input, and its
    # overlap once more where the far terminal swings the other way
    set capacitance 0.0
    foreach device $gated {
        set fit [equinv::fit $fits $device $where]
        set swings 0.0
        if {$device in $members} {
            foreach terminal {drain source} {
                set swings [expr {$swings + [equinv::swing $stage [dict get $device $terminal]]}]
            }
        }
        set capacitance [expr {$capacitance + 1e-15 * ([dict get $fit cg] + [dict get $fit cgd] * $swings) * [dict get $device w]}]
    }
    return [dict replace $stage input_capacitance $capacitance]
}

proc equinv::swing {stage node} {
    if {[dict exists $stage nodes $node]} {
        return [dict get $stage nodes $node swing]
    }
    return 0.0
}

# The second-pass fit of a device's size
proc equinv::fit {fits device where} {
    set key [equinv::size_key $device]
    if {![dict exists $fits $key]} {
        error "$where: no second-pass fit $key for [dict get $device name] (run make devices)"
    }
    return [dict get $fits $key]
}

proc equinv::switching {node before after} {
    set one [dict get $before $node]
    set two [dict get $after $node]
    return [expr {$one ne "x" && $two ne "x" && $one != $two}]
}

proc equinv::gates {devices node} {
    foreach device $devices {
        if {[dict get $device gate] eq $node} {
            return 1
        }
    }
    return 0
}

# One stage's devices as an equivalent inverter. Devices held off by a side
# input leave the conducting paths, devices held on stay in them, and each
# network folds into one device. The output swings by the supply. An inner
# node that the switching device cuts from its rail swings by VDD / NL,
# NL being the devices of its network that are off while it is cut off
# (section 4.3 of the thesis), and a node that no switching device cuts
# keeps its level. The capacitance of each node goes to the rail of its
# devices' polarity, scaled by its swing: the junctions of every device,
# the overlaps of a device held off, and half the gate of a device held on
# at each of its terminals, the MOS capacitor of section 4.3. A switching
# device couples the input to the output by its overlap there and takes
# the rest of its gate to its rail.
proc equinv::inverter {members nodes given before after input edge output fits where} {
    set output_edge [expr {[dict get $after $output] ? "rise" : "fall"}]
    if {$output_edge eq $edge} {
        equinv::no_rule "$where: $output follows $input, and a stage of one inverter cannot"
    }
    set switching {}
    set held_on {}
    set removed {}
    foreach device $members {
        set name [dict get $device name]
        if {[dict get $device gate] eq $input} {
            lappend switching $name
        } elseif {[equinv::conducts $device $before] == 1} {
            lappend held_on $name
        } else {
            lappend removed $name
        }
    }
    set folded [dict create]
    foreach polarity {n p} rail {VGND VPWR} {
        set path [lmap device $members {
            expr {[dict get $device polarity] eq $polarity && [dict get $device name] ni $removed ? $device : [continue]}
        }]
        dict set folded $polarity [equinv::fold $path $output $rail "$where, $polarity network"]
    }
    set swings [equinv::swings $members $nodes $given $before $after $output]
    set stage [dict create input $input output $output input_edge $edge output_edge $output_edge \
        n [dict get $folded n] p [dict get $folded p] \
        switching $switching held_on $held_on removed $removed]
    return [dict merge $stage [equinv::capacitances $members $swings $before [dict keys $given] $input $output \
        $removed $held_on $fits $where]]
}

# Swing of each node of the group as a share of the supply
proc equinv::swings {members nodes given before after output} {
    set swings [dict create]
    foreach node $nodes {
        if {$node eq $output} {
            dict set swings $node 1.0
            continue
        }
        if {![equinv::switching $node $before $after]} {
            dict set swings $node 0.0
            continue
        }
        set polarities [lsort -unique [lmap device $members {
            expr {$node in [list [dict get $device drain] [dict get $device source]] ? [dict get $device polarity] : [continue]}
        }]]
        if {[llength $polarities] != 1} {
            error "node $node joins n and p devices and is not the output"
        }
        set rail_level [expr {$polarities eq "n" ? 0 : 1}]
        set cut [expr {[dict get $before $node] != $rail_level ? $before : $after}]
        set network [lmap device $members {expr {[dict get $device polarity] eq $polarities ? $device : [continue]}}]
        set off [equinv::fewest_off $network $cut $node [expr {$polarities eq "n" ? "VGND" : "VPWR"}]]
        dict set swings $node [expr {1.0 / $off}]
    }
    return $swings
}

# NL of a node: the fewest devices that are off on any path from the node
# to its rail, so that parallel fingers of one input count once, as the
# thesis counts ports and not devices
proc equinv::fewest_off {network levels node rail} {
    set cost [dict create $node 0]
    set queue [list [list 0 $node]]
    while {[llength $queue] > 0} {
        set queue [lsort -integer -index 0 $queue]
        set queue [lassign $queue head]
        lassign $head here_cost here
        if {$here_cost > [dict get $cost $here]} continue
        if {$here eq $rail} {
            if {$here_cost == 0} {
                error "node $node is joined to $rail and cannot be cut from it"
            }
            return $here_cost
        }
        foreach device $network {
            foreach {from to} {drain source source drain} {
                if {[dict get $device $from] ne $here} continue
                set other [dict get $device $to]
                set next [expr {$here_cost + ([equinv::conducts $device $levels] == 1 ? 0 : 1)}]
                if {![dict exists $cost $other] || $next < [dict get $cost $other]} {
                    dict set cost $other $next
                    lappend queue [list $next $other]
                }
            }
        }
    }
    error "node $node reaches $rail through no device of its polarity"
}

proc equinv::capacitances {members swings levels ports input output removed held_on fits where} {
    set sums [dict create coupling 0.0 drain_n 0.0 drain_p 0.0 rail_n 0.0 rail_p 0.0 held 0.0]
    set nodes [dict map {node swing} $swings {dict create swing $swing capacitance 0.0}]
    foreach device $members {
        set fit [equinv::fit $fits $device $where]
        set width [expr {1e-15 * [dict get $device w]}]
        set polarity [dict get $device polarity]
        set name [dict get $device name]
        set gate [equinv::gate_class $device $levels $ports]
        set coupling 0.0
        foreach terminal {drain source} {
            set node [dict get $device $terminal]
            if {![dict exists $nodes $node]} continue
            set swing [dict get $swings $node]
            set junction [expr {[dict get $fit cj] * $width}]
            set overlap 0.0
            if {$name in $removed} {
                set overlap [expr {[dict get $fit cgd] * $width}]
            } elseif {$name in $held_on} {
                set overlap [expr {0.5 * [dict get $fit cg] * $width}]
            } elseif {[dict get $device gate] eq $input} {
                set coupling [expr {$coupling + [dict get $fit cgd] * $width * $swing}]
            }
            dict set nodes $node capacitance [expr {[dict get $nodes $node capacitance] + $junction + $overlap}]
            dict set sums drain_$polarity [expr {[dict get $sums drain_$polarity] + $junction * $swing}]
            dict set sums $gate [expr {[dict get $sums $gate] + $overlap * $swing}]
        }
        if {[dict get $device gate] eq $input} {
            dict set sums coupling [expr {[dict get $sums coupling] + $coupling}]
            dict set sums rail_$polarity [expr {[dict get $sums rail_$polarity] + [dict get $fit cg] * $width - $coupling}]
        }
    }
    return [dict create nodes $nodes capacitance $sums]
}

# Where the far plate of a held device's gate capacitance draws its charge:
# a side input is held by a source outside the cell, and an inner node by
# the cell's devices from the rail of its level
proc equinv::gate_class {device levels ports} {
    variable rails
    set gate [dict get $device gate]
    if {$gate in $ports && ![dict exists $rails $gate]} {
        return held
    }
    if {[dict exists $levels $gate] && [dict get $levels $gate] in {0 1}} {
        return [expr {[dict get $levels $gate] ? "drain_p" : "drain_n"}]
    }
    return held
}

# CELLS

# Second-pass fits of the corner by size key
proc equinv::fits {root corner} {
    set folder [file join $root build devices [dict get $corner name] second]
    set fits [dict create]
    foreach path [lsort [glob -nocomplain -directory $folder *.fit]] {
        dict set fits [file rootname [file tail $path]] [files::read $path]
    }
    if {[dict size $fits] == 0} {
        error "no second-pass fits in $folder (run make devices)"
    }
    return $fits
}

# Flavour of a cell, the reference inverter whose two devices are all that
# the cell uses
proc equinv::flavour {corner devices cell} {
    set used [lsort -unique [lmap device $devices {dict get $device device}]]
    foreach reference [lsort [dict keys [dict get $corner references]]] {
        set pair [lmap {role size} [chain::sizes $corner $reference] {dict get $size device}]
        if {[llength [lmap device $used {expr {$device in $pair ? [continue] : $device}}]] == 0} {
            return [regsub {^isupply_refinv_} $reference {}]
        }
    }
    error "cell $cell uses [join $used {, }], which no reference inverter's pair covers"
}

# Every arc of a characterised cell, both input edges, reduced from its
# extracted netlist
proc equinv::reduce_cell {root corner description fits} {
    set name [dict get $description name]
    set path [cell::netlist_path $root $name]
    if {![file isfile $path]} {
        error "netlist of $name missing: $path (run bin/isupply netlists [dict get $corner name])"
    }
    set scale [expr {[dict get [device::models $corner] scale] / 1e-6}]
    set devices [equinv::devices [files::read $path] $name $scale]
    set arcs {}
    set unreduced {}
    foreach event [cell::arcs $description] {
        set reduced {}
        foreach edge {rise fall} {
            try {
                lappend reduced [equinv::reduce $name $devices [dict get $description output] \
                    [dict get $event pin] [dict get $event side] $edge $fits]
            } trap {EQUINV NORULE} {message} {
                lappend unreduced [dict create pin [dict get $event pin] side [dict get $event side] \
                    state [logic::state_name [dict get $event side]] message $message]
                set reduced {}
                break
            }
        }
        lappend arcs {*}$reduced
    }
    return [dict create name $name netlist $path vdd [dict get $description vdd] \
        flavour [equinv::flavour $corner $devices $name] arcs $arcs unreduced $unreduced]
}

# Points of an arc at which it is judged: a chain's own unseen points, a
# kit cell's table
proc equinv::points {description event chain} {
    set name [dict get $description name]
    set key [step::key $event]
    if {$chain} {
        if {![dict exists $description unseen $key]} {
            error "$name $key: no unseen points in the characterisation"
        }
        return [dict get $description unseen $key]
    }
    set points {}
    dict for {edge slews} [dict get $event table] {
        dict for {slew loads} $slews {
            dict for {load point} $loads {
                lappend points $point
            }
        }
    }
    return $points
}

# Integrator stages of a reduced arc at one point
proc equinv::stages {arc fits vdd slew load} {
    set stages {}
    foreach stage [dict get $arc stages] {
        set here [dict get $stage load]
        lappend stages [dict create edge [dict get $stage input_edge] slew $slew \
            load [expr {$here eq "point" ? $load : $here}] vdd $vdd \
            n [dict get $fits [dict get $stage n fit]] p [dict get $fits [dict get $stage p fit]] \
            n_width [dict get $stage n width] p_width [dict get $stage p width] \
            capacitance [dict get $stage capacitance]]
    }
    return $stages
}

# PREDICTIONS

# The reduced chain of every arc integrated at each of its judged points,
# beside the transistor run of the point
proc equinv::predict_cell {corner description reduction fits header shape integrator} {
    variable figures
    set name [dict get $description name]
    set chain [dict exists $corner chains $name]
    set vdd [dict get $description vdd]
    set started [clock microseconds]
    set reduced [dict create]
    foreach arc [dict get $reduction arcs] {
        dict set reduced [dict get $arc pin]/[dict get $arc state]/[dict get $arc input_edge] $arc
    }
    set pins [equinv::pins [dict get $reduction arcs]]
    set arcs {}
    set unreduced [lmap entry [dict get $reduction unreduced] {expr {"[dict get $entry pin]/[dict get $entry state]"}}]
    foreach event [cell::arcs $description] {
        set key [step::key $event]
        if {$key in $unreduced} continue
        set points {}
        foreach point [equinv::points $description $event $chain] {
            set where "$name $key input [dict get $point edge] [format {%.4g ps into %.4g fF} \
                [expr {[dict get $point slew] * 1e12}] [expr {[dict get $point load] * 1e15}]]"
            if {![dict exists $reduced $key/[dict get $point edge]]} {
                error "$where: no reduction of the arc (run bin/isupply equinv [dict get $corner name])"
            }
            set arc [dict get $reduced $key/[dict get $point edge]]
            set measured [dict create]
            foreach figure $figures {
                if {![dict exists $point $figure]} {
                    error "$where: the transistor run lacks $figure"
                }
                dict set measured $figure [dict get $point $figure]
            }
            set stages [equinv::stages $arc $fits $vdd [dict get $point slew] [dict get $point load]]
            set result [inverter::chain $stages $header $shape $integrator]
            set predicted [dict create]
            foreach figure $figures {
                dict set predicted $figure [dict get $result $figure]
            }
            lappend points [dict create edge [dict get $point edge] output_edge [dict get $arc output_edge] \
                slew [dict get $point slew] load [dict get $point load] measured $measured predicted $predicted]
        }
        lappend arcs [dict create pin [dict get $event pin] side [dict get $event side] \
            state [logic::state_name [dict get $event side]] points $points]
    }
    return [dict create name $name flavour [dict get $reduction flavour] \
        points_from [expr {$chain ? "unseen" : "table"}] \
        seconds [expr {([clock microseconds] - $started) / 1e6}] \
        deck_hash [liberty::deck_hash [list $description]] ngspice [dict get $description ngspice] \
        pins $pins arcs $arcs unreduced [dict get $reduction unreduced]]
}

# A written reduction, checked as far as the predictions read it
proc equinv::read_reduction {path} {
    if {![file isfile $path]} {
        error "no reduction file $path (run bin/isupply equinv)"
    }
    set reduction [files::read $path]
    if {[catch {dict size $reduction}]} {
        error "reduction file $path is not a dict"
    }
    foreach key {name vdd flavour arcs unreduced} {
        if {![dict exists $reduction $key]} {
            error "reduction file $path lacks $key"
        }
    }
    set index 0
    foreach arc [dict get $reduction arcs] {
        incr index
        if {[catch {dict size $arc}]} {
            error "reduction file $path: arc $index is not a dict"
        }
        foreach key {pin state input_edge output_edge input_capacitance stages} {
            if {![dict exists $arc $key]} {
                error "reduction file $path: arc $index lacks $key"
            }
        }
        foreach stage [dict get $arc stages] {
            if {[catch {dict size $stage}]} {
                error "reduction file $path: a stage of arc $index is not a dict"
            }
            foreach key {input_edge output_edge load capacitance {n fit} {n width} {p fit} {p width}} {
                if {![dict exists $stage {*}$key]} {
                    error "reduction file $path: a stage of arc $index lacks [join $key { }]"
                }
            }
        }
    }
    return $reduction
}

# Each pin's input capacitance, the greatest over its reduced arcs, as the
# Liberty takes the greatest over side states
proc equinv::pins {arcs} {
    set pins [dict create]
    foreach arc $arcs {
        set pin [dict get $arc pin]
        set capacitance [dict get $arc input_capacitance]
        if {![dict exists $pins $pin] || $capacitance > [dict get $pins $pin predicted]} {
            dict set pins $pin predicted $capacitance
        }
    }
    return $pins
}

proc equinv::path {root corner name kind} {
    return [file join $root build equinv [dict get $corner name] $name.$kind]
}

# Reduction and predictions of one characterised cell, both written
proc equinv::cell {root corner name} {
    set path [file join $root build char [dict get $corner name] $name.tcl]
    if {![file isfile $path]} {
        error "no characterisation of $name at [dict get $corner name]: $path"
    }
    set description [files::read $path]
    set fits [equinv::fits $root $corner]
    set reduction_path [equinv::path $root $corner $name tcl]
    files::write $reduction_path [equinv::reduce_cell $root $corner $description $fits]\n
    set reduction [equinv::read_reduction $reduction_path]
    set header [kit::header [kit::file_of $corner liberty]]
    set predicted [equinv::predict_cell $corner $description $reduction $fits $header \
        [dict get $corner edge] [dict get $corner integrator]]
    files::write [equinv::path $root $corner $name predicted] $predicted\n
    return $predicted
}
