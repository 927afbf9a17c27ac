Cell characterisation at tt
===========================

This note describes the characterisation as built for the first two cells,
sky130_fd_sc_hd__clkinv_8 and sky130_fd_sc_hd__nand4_1, at tt (1.8 V, 25 C).
The plan is the isupply-datasheet architecture, and the places where the build
departs from it are in "Changes to the plan".

Design
------

Each stage reads the previous stage's files from build/ and writes its own.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Stage
     - Command
     - Writes
   * - Netlists
     - ``bin/isupply netlists tt``
     - build/netlists/<cell>.sp, the kit's subcircuits as they stand
   * - Characterisation
     - ``bin/isupply characterise tt``
     - build/char/tt/<cell>.tcl, the measured tables, indexes, step study and standing items
   * - Liberty
     - ``bin/isupply liberty tt <cell>``
     - build/lib/tt/cells/<cell>.lib
   * - Merged Liberty
     - ``bin/isupply merge tt``
     - build/lib/tt/merged/isupply_tt.lib
   * - Standing items
     - ``bin/isupply listed tt``
     - nothing; fails when signoff/pending does not hold the build's own rows
   * - ABC check
     - ``bin/isupply abc tt``
     - nothing; fails when ABC cannot read a library under build/lib/tt
   * - Device sweeps
     - ``bin/isupply devices tt``
     - build/devices/tt/<device>_w<W>_l<L>.sweep, described in doc/device_sweeps.rst

The characterisation runs its passes for all cells together, so that one
``make -j`` keeps every core busy. A pass writes its jobs into
build/run/tt/jobs.mk, one folder a job under build/run/tt/.
A job is one ngspice session on one edge of one arc, with at most 16 points,
and it loops over its points in ``.control``. bin/run-job runs ngspice and then
tcl/characterise/reduce.tcl, which turns the raw files into measured values, stores them in
build/cache/ under the job's key and deletes the raw files. DEVELOPERS.md maps
each pass to its file under tcl/.

Passes
------

1. Largest load. Sixteen loads from 1 fF to 4 pF with a 100 ps input. The
   largest load is where the slowest arc's output slew reaches 1.5 ns.
2. Step study. The full halving ladder at the two fastest slews and the
   smallest and largest loads, which sets the ratio R of every arc and of the
   hidden events of each pin and edge (see "Time steps").
3. Rule check. Coarse 8 ps runs of every base grid point give the output
   transitions, and the grid's four corners and centre of every arc edge and
   hidden event halve from their rule steps until a pair settles.
4. Base grid. Seven slews from 10 ps to 1.5 ns by seven loads from 0.5 fF to
   the largest load, both edges of every arc; seven slews for every hidden
   event; every input state for leakage. A hidden event whose rail charge still
   moves at the window's end runs again with its window doubled.
5. Refinement. Interval centres at half the bounds of delay and slew and at
   the thresholds of the profile points of both rails (doc/profiles.rst),
   the sides of missed intervals, new grid points, for two rounds and a last
   test of the new intervals. Each new point gets its own coarse run and its
   rule step.
6. Unseen points. Each chain arc's 12 unseen points an edge for the
   equivalent inverters, then the unseen profile points of every event edge
   of every cell and chain for the playback (doc/profiles.rst), each at its
   rule step, apart from the tables.

Input edge
----------

Every transient deck drives its input with the same edge. It is the straight
ramp whose 20 % to 80 % time is the grid slew, with each end replaced by a
quadratic blend over 10 % of the ramp time, centred on the straight ramp's
corner and drawn with 16 PWL segments. Between 5 % and 95 % of the swing the
edge is the straight ramp itself, so the input's threshold crossings are where
the straight ramp puts them, and its slope is continuous to within 1/16 of the
ramp's slope. The edge starts at the window's 20 ps lead and takes 1.1 ramp
times.

* tcl/run/deck.tcl draws the shape once, normalised to the ramp time, and the
  transient deck scales it by each point's ramp and swing. The corner file
  holds the blend's share of the ramp and the segment count.
* The Liberty header declares the shape as ``normalized_driver_waveform`` at
  the least and greatest grid slew. OpenSTA 3.1.0 and Yosys read it with no
  warning.
* signoff/sky130hd_tt.toml gives the same shape to ``signoff`` as
  ``[models] waveform``, written by ``bin/isupply waveform tt``, and
  tests/edge.test fails when the two differ.

