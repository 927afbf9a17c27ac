Changes to the plan
===================

This note lists where the project departs from the isupply-datasheet
architecture, or reads one of its sentences in a particular way. Each change
names the part of the architecture it touches. Changes to parts that are not
built yet are carried by their rows in signoff/pending until the part lands.

Built with step 1
-----------------

Cache key (Part 1)
   The key is the SHA-256 of the deck text, the settings that the reduction
   reads, the ngspice version, the model fingerprint, the ngspice settings
   file, the SHA-256 of the Tcl files that reduce raw output (tcl/characterise/reduce.tcl
   and every file that it sources) and the SHA-256 of every file that the deck includes
   besides the model files. A corrected reduction therefore reruns every job,
   and a library never mixes results reduced by two versions of the code.
   The cell's subcircuit is written into the deck rather than included by
   path, so its text is in the key, and the key and the library's deck hash
   do not depend on where the project is checked out.

Internal energy (Cell characterisation)
   Leakage over the window is the mean VPWR current before the input moves,
   times the window. The load term is C VDD times the output's swing over the
   window. Once the output has settled this is C VDD^2, as the architecture
   states. An output that ends a few millivolts short of the rail would
   otherwise leave C VDD dV in the difference of two large numbers. At
   1.711 pF a shortfall of 10 mV is 31 fJ, against the 52 fJ internal energy
   of clkinv_8's output rise at a 10 ps input (case C1 of the review table).

Event window (Cell characterisation)
   The input ramp starts 20 ps into the run. The window of an output arc closes
   100 ps after the input edge plus the output delay expected from the load
   sweep plus four times the larger of the input slew and the output slew
   expected from the load sweep. The delay term came with the inverter
   chains. Their four stages put the output of the 5 V chain 167 ps after a
   100 ps input at 1 fF, and without the term the falling study jobs of both
   chains stopped with the output unsettled at the window's end, 216 ps
   (lvt) and 240 ps (5 V) at 10 ps into 0.5 fF. The window of a hidden event
   closes 8.1 ns after the ramp, or 100 ps plus four input slews when that is
   longer, because the internal nodes of a stack charge long after the input
   has moved. Every window end is rounded up to a whole 8 ps. At the end the
   output must be within 1 % of VDD of its rail, and each rail current within
   1 % of its main peak of the leakage before the event. A point that is not
   fails its job. As in Part 4, the event of an output arc ends where its
   current enters that band, and the tail after it is not counted.

   A hidden event's window ends instead where each rail charge, net of the
   leakage before the event, has stopped moving: by at most 0.5 % or 0.01 fC
   over the window's last 2 ns. A point that fails runs again with its window
   doubled, up to three times, and one that still fails stops the build.
   Nothing in the architecture fixes the length of that stretch. The stack
   nodes of nand4_1 charge through off transistors with a current that falls
   about as 1/t, so the charge grows by about 0.04 fC each time the window
   doubles, and no stretch that grows with the window would ever settle. A
   fixed stretch bounds the rate of the tail rather than its total. On
   nand4_1 A rising with B and C high and D low at 10 ps, the rule ends the
   window at 16.1 ns with 0.893 fC, against 0.846 fC at the old 8.1 ns end,
   0.906 fC by 20 ns and 0.935 fC by 32 ns (tests/hidden.test).

   We found the 1/t tail from one run of that point at 1 ps to 100 ns and one
   at 8 ps to 2 us. The net VPWR charge was 0.840 fC at 8 ns, 0.901 fC at
   20 ns and 0.995 fC at 100 ns in the first, and 1.024 fC at 1 us in the
   second. The leakage currents of the states before and after the event
   differ by 0.11 pA, far too little to explain it.

Time step (Cell characterisation)
   Every point runs at its own step, by the architecture's rule, from
   candidates that halve from 8 ps to 0.0625 ps. The study that sets R runs
   the full ladder and one halving below the floor in one pass. The figures
   that must settle are the delay, the slew, the main and the opposite-sign
   peak of each rail and each rail charge, within 0.5 % or their floors
   (0.1 ps, 1 uA, 0.01 fC). The opposite-sign peak is the extremum of the
   other sign from the main peak, and zero where the current never changes
   sign. A figure measured at one step of a pair and not the other does not
   settle.

   The hidden events of one pin and edge share R, as the issue that asked for
   the rule allows. The shared R comes from the study of the event with the
   largest rail peak in a coarse run at the fastest slew and smallest load.
   The rule check runs on every hidden event at its first, middle and last
   slew, both edges, and raises R of an event that the shared R does not
   cover. A hidden event has one load, so these three slews stand for the
   grid's corners and centre.

   When a check point settles only at a step below its rule step, R of its
   event rises to the ramp over that step, on both edges of an arc and on the
   one edge of a hidden event, and every check point of the event whose rule
   step fell is checked again. R therefore only rises, and the loop ends at
   the floor. A study point or check point whose floor pair does not settle
   stands in signoff/pending as
   isupply:step:<cell>/<pin>/<state>/<edge>/<slew>/<load>.

   Refinement points get their own coarse run and rule step, as the base grid
   does.

