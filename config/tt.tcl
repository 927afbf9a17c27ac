# CORNER
dict set corner name tt
dict set corner kit sky130A
dict set corner library sky130_fd_sc_hd
dict set corner section tt
dict set corner liberty sky130_fd_sc_hd__tt_025C_1v80.lib
dict set corner vdd 1.8
dict set corner temperature 25
dict set corner gmin 1e-15

# GRIDS
dict set corner slew {minimum 10e-12 maximum 1.5e-9 points 7}
dict set corner load {minimum 0.5e-15 points 7}

# Largest load: the output slew of the slowest arc reaches the largest grid
# slew with this input slew. Loads are swept geometrically and the crossing
# is interpolated, then rounded up to a whole femtofarad.
dict set corner largest_load {input_slew 100e-12 from 1e-15 to 4e-12 points 16 step 2e-12 round 1e-15}

# Time step of each point: the largest candidate not above the input ramp
# over the event's ratio R, nor above the point's output transition from a
# coarse run over transition_divisor. The study runs every candidate and
# one halving below the last, at the two fastest slews and both extreme
# loads. A figure settles when halving moves it by at most the tolerance or
# its floor.
dict set corner step {
    candidates {8e-12 4e-12 2e-12 1e-12 0.5e-12 0.25e-12 0.125e-12 0.0625e-12}
    coarse 8e-12
    transition_divisor 10
    tolerance_pct 0.5
    floors {delay 0.1e-12 transition 0.1e-12 peak_vpwr 1e-6 peak_vgnd 1e-6 opposite_vpwr 1e-6 opposite_vgnd 1e-6 charge_vpwr 0.01e-15 charge_vgnd 0.01e-15}
}

# Points an ngspice job, so that the passes of a cell with few arcs still
# spread over the cores
dict set corner job_points 16

# Refinement of the arcs' grids. A centre misses when the bilinear estimate
# of its delay or transition is off by more than half of bound_pct or
# bound_ps. Its profile points miss at the profile thresholds, which are half
# the playback bounds of 5 % or 20 uA on peaks, 5 % or 1 fC on charges and
# 5 % or 2 ps on times, and are not halved again. Hidden events are not
# refined, as their grid is the slews at one load.
dict set corner refine {
    rounds 2 max_points 12 bound_pct 2.5 bound_ps 1.0
    profile {peak_pct 2.5 peak_floor 10e-6 charge_pct 2.5 charge_floor 0.5e-15 time_pct 2.5 time_floor 1e-12}
}

# Input edge: the straight ramp of the grid slew with each corner replaced by
# a quadratic blend over blend of the ramp time, centred on the corner and
# drawn with segments straight pieces. A sharp corner stops the gate current
# within one time point and leaves a rail lobe that no step settles.
dict set corner edge {blend 0.1 segments 16}

# Stimulus timing: the input ramp starts at lead, and the window closes
# settle after the ramp ends plus settle_per_slew times the larger of the input
# and expected output slews. A hidden event's window gets hidden_settle. At the
# end the output must be within settled_pct of its rail. Each rail current of
# an arc must be within settled_pct of its main peak around the leakage before
# the event. Each rail charge of a hidden event, net of that leakage, must move
# by at most charge_pct or charge_floor over the last charge_stretch of the
# window, and a hidden window is doubled up to extensions times until it does.
dict set corner window {
    lead 20e-12 settle 100e-12 settle_per_slew 4 hidden_settle 8e-9 settled_pct 1
    charge_stretch 2e-9 charge_pct 0.5 charge_floor 0.01e-15 extensions 3
}

# Energy, capacitance and the charge invariant
dict set corner charge_agreement {pct 0.5 absolute 0.01e-15}

# CELLS
dict set corner cells sky130_fd_sc_hd__clkinv_8 {function "!A"}
dict set corner cells sky130_fd_sc_hd__nand4_1 {function "!(A&B&C&D)"}

# DEVICES
# The hd devices are swept at every model, width and length that these
# cells' netlists use, so they are read from the netlists and not listed here.
dict set corner devices cells {
    sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__nor3_2 sky130_fd_sc_hd__mux2i_1
    sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__nand4_1 sky130_fd_sc_hd__clkinv_8
    sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_1
}