A straight ramp's corner stops the gate current of the input within one time
point, and the rail current overshoots after it by an amount that no step
resolves. At clkinv_8 A rise, 122.5 ps into 29.25 fF, the straight ramp's
opposite VPWR lobe reads 20.6, 21.9 and 21.5 uA at 1, 0.5 and 0.25 ps, and the
rounded edge's reads 7.24, 7.36 and 7.39 uA (tests/edge.test, which also runs
the fall edge). Against the straight ramp at 0.125 ps, the rounded edge moves
the delay by at most 0.07 % and the slew by at most 0.18 % at clkinv_8
(122.5 ps, 29.25 fF) and nand4_1 (10 ps, 0.5 fF), both edges.

Time steps
----------

Every point runs at its own largest time step, the largest candidate from
8 ps down to the floor of 0.0625 ps that is not above the input ramp (0 to
100 %) over the ratio R of its event, nor above the point's output transition
over 10. The output transition comes from a coarse 8 ps run of the point
itself, which records the charge invariant and does not enforce it. A hidden
event has no output transition and uses the ramp term alone.

A step settles when halving it moves no delay, slew, main or opposite-sign
rail peak, or rail charge by more than 0.5 % or its floor (0.1 ps, 1 uA,
0.01 fC), and both runs keep the charge invariant. A step is safe when it and
every halving below it settle, and one halving below the floor is run so
that the floor itself can be proved.

* R of an arc is the largest ramp over safe step at the two fastest slews and
  the smallest and largest loads, over both edges.
* The hidden events of one pin and edge share an R. We pick the one with the
  largest rail peak in a coarse run at the fastest slew and study it alone,
  because the full ladder over an 8 ns window costs about 20 s to 40 s of
  ngspice a point. The rule check then runs on every hidden event, so a
  hidden event that the shared R does not cover raises its own R.
* At each check point the rule's step and its half are run. Where the pair
  does not settle, the point halves on until one does, R of its event rises
  so that the rule gives that step, and the event's other check points are
  checked again at their new steps.
* A study or check point that does not settle at the floor runs at the floor
  and stands in signoff/pending by name with its figure.

The step is the fourth argument of ngspice's tran, the largest step that it
may take. Where one of ngspice's time points lands within a rounding error
of a breakpoint of the input edge, or of the window's end, the step forced
onto that breakpoint fails to converge and ngspice stops with "timestep too
small" (the rounded edge at 1.5 ns and 0.25 ps stopped so in 7 of 8 runs
of clkinv_8 and nand4_1 on the deck before this rule, ngspice runs outside
the build that were not committed).
job::largest_step therefore models ngspice's time points and gives a point
the first of its step, 4095/4096, 4094/4096 and so on of it that keeps every
breakpoint and the window's end at least 1e-17 s from them at every step of
the study, so one share serves all the steps that the study compares. The
model follows ngspice from breakpoint to breakpoint. After each forced step
ngspice restarts at the least of twice that step, the largest step and a
tenth of the cut step and of the next stretch, and doubles up to the largest
step, so a short forced step carries into the next stretch. The model holds
where ngspice's error control cuts no step. In two ngspice runs outside the
build, at clkinv_8 A rise into 0.5 fF, it gave ngspice's forced steps to
2.5e-4 of the largest step at 10 ps and 8 ps and to 2.1e-8 of it at 1.5 ns
and 0.25 ps; tests/deck.test holds both time vectors' forced steps.

reports/steps_tt.md holds R of every arc and hidden event, the study and
check points, and the ngspice CPU of each pass.

Hidden-event windows
--------------------

A hidden event's window closes 8.1 ns after the ramp. Its stack nodes charge through
off transistors with a current that falls about as 1/t, so the rail current
enters a 1 % band of its peak long before the charge stops growing. The
window therefore ends when each rail charge, net of the leakage before the
event, moves by at most 0.5 % or 0.01 fC over the window's last 2 ns. The
0.01 fC floor is the one that binds on the events we have run, so the rule
reads as a mean net current below 5 pA over the last 2 ns. A point that fails
runs again with the 8 ns part of its window doubled, to 16.1, 32.1 and
64.1 ns, and a point that still fails stops the build.

On nand4_1 A rising with B and C high and D low, 10 ps into 0.5 fF at 0.5 ps
(tests/hidden.test), the VPWR charge is 0.846 fC in the 8 ns window, which
fails the rule, and 0.893 fC in the 16 ns window, which passes it. The charge
goes on growing by about 0.04 fC each time the window doubles (0.935 fC by
32 ns), so the rule bounds the charge still to come within a stretch and not
in total.

