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

# Time step study at the grid corners, largest first. A figure settles when
# halving moves it by at most the tolerance or its floor.
dict set corner step {
    candidates {8e-12 4e-12 2e-12 1e-12 0.5e-12 0.25e-12 0.125e-12}
    tolerance_pct 0.5
    floors {delay 0.1e-12 transition 0.1e-12 peak_vpwr 1e-6 peak_vgnd 1e-6 charge_vpwr 0.01e-15 charge_vgnd 0.01e-15}
}

# Points an ngspice job, so that the passes of a cell with few arcs still
# spread over the cores
dict set corner job_points 16

# Refinement at half the bounds of delay and slew
dict set corner refine {rounds 2 max_points 12 bound_pct 2.5 bound_ps 1.0}

# Stimulus timing: the input ramp starts at lead, and the window closes
# settle after the ramp ends plus settle_per_slew times the larger of the input
# and expected output slews. A hidden event's window gets hidden_settle. At the
# end the output must be within settled_pct of its rail and each rail current
# within settled_pct of its main peak around the leakage before the event.
dict set corner window {lead 20e-12 settle 100e-12 settle_per_slew 4 hidden_settle 8e-9 settled_pct 1}

# Energy, capacitance and the charge invariant
dict set corner charge_agreement {pct 0.5 absolute 0.01e-15}

# CELLS
dict set corner cells sky130_fd_sc_hd__clkinv_8 {function "!A"}
dict set corner cells sky130_fd_sc_hd__nand4_1 {function "!(A&B&C&D)"}
