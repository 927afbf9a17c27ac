package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/corner kit/kit kit/netlist run/deck kit/logic characterise/measure run/cache run/run run/job characterise/cell characterise/step write/liberty devices/fit devices/device kit/chain equinv/inverter devices/tune equinv/equinv equinv/prediction} {
    source [file join $project tcl $part.tcl]
}
set corner [dict create]
source [file join $project config tt.tcl]
source [file join $project tests cases inverter_hd.tcl]

# Laws of the hd pair with round capacitances chosen for these tests, in
# fF/um: n cg 1.0, cgd 0.25, cj 0.15 and p cg 1.2, cgd 0.2, cj 0.1
proc equinv_fits {} {
    set n [dict merge $inverter_hd::n {cg 1.0 cgd 0.25 cj 0.15}]
    set p [dict merge $inverter_hd::p {cg 1.2 cgd 0.2 cj 0.1}]
    return [dict create \
        nfet_01v8_w0.65_l0.15 [dict replace $n w 0.65] nfet_01v8_w0.42_l0.15 [dict replace $n w 0.42] \
        pfet_01v8_hvt_w1_l0.15 [dict replace $p w 1.0] pfet_01v8_hvt_w0.79_l0.15 [dict replace $p w 0.79]]
}

# Devices of a kit cell from the kit's own netlist, as build/netlists holds it
proc equinv_kit {cell} {
    set text [netlist::extract [kit::file_of $::corner spice] $cell]
    return [equinv::devices $text $cell 1.0]
}

proc equinv_case {name} {
    set text [files::read [file join $::project tests cases $name.sp]]
    return [equinv::devices $text $name 1.0]
}

proc equinv_near {a b {share 1e-9}} {
    return [expr {abs($a - $b) <= $share * abs($b)}]
}

# Stage figures that the tests read, widths and devices of both networks
proc equinv_outline {stage} {
    return [list [dict get $stage input] [dict get $stage output] [dict get $stage output_edge] \
        [dict get $stage n width] [dict get $stage n devices] [dict get $stage p width] [dict get $stage p devices] \
        [dict get $stage held_on] [dict get $stage removed]]
}

# REDUCTION OF THE KIT CELLS