Measured figures
----------------

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Definition in the build
   * - cell_rise, cell_fall
     - input crossing at 50 % to the output's last crossing at 50 %
   * - rise_transition, fall_transition
     - output between its last 20 % and 80 % crossings, divided by the slew derate (1)
   * - rail charge
     - trapezoid over ngspice's samples of each rail current over the window, checked against ``meas integ`` within 0.5 % or 0.01 fC
   * - internal energy
     - VDD times the VPWR charge, less C VDD times the output swing on a rise, less VDD times the leakage current before the input moves over the window
   * - pin capacitance
     - charge of the input source over the window divided by VDD at the middle slew (and middle load for arcs), the largest over side states, rise and fall apart. A falling pin shows its driver less than this up to its 50 % point, so single-cell timed paths into falling pins miss the 10 % bound on whole timed paths.
   * - leakage
     - power of all sources at DC for every input state, at gmin 1e-15 S

Liberty
-------

Liberty holds one timing group with ``when`` and ``sdf_cond`` for each side
state and, for each sense of a pin, one default group that holds that sense's
slowest state point by point. A pin without side pins, such as clkinv_8's A,
has only the default group, and only one internal_power group. Hidden events
give the input pins' internal_power, one table on slew a side state.

Every table carries its own index_1 and index_2. The header declares one
template for each kind and size of table that the library holds, named by its
size, for instance ``isupply_delay_12x12``, ``isupply_energy_12x12`` and
``isupply_hidden_energy_7``. A template's indexes are the ordinals 1 to N, so
that they have as many points as its tables. The merged library declares the
templates of every cell, and the merge stops when two cells declare one
template name with different text or when their headers differ elsewhere.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Attribute
     - Value
   * - ``max_transition`` on every pin, ``default_max_transition``
     - the corner's largest grid slew, 1.5 ns at tt, where every pin's index must end
   * - ``capacitance``
     - the larger of rise_capacitance and fall_capacitance
   * - ``rise_capacitance``, ``fall_capacitance``
     - the largest over side states, as in "Measured figures"
   * - ``rise_capacitance_range``, ``fall_capacitance_range``
     - the least and the greatest over the same side states

We take the load's C VDD^2 off the internal energy of the rising output edge
only, as ``measure::internal_energy`` does, and nothing off the falling edge.
Many libraries take half of it off each edge instead. The sum over one rising
and one falling edge agrees between the two conventions, but the value of each
edge does not. The library comment states our convention.

``make check`` runs ``bin/isupply abc tt``, which reads every library under
build/lib/tt with ABC's Liberty reader (``yosys-abc -c "read_lib LIB"``).
ABC exits with status 0 after most failures, so the check reads its messages.
A library passes when ABC has read all of its cells and printed no message
that we do not know. ABC refuses a library of fewer than three cell classes
after parsing it ("Library with only 2 cell classes cannot be used."), and the
check reports that as ``too-few-classes`` and passes it. Anything else fails,
including a missing yosys-abc and a run longer than 60 s.

Inverter chains
---------------

The lvt and 5 V devices are used by no hd cell, so we prove their models on
two four-stage inverter chains of our own. Each chain is characterised by the
same code as the kit cells, at its own supply, with the kit's tt thresholds
and units, the corner's slew grid and its own largest load.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Chain
     - Devices (W / L in um)
     - Supply, largest load
   * - isupply_invchain_lvt
     - nfet_01v8_lvt 0.65 / 0.15, pfet_01v8_lvt 1.0 / 0.35
     - 1.8 V, 166 fF
   * - isupply_invchain_5v0
     - nfet_g5v0d10v5 0.65 / 0.5, pfet_g5v0d10v5 1.0 / 0.5
     - 5.0 V, 130 fF

* config/tt.tcl names each chain's n and p device and its stage count. The
  widths, lengths and supply are those of the chain devices that the device
  sweeps use. ``bin/isupply chain-netlists tt`` writes cells/<chain>.sp from
  them, and ``bin/isupply netlists tt`` stops when the committed netlist
  differs from what the corner file gives, so the netlist that ``signoff``
  simulates is the one that we characterise.
* Every deck and every Liberty figure takes the chain's own supply, carried
  in its description. A library holds cells of one supply only.
* The chain libraries are build/lib/tt/chains/<chain>.lib. Each has its own
  ``signoff`` configuration (kind models, kit sky130, the committed netlist
  by the ``netlist`` key, the input edge, limits of 5 % or 2 ps), which
  ``make check`` runs after the hd views.
* cells/<chain>.v hold the chains' Verilog, a buffer, written by the same
  command and checked in the same way. The configurations do not name it,
  as the hd configuration names none, because ``signoff`` wants specify
  delays from Liberty in a Verilog model and the Verilog writer that would
  put them there is not built yet (isupply:verilog:specify).
* A chain has no layout, so its library states no area.
* Each chain arc also runs 12 unseen points an edge, drawn log-uniformly over
  its table's ranges from a seed of its own. A draw within a tenth of its
  interval's log width of a grid line of the index is drawn again. The points
  are kept in the characterisation, apart from the tables, the refinement
  and the library's deck hash, for the equivalent-inverter step, because a
  chain's table points fall on the reference inverters' training points.

