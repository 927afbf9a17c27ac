package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/corner kit/kit kit/netlist run/deck kit/logic characterise/measure run/cache run/run run/job characterise/cell characterise/reduce devices/device kit/chain characterise/grid write/liberty} {
    source [file join $project tcl $part.tcl]
}
source [file join $project tests cases inverter_like.tcl]
set chain_corner [corner::read $project tt]

# Devices of a written netlist as {device w l} in um
proc chain_devices {text} {
    set models [device::models $::chain_corner]
    set microns [expr {[dict get $models scale] / 1e-6}]
    lmap instance [device::instances $text chain] {
        lassign $instance device w l
        list $device [format %.6g [expr {$w * $microns}]] [format %.6g [expr {$l * $microns}]]
    }
}

# NETLISTS

test chain-netlist-1 {the lvt chain holds the corner's devices, widths and lengths} -body {
    set text [chain::netlist $chain_corner isupply_invchain_lvt]
    set sizes [dict get $chain_corner devices chains]
    set expected {}
    for {set stage 0} {$stage < 4} {incr stage} {
        foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
            lappend expected [list $device [format %.6g [dict get $sizes $device w]] [format %.6g [dict get $sizes $device l]]]
        }
    }
    expr {[chain_devices $text] eq $expected}
} -result 1

test chain-netlist-2 {the 5 V chain by hand: 0.65 and 1.0 um wide, 0.5 um long} -body {
    lsort -unique [chain_devices [chain::netlist $chain_corner isupply_invchain_5v0]]
} -result {{nfet_g5v0d10v5 0.65 0.5} {pfet_g5v0d10v5 1 0.5}}

test chain-netlist-3 {four stages in series, ports in the kit's order} -body {
    set text [chain::netlist $chain_corner isupply_invchain_lvt]
    set stages {}
    foreach line [split $text \n] {
        if {[regexp {^X[0-9]+ (\S+) (\S+) (\S+) \S+ \S+nfet} $line -> out in rail]} {
            lappend stages "$in>$out"
        }
    }
    list [netlist::ports $text] $stages
} -result {{A VGND VNB VPB VPWR Y} {A>n1 n1>n2 n2>n3 n3>Y}}

test chain-netlist-4 {the committed netlists of the chains and reference inverters are the corner's} -body {
    lmap name [concat [dict keys [dict get $chain_corner chains]] [dict keys [dict get $chain_corner references]]] {
        expr {[chain::committed $project $chain_corner $name] ne ""}
    }
} -result {1 1 1 1 1}