Largest load (Inputs)
   We sweep 16 loads geometrically from 1 fF to 4 pF with a 100 ps input,
   interpolate linearly between the two loads that bracket the largest grid
   slew for the slowest arc and edge, and round up to a whole femtofarad.

Refinement (Cell characterisation)
   A grid cell whose centre misses the bilinear estimate by more than half the
   bound has the midpoints of its sides simulated, along each axis that still
   has room. Splitting an axis puts its two side midpoints into the table, so
   the estimate at the old centre becomes their mean. The axis whose mean meets
   the centre within half the bound, with the least left, is split alone.
   Where no axis does, every open axis is split. Intervals are ranked by their
   largest miss, and points join until an axis holds 12. One index serves
   every side state and both edges of a pin. A centre or side run that lies on
   the refined index enters the table as that grid point's run, since a grid
   pass would run the same deck point. Runs off the index are discarded, so
   the points between grid points stay unseen. After the second round the
   centres of the new intervals are run once more. The misses whose interval
   was never split stand in signoff/pending, one row an arc with their count
   and the miss furthest past its half bound. ``bin/isupply listed`` fails
   when a standing item has no row, when its row says other than the build
   measured, or when a row of ours no longer stands.

Job size (Part 1)
   A job holds one edge of one arc, or one edge and one step candidate in the
   step study, and at most 16 points. A cell with one arc, such as clkinv_8,
   otherwise runs each pass as two long jobs on two cores while the others
   wait.

Make (Part 1)
   Characterisation depends on the extracted netlists and on the kit's files,
   so an edit to either reaches the cache, which then reruns only the decks
   whose key changed. The ngspice settings file of each job is part of the key.

Built with step 2
-----------------

Chain device widths (Part 2, Inverter chains)
   The architecture fixes the lengths and supplies of the chain devices but no
   width. We sweep nfet_01v8_lvt and nfet_g5v0d10v5 at 0.65 um and
   pfet_01v8_lvt and pfet_g5v0d10v5 at 1.0 um, the widths of the hd cells,
   because each lies in a model bin of its device at its length. The chains
   of Part 3 take the same widths.

Fit stop (Part 2)
   The fitter stops on Nelder-Mead's tolerance (1e-8) or after the corner's
   count of iterations (2000), whichever comes first, and says which. Both
   are counts and values, never times. Every size at tt stops on its
   tolerance, after 140 to 340 iterations.

Points of the fit (Part 2)
   The fit uses every Id point with Vgs above the start's threshold plus
   0.1 V, each weighted alike by its relative error, so the five Id(Vds)
   curves outweigh the two Id(Vgs) curves. The model has no subthreshold
   current. A wrong-sign current below 1 pA counts as zero, because ngspice
   leaves about 1e-21 A of either sign where Vds is 0.

Capacitance sweeps (Part 2)
   Gate and drain charge come from integrating the terminal current of a
   10 V/ns ramp, not from a ``.dc`` sweep. ngspice's ``.dc`` gate capacitance
   of BSIM4 sat 0.32 fF below the ``.ac`` figure at every bias we checked,
   while the ramp's charge meets it. The models are quasi-static, so the rate
   does not change the charge.

Built with the rounded input edge
---------------------------------

Input edge (Cell characterisation)
   Every transient deck drives the straight ramp of the grid slew with each
   corner replaced by a quadratic blend over 10 % of the ramp time, centred on
   the corner and drawn with 16 PWL segments, as the architecture now gives
   it. The edge starts at the window's lead, so the straight ramp's corner
   sits 5 % of a ramp time after it, and the window closes after the whole
   edge (1.1 ramp times) rather than after the straight ramp. The ramp time of
   a slew includes the library's slew derate, which is 1 at tt.

Built with the integrator and the second pass
---------------------------------------------