Both chains take the window's expected-delay term (see "Changes to the
plan"). R of both chains is raised by their rule check at the slowest slew.
At 1.5 ns into 166 fF the lvt chain settles only from 2 ps, and the 5 V chain
from 1 ps at 1.5 ns, where the ramp over R from the study would give 8 ps,
because the later stages switch much faster than the input ramp. R is 1250
and 2500, so the points at fast slews run at the 0.0625 ps floor. This is
the review's F2 again, one R for every slew of an event.

Results
-------

The figures below are from ``make bench`` on this machine's 8 cores, run the
same day on the change that rounds the input edge and on commit 7d5736a with
nothing else running beside them, and on commit 9ba85ee before the change
with our short ngspice tests and a helper's profiling runs beside it, and
from the CI run named in the last table. reports/steps_tt.md comes from the
later build that added the inverter chains and the window's delay term,
which moved no R of the hd cells.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - clkinv_8
     - nand4_1
   * - largest load
     - 1711 fF
     - 112 fF
   * - R of the arcs
     - 76.8 (A), from the study
     - 66.7 (A), 154 (B, C), 38.4 (D)
   * - points whose floor step is not proved
     - 0
     - 0
   * - index after refinement (pin A)
     - 12 slews by 12 loads
     - 12 slews by 12 loads
   * - standing refinement misses (pin A)
     - 45 intervals, worst 3.96 %
     - 23 intervals, worst 2.27 %

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - ``make bench``, 8 cores
     - 7d5736a, one step a cell
     - 9ba85ee, straight ramp
     - rounded edge
   * - wall time
     - 863 s
     - 1252 s
     - 553 s
   * - ngspice CPU, jobs
     - 4802 s, 382
     - 6641 s, 1100
     - 3441 s, 1066
   * - CPU outside ngspice, of it reduction
     - 652 s (13.6 %), 640 s
     - 1144 s (17.2 %), 1115 s
     - 320 s (9.3 %), 292 s
   * - warm rebuild
     - 4.6 s
     - 11.3 s
     - 9.3 s

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - CI run on a fresh clone of commit 78f9fb9, 8 cores
     - Value
   * - wall time of ``HOME=$(mktemp -d) bash .ci/run``
     - 16 min 7 s, with both chains and the device fits
   * - tests
     - 454 passed, 0 failed
   * - signoff, hd per-cell and merged views
     - SIGNOFF PASS, 90 of 90 arcs items, kit median error 8.40 % (bound 25 %)
   * - signoff, isupply_invchain_lvt
     - SIGNOFF PASS, 13 of 13 arcs items, worst 1.18 % (slew fall between grid points, 15.92 against 16.11 ps)
   * - signoff, isupply_invchain_5v0
     - SIGNOFF PASS, 13 of 13 arcs items, worst 0.77 % (slew fall between grid points, 19.23 against 19.38 ps)

The chains took 620 s (lvt) and 760 s (5 V) of ngspice CPU, of it 33 s and
28 s for the unseen points (reports/steps_tt.md).

By pass, the bench build of the change spent 102 s of ngspice CPU in the
load sweeps, 31 s in choosing the fastest hidden events, 1538 s in the study,
516 s in the rule check, 256 s in coarse runs, 421 s in the base grid and the
doubled hidden windows and 579 s in refinement. The study's two finest rungs,
0.0625 and 0.03125 ps, take 1104 s, although every study point is safe at
0.125 ps or coarser. The build's ngspice CPU is 72 % of one step a cell's,
against the target of a third. We tried a stop rule on the same study runs, which ends
the ladder when two successive halvings shrink every figure's change by at
least a quarter and Richardson's estimate of the change still to come keeps
it within its tolerance. It would have cut the study by 12 %, and it chose
2 ps where the full ladder gives 0.25 ps at nand4_1 B with A, C and D high,
rise, 23.05 ps into 0.5 fF, whose opposite VPWR lobe settles from 2 to 0.5 ps
and then moves 1.47 uA from 0.5 to 0.25 ps. The study keeps the full ladder.

The reduction's time was mostly spent reading the binary waves as text,
calling Tcl's max and min for every sample of a window, and taking each
figure in its own pass over the samples. The rewrite reads the data as
bytes, integrates each rail and finds both of its peaks in one pass, and
reduces every cached point to the same figures as before, which
tests/reduce.test holds at three recorded points.

What is not met stands in signoff/pending: the hidden-event window of nand4_1
A with B and C high and D low, the refinement misses of each arc, and the
benchmark's ngspice CPU.
