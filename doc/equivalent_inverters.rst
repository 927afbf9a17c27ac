Equivalent inverters
====================

This note describes the equivalent-inverter step as built (architecture Part 3). Each arc of each characterised cell is reduced to a chain of equivalent inverters, the chain is integrated in Tcl with the second-pass device fits, and the predicted delay, transition and rail peaks are compared with the transistor runs of the same points. doc/plan_changes.rst gives where the step reads the plan in a particular way.

Design
------

The step has three parts, each a Tcl file.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - File
     - Part
   * - tcl/equinv/equinv.tcl
     - the reduction of an arc from the extracted netlist, and the predictions at the judged points
   * - tcl/equinv/inverter.tcl
     - the integrator of one stage, and chains of stages
   * - tcl/equinv/prediction.tcl, tcl/write/plot.tcl
     - errors against the transistor runs, per-arc figures, histograms, the report, the pending rows and the PNG

`bin/isupply equinv tt [cell ...]` writes the reduction and the predictions of each cell. `bin/isupply equinv-report tt` prints the report and draws the histograms. `make equinv` runs both, one target a cell, and `make check` runs it before `bin/isupply listed`.

Reduction
---------

An arc is an input pin, a side state and an input edge. We set the side inputs, evaluate every node at switch level with the pin low and with it high, and call a node switching when its level differs. A stage runs from a switching node to the switching node that the devices it gates drive, which is either the cell's output or the gate of another device. Stages follow one another until the output.

Within a stage, the devices that share channel connections with the stage output form its group.

* A device gated by the stage input is switching. A device whose gate is held and which conducts is held on; one that does not is removed from the conducting path.
* The devices of each polarity that are not removed fold into one device between the output and the rail. Parallel devices add their widths, series devices combine as 1/W = sum(1/Wi), and a branch that ends at a node of no other device carries no current and goes.
* The folded device takes the second-pass fit of the device size with the largest total width in its path.
* Each node's capacitance is scaled by its swing as a share of the supply. The output swings by the whole supply. An inner node that the switching device cuts from its rail swings by VDD / NL (thesis, section 4.3), NL being the fewest off devices on any path from the node to its rail. Any other inner node keeps its level.
* Junctions go to their body's rail. Half the gate of a device held on sits at each of its terminals, and a removed device keeps its overlaps. Those gate plates face side inputs, so their charge comes from outside the cell and adds to no rail.
* A switching device couples the stage input to the output by its overlap at each terminal times the terminal's swing. The rest of its gate goes to its rail.

The input capacitance of a stage is the whole gate of every device on its input plus the overlap again at each terminal by that terminal's swing. The pin's input capacitance is the first stage's, and each stage but the last carries the next stage's as its load.

A group whose devices are gated both by the pin and by an inner node that the pin switches has no rule. Such an arc is listed by name with the reduction's reason, and the cell's other arcs are reduced.

Integration
-----------

The first stage is driven by the characterisation's rounded input edge at the point's slew. A later stage is driven by the output of the stage before it, resampled at its ramp over 160, the ramp being the straight ramp of that output's transition. Rail currents are summed over the stages on the union of their sample times. The delay runs from the first input to the last output at the library's thresholds, and the transition is the last output's.

Points judged
-------------

The kit cells are judged at every point of their characterised tables, refined points included, since no fit saw a kit cell's point. The chains' table points are the reference inverters' training points, so the chains are judged at their own fixed-seed unseen points only, twelve an edge.

An arc misses when its worst delay or transition error is above 5 % or 2 ps, whichever is larger. The bound is the same for every device flavour. Each arc that misses stands in signoff/pending with its figure and worst point, and `bin/isupply listed` fails when the list and the build disagree.

Outputs
-------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Path
     - Contents
   * - build/equinv/tt/<cell>.tcl
     - the reduction of every arc: per stage the widths, lengths, devices, node swings and capacitances, and the arcs that no rule covers
   * - build/equinv/tt/<cell>.predicted
     - per judged point the transistor run's and the prediction's delay, transition and main rail peaks, and each pin's predicted capacitance
   * - build/reports/equinv_tt.md, reports/equinv_tt.md
     - the per-arc table, the pin capacitances against the Liberty's, and the histogram of delay errors of each flavour
   * - build/reports/equinv_tt.png
     - the histograms drawn by gnuplot

Second simulation
-----------------

tests/reduced.test writes the reduced nand4_1 A arc (B = C = D = 1) as a netlist of kit devices (tcl/equinv/reduced.tcl) and runs it in ngspice through the characterisation's own deck at 53.13 ps into 3.037 fF, input rising. The folded stack of 0.1625 um has no device of its own in the kit. We draw it twice. The length form keeps W/L at 0.65 um and 0.6 um, which ngspice puts in another model bin than the cell's devices. The multiplier form draws the cell's 0.65 um and 0.15 um device with m = 0.25, the device that the fit stands for. The figures below are those that reduced-ngspice-1 and reduced-ngspice-5 printed in the CI runs of commits f89707c and 88e5937, which agree in every digit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Delay (ps)
     - Transition (ps)
     - VGND peak (uA)
   * - full cell, ngspice
     - 66.21
     - 63.55
     - 89.17
   * - reduced, length form, ngspice
     - 69.25
     - 47.44
     - 141.19
   * - reduced, multiplier form, ngspice
     - 83.15
     - 69.49
     - 71.59
   * - reduced, integrator with the second-pass fits
     - 80.30
     - 77.71
     - 78.91

The reduction's error at this point, the multiplier form against the full cell, is +25.6 % in delay. The fits' error, the integrator against the multiplier form, is -3.4 % in delay and +11.8 % in transition. The fold rule carries most of the miss, and more at slow inputs (reports/equinv_tt.md, written by the CI build of commit f89707c).