Reference inverter runs (Part 2)
   The training and unseen points of the reference inverters run at the
   floor step of 0.0625 ps rather than at a rule step, because an inverter of
   two devices runs fast enough there and needs no step study. The three
   inverters took 220 s of ngspice CPU in all.

Integrator step (Part 3)
   "A count a ramp and a count a transition" is read as the lesser of the
   ramp over 160 and the transition over 100 while the input moves, and the
   transition over 100 alone after it. The transition comes from a coarse run
   of the point, which steps at the ramp over 160 while the input moves and
   after it at the larger of that and the shortest transition over 100. The
   shortest transition is the one that the pulling device's full-drive
   current would give the node, which no real transition beats. With the
   ramp's step for the whole run a 10 ps edge into 100 fF took 36,679 steps.

Second-pass objective (Part 2)
   Each error of the delay, the transition and the main rail peaks is taken
   over its bound, 5 % or 2 ps and 5 % or 20 uA, rather than relative to the
   figure, so that a delay near zero at a slow input or a small peak cannot
   outweigh the rest. The unseen summaries name the worst point by the same
   measure.

Built with the equivalent-inverter reduction
--------------------------------------------

Equivalent-inverter bound (Part 3)
   The sentence that allows a wider bound for a device class is withdrawn. The
   bound is 5 % or 2 ps for every class. An arc outside it stands in
   signoff/pending with its measured error until it passes.

Capacitance of a reduced stage (Part 3)
   A device held off leaves the conducting path, but its junctions and its
   gate overlaps stay on the nodes that it touches. A device held on stays in
   the path and is also a MOS capacitor, half of its gate at each of its
   terminals. Each node's capacitance is scaled by the node's swing as a
   share of the supply. Junctions go to the rail of their device's body. A
   gate plate that faces a side input is held, like the load, by a source
   outside the cell and adds to no rail's current, and one that faces an
   inner node draws from the rail of that node's level. The output swings by
   the whole supply. An inner node that the switching device cuts from its
   rail swings by VDD / NL (section 4.3 of the thesis gives VDD / NL for a
   NAND stack with NL inputs low). We take NL as the fewest devices that are
   off on any path from the node to its rail while it is cut off, so that the
   fingers of one input count once, as the thesis counts ports. An inner node
   that no switching device cuts from its rail keeps its level and adds
   nothing. A switching device couples the stage input to the output by its
   overlap at each terminal times that terminal's swing, and the rest of its
   gate goes to its rail.

Folded device (Part 3)
   The folded device takes the second-pass fit of the device size that has the
   largest total width in its path, at the folded width. Devices of two models
   or two lengths in one path stop the reduction with an error naming the arc.

Input side and later stages (Part 3)
   The input capacitance of a pin, and of each later stage, is the whole gate
   of every device on it plus its overlap once more at each terminal by that
   terminal's swing. Each stage but the last carries the next stage's input
   capacitance as its load. Stages are integrated one after the other. A
   later stage is driven by the output of the stage before it, taken at a
   spacing of its ramp over 160, the ramp being the straight ramp of that
   output's transition. Rail currents are summed over the stages on the union
   of their sample times, and delay runs from the first input to the last
   output.

Groups with two switching gates (Part 3)
   A pin that drives a switching output both directly and through an inner
   stage, as xnor2_1 A with B = 1 does at Y, has no rule in the plan. Such an
   arc, and any other that the rules do not cover, is left out of the
   predictions and stands in signoff/pending by name with the reduction's
   reason, and the cell's other arcs are reduced. The cells that have one are
   not built yet, and the row isupply:equinv:mixed-groups carries the rule
   until they are.

Points judged (Part 3)
   A kit cell is judged at every point of its characterised tables, the
   refined points included, since no fit saw any kit cell's point. A chain is
   judged on its own unseen points only.

Built with the profile extraction
---------------------------------

Head piece (Part 4)
   Besides the pieces between consecutive points and the tail from the end
   point to the window's end, a head piece runs from the window's start to
   the first zero point. With it the pieces add up to the window's charge less
   the leakage exactly, and the sum with the leakage is what the invariant
   compares with ngspice's integral.

First zero point (Part 4)
   Over the lead the current less its mean is rounding noise that crosses
   zero at random times, so the first zero point is the last zero crossing
   before the first lobe but never earlier than the input's start.