test equinv-nand4-1 {nand4_1 A with B, C and D high folds its stack to 0.1625 um against pfet A alone} -body {
    set arc [equinv::reduce nand4_1 [equinv_kit sky130_fd_sc_hd__nand4_1] Y A {B 1 C 1 D 1} rise [equinv_fits]]
    set stage [lindex [dict get $arc stages] 0]
    list [llength [dict get $arc stages]] [dict get $arc output_edge] [equinv_outline $stage] \
        [dict get $stage n fit] [dict get $stage switching] \
        [lmap node {a_277_47# a_193_47# a_109_47#} {dict get $stage nodes $node swing}]
} -result {1 fall {A Y fall 0.1625 {X0 X1 X2 X4} 1.0 X5 {X1 X2 X4} {X3 X6 X7}} nfet_01v8_w0.65_l0.15 {X0 X5} {0.0 0.0 0.0}}

# Review case R12: shorting B, C and D would leave X0 alone at 0.65 um
test equinv-nand4-2 {the devices held on stay in series, not shorted} -body {
    set arc [equinv::reduce nand4_1 [equinv_kit sky130_fd_sc_hd__nand4_1] Y A {B 1 C 1 D 1} fall [equinv_fits]]
    set width [dict get [lindex [dict get $arc stages] 0] n width]
    list [expr {abs($width - 0.65 / 4) < 1e-12}] [expr {$width != 0.65}] [dict get $arc output_edge]
} -result {1 1 rise}

# By hand for D switching at the bottom: the three inner nodes and Y swing
# by the supply (NL = 1). Junctions go to each device's own rail: seven n
# terminals, 7 x 0.15 x 0.65 = 0.6825 fF, and four p drains at Y, 0.4 fF.
# The gate plates of A, B and C (held on, half a gate at each of two
# terminals, 6 x 0.5 x 0.65 = 1.95 fF) and the overlaps of the three pfets
# held off at Y (0.6 fF) face side inputs, whose sources are outside the
# cell: 2.55 fF held. Coupling: pfet D's overlap at Y, 0.2 fF, and nfet D's
# at a_109_47#, which swings with Y, 0.1625 fF.
test equinv-nand4-3 {nand4_1 D: the inner nodes become the MOS capacitors of section 4.3} -body {
    set arc [equinv::reduce nand4_1 [equinv_kit sky130_fd_sc_hd__nand4_1] Y D {A 1 B 1 C 1} rise [equinv_fits]]
    set stage [lindex [dict get $arc stages] 0]
    set capacitance [dict get $stage capacitance]
    list [lmap node {a_277_47# a_193_47# a_109_47#} {dict get $stage nodes $node swing}] \
        [lmap {key value} {drain_n 0.6825 drain_p 0.4 held 2.55 coupling 0.3625 rail_n 0.4875 rail_p 1.0} {
            equinv_near [dict get $capacitance $key] [expr {$value * 1e-15}]
        }] [dict get $stage held_on]
} -result {{1.0 1.0 1.0} {1 1 1 1 1 1} {X0 X1 X2}}

# The pin's input side by hand: nfet A and pfet A each see Y swing against
# them, (1.0 + 0.25) 0.65 + (1.2 + 0.2) 1.0 = 2.2125 fF
test equinv-nand4-4 {pin capacitance of nand4_1 A by hand} -body {
    set arc [equinv::reduce nand4_1 [equinv_kit sky130_fd_sc_hd__nand4_1] Y A {B 1 C 1 D 1} rise [equinv_fits]]
    equinv_near [dict get $arc input_capacitance] 2.2125e-15
} -result 1

test equinv-pins-1 {a pin's capacitance is the greatest over its arcs, in both orders} -body {
    set small {pin A input_capacitance 1e-15}
    set large {pin A input_capacitance 2e-15}
    set other {pin B input_capacitance 3e-15}
    list [equinv::pins [list $small $large $other]] [equinv::pins [list $large $small]]
} -result {{A {predicted 2e-15} B {predicted 3e-15}} {A {predicted 2e-15}}}

test equinv-clkinv-1 {clkinv_8 folds 8 nfets of 0.42 um and 12 pfets of 1.0 um into 3.36 and 12 um} -body {
    set arc [equinv::reduce clkinv_8 [equinv_kit sky130_fd_sc_hd__clkinv_8] Y A {} rise [equinv_fits]]
    set stage [lindex [dict get $arc stages] 0]
    list [format %.6g [dict get $stage n width]] [llength [dict get $stage n devices]] [dict get $stage n fit] \
        [format %.6g [dict get $stage p width]] [llength [dict get $stage p devices]] [dict get $stage p fit] \
        [dict get $stage held_on] [dict get $stage removed]
} -result {3.36 8 nfet_01v8_w0.42_l0.15 12 12 pfet_01v8_hvt_w1_l0.15 {} {}}

# A plain inverter's capacitances are those that the integrator gives two
# widths, so the reduced stage and the reference form agree
test equinv-clkinv-2 {clkinv_8's reduced capacitances are those of one inverter of its widths} -body {
    set arc [equinv::reduce clkinv_8 [equinv_kit sky130_fd_sc_hd__clkinv_8] Y A {} fall [equinv_fits]]
    set capacitance [dict get [lindex [dict get $arc stages] 0] capacitance]
    set n [inverter::device n [dict get [equinv_fits] nfet_01v8_w0.42_l0.15] 3.36 1.8]
    set p [inverter::device p [dict get [equinv_fits] pfet_01v8_hvt_w1_l0.15] 12.0 1.8]
    list [equinv_near [dict get $capacitance coupling] [expr {[dict get $n coupling] + [dict get $p coupling]}]] \
        [equinv_near [dict get $capacitance drain_n] [dict get $n drain]] \
        [equinv_near [dict get $capacitance drain_p] [dict get $p drain]] \
        [equinv_near [dict get $capacitance rail_n] [dict get $n rail]] \
        [equinv_near [dict get $capacitance rail_p] [dict get $p rail]] [dict get $capacitance held]
} -result {1 1 1 1 1 0.0}

# STAGES, HELD DEVICES AND ERRORS ON A SMALL NETLIST

test equinv-stage-1 {A device gated by an inner node starts a second stage} -body {
    set arc [equinv::reduce equinv_and2 [equinv_case equinv_and2] Y A {B 1} rise [equinv_fits]]
    lassign [dict get $arc stages] first second
    list [dict get $arc output_edge] [equinv_outline $first] [equinv_outline $second] \
        [dict get $first nodes a_stack swing] [dict get $second load]
} -result {rise {A n1 fall 0.325 {X0 X1} 1.0 X2 X1 X3} {n1 Y rise 0.42 X4 0.79 X5 {} {}} 0.0 point}

# The first stage's load is the second's input side, (1.0 + 0.25) 0.42 +
# (1.2 + 0.2) 0.79 = 1.631 fF
test equinv-stage-2 {each stage but the last carries the next stage's input capacitance} -body {
    set arc [equinv::reduce equinv_and2 [equinv_case equinv_and2] Y A {B 1} fall [equinv_fits]]
    lassign [dict get $arc stages] first second
    list [equinv_near [dict get $first load] 1.631e-15] [equinv_near [dict get $second input_capacitance] 1.631e-15]
} -result {1 1}

test equinv-stage-3 {B switching at the bottom: the stack node swings by the supply} -body {
    set arc [equinv::reduce equinv_and2 [equinv_case equinv_and2] Y B {A 1} rise [equinv_fits]]
    set first [lindex [dict get $arc stages] 0]
    list [dict get $first nodes a_stack swing] [dict get $first held_on] [dict get $first removed] [dict get $first p devices]
} -result {1.0 X0 X2 X3}

test equinv-stage-4 {a side state that holds the output has no arc} -body {
    equinv::reduce equinv_and2 [equinv_case equinv_and2] Y A {B 0} rise [equinv_fits]
} -returnCodes error -result {equinv_and2 A/B0 input rise: the output Y does not switch}

test equinv-stage-5 {a bridge of five devices does not fold} -body {
    equinv::reduce equinv_bridge [equinv_case equinv_bridge] Y A {} rise [equinv_fits]
} -returnCodes error -match glob -result {*n network: the devices from Y to VGND do not fold into series and parallel parts}

# xnor2_1 A with B high drives Y both directly and through the NAND at
# a_47_47#; the plan has no rule for that, and the row
# isupply:equinv:mixed-groups stands for it
test equinv-stage-6 {xnor2_1 A stops, naming the arc} -body {
    equinv::reduce xnor2_1 [equinv_kit sky130_fd_sc_hd__xnor2_1] Y A {B 1} rise [equinv_fits]
} -returnCodes error -result {xnor2_1 A/B1 input rise, stage 1: A drives 2 switching stage outputs, not one}

test equinv-fit-1 {a device without a second-pass fit fails, naming it} -body {
    equinv::reduce nand4_1 [equinv_kit sky130_fd_sc_hd__nand4_1] Y A {B 1 C 1 D 1} rise \
        [dict remove [equinv_fits] pfet_01v8_hvt_w1_l0.15]
} -returnCodes error -match glob -result {nand4_1 A/B1C1D1 input rise, stage 1: no second-pass fit pfet_01v8_hvt_w1_l0.15 for X*}

test equinv-fit-2 {two lengths in one path fail} -body {
    set devices [equinv_case equinv_and2]
    lset devices 1 [dict replace [lindex $devices 1] l 0.3]
    equinv::reduce equinv_and2 $devices Y A {B 1} rise [equinv_fits]
} -returnCodes error -match glob -result {*n network: the path from n1 to VGND joins nfet_01v8 at lengths 0.15, 0.3 um, which one width cannot stand for}

# The fit of the size with the largest total width: one 0.42 um device in
# parallel with two of 0.65 um takes the 0.65 um fit, and the other way
# round in the other order
test equinv-fit-3 {the folded device takes the fit of its widest size, in both orders} -body {
    set make {apply {{name w} {dict create name $name drain Y gate A source VGND body VNB device nfet_01v8 polarity n w $w l 0.15}}}
    set wide [equinv::fold [list [{*}$make X0 0.42] [{*}$make X1 0.65] [{*}$make X2 0.65]] Y VGND test]
    set narrow [equinv::fold [list [{*}$make X0 0.65] [{*}$make X1 0.42] [{*}$make X2 0.42] [{*}$make X3 0.42]] Y VGND test]
    list [dict get $wide fit] [format %.6g [dict get $wide width]] [dict get $narrow fit] [format %.6g [dict get $narrow width]]
} -result {nfet_01v8_w0.65_l0.15 1.72 nfet_01v8_w0.42_l0.15 1.91}

test equinv-levels-1 {node levels of nand4_1 by switch level} -body {
    set devices [equinv_kit sky130_fd_sc_hd__nand4_1]
    set low [equinv::levels $devices {VPWR 1 VGND 0 VPB 1 VNB 0 A 0 B 1 C 1 D 1}]
    set high [equinv::levels $devices {VPWR 1 VGND 0 VPB 1 VNB 0 A 1 B 1 C 1 D 0}]
    list [dict get $low Y] [dict get $low a_277_47#] [dict get $high Y] [dict get $high a_277_47#] [dict get $high a_109_47#]
} -result {1 0 1 1 1}

test equinv-levels-2 {a node joined to both rails fails} -body {
    set devices [equinv_case equinv_and2]
    lset devices 2 [dict replace [lindex $devices 2] gate VGND]
    equinv::levels $devices {VPWR 1 VGND 0 VPB 1 VNB 0 A 1 B 1}
} -returnCodes error -result {node a_stack is driven to both rails}

test equinv-devices-1 {an instance without a width, or of no kit device, fails} -body {
    list [catch {equinv::devices "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=150000u" bad 1.0} one] $one \
        [catch {equinv::devices "X0 Y A VGND VNB nokit_fet w=1u l=1u" bad 1.0} two] $two
} -result {1 {cell bad: instance X0 has no w} 1 {cell bad: instance X0 of nokit_fet is no kit device}}

test equinv-flavour-1 {the flavour is the reference pair that covers every device} -body {
    list [equinv::flavour $corner [equinv_kit sky130_fd_sc_hd__nand4_1] nand4_1] \
        [catch {equinv::flavour $corner [concat [equinv_kit sky130_fd_sc_hd__nand4_1] \
            [list [dict create name X9 device nfet_01v8_lvt]]] mixed} message] $message
} -result {hd 1 {cell mixed uses nfet_01v8, nfet_01v8_lvt, pfet_01v8_hvt, which no reference inverter's pair covers}}

# Review case F2: nor3_2 has two fingers of each input, and counting every
# off device of the network in the cut state gave NL = 2 at its p stack
# nodes, where the thesis counts ports and gives 1
test equinv-swing-1 {parallel fingers count once in NL} -body {
    set nor [equinv::reduce nor3_2 [equinv_kit sky130_fd_sc_hd__nor3_2] Y A {B 0 C 0} rise [equinv_fits]]
    set aoi [equinv::reduce a21oi_1 [equinv_kit sky130_fd_sc_hd__a21oi_1] Y A2 {A1 1 B1 0} rise [equinv_fits]]
    set first [lindex [dict get $nor stages] 0]
    list [dict get $first nodes a_27_297# swing] [dict get $first nodes a_281_297# swing] \
        [format %.6g [dict get $first p width]] [format %.6g [dict get $first n width]] \
        [dict get [lindex [dict get $aoi stages] 0] nodes a_199_47# swing]
} -result {1.0 1.0 0.666667 1.3 1.0}

test equinv-swing-2 {a node with no path of its polarity to its rail fails} -body {
    equinv::fewest_off [list [dict create name X0 drain m gate A source Y polarity n]] {A 0} m VGND
} -returnCodes error -result {node m reaches VGND through no device of its polarity}

# A cell whose arcs partly fall outside the rules: xnor2_1's arcs with the
# other input high stop, those with it low reduce, and each stopped arc
# stands by name
set equinv_root [file normalize [exec mktemp -d /tmp/isupply-equinv-root.XXXXXX]]
files::write [file join $equinv_root build netlists sky130_fd_sc_hd__xnor2_1.sp] \
    [netlist::extract [kit::file_of $corner spice] sky130_fd_sc_hd__xnor2_1]
set equinv_xnor [dict create name sky130_fd_sc_hd__xnor2_1 output Y vdd 1.8 \
    events [logic::events {!(A^B)} {A B}]]

test equinv-norule-1 {an arc that no rule covers is listed, and the others reduce} -body {
    set reduction [equinv::reduce_cell $equinv_root $corner $equinv_xnor [equinv_fits]]
    list [lsort [lmap arc [dict get $reduction arcs] {expr {"[dict get $arc pin]/[dict get $arc state]/[dict get $arc input_edge]"}}]] \
        [lmap entry [dict get $reduction unreduced] {expr {"[dict get $entry pin]/[dict get $entry state]"}}] \
        [string match {*stage 1: A drives 2 switching stage outputs, not one} [dict get [lindex [dict get $reduction unreduced] 0] message]]
} -result {{A/B0/fall A/B0/rise B/A0/fall B/A0/rise} {A/B1 B/A1} 1}

test equinv-norule-2 {a missing fit stops the cell rather than being listed} -body {
    equinv::reduce_cell $equinv_root $corner $equinv_xnor [dict remove [equinv_fits] pfet_01v8_hvt_w1_l0.15]
} -returnCodes error -match glob -result {*no second-pass fit pfet_01v8_hvt_w1_l0.15 for X*}

test equinv-norule-3 {each arc without a reduction stands in the pending rows by name} -body {
    set summary [dict create name sky130_fd_sc_hd__xnor2_1 arcs {} \
        unreduced [list [dict create pin A state B1 message {the rule is missing}]]]
    list [prediction::rows $summary] [prediction::keys $summary]
} -result {{{isupply:equinv:sky130_fd_sc_hd__xnor2_1/A/B1 {no rule of the reduction covers the arc, which has no prediction: the rule is missing}}} isupply:equinv:sky130_fd_sc_hd__xnor2_1/A/B1}

file delete -force $equinv_root

# REDUCTION FILES

set equinv_folder [file normalize [exec mktemp -d /tmp/isupply-equinv.XXXXXX]]

test equinv-file-1 {a missing reduction file fails, naming it} -body {
    equinv::read_reduction [file join $equinv_folder absent.tcl]
} -returnCodes error -match glob -result {no reduction file */absent.tcl (run bin/isupply equinv)}

test equinv-file-2 {a garbled reduction file fails, naming it} -body {
    files::write [file join $equinv_folder garbled.tcl] "name nand4_1 arcs \{unclosed\n"
    equinv::read_reduction [file join $equinv_folder garbled.tcl]
} -returnCodes error -match glob -result {reduction file */garbled.tcl is not a dict}

test equinv-file-3 {a stage without its capacitance fails, naming the file and arc} -body {
    set arc [equinv::reduce nand4_1 [equinv_kit sky130_fd_sc_hd__nand4_1] Y A {B 1 C 1 D 1} rise [equinv_fits]]
    lset arc end 0 [dict remove [lindex [dict get $arc stages] 0] capacitance]
    files::write [file join $equinv_folder short.tcl] [dict create name nand4_1 vdd 1.8 flavour hd arcs [list $arc] unreduced {}]
    equinv::read_reduction [file join $equinv_folder short.tcl]
} -returnCodes error -match glob -result {reduction file */short.tcl: a stage of arc 1 lacks capacitance}

test equinv-file-4 {a written reduction reads back whole} -body {
    set arc [equinv::reduce nand4_1 [equinv_kit sky130_fd_sc_hd__nand4_1] Y A {B 1 C 1 D 1} rise [equinv_fits]]
    set written [dict create name nand4_1 vdd 1.8 flavour hd arcs [list $arc] unreduced {}]
    files::write [file join $equinv_folder whole.tcl] $written\n
    set read [equinv::read_reduction [file join $equinv_folder whole.tcl]]
    expr {[dict get $read arcs] eq [dict get $written arcs] && [dict get $read flavour] eq "hd"}
} -result 1

# CHAINS IN THE INTEGRATOR

set equinv_header {
    input_threshold_pct_rise 50 input_threshold_pct_fall 50
    output_threshold_pct_rise 50 output_threshold_pct_fall 50
    slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
    slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
    slew_derate_from_library 1
}
set equinv_integrator {per_ramp 160 per_transition 100 limit 2000000 settled_pct 0.1}

proc equinv_stage {edge slew load} {
    return [dict create edge $edge slew $slew load $load vdd 1.8 n $inverter_hd::n p $inverter_hd::p \
        n_width 0.65 p_width 1.0]
}

proc equinv_chain {stages} {
    return [inverter::chain $stages $::equinv_header [dict get $::corner edge] $::equinv_integrator]
}

test equinv-chain-1 {a chain of one stage gives the stage's own figures} -body {
    set stage [equinv_stage rise 53e-12 3e-15]
    set alone [inverter::integrate $stage $equinv_header [dict get $corner edge] $equinv_integrator]
    set chained [equinv_chain [list $stage]]
    lmap key {delay transition peak_vpwr peak_vgnd charge_vpwr charge_vgnd} {
        expr {[dict get $alone $key] == [dict get $chained $key]}
    }
} -result {1 1 1 1 1 1}

test equinv-chain-2 {given capacitances equal to the widths' give the same figures} -body {
    set stage [equinv_stage fall 53e-12 3e-15]
    set n [inverter::device n $inverter_hd::n 0.65 1.8]
    set p [inverter::device p $inverter_hd::p 1.0 1.8]
    dict set given capacitance [dict create coupling [expr {[dict get $n coupling] + [dict get $p coupling]}] \
        drain_n [dict get $n drain] drain_p [dict get $p drain] rail_n [dict get $n rail] rail_p [dict get $p rail] \
        held 0.0]
    set plain [equinv_chain [list $stage]]
    set reduced [equinv_chain [list [dict merge $stage $given]]]
    lmap key {delay transition peak_vpwr peak_vgnd} {
        equinv_near [dict get $reduced $key] [dict get $plain $key] 1e-12
    }
} -result {1 1 1 1}

# Two stages: the chain's delay is the sum of the stage delays, each from
# its own input crossing, as the second input is the first output shifted
# by the first stage's start. A wrong sign of that shift moves the sum by
# twice the first sample's time.
test equinv-chain-3 {two stages: delay from the first input to the second output} -body {
    set first [equinv_stage rise 53e-12 2e-15]
    set second [equinv_stage fall 53e-12 3e-15]
    set result [equinv_chain [list $first $second]]
    lassign [dict get $result stages] one two
    set sum [expr {[dict get $one delay] + [dict get $two delay]}]
    list [dict get $result output_edge] [expr {abs([dict get $result delay] - $sum) < 0.01e-12}] \
        [expr {[dict get $result delay] > [dict get $one delay]}] \
        [expr {[dict get $result transition] == [dict get $two transition]}]
} -result {rise 1 1 1}

test equinv-chain-4 {the second stage's load slows the first} -body {
    set light [equinv_chain [list [equinv_stage rise 53e-12 0.5e-15] [equinv_stage fall 53e-12 3e-15]]]
    set heavy [equinv_chain [list [equinv_stage rise 53e-12 5e-15] [equinv_stage fall 53e-12 3e-15]]]
    expr {[dict get $heavy delay] > [dict get $light delay]}
} -result 1

# Review case F1: gate plates that face side inputs carry no rail current.
# The same 1 fF as held or as drain to VGND gives one output waveform, and
# VGND's charge differs by C VDD = 1.8 fC as the output rises.
test equinv-chain-6 {held capacitance adds to the node and to no rail} -body {
    set stage [equinv_stage fall 53e-12 3e-15]
    set n [inverter::device n $inverter_hd::n 0.65 1.8]
    set p [inverter::device p $inverter_hd::p 1.0 1.8]
    set base [dict create coupling [expr {[dict get $n coupling] + [dict get $p coupling]}] \
        drain_n [dict get $n drain] drain_p [dict get $p drain] rail_n [dict get $n rail] rail_p [dict get $p rail] held 0.0]
    set held [equinv_chain [list [dict replace $stage capacitance [dict replace $base held 1e-15]]]]
    set drain [equinv_chain [list [dict replace $stage capacitance \
        [dict replace $base drain_n [expr {[dict get $n drain] + 1e-15}]]]]]
    list [expr {[dict get $held delay] == [dict get $drain delay]}] \
        [expr {abs([dict get $drain charge_vgnd] - [dict get $held charge_vgnd] - 1.8e-15) < 0.01 * 1.8e-15}] \
        [expr {abs([dict get $drain charge_vpwr] - [dict get $held charge_vpwr]) < 1e-20}]
} -result {1 1 1}

test equinv-chain-5 {a chain of no stages fails} -body {
    equinv_chain {}
} -returnCodes error -result {a chain needs at least one stage}

# A sample twice at one time takes the later level
test equinv-resampled-1 {resampling by hand, a repeated time and the final level} -body {
    lmap level [inverter::resampled {0 1 1 3} {0 0.5 1 2} 0.5 1.8] {format %.6g $level}
} -result {0 0.25 1 1.25 1.5 1.75 2 1.8}

# Two runs by hand, at rest outside their own samples: the first is 1 A
# from 0 to 2 s, the second 2 A from 1 to 3 s
test equinv-summed-1 {rail currents summed on the union of times, in both orders} -body {
    set one {time {0 2} vpwr {1 1}}
    set two {time {1 3} vpwr {2 2}}
    list [inverter::summed [list $one $two] vpwr] [inverter::summed [list $two $one] vpwr]
} -result {{{0 1 2 3} {1.0 3.0 3.0 2.0}} {{0 1 2 3} {1.0 3.0 3.0 2.0}}}

test equinv-waveform-1 {a later stage's input must run from rail to rail and hold numbers} -body {
    set stage [equinv_stage rise 53e-12 3e-15]
    set results {}
    foreach waveform {
        {spacing 1e-12 ramp 1e-10 volts {0.1 0.9 1.8}}
        {spacing 1e-12 ramp 1e-10 volts {0 nan 1.8}}
        {spacing 1e-12 ramp 1e-10 volts {0}}
        {spacing 0 ramp 1e-10 volts {0 1.8}}
        {ramp 1e-10 volts {0 1.8}}
    } {
        catch {inverter::integrate [dict merge $stage [dict create waveform $waveform]] $equinv_header \
            [dict get $corner edge] $equinv_integrator} message
        lappend results [regsub {^.*fF: } $message {}]
    }
    set results
} -result {{input waveform runs from 0.1 to 1.8 V, not from 0.0 to 1.8 V} {input waveform level 'nan' is not a number} {input waveform has fewer than 2 levels} {input waveform spacing '0' is not a number above 0} {input waveform lacks spacing}}

test equinv-capacitance-1 {a stage's given capacitance must hold every key, none below 0} -body {
    set stage [equinv_stage rise 53e-12 3e-15]
    set results {}
    foreach capacitance {
        {coupling 1e-16 drain_n 1e-16 drain_p 1e-16 rail_n 1e-16 held 0}
        {coupling 1e-16 drain_n -1e-16 drain_p 1e-16 rail_n 1e-16 rail_p 1e-16 held 0}
    } {
        catch {inverter::integrate [dict merge $stage [dict create capacitance $capacitance]] $equinv_header \
            [dict get $corner edge] $equinv_integrator} message
        lappend results [regsub {^.*fF: } $message {}]
    }
    set results
} -result {{stage capacitance lacks rail_p} {stage capacitance drain_n '-1e-16' is not a number of at least 0}}

file delete -force $equinv_folder
cleanupTests