# Chain devices, W and L in um. The architecture fixes only L and the supply.
# We take the hd cells' 0.65 um n and 1.0 um p widths, because each lies in a
# model bin of its device at its length. The bins run from 0.42 to 1 um for
# nfet_01v8_lvt at 0.15 um, 1 to 3 um for pfet_01v8_lvt at 0.35 um, 0.42 to
# 0.75 um for nfet_g5v0d10v5 and 1 to 3 um for pfet_g5v0d10v5 at 0.5 um. A bin
# holds its lower edge, so ngspice takes 1.0 um into the 1 to 3 um bin, as it
# does for the hd cells' pfets.
dict set corner devices chains {
    nfet_01v8_lvt {w 0.65 l 0.15 vdd 1.8}
    pfet_01v8_lvt {w 1.0 l 0.35 vdd 1.8}
    nfet_g5v0d10v5 {w 0.65 l 0.5 vdd 5.0}
    pfet_g5v0d10v5 {w 1.0 l 0.5 vdd 5.0}
}

# Inverter chains, our own cells, each at the supply of its devices. Their
# netlists in cells/ are written from these entries by bin/isupply
# chain-netlists tt.
dict set corner chains {
    isupply_invchain_lvt {n nfet_01v8_lvt p pfet_01v8_lvt stages 4}
    isupply_invchain_5v0 {n nfet_g5v0d10v5 p pfet_g5v0d10v5 stages 4}
}

# Reference inverters, one a flavour pair, written to cells/ with the
# chains. The hd pair has the sizes of the kit's smallest inverter.
dict set corner references {
    isupply_refinv_hd {
        n {device nfet_01v8 w 0.65 l 0.15} p {device pfet_01v8_hvt w 1.0 l 0.15} vdd 1.8 stages 1
    }
    isupply_refinv_lvt {n nfet_01v8_lvt p pfet_01v8_lvt stages 1}
    isupply_refinv_5v0 {n nfet_g5v0d10v5 p pfet_g5v0d10v5 stages 1}
}

# The inverter integrator's step: the lesser of the ramp over per_ramp and
# the output transition of a coarse run over per_transition, and at most
# limit steps. A run ends when the edge is over and the output is within
# settled_pct of its rail.
dict set corner integrator {per_ramp 160 per_transition 100 limit 2000000 settled_pct 0.1}

# The second pass of the fits stops on Nelder-Mead's tolerance, with this
# count of iterations as a cap
dict set corner second_pass {iterations 400 tolerance 1e-6}

# Unseen points of each chain arc: this many an edge, drawn log-uniformly off
# the table's grid lines from this seed, and run apart from the tables. The
# profile playback draws its own points for every cell and chain from
# profile_seed: profile_arc an output-arc edge and profile_hidden a
# hidden-event edge, and one more inside a mixed grid cell where none of
# them falls in one.
dict set corner unseen {points 12 seed 1 profile_arc 6 profile_hidden 2 profile_seed 2}

# Playback of rebuilt profiles at the unseen profile points: each peak within
# peak_pct or peak_floor, the charge and every charge between consecutive
# zero points within charge_pct or charge_floor, zero-point and peak times
# within time_pct or time_floor, and a lobe below significance of the main
# peak on either side compared as one of zero charge
dict set corner playback {
    peak_pct 5 peak_floor 20e-6 charge_pct 5 charge_floor 1e-15 time_pct 5 time_floor 2e-12 significance 0.1
}

# Each size is swept in steps of step V from 0 to its supply, with curves
# Id(Vds) curves from half the supply to the supply, and the charge ramps
# move one step each ramp_step s. The models are quasi-static, so the
# ramp rate does not change the charge, and a fast ramp keeps the off current
# out of the drain charge. The reduction fails when the off current at the
# full supply, over the whole ramp, would carry more than leakage_pct of the
# drain charge.
dict set corner devices sweep {step 0.01 vds_linear 0.05 curves 5 ramp_step 1e-12 leakage_pct 1}

# The check of the charges takes the small-signal capacitance from one .ac
# point at frequency Hz at each of biases evenly spaced biases from 0 to the
# supply
dict set corner devices small_signal {frequency 1e6 biases 19}

# The first-pass fit of each size stops on Nelder-Mead's tolerance or after
# this count of iterations, whichever comes first. A fit whose saturation
# residual (RMS) passes target_pct stands in signoff/pending.
dict set corner devices fit {iterations 2000 target_pct 10}