Peak of every lobe (Part 4)
   A lobe whose current stays below 10 % of the main peak keeps its
   extremum as its peak point. Without it a rebuild scales such a lobe to its
   charge with nothing to hold its height, and at clkinv_8 A fall VGND,
   87.8 ps into 0.5 fF, the rebuilt lobe rose to 1.18 times the 10 % height
   that its stored lobe stays under (a development build of this step's
   code, before the change). The half point follows the last peak
   above 10 %, since a later lobe's extremum may lie inside the band.

Lower levels (Part 4)
   Besides the half-height times, the times where the current passes 25 % and
   10 % of each peak on both sides are stored and are warp points too. With
   the half-height times alone a rebuild from a neighbouring grid point's
   shape carried too much charge in the decay from the half point to the end
   point (nand4_1 B rise with A = C = 0 and D = 1, 10 ps into 0.5 fF, rebuilt
   from the 23.05 ps shape, in a development build before the change), its
   knot came out negative and the current changed sign outside the band.

Knots out of range (Part 4)
   A piece whose free knot comes out negative would change sign inside it,
   and one whose knot is more than twice the mean of its fixed neighbours
   would rise past them. Such a knot takes that mean instead, and a
   triangle from the piece's start to its end, highest at its middle, adds
   the charge that the piece lacks, so the piece keeps its charge and its
   bounds keep their values. A triangle that would drive the piece past the
   band against the sign of its charge, or past the main peak, stops the
   rebuild with the piece named.

More shapes where a shape misses (Part 4)
   After the corners, the middle and one grid point a signature, each of up
   to four rounds rebuilds every grid point and adds, for the first two grid
   points in grid order that miss, the nearest grid point of each that gives
   no shape yet. A grid point is never rebuilt from its own shape, so the new
   shape serves its neighbour. Adding one for every grid point that missed
   made nearly every grid point a shape and still left rails that missed, so
   the count is capped and what misses after it stands as the method's miss.

Shape samples (Part 4)
   A reference shape's 256 samples are shared equally among the segments
   between consecutive warp times, and inside the head and the tail they
   crowd towards the event by a logarithmic spacing. The reduction stores
   only the currents of each grid point's shape, as the sample times follow
   from its points, and the library stores the kept shapes with their
   times.

Mixed grid cells (Part 4)
   In a grid cell whose corners differ in point count or in the sign of the
   main peak, reconstruction interpolates peaks and piece charges too,
   treating a lobe missing at a corner as one of zero charge whose zero points
   coincide at the neighbouring zero point, so that reconstruction at a grid
   point still returns the stored points exactly. The nearest corner's points
   of the architecture are not used.

Lobe alignment in mixed grid cells (Part 4)
   Corners with the same sequence of lobe signs keep their places. Otherwise
   each corner is anchored on its largest peak of the sign of the corners'
   main peaks added together, and its other lobes keep their time order on
   both sides, so that a missing lobe is padded at the front or at the back.
   Peaks within a lobe follow the same rule.

A lobe at one grid point (Part 4)
   A lobe that only one grid point of the event has can take its shape from
   no other grid point. When the invariant rebuilds that grid point without
   its own shape, the lobe alone takes the grid point's own shape, and the
   rest of the rebuild still comes from the others. The report counts such
   grid points.

Peaks equal (Part 4, Checks)
   A peak and its time on the rebuilt waveform count as the stored ones
   within 1e-9 of the peak and of the window. The sample at a peak is the
   interpolated peak times a factor and its inverse, a few roundings off,
   while a misplaced peak is a whole sample spacing off.

Rails left out (Part 4, Sign-off and the pending list)
   A rail of an event that misses the invariant is left out of its library,
   and the event keeps its other rail. It stands in signoff/pending as
   isupply:invariant:<cell>/<pin>/<side state>/<edge>/<rail> with its first
   failing grid point, and the profile check fails when the list and the
   build disagree.

Built with the profile playback
-------------------------------

Profiles at unseen points (Part 4, Checks)
   Besides both peaks and the total charge, the playback check compares the
   zero-point times and the peak times (5 % or 2 ps) and the charge between
   consecutive zero points (5 % or 1 fC) with the transistor run, timed from
   the input's 50 % crossing. Lobes are paired in time order, and a lobe below
   the 10 % significance on either side is compared as one of zero charge. A
   shift of every profile, or two lobe charge errors that cancel, then fails.

Pairing of lobes (Part 4, Checks)
   A lobe runs from its zero point to the next, the last to the window's end.
   Lobes pair only with lobes of their sign, as the longest common
   subsequence that has the most pairs of two significant lobes, then the
   most pairs, then the least sum of zero-time differences. The charge
   between consecutive zero points is judged where both paired lobes have a
   next zero point. The last lobe's charge is covered by the window's charge.