test chain-netlist-5 {a committed netlist edited by hand fails} -body {
    set root [makeDirectory chain_root]
    set text [string map {w=650000u w=700000u} [chain::netlist $chain_corner isupply_invchain_lvt]]
    makeFile $text isupply_invchain_lvt.sp [makeDirectory cells $root]
    chain::committed $root $chain_corner isupply_invchain_lvt
} -returnCodes error -match glob -result {*cells/isupply_invchain_lvt.sp differs from the corner file's chain isupply_invchain_lvt (run bin/isupply chain-netlists tt)}

test chain-netlist-6 {a missing committed netlist fails} -body {
    chain::committed [makeDirectory chain_empty] $chain_corner isupply_invchain_lvt
} -returnCodes error -match glob -result {netlist of chain isupply_invchain_lvt missing: *}

test chain-netlist-7 {a chain of the made-up device nokit_fet stops, naming it} -body {
    set corner $chain_corner
    dict set corner devices chains nfet_nokit_fet {w 0.65 l 0.15 vdd 1.8}
    dict set corner chains isupply_invchain_lvt n nfet_nokit_fet
    chain::netlist $corner isupply_invchain_lvt
} -returnCodes error -result {device nfet_nokit_fet: the model files define no subcircuit sky130_fd_pr__nfet_nokit_fet}

test chain-netlist-8 {a device without a size and a pfet in the n place} -body {
    set corner $chain_corner
    dict set corner chains isupply_invchain_lvt n nfet_01v8
    set first [catch {chain::netlist $corner isupply_invchain_lvt} message]
    set corner $chain_corner
    dict set corner chains isupply_invchain_lvt n pfet_01v8_lvt
    list $first $message [catch {chain::netlist $corner isupply_invchain_lvt} second] $second
} -result {1 {chain isupply_invchain_lvt: device nfet_01v8 has no size in the corner's chain devices} 1 {chain isupply_invchain_lvt: its n device pfet_01v8_lvt is not a nfet}}

test chain-netlist-9 {devices at two supplies in one chain} -body {
    set corner $chain_corner
    dict set corner chains isupply_invchain_lvt p pfet_g5v0d10v5
    chain::sizes $corner isupply_invchain_lvt
} -returnCodes error -result {chain isupply_invchain_lvt: its n device runs at 1.8 V and its p device at 5.0 V}

test chain-verilog-1 {an edited Verilog model fails as an edited netlist does} -body {
    set root [makeDirectory chain_verilog]
    set cells [makeDirectory cells $root]
    makeFile [chain::netlist $chain_corner isupply_invchain_lvt] isupply_invchain_lvt.sp $cells
    makeFile [string map {buf not} [chain::verilog $chain_corner isupply_invchain_lvt]] isupply_invchain_lvt.v $cells
    chain::committed $root $chain_corner isupply_invchain_lvt
} -returnCodes error -match glob -result {*cells/isupply_invchain_lvt.v differs from the corner file's chain isupply_invchain_lvt (run bin/isupply chain-netlists tt)}

test chain-verilog-2 {four stages follow the input, three invert it} -body {
    set corner $chain_corner
    dict set corner chains isupply_invchain_lvt stages 3
    list [regexp -inline {(buf|not) \(Y, A\)} [chain::verilog $chain_corner isupply_invchain_lvt]] \
        [regexp -inline {(buf|not) \(Y, A\)} [chain::verilog $corner isupply_invchain_lvt]]
} -result {{{buf (Y, A)} buf} {{not (Y, A)} not}}

# SUPPLY AND FUNCTION

test chain-supply-1 {each chain at its own devices' supply} -body {
    lmap name {isupply_invchain_lvt isupply_invchain_5v0} {chain::supply $chain_corner $name}
} -result {1.8 5.0}

test chain-describe-1 {the 5 V chain is a buffer at 5.0 V, nand4_1 at the corner's 1.8 V} -body {
    set root [makeDirectory chain_describe]
    files::write [file join $root build netlists isupply_invchain_5v0.sp] [chain::netlist $chain_corner isupply_invchain_5v0]
    files::write [file join $root build netlists sky130_fd_sc_hd__nand4_1.sp] \
        [netlist::extract [kit::file_of $chain_corner spice] sky130_fd_sc_hd__nand4_1]
    set context [dict create root $root corner $chain_corner]
    set chain [cell::describe $context isupply_invchain_5v0]
    set nand [cell::describe $context sky130_fd_sc_hd__nand4_1]
    list [dict get $chain function] [dict get $chain vdd] [dict get $chain inputs] [dict get $chain output] \
        [llength [dict get $chain events]] [dict get $nand vdd]
} -result {A 5.0 A Y 1 1.8}

# LIBERTY AT THE CHAIN'S SUPPLY

test chain-liberty-1 {a 5 V library states 5.0 V wherever it states a voltage} -body {
    set description [inverter_like::description isupply_invchain_5v0 A positive_unate]
    dict set description vdd 5.0
    set text [liberty::library {name tt temperature 25 slew {minimum 1e-11 maximum 1e-10 points 2} edge {blend 0.1 segments 16} vdd 1.8} [list $description]]
    list [regexp -all -inline -line {^\s*(?:nom_voltage|voltage) : .*$} $text] \
        [regexp -all -inline -line {^\s*voltage_map .*$} $text] \
        [regexp -inline -line {^\s*default_operating_conditions .*$} $text] \
        [regexp -all {1\.8|1v80} $text]
} -result {{{    nom_voltage : 5.0;} {        voltage : 5.0;}} {{    voltage_map ("VPWR", 5.0);} {    voltage_map ("VGND", 0);} {    voltage_map ("VPB", 5.0);} {    voltage_map ("VNB", 0);}} {{    default_operating_conditions : "tt_025C_5v00";}} 0}

test chain-liberty-3 {a cell without an area, as a chain, states none} -body {
    set description [inverter_like::description isupply_invchain_lvt A positive_unate]
    set with [liberty::library {name tt temperature 25 slew {minimum 1e-11 maximum 1e-10 points 2} edge {blend 0.1 segments 16} vdd 1.8} [list $description]]
    dict unset description area
    set without [liberty::library {name tt temperature 25 slew {minimum 1e-11 maximum 1e-10 points 2} edge {blend 0.1 segments 16} vdd 1.8} [list $description]]
    list [regexp -all -line {^\s*area : } $with] [regexp -all -line {^\s*area : } $without]
} -result {1 0}

test chain-liberty-2 {cells at two supplies in one library} -body {
    set low [inverter_like::description isupply_invchain_lvt A positive_unate]
    set high [inverter_like::description isupply_invchain_5v0 A positive_unate]
    dict set high vdd 5.0
    liberty::library {name tt temperature 25 slew {minimum 1e-11 maximum 1e-10 points 2} edge {blend 0.1 segments 16} vdd 1.8} [list $low $high]
} -returnCodes error -result {cells at each of 1.8 and 5.0 V cannot share one library}

# IN NGSPICE

# A test-local root whose code, decks, corner and cells are the project's
set chain_root [file normalize [exec mktemp -d /tmp/isupply-chain.XXXXXX]]
foreach folder {decks tcl config cells bin} {
    file link -symbolic [file join $chain_root $folder] [file join $project $folder]
}
set chain_context [cell::context $chain_root $chain_corner]
foreach name {isupply_invchain_lvt isupply_invchain_5v0} {
    files::write [file join $chain_root build netlists $name.sp] [chain::committed $project $chain_corner $name]
}

# One arc point of a chain, run and reduced as the characterisation does
proc chain_run {name edge slew load step} {
    global chain_root chain_context
    set description [cell::describe $chain_context $name]
    # The largest-load sweep only sets the window here
    dict set description sweep {0.5e-15 3e-9 1e-12 3e-9}
    dict set description sweep_delay {0.5e-15 1e-9 1e-12 3e-9}
    set event [lindex [cell::arcs $description] 0]
    set point [job::point $chain_context $description $event $edge $slew $load $step]
    set job [job::transient $chain_context $description $event base [list $point]]
    set folder [file join $chain_root run[incr ::chain_count]]
    files::write [file join $folder deck.sp] [dict get $job deck]
    files::write [file join $folder .spiceinit] [run::spiceinit]
    exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1} sh $folder
    set settings [dict get $job settings]
    set lines [reduce::point_lines [files::read [file join $folder ngspice.log]] 1 2]
    set here [pwd]
    cd $folder
    try {
        return [reduce::transient_point $settings 0 [lindex [dict get $settings points] 0] [dict get $lines 0]]
    } finally {
        cd $here
    }
}

# Saturation current of a chain device at its full supply, from an
# operating-point run of the device sweep's deck
proc chain_saturation {device} {
    global chain_context chain_corner
    set size [dict merge [dict create device $device polarity [device::polarity $device]] \
        [dict get $chain_corner devices chains $device]]
    set vdd [dict get $size vdd]
    return [expr {abs([device::current $chain_context $size $vdd $vdd])}]
}

# Review case Q5: by hand the output rise over the output fall is the last
# stage's n saturation current over its p current, about 1.26, and about
# 0.82 with the edges swapped. Each delay is about C VDD / 2 over the
# current of the device that drives it, which a 1.8 V supply would miss by
# far more than the factor of 1.5 allowed.
test chain-5v0-1 {the 5 V chain's delays are those of a 5 V run} -body {
    set load 130e-15
    set rise [dict get [chain_run isupply_invchain_5v0 rise 122.5e-12 $load 2e-12] delay]
    set fall [dict get [chain_run isupply_invchain_5v0 fall 122.5e-12 $load 2e-12] delay]
    set n [chain_saturation nfet_g5v0d10v5]
    set p [chain_saturation pfet_g5v0d10v5]
    set hand_ratio [expr {$n / $p}]
    set hand_rise [expr {$load * 5.0 / 2 / $p}]
    set hand_fall [expr {$load * 5.0 / 2 / $n}]
    puts "chain-5v0-1: rise [format %.4g $rise] s, fall [format %.4g $fall] s, ratio [format %.4g [expr {$rise / $fall}]] against [format %.4g $hand_ratio] by hand; hand delays [format %.4g $hand_rise] s and [format %.4g $hand_fall] s"
    list [expr {abs($rise / $fall / $hand_ratio - 1) < 0.1}] \
        [expr {$rise / $hand_rise < 1.5 && $hand_rise / $rise < 1.5}] \
        [expr {$fall / $hand_fall < 1.5 && $hand_fall / $fall < 1.5}]
} -result {1 1 1}

# Leakage of the input-low state against an operating-point run of the chain
test chain-leakage-1 {each chain's leakage at A low meets an operating point} -body {
    set close {}
    foreach name {isupply_invchain_lvt isupply_invchain_5v0} {
        set description [cell::describe $chain_context $name]
        set job [job::leakage $chain_context $description]
        set results [run::jobs $chain_root tt [cell::cache_context $chain_context] [list $job]]
        set points [dict get [lindex [dict values $results] 0] points]
        foreach point $points {
            if {[dict get $point A] == 0} {
                set leakage [dict get $point power]
            }
        }
        set vdd [dict get $description vdd]
        set deck "* $name at A low\n[join [dict get $chain_context models] \n]\n[dict get $description subcircuit]\n"
        append deck ".temp 25\n.option gmin=[dict get $chain_corner gmin]\n"
        append deck "vpwr vpwr 0 $vdd\nvgnd vgnd 0 0\nva a 0 0\nx1 a vgnd vgnd vpwr vpwr y $name\n"
        append deck ".control\nop\nprint -i(vpwr)\n.endc\n.end\n"
        set folder [file join $chain_root op_$name]
        files::write [file join $folder deck.sp] $deck
        files::write [file join $folder .spiceinit] [run::spiceinit]
        set log [exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b deck.sp 2>&1} sh $folder]
        if {![regexp {\-i\(vpwr\)\s*=\s*(\S+)} $log -> current]} {
            error "no supply current in the operating point of $name"
        }
        set power [expr {$vdd * $current}]
        puts "chain-leakage-1: $name [format %.4g $leakage] W by the characterisation, [format %.4g $power] W by the operating point"
        lappend close [expr {abs($leakage / $power - 1) < 0.02}]
    }
    set close
} -result {1 1}

file delete -force $chain_root

cleanupTests