A lobe significant on one side only (Part 4, Checks)
   The plan compares a lobe below the 10 % significance on either side as
   one of zero charge. Where both sides have the lobe and it sits near 10 %,
   that fails waveforms that agree: the review's case of a -101 uA lobe
   against a -99 uA one, each about 17.9 fC, failed by 17.9 fC against the
   1 fC floor. A paired lobe that is significant on one side only is judged
   on the charges of both sides, and only a significant lobe with no partner
   counts against one of zero charge.

Peak times on a plateau (Part 4, Checks)
   A peak's time is judged from the stretch where the transistor run's
   current stays within the band (1 % of the main peak) of that peak, with
   no error inside it and the distance to its nearer end outside. On a flat
   peak no time inside that stretch is better resolved than another. The
   review's case, nand4_1 A with B = 1, C = 0, D = 1, input fall, VPWR at
   89.42 ps into 0.5 fF, stays within 0.5 % of its 18.46 uA peak from 42.31
   to 67.07 ps in a 0.25 ps run, and a rebuilt peak at 64.27 ps missed by
   4.96 ps against 2.97 ps. The extraction keeps each peak's stretch as its
   plateau.

The current-unit fault (Part 4, Faults)
   Read back with currents a thousand times too small and charges as
   stored, the rebuild does not absorb the factor in its envelope as the
   plan's review expected (X6). The band shrinks with the currents, and the
   charge triangle of the head piece crosses it against its charge, so every
   rebuild of clkinv_8 A rise VGND stops on piece 1. The fault is caught on
   that event at every unseen point, with the words "rebuild: piece 1".

The transistor side (Part 4, Checks)
   The transistor run's peaks are the extremes of its samples over the
   window and its charge is ngspice's meas integ, each less the leakage over
   the lead, because the rebuilt profile holds no leakage. The transient deck
   does not run meas max and min. The extremes of the same samples are what
   they would return, and the deck and every cache key stay as they were.

Where the playback leaves a rail out (Part 4, Sign-off and the pending list)
   The judged item is an event's rail, as for the invariant, so an event
   keeps a rail that meets its bounds. The profile build plays each library
   back as written and read again, leaves out the rails that miss, and writes
   it once more. make check-profiles plays the libraries back as built, so a
   fault in the writer shows there as a rail left out that signoff/pending
   does not list.

Unseen points in mixed grid cells (Part 4)
   Every event with mixed grid cells has at least one unseen point inside one
   of them. We take this a rail at a time: where no drawn point of an edge
   lies in a mixed cell of a rail, one more is drawn inside such a cell.

Unseen profile points of the chains (Part 4)
   The chains keep their 12 unseen points an edge for the equivalent
   inverters, and draw their profile points apart from the profile seed as
   the kit cells do, so that the equivalent-inverter figures do not move.

Refinement thresholds (Cell characterisation, Part 4)
   The profile figures miss at 2.5 % or 10 uA, 2.5 % or 1 ps and 2.5 % or
   0.5 fC, half the playback bounds, as the issue of the playback gives them.
   The architecture's text read word for word would halve these again, as the
   refinement does for delay and slew (1.25 % or 0.5 ps, unchanged). The
   times judged are those of zero points and peaks, since half points and
   end points jump inside a cell (review findings L4 and L5).

Breakpoints of the input edge (Cell characterisation)
   The issue of the playback asked that every breakpoint of the edge stand
   at least a tenth of the step from a whole number of steps. ngspice
   restarts its step after each breakpoint and carries it on from the step
   it forced onto that breakpoint, so the stop comes where its time points
   end a rounding error short of a breakpoint inside the edge, and one shift
   of the edge moves none of the 33 stretches between its breakpoints. At
   every one of the grid's seven slews, no offset clears every step of the
   ladder. The largest step of each point is instead lowered by a share of
   1/4096 at a time until ngspice's modelled time points clear every
   breakpoint and the window's end by 1e-17 s at every step of the study.

Plots (Part 4)
   The transistor run of a plot is its stored 256 shape samples, because
   its waveform is deleted with its job. The plot and its DFT end where the
   later end point of the two runs is as far again from the window's start.

Not built yet
-------------

CI sample (CI and budgets)
   Any reduced CI run keeps all eight cells, so that ABC can map the small
   design and the mapping, SDF and whole-path gates run. The refined indexes
   may be committed with their generator and simulated without the centre
   runs.
