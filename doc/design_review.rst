Review table
============

This table holds every finding of the design review of the plan (R1 to R12) and every case of the second review of the plan (S1 to S5). Each row gives the failing case in short, its severity, the fix that the project carries, and the test or run that covers it. Where the part is not built yet, the row names the step of the order of work in the isupply-datasheet architecture that will bring it, and its row in signoff/pending.

The cases of the second review were found by reading the plan, not by simulation, and carry no severity.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ABC cannot map a 4-bit adder onto the six named cells, which lack a NAND2 and a buffer, and refuses any library of one cell.
     - high
     - nand2_1 and buf_1 join the cell list. The small design has a structural part that places all eight cells. Mapping is checked on each merged library only.
     - Not built yet, step 6. Pending row isupply:design:mapping.
   * - R2
     - One non_unate default group on xnor2_1 A takes the slow side state of each edge, so OpenSTA times each such stage 40 to 50 ps slow.
     - high
     - One default group for each sense, holding that sense's slowest state point by point. The path check sets the held inputs with set_case_analysis and turns default arcs off.
     - tests/liberty.test, on an xnor-like case in tests/cases/. The whole-path check comes with step 6 (pending row isupply:design:paths).
   * - R3
     - With a good reference shape, a build that drops charge scaling can still pass the 5 % playback charge bound.
     - high
     - The reconstruction invariant test (zero points exact, piece charges within 0.5 % or 0.01 fC) is the fault's command.
     - Not built yet, step 4. Pending row isupply:faults:profile-charge-scaling.
   * - R4
     - Icarus ignores SDF COND entries without a message, and a plain IOPATH overrides every conditional path.
     - medium
     - Event times come from our own event list in Tcl at the vector's side state. A test records Icarus's behaviour.
     - Not built yet, step 6. Pending rows isupply:design:event-list and isupply:tests:icarus-cond.
   * - R5
     - Loading the models through ``.lib`` costs 4 to 6 s a session, and with one job an arc the build needs 40 to 90 CPU minutes.
     - high
     - The deck generator expands the corner's section into direct ``.param`` and ``.include`` lines, 0.4 s a load. The time step is chosen by halving at the grid corners.
     - tests/deck.test checks that no ``.lib`` line remains in a deck. The cost figures are in the closing note of the issue "Method on the first cells" and in ``make bench``.
   * - R6
     - The clkinv_8 output fall has 1, 3 or 5 zero points in a diagonal staircase, and its main VPWR lobe changes sign over the grid.
     - high
     - Grid cells whose corners differ in point count or peak sign are refined. The main peak keeps its sign, and both lobes are stored and judged.
     - Not built yet, step 4. Pending rows isupply:profiles:refinement and isupply:profiles:mixed-cells.
   * - R7
     - ``pfet_01v8_lvt`` at L = 0.15 um stops ngspice with "could not find a valid modelname".
     - high
     - The lvt sweeps and chain use pfet_01v8_lvt at L = 0.35 um.
     - Not built yet, steps 2 and 3. Pending rows isupply:devices:sweeps and isupply:chains:invchain_lvt.
   * - R8
     - Both views wrote build/signoff/sky130hd_tt, and each run empties it first, so one view's figures were lost.
     - medium
     - signoff/sky130hd_tt.toml sets ``name = "sky130hd_tt-$view"``.
     - ``make check`` runs the two views one after the other.
   * - R9
     - One middle shape scaled to the peak and then to the charge put clkinv_8 rise peaks off by +51 % to -32 % at grid points.
     - high
     - A few reference shapes an event, the nearest used, and a piecewise-linear envelope that holds the peaks while it meets the piece charges.
     - Not built yet, step 4. Pending rows isupply:profiles:library and isupply:profiles:playback.
   * - R10
     - Refinement on delay and slew alone left clkinv_8 VPWR peaks off by up to 13 % at 13 of 36 interval centres.
     - high
     - Profile points of both rails join the refinement test at half their bounds.
     - Not built yet, step 4. Pending row isupply:profiles:refinement.
   * - R11
     - A closed-form delay without the opposing device gives -244 ps for clkinv_8 at 1.5 ns and 0.5 fF, where ngspice gives -22 ps.
     - medium
     - The reduced chain is integrated in Tcl with both devices of each stage.
     - Fixed. tests/equinv.test, reports/equinv_tt.md. clkinv_8 A rising at 1.5 ns into 0.5 fF reads -23.21 ps in ngspice and -38.58 ps from the reduced chain, not the -244 ps of the closed form; the arc's worst point is at 1.5 ns into 7.535 fF (-64 %), and it stands in signoff/pending.
   * - R12
     - Shorting side inputs folds the nand4_1 stack into 0.65 um instead of 0.1625 um, and devices gated by an internal node have no rule.
     - medium
     - Devices held on stay in the series path. A device gated by an internal node starts a second stage.
     - Fixed. tests/equinv.test (equinv-nand4-1 and -2, equinv-stage-1 to -3 on tests/cases/equinv_and2.sp). xnor2_1 and mux2i_1 arcs whose pin also gates the later stage's group have no rule (T3).
   * - S1
     - Playback compares only the two peaks and the total charge, so a profile shifted 1.25 ns late, or two lobes with equal and opposite charge errors, would pass.
     - not graded
     - ``make check-profiles`` also compares zero-point times, peak times and the charge between zero points with the transistor run, timed from the input's 50 % crossing, each with a bound.
     - Not built yet, step 4. Pending row isupply:profiles:playback-timing.
   * - S2
     - In grid cells that stay mixed, the nearest corner's points rescaled in time alone can put the Miller peak about 20 % off.
     - not graded
     - In mixed cells, peaks and charges are interpolated too, a lobe absent at a corner counting as zero charge. Every event with mixed cells gets a playback point inside one.
     - Not built yet, step 4. Pending row isupply:profiles:mixed-cells.
   * - S3
     - A change to the code that reduces raw output leaves every deck a cache hit, so old results enter the new library.
     - not graded
     - The cache key also covers the SHA-256 of tcl/characterise/reduce.tcl and every file that it sources, and of every file that the deck includes besides the model files. The cell's subcircuit is written into the deck, so its text is in the key.
     - Fixed. tests/cache.test.
   * - S4
     - A CI sample without nand2_1 and buf_1 cannot map the small design, so the mapping, SDF and whole-path checks cannot run.
     - not graded
     - Any reduced CI run keeps all eight cells.
     - Not built yet. Pending row isupply:ci:sample-keeps-eight-cells.
   * - S5
     - A measured miss of an equivalent-inverter arc could serve as the reason to widen its class's bound, so the arc leaves the pending list unimproved.
     - not graded
     - The bound stays 5 % or 2 ps for every class, with no wider bound. Arcs outside it stay on the pending list with their figure.
     - Fixed. tests/prediction.test (the bound at and just past it on both sides), tests/listed.test; six arcs stand in signoff/pending.

Review of the changes to the plan
---------------------------------

The changes in "Changes to the plan" were reviewed apart from their writing, against the architecture and the change. Each finding below was shown with a case: a short ngspice run on one core, the cached results of the first characterisation, or the project's procedures run in tclsh. The figures in the failing cases come from those runs, which used the code as it stood before the fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Leakage was taken from the last VPWR sample, which still holds the current that charges the load. clkinv_8, input fall at 10 ps into 1.711 pF: a 12.82 fJ leakage term against 3.7e-6 fJ of DC leakage, and 39.40 fJ reported where a doubled window gives 52.23 fJ.
     - high
     - Leakage is the mean VPWR current before the input moves, times the window.
     - tests/window.test; tests/energy.test against the raw waveform.
   * - C2
     - The step study had no floor, so a 0.068 fC charge of nand4_1 moving 0.001 fC kept it from settling, and both cells fell back to 0.125 ps.
     - high
     - Floors of 0.1 ps, 1 uA and 0.01 fC beside the 0.5 %, a pair of candidates a pass, both steps of a pair keeping the charge invariant. nand4_1 now settles at 0.5 ps. clkinv_8 does not, and stands in signoff/pending with its largest remaining change.
     - tests/step.test; the step study in reports/steps_tt.md.
   * - C3
     - A hidden event's window closed on the output alone. nand4_1 A rising with B and C high and D low reported 0.221 fJ at 184 ps, 1.157 fJ at 2 ns and 1.518 fJ at 20 ns.
     - high
     - A hidden event's window runs 8 ns past the ramp, and every point must end with each rail current within 1 % of its main peak around the leakage before the event, or its job fails.
     - tests/window.test; the base grid of nand4_1.
   * - C4
     - Refinement added a slew and a load point for every miss. On an analytic delay with a bump along slew and a dip along load, both axes filled to 12 points and the load interval that needed a point was never split.
     - medium
     - The four side midpoints of a missed interval decide the axis. Only the bent axis gains its centre, and both only for a twist.
     - tests/refine.test.
   * - C5
     - An unsettled step or a standing refinement miss reached no row of signoff/pending.
     - medium
     - ``bin/isupply listed`` runs in ``make check`` and fails when a standing item has no row or a row of ours no longer stands.
     - tests/listed.test.
   * - C6
     - The largest supply power was stored although it moved 28 % at the last halving of the step.
     - medium
     - It is no longer stored. The function stays for the profile part, with its test.
     - tests/measure.test.
   * - C7
     - ``make`` did not rerun characterisation after an in-place edit of a netlist or of the kit's files.
     - medium
     - The characterisation target depends on the extracted netlists and on every kit file that a deck reads.
     - The Makefile.
   * - C8
     - The rules for profiles at unseen points gave no bounds and no pairing of lobes, although mixed cells have different lobe counts at their corners.
     - medium
     - Bounds of 5 % or 2 ps on point times and 5 % or 1 fC on lobe charges, lobes paired in time order, a lobe below 10 % compared as zero.
     - Not built yet, step 4. Pending rows isupply:profiles:playback-timing and isupply:profiles:mixed-cells.
   * - C9
     - At 0.125 ps a committed 12 by 12 index of every arc edge would need about 230 CPU minutes, far past the CI limit.
     - medium
     - The CI budget is restated from measured costs when the eight cells are built. The measured CI time of each landing is in its closing note.
     - Not built yet. Pending row isupply:ci:sample-keeps-eight-cells.
   * - C10
     - The ngspice settings file of each job was outside the cache key.
     - low
     - The settings text is part of the key.
     - tests/cache.test.
   * - C11
     - A job of one point stopped ngspice with "indexing a scalar".
     - low
     - A single value is written twice to ``compose``, and the point count is given to the deck.
     - tests/window.test.

Second review of the changes
----------------------------

The later changes (job size, the refinement's axis rule and its standing rows, the hidden-event window and the rail settling rule) were reviewed in a second pass, again apart from their writing. The cases were worked with the project's procedures on built dicts and on the job folders and cache of the benchmark build. No ngspice was run for this review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ``bin/isupply listed`` compared keys only, so a row that said 49 centres at worst 3.96 % passed a build whose one standing miss was 38 %.
     - medium
     - A standing row must say what the build measured.
     - tests/listed.test.
   * - D2
     - A straight side was taken to mean that its axis could not help. In nand4_1 B round 2, 14 of 17 missed intervals had straight sides, and splitting the open slew axis would have cured each of them.
     - medium
     - An axis is judged by whether its side midpoints, once in the table, meet the centre within half the bound. The axis that cures with the least left is split alone, and every open axis where none cures.
     - tests/refine.test.
   * - D3
     - The grid passes ran again 704 of 950 points that the centre and side passes had run, about 18 % of the ngspice time.
     - medium
     - A centre or side run on the refined index enters the table as that grid point's run.
     - The benchmark's ngspice time.
   * - D4
     - An interval ranked by its last miss, not its largest, so a 5 ps miss could lose its slot to five 2 ps misses.
     - low
     - An interval ranks by its largest miss.
     - The refinement round of tcl/characterise/refine.tcl.
   * - D5
     - The rail rule bounds the current at the window's end, not the charge still to come. nand4_1 A rising with B and C high and D low has 0.846 fC by 8.144 ns against 0.906 fC by 20 ns.
     - low
     - A hidden event's window now ends where each rail charge moves by at most 0.5 % or 0.01 fC over its last 2 ns, and a window that fails is doubled. This case ends at 16.1 ns with 0.893 fC. Output arcs keep the band, as Part 4 defines the end point.
     - tests/hidden.test. Changes to the plan, event window.

Review of the per-point time step
---------------------------------

The review of the architecture's per-point time step gave the cases P1 to P5. Each row below names the test or the run that covers it in the build. The cases are the review's, and the figures in them are from its runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The output transition was taken from the largest-load sweep, so nand4_1 A at 53 ps into 0.5 fF got 4 ps where 2 ps is needed.
     - high
     - The transition comes from a coarse 8 ps run of the point itself, which records the charge invariant and does not enforce it.
     - tests/step.test (step-rule-5, the measured transitions of 22.7 and 31.5 ps give 2 ps). The rule check of every arc edge in the build, in reports/steps_tt.md.
   * - P2
     - clkinv_8 A rise at 53 ps into 1711 fF settles at 8/4, 4/2 and 2/1 ps and fails at 1/0.5 ps, so R from the fast corner alone and a single halving at a check point both miss it.
     - high
     - R comes from the full ladder at the two fastest slews and both extreme loads. A check point halves until a pair settles, and R of its event follows.
     - tests/step.test (step-safe-2) and tests/check.test (check-2, check-4).
   * - P3
     - The floor of 0.125 ps could not be proved, since 0.125 to 0.0625 ps moves the VGND peak of clkinv_8 fall at 10 ps into 1711 fF by 1.59 uA.
     - medium
     - The ladder runs one halving below the floor of 0.0625 ps. A point whose floor pair fails stands in signoff/pending.
     - tests/step.test (step-safe-3, step-safe-4, step-pending-1), tests/check.test (check-3). The study's CPU in reports/steps_tt.md and in ``make bench``.
   * - P4
     - Hidden events had no R. nand4_1 A rise with B and C high and D low at 10 ps moves the VPWR charge 2.3 % from 2 to 1 ps and its opposite lobe 5.3 % from 1 to 0.5 ps.
     - medium
     - Hidden events get R from the study of the fastest hidden event of their pin and edge, and the rule check on every hidden event raises R where it does not cover. The opposite-sign peak of each rail is a settling figure.
     - tests/step.test (step-pair-4). The check rows of every hidden event in reports/steps_tt.md.
   * - P5
     - Committed refined indexes for a slow CI would go stale with no signal.
     - medium
     - CI builds the refined indexes afresh, and no committed index is used, so there is nothing to fingerprint yet.
     - No code. Pending row isupply:ci:sample-keeps-eight-cells carries the mode until it is used.


Review of the per-point time step as built
------------------------------------------

A reviewer who had no part in the change read the plan, its review and the change as built at commit 7319f43 (doc/plan_changes.rst, doc/characterisation.rst and the code), and worked the cases below. The reviewer ran its own ngspice jobs one at a time with the project's procedures, read the study results in the cache of the ``make bench`` build of that commit, and worked the costs by hand from the rule. F5 was shown with a stand-in simulator run through the real check loop.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The opposite-sign peak does not settle against its 1 uA floor, so R is pinned at ramp over floor. nand4_1 A rise 10 ps into 112 fF reads 3.87, 5.49, 5.50, 6.93, 5.82 and 5.74 uA from 1 ps down to 0.03125 ps. Four of clkinv_8's eight study points are unproved.
     - high
     - Not adopted. We tried judging an opposite lobe against the tolerance of its rail's main peak, and R did not change in the rebuild. Our own runs put these lobes at the corners of the ideal input ramp (clkinv_8 rise 10 ps into 0.5 fF peaks 0.2 ps after the ramp ends, and 122 ps into 29 fF exactly at its end), where the current follows a kink of the stimulus. Judging them needs a plan change, such as peaks measured away from the stimulus corners, and the plan keeps the 1 uA floor until then.
     - Pending rows isupply:step:<cell>/... for the unproved points and isupply:bench:step-cpu for the cost.
   * - F2
     - One check point raises R for every slew. clkinv_8 rise at the grid centre (122 ps, 29.25 fF) needs 0.0625 ps, and R rises from 615 to 3266 on both edges, so the grid runs 2.09 M time points.
     - medium
     - Not adopted. The plan keeps one R for each pin and side state. R as a function of slew is a plan change.
     - Pending row isupply:bench:step-cpu.
   * - F3
     - A check point accepts one settled pair. The same centre settles at 0.5/0.25 ps and then fails at 0.25/0.125 and 0.125/0.0625 ps.
     - medium
     - Not adopted. The plan defines the check as halving until the point settles. A full ladder at every check point costs about as much again as the study.
     - Named in the closing note.
   * - F4
     - Points off the check list are not checked. clkinv_8 rise 53 ps into 1711 fF at R 614.7 runs at 0.125 ps, where its halving moves the opposite VPWR lobe 2.52 uA. F2's raise happens to cover it in this build.
     - medium
     - Not adopted, as for F3.
     - Named in the closing note.
   * - F5
     - The check loop could end with a check still open and stop with "key step not known". A check reopened after a raise of R went back up to its new rule step, whose runs already existed.
     - medium
     - A reopened check keeps the smaller of its trial and its new rule step, and the loop fails when a check is left open.
     - tests/check.test (check-5).
   * - F6
     - An unproved check point raised R to ramp over floor, so a 1.5 ns corner would put every point of its event at the floor.
     - low
     - An unproved point runs at the floor, stands in signoff/pending and leaves R alone.
     - tests/check.test (check-3).
   * - F7
     - The hidden-event rule is decided by its floor. 0.01 fC over 2 ns is a mean net current of 5 pA, the 0.5 % term never binds, and the charge still to come is unbounded. A corner where the leakage changes by more than 5 pA across the event could never settle.
     - medium
     - The rule is stated as a mean current in doc/characterisation.rst. At tt the largest change of leakage across a hidden event is 0.108 pA, by the reviewer's DC run of all 16 states. Subtracting the leakage of the state after the event is left for the corners.
     - tests/hidden.test. Pending rows isupply:window:... and isupply:corners:ss, isupply:corners:ff.
   * - F8
     - The fastest hidden event is chosen by its coarse rail peak, which says little about the step it needs. Peaks within one pin and edge span only 116 to 160 uA. No failure was found.
     - low
     - Not adopted. The rule check on every hidden event covers the choice at three slews.
     - The check rows of reports/steps_tt.md.
   * - F9
     - doc/characterisation.rst gave the hidden window as 8 ns after the ramp, where the code closes it at 8.1 ns and extends it to 16.1, 32.1 and 64.1 ns.
     - low
     - The text gives the code's figures.
     - doc/characterisation.rst.
   * - F10
     - The committed reports/steps_tt.md was the report of one step a cell.
     - low
     - The report is generated again from the build of this change.
     - reports/steps_tt.md.
   * - F11
     - The plan says that R is lowered after a failed check. The build raises it, which gives the smaller step that the plan means.
     - low
     - None needed. doc/plan_changes.rst says that R rises.
     - tests/check.test (check-2).

Review of the device sweeps and fits
------------------------------------

A reviewer who had no part in step 2 read the plan, its review and the change as built at commit b43b9eb (doc/plan_changes.rst, doc/device_sweeps.rst, the code and the tests) and worked the cases below. The reviewer ran the nine sweeps, eight charge ramps and six inverter transients in ngspice, and worked the rest in Tcl and Python from the sweeps, including restarts of the fitter and a simple integrator of an inverter built from the fits.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The first pass overstates the current at full drive and drops it near threshold. At Vgs = Vds = VDD the fit is 11.2 to 11.5 % high for nfet_01v8, 7.8 to 8.5 % for the lvt and hvt devices and 3 to 4 % for the 5 V devices. pfet_01v8_hvt at W 1.0 um gives 0.26 uA against 3.62 uA at |Vgs| = 0.9 V. The reviewer's inverter integrator on these fits gives delays 7 to 9 % short at a 10 ps input. The model has no drain pull on the threshold, so lambda stands in for it.
     - high
     - Not fixed in the first pass. Each fit is now judged at Vgs = Vds = VDD as well, and a size more than 10 % off stands in signoff/pending. The second pass, which tunes B and alpha to a reference inverter, is the plan's answer and comes with step 3. Fitting only the switching trajectory brought Idsat to within 1.4 to 3.2 % in the reviewer's trial, and a threshold term in Vds would be a change to the model of Part 2.
     - Pending rows isupply:fit:nfet_01v8/... and isupply:devices:second-pass. tests/listed.test (listed-fit-5, listed-fit-6).
   * - G2
     - The residuals chose their points with the fitted threshold, the fit with the start's. nfet_g5v0d10v5 reported 2.96 % RMS, worst 38.4 %, against 4.96 % and 83.7 % over the fit's own points.
     - medium
     - The residuals cover the points that the fit used.
     - tests/fit.test (fit-residuals-points-1).
   * - G3
     - The start's threshold also picks the fit's points, and the maximum-transconductance extrapolation is ill-conditioned on pfet_01v8_lvt (0.27 to 0.48 V as the evaluation point moves). Restarts from the result and six other starts reached the same objective on every size, so the optimiser itself is sound.
     - medium
     - Not fixed. Choosing the points by a fixed overdrive is part of the second pass's rework.
     - Named in the closing note.
   * - G4
     - With no drain area the drain charge is mostly gate-drain overlap. 62 % of the nfet's drain charge returns through the gate. With the drain falling while the gate rises, the gate charge of nfet_01v8 at W 0.65 um is 19.6 % above the swept figure.
     - medium
     - Carried to step 3, where the equivalent inverter needs the gate-drain coupling between input and output.
     - Pending row isupply:equinv:reduction.
   * - G5
     - The full-drive miss was listed for one size only. W 0.42 and 0.52 um miss by 11.2 and 11.4 %.
     - low
     - Every size is judged at full drive and stands by its own row.
     - Pending rows isupply:fit:nfet_01v8/w0.42/l0.15 and isupply:fit:nfet_01v8/w0.52/l0.15.
   * - G6
     - The second simulations used nfet_01v8 only, and the fit's current was bounded by its own worst residual (23.4 %).
     - low
     - A pfet_01v8_hvt case of the operating point and of the fitted current within 10 %.
     - tests/device.test (device-fit-1, device-check-4).

The rounded input edge
----------------------

The design review of the plan covers the rounded edge in its third round. The row below enters the edge's failing case as our build met it, with the runs and tests that cover it here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With the straight ramp, the opposite rail lobe at the ramp's end corner never settles. clkinv_8 A rise, 122.5 ps into 29.25 fF, reads 20.6, 21.9 and 21.5 uA on VPWR at 1, 0.5 and 0.25 ps. R of clkinv_8 A rose to 3266, and six study and check points stood unproved at the floor (F1, F2).
     - high
     - Every transient deck drives the straight ramp with both corners rounded by a quadratic blend over 10 % of the ramp time (16 PWL segments). The same lobe reads 7.24, 7.36 and 7.39 uA. In the rebuild every study point is proved, R of clkinv_8 A is 76.8, and no isupply:step row stands.
     - tests/edge.test (edge-ngspice-1 with the straight ramp recorded beside it in edge-ngspice-2, and edge-ngspice-3 against the straight ramp). reports/steps_tt.md.

The inverter chains
-------------------

The design review of the plan gives two cases on the chains in its third round, Q4 and Q5. The rows below carry them with the runs and tests that cover them here, and add C1 and C2, which our first builds of the chains showed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q4
     - With a 100 ps input the lvt reference inverter's largest load is 165.47 fF and the lvt chain's 165.42 fF, both 166 fF after rounding, so the chain's table points are the reference inverters' training points and cannot judge a fit.
     - medium
     - Each chain arc gets 12 points an edge drawn from a fixed seed, log-uniformly over its table's ranges and off every grid line of its index, run in ngspice apart from the tables and kept in its characterisation for the equivalent-inverter step. Our build gives the lvt chain 166 fF.
     - tests/unseen.test (the draw, its seed and its grid lines). The chain builds' unseen runs.
   * - Q5
     - The 5 V chain at 122.5 ps into 130 fF gives 1.171 ns rise and 0.956 ns fall. C VDD / 2 over the saturation current gives 0.959 and 0.761 ns, so a swapped edge (0.956 against 0.959) passes any bound that the right edge passes.
     - medium
     - The hand check compares the ratio of output rise to output fall delay with the ratio of the n to the p saturation current, within 10 %, and each delay with C VDD / 2 over its device's current within a factor of 1.5.
     - tests/chain.test (chain-5v0-1: 1.171 and 0.9565 ns, ratio 1.224 against 1.26 by hand).
   * - C1
     - Our first build of the chains sized the window by slews alone. The falling study jobs of both chains at 10 ps into 0.5 fF stopped with the output unsettled at 216 ps (lvt) and 240 ps (5 V), because four stages put the output far behind the input.
     - high
     - The window adds the output delay that the load sweep measured at the point's load (doc/plan_changes.rst, event window).
     - tests/load.test (the sweep's delay by load, both orders of the edges, and the window by hand).
   * - C2
     - The rule check at the slowest slew raises R of each chain for every slew: the lvt chain settles only from 2 ps at 1.5 ns into 166 fF, the 5 V chain from 1 ps, so R is 1250 and 2500 and the fast points run at the 0.0625 ps floor.
     - medium
     - Not adopted. As with F2, R that depends on the slew would be a change to the plan.
     - reports/steps_tt.md (the chains' check rows). Named in the closing note.

Review of the inverter chains
-----------------------------

A reviewer who had no part in the change read the plan, its review and the change as built at commit 78f9fb9 (the code, doc/plan_changes.rst and the built tree of that commit), and worked the cases below. The reviewer ran one ngspice job (nand4_1 D falling, 10 ps into 0.5 fF, to 2 ns at 0.25 ps), the chain, unseen and load tests, and Tcl scripts over the built characterisations, libraries and signoff reports. It found the window safe at every table point of all four cells and every unseen point (the output's 50 % crossing at least 4.08 output transitions before the window's end), the chains' supply used everywhere, and the unseen points out of the tables.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Rail charge and internal energy are integrated to the window's end, so the delay term moved hd energies. nand4_1 D falling with A, B and C high, 10 ps into 0.5 fF: the window grew from 328 to 416 ps and rise_power from 12.593 to 12.676 fJ (+0.66 %). The VPWR charge is 7.894, 7.941, 8.067 and 8.139 fC at 328, 416, 1000 and 2000 ps.
     - medium
     - Not fixed here. Ending an arc's integration where its rail currents enter their band, as the plan's event window says, changes every energy and charge figure of every cell and is left as its own change.
     - Pending row isupply:energy:arc-window-tail.
   * - V2
     - The first value of the generator from seed 1 is 7.8e-6, so the first unseen slew of both chains was 10.0004 ps, beside the 10 ps grid line, and both chains drew the same slews. Over seeds 1 to 200, 58 of 4800 points fell within 0.1 % of a grid line.
     - low
     - A draw within a tenth of its interval's log width of either grid line is drawn again, each chain has its own seed, and the first value after seeding is thrown away.
     - tests/unseen.test (unseen-draw-1, unseen-near-1).
   * - V3
     - The test of the redraw never redrew: its 40 points took 80 values.
     - low
     - The test starts from seed 1, whose first pair lies beside a grid line, and checks that the second pair is kept.
     - tests/unseen.test (unseen-draw-3).
   * - V4
     - How job::point takes the sweep's delay was untested below the first swept load, past the last, below zero on the sweep's line, for a hidden event and without delays.
     - low
     - Those cases.
     - tests/load.test (load-window-2 to load-window-5).
   * - V5
     - The chains' Liberty area of 0 was a default, not a figure.
     - low
     - A chain states no area, since it has no layout. signoff's liberty check reads the library with the area left out.
     - tests/chain.test (chain-liberty-3).
   * - V6
     - cells/<chain>.v was checked by nothing, and a chain of three stages would have kept its buffer.
     - low
     - ``bin/isupply chain-netlists tt`` writes the Verilog from the stage count, and ``bin/isupply netlists tt`` stops when either committed file differs.
     - tests/chain.test (chain-verilog-1, chain-verilog-2).
   * - V7
     - Each chain library's deck hash covered its unseen decks, so a new draw would change the committed sample's comment with its tables unchanged.
     - low
     - Unseen jobs stay out of the deck keys that the library hashes.
     - The chain library's comment. Named in the closing note.

The integrator, the reference inverters and the second pass
-----------------------------------------------------------

The design review of the plan gives Q1 to Q3 in its third round, and the review of step 2 left G1, G3 and G4 to this step. The rows below carry them with the tests and runs that cover them here, and add I1 to I3, which this step's own runs showed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - inv_1 at 10 ps into 0.5 fF peaks at -108.9 uA on VPWR in ngspice, and an integrator with only output-node currents gives about -21 uA whatever B and alpha are.
     - high
     - Each device's Cg minus Cgd couples the input to its own rail. Our hd reference inverter reads -108.9 uA in ngspice and -113.6 uA from the integrator with the first-pass fits; a copy without the path gives +42.6 uA.
     - tests/inverter.test (inverter-ngspice-1, with the copy patched in the test).
   * - Q2
     - The on-state gate charge would make Cj negative, and 62 % of the fitted Cj was gate-drain overlap.
     - high
     - Cgd comes from the gate charge of the existing drain ramp and Cj is the remainder. nfet_01v8 reads 0.246 fF/um of Cgd and 0.149 fF/um of Cj.
     - tests/device.test (Cgd against .ac within 5 %, Cgd plus Cj against the drain charge, n and p).
   * - Q3
     - One evaluation over a 7 x 7 grid costs 1.34 s, and a pure count of 2000 makes 10,573 evaluations.
     - high
     - Nine training points an edge, a tolerance stop with 400 iterations as the cap, one make target a flavour. The three passes stopped on the tolerance after 52 to 116 iterations and 90 to 160 s each on one thread.
     - tests/tune.test (tune-pair-1, tune-pair-2). reports/devices_tt.md.
   * - G1
     - The first pass is 11 % high at full drive for nfet_01v8, and the reviewer's integrator gave delays 7 to 9 % short at a 10 ps input.
     - high
     - The second pass tunes B and alpha on the reference inverter. It does not bring the flavours within the bound at the unseen points, and it raises the hd sizes' saturation RMS from about 6 % to 12 % (nfet) and from about 4 % to 15 % (pfet).
     - Pending rows isupply:equinv:reference/hd, /lvt and /5v0 and isupply:fit:nfet_01v8/... reports/devices_tt.md.
   * - G3
     - The start's threshold picks the fit's points, and the extrapolation is ill-conditioned on pfet_01v8_lvt.
     - medium
     - Not fixed. The second pass keeps the first pass's Vth0 and points and moves only B and alpha.
     - Named in the closing note.
   * - G4
     - The drain charge was mostly gate-drain overlap.
     - medium
     - As Q2.
     - As Q2.
   * - I1
     - A fast edge into a large load stepped at the ramp's step for its whole run: 10 ps into 100 fF took 36,679 steps and 0.70 s, too dear for a second pass of hundreds of evaluations.
     - medium
     - After the edge the step is the transition over 100 alone, with the variable-step Gear coefficients across the change. The same point takes 1,224 steps and 0.025 s and moves by at most 0.003 %.
     - tests/inverter.test (the halving test at 10 ps into 100 fF and the hand case of the shortest transition).
   * - I2
     - Relative errors weigh a small figure as much as a large one. At 1.5 ns into 0.5 fF the hd reference inverter's main peaks are 5.1 uA (VPWR, input rise) and 4.6 uA (VGND, input fall) in ngspice, against about 300 uA at 10 ps.
     - medium
     - Each error is taken over its bound, and the worst point of a summary is the one furthest past its bound.
     - tests/tune.test (tune-objective-3).
   * - I3
     - At full drive the overdrive is about 1 V, so alpha hardly moves the current there, and the pass can trade a shift of alpha against the factor on B. The hd pass took alpha of pfet_01v8_hvt up by 0.167 and doubled the I-V cost of the hd sizes while the unseen errors moved little. One training point drives it (W1 below).
     - medium
     - Not fixed. The bound stays as it is, and the flavours stand on the list.
     - reports/devices_tt.md. Named in the closing note.

Review of the integrator and the second pass
--------------------------------------------

A reviewer who had no part in the change read the plan, its review, the issue and the change as built at commit af4b437, with the built fits, reference runs and second passes of the same code, and worked the cases below. The reviewer copied the integrator's equations into ngspice as behavioural sources and ran 22 points of the three flavours: delays agreed within 0.008 %, transitions within 0.013 %, peaks within 0.026 % and charges within 0.1 %, so the misses against the transistor runs are the model's and not a fault of the integration. It also ran Cgd against .ac at seven sizes (within the five biases' spread), restarted the second passes from their results (the objective did not move), and checked the carrying to every size, the report's figures and the pending rows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - One training point drives the hd pass. Input rise at 1.5 ns into 0.5 fF, where ngspice gives a delay of -62.85 ps and the integrator -28.35 ps, makes 166.3 of the first pass's 230.2 (72 %) and 74.3 of the second's 132.3. Re-tuned without it the alpha shifts are -0.046 and +0.118 rather than -0.123 and +0.167, and the worst unseen delay excess falls from 2.48 to 1.65.
     - medium
     - Each pass's largest share of the objective is in the .tune summary and in reports/devices_tt.md. No point is dropped. A loss that bounds one point's share would be a change to the plan and is not made here.
     - reports/devices_tt.md. Named in the closing note.
   * - W2
     - Halving the integrator's step moves two figures by more than 0.1 % at points no test covers: the lvt VPWR charge at 1.5 ns into 166 fF by 0.185 %, and the lvt main VGND peak at 122.5 ps into 9.11 fF flips sign between two lobes equal within 0.003 % (6.8 uA, under the 20 uA floor).
     - low
     - Not fixed. The halving test covers the hd pair only.
     - Pending row isupply:inverter:halving-lvt.
   * - W3
     - The report named the worst point of the second pass only.
     - low
     - The report names the worst point of each pass.
     - reports/devices_tt.md.
   * - W4
     - The tuning's seconds are measured by the clock, with three passes side by side, and were called CPU.
     - low
     - The report and make bench call them the tuning time on one thread.
     - reports/devices_tt.md, bin/bench.
   * - W5
     - doc/plan_changes.rst said the coarse run steps at four times the step. It steps at the ramp over 160 during the edge, 1 to 21 times the final step.
     - low
     - The text gives the code's rule.
     - doc/plan_changes.rst.
   * - W6
     - Row I2 cited a delay of -8.66 ps that no run of this build gives.
     - low
     - I2 cites the hd inverter's peaks from this build.
     - This table.
   * - W7
     - Plain relative RMS errors are led by near-zero figures (the lvt unseen VPWR charge reads 635 % before and 567 % after).
     - low
     - The report adds the RMS of each figure's errors over its bound.
     - reports/devices_tt.md.
   * - W8
     - Pending rows paired a magnitude percentage with a signed difference for negative peaks ("+53.8 % (-48.1 uA)").
     - low
     - The difference is given in size, with the percentage's sign.
     - tests/listed.test (listed-reference-2).

The equivalent-inverter reduction
---------------------------------

The rows below are this step's own findings. Prediction figures are from reports/equinv_tt.md, written by the CI build of commit f89707c, and the second simulation's are those that tests/reduced.test printed in the CI runs of f89707c and 88e5937.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The issue's second simulation draws the folded nand4_1 stack as one nfet_01v8 of 0.65 um at 0.6 um, which keeps W/L. ngspice puts it in model bin nshort_model.37, while the cell's devices and the fit that the fold takes are in nshort_model.40. At 53.13 ps into 3.037 fF, input rise, that device gives 69.25 ps and 47.44 ps of delay and transition where the same arc with the fold at 0.65 um and 0.15 um and m = 0.25 gives 83.15 ps and 69.49 ps.
     - medium
     - Both are drawn. The multiplier form is the device that the fit stands for, so it parts the reduction's error from the fits'. The full cell gives 66.21 ps and 63.55 ps, the multiplier form 83.15 ps and 69.49 ps (+25.6 % and +9.3 %, the reduction's error), and the integrator 80.30 ps and 77.71 ps (-3.4 % and +11.8 % against the multiplier form, the fits' error).
     - tests/reduced.test (reduced-ngspice-1 and -5, reduced-netlist-6).
   * - T2
     - The fold 1/W = sum(1/Wi) makes a stack as weak at every bias as its narrowest share. At a slow input the switching device turns on while the held devices are fully on, and the real stack passes much more than a quarter of one device's current. nand4_1 A with B = C = D = 1, input rising at 1.5 ns into 0.5 fF, reads 40.34 ps in ngspice and 119.19 ps from the reduced chain, and the D arc 70.06 ps against 285.55 ps.
     - high
     - Not fixed. The fold is the plan's and the thesis's rule, which this step measures. The four nand4_1 arcs stand in signoff/pending with their worst figures.
     - reports/equinv_tt.md. Pending rows isupply:equinv:sky130_fd_sc_hd__nand4_1/...
   * - T3
     - xnor2_1 A with B = 1 drives Y both directly and through the NAND at a_47_47#, so no stage of the chain holds only devices gated by one switching node, and the plan gives no rule for the group.
     - medium
     - The reduction lists such an arc by name with the reason and reduces the cell's other arcs. No built cell has one.
     - tests/equinv.test (equinv-stage-6, equinv-norule-1 to -3). Pending row isupply:equinv:mixed-groups.

Review of the equivalent-inverter reduction
-------------------------------------------

A reviewer who had no part in the change read the plan's Part 3, its review rows R11 and R12, section 4.3 of the thesis and the change (doc/plan_changes.rst, tcl/equinv/equinv.tcl and the chain procs of tcl/equinv/inverter.tcl) before the fixes, and worked the cases below on the built tree with the project's procedures and its own ngspice runs, at most two at a time. It found the folding right on all eight cells' netlists by hand (the nand4_1 stack 0.1625 um, clkinv_8 3.36 and 12 um, a21oi_1 and nor3_2 0.325 to 1.3 um), buf_1 and the chains reduced to two and four stages with each load equal to the next stage's input capacitance, each later stage's input crossing equal to the stage before's output crossing (lvt chain at 30 ps into 2 fF: 48.23, 79.18 and 101.96 ps), and the pin capacitances within 1.5 % of the Liberty's. It did not check the plot, hidden events or the 5 V chain in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Half the gate of a device held on, and the overlap of one held off, went to the rail of the device's polarity, but the far plate is the gate, a side input whose source is outside the cell. nand4_1 D rising with A, B and C high, 10 ps into 0.5 fF: the side sources deliver 1.22, 1.17 and 1.16 fC in ngspice, the VGND charge reads 8.21 fC and the reduced chain gave 4.34 fC. Input falling it read 0.41 fC against 4.16 fC.
     - high
     - Such capacitance is held: it loads the output like the load and adds to no rail. A plate on an inner node draws from the rail of that node's level. The same point gives 9.03 fC and 0.02 fC with the fix, from a Tcl run of inverter::chain on the nand4_1 reduction that the code of f89707c writes, over the second-pass fits of the same build (the script is not committed).
     - tests/equinv.test (equinv-nand4-3 by hand, equinv-chain-6 for the rail charges).
   * - N2
     - NL counted every device of the node's network that was off in the cut state, so parallel fingers of one input counted twice. nor3_2 A with B = C = 0 gave a swing of 0.5 at both p stack nodes where the thesis gives 1 (one port high) and an operating point gives 0.77 and 0.78. Its delay at 10 ps into 0.5 fF read 72.0 ps against 83.6 ps in ngspice.
     - medium
     - NL is the fewest off devices on any path from the node to its rail, so that fingers count once. nor3_2 A and a21oi_1 A2 now give 1.
     - tests/equinv.test (equinv-swing-1 and -2).
   * - N3
     - One arc without a rule stopped the whole cell and the command, so xnor2_1 would lose the four arcs that reduce.
     - low
     - An arc that no rule covers is left out and stands by name with the reduction's reason. A fault of the inputs, such as a missing fit, still stops the cell.
     - tests/equinv.test (equinv-norule-1 to -3).
   * - N4
     - The overlap of a switching device at a swinging inner node counted twice in the pin's input capacitance but went to the rail in the integrator, about 0.16 fF on nand4_1 D.
     - low
     - The overlap at each terminal couples input and output by that terminal's swing in both.
     - tests/equinv.test (equinv-nand4-3, equinv-nand4-4).
   * - N5
     - The thesis's swing VDD / NL gives 1 at the inner nodes of nand4_1 D, where an operating point puts them at 1.49, 1.46 and 1.44 V (0.81 to 0.83 of the supply) as the held devices drop a threshold.
     - low
     - Not adopted. The swing is the thesis's, which this step measures, and the D arc's error stands with the arc.
     - Pending row isupply:equinv:sky130_fd_sc_hd__nand4_1/D/A1B1C1.


The current profiles
--------------------

The design review of the plan gives X1 to X6 in its fourth round. The rows below carry X1 to X4, which this step covers, with the tests that cover them here, and add K1 to K6, which this step's own runs showed. X5 and X6 belong to the playback at unseen points and are carried in the section on the playback below. The figures of K1 to K6 came from the code before each fix: K1 from tests/profile_ngspice.test, K2 from tests/reconstruct.test, and K4 to K6 from `bin/isupply profiles tt` on development characterisations of this step's code on this machine, which were not committed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - clkinv_8 A rise at 10 ps into 1711 fF keeps about 3.9 fC of the window's VPWR charge inside the band after the end point.
     - high
     - A tail piece from the end point to the window's end, and a head piece from the window's start to the first zero point, so that the pieces add up to the window's charge.
     - tests/built/profiles.test (built-x1), tests/reduce.test (reduce-pieces-1 to -3), tests/profile_ngspice.test.
   * - X2
     - A two-lobe hidden event has more pieces than knots, so one knot a lobe cannot hold every piece's charge.
     - high
     - One free knot a piece, solved for its charge.
     - tests/reconstruct.test (reconstruct-pieces-1), tests/built/profiles.test (built-x2).
   * - X3
     - A lobe that the nearest shape lacks is warped onto an interval of zero width.
     - high
     - A shape for every signature on the grid, and a lobe that a shape lacks taken from the nearest shape that has it.
     - tests/reconstruct.test (reconstruct-mixed-1 to -5), tests/built/profiles.test (built-x3).
   * - X4
     - A flat slow peak rebuilt with a sloped envelope puts its largest value 5 to 6.5 ps off the stored peak time.
     - medium
     - Half-height times as warp points and the peak's factor held between the shape's 90 % points.
     - tests/reconstruct.test (reconstruct-flat-1), tests/built/profiles.test (built-x4).
   * - K1
     - Over the lead the current less its mean is rounding noise of about 1e-16 A, and the last zero crossing before the first lobe fell anywhere in it (clkinv_8 A fall VPWR, 122.5 ps into 29.25 fF, at -131.99 ps where the input starts at -112.27 ps).
     - medium
     - The first zero point is no earlier than the input's start.
     - tests/extract.test (extract-lead-1).
   * - K2
     - The shape's tail, sampled evenly some 12 ps apart, gave a tail that falls within a few picoseconds of the end point 0.011 to 0.012 fC that no knot could remove.
     - medium
     - The head's and the tail's samples crowd towards the event by a logarithmic spacing.
     - tests/reconstruct.test (reconstruct-extracted-1).
   * - K3
     - A lobe that only one grid point has can come from no other shape, so that grid point could never be rebuilt.
     - medium
     - The lobe takes the grid point's own shape, and the report counts such grid points.
     - tests/reconstruct.test (reconstruct-mixed-4, -5).
   * - K4
     - A lobe below 10 % of the main peak had no peak point, and its rebuild scaled to its charge rose past that height (clkinv_8 A fall VGND, 87.8 ps into 0.5 fF, to 1.18 times it).
     - medium
     - Every lobe keeps its extremum as its peak. The half point follows the last peak above 10 %.
     - tests/extract.test (extract-band-2).
   * - K5
     - With half-height times alone, a neighbouring grid point's shape carried too much charge between the half point and the end point, its knot came out negative and the current changed sign outside the band (nand4_1 B rise with A = C = 0, D = 1, 10 ps into 0.5 fF, from the 23.05 ps shape).
     - medium
     - The times at 25 % and 10 % of each peak on both sides are stored and are warp points.
     - tests/extract.test (extract-halves-1), tests/reconstruct.test (interpolation and invariant cases carry the levels).
   * - K6
     - A free knot far from its neighbours, negative or large, changed the sign of its piece or raised a hump past the peak, as in the tail of clkinv_8 A fall VGND, 122.5 ps into 0.5 fF (a knot of 12,350 and a 12 uA hump for 0.0022 fC).
     - medium
     - A knot outside zero to twice its neighbours' mean takes that mean, and a triangle over the piece adds the charge it lacks. A triangle that would drive the piece past the band against its charge, or past the main peak, stops the rebuild with the piece named.
     - tests/reconstruct.test (reconstruct-hat-1 to -5).

Review of the current profiles
------------------------------

A reviewer who had no part in the change read the plan's Part 4, its Checks and Faults tables, the review rows R3, R6, R9, R10 and X1 to X6, the change as built at commit 1e22988 (doc/plan_changes.rst, doc/profiles.rst, tcl/profiles/ and the tests) and worked the cases below. It ran the four unit test files, the profile build of clkinv_8 on the characterisation of that code, Tcl scripts on copies of the characterisations, and three ngspice decks of its own made from the clkinv_8 A rise job deck on one thread: a 35-point slew sweep, a 7 by 7 copy of the base grid with its 36 cell centres, and one point at 1217.4 ps into 0.5 fF. It found the first zero point at the input's start at all 576 clkinv_8 grid points, each corner's stored points returned exactly at grid points, own-shape lobes only at grid points whose signature is unique, the verdicts unchanged by the library's seven digits, the charge-scaling fault caught on clkinv_8 A rise VGND at 141 of 144 grid points with the words "piece charge", and the pieces within 6.5e-5 % to 0.004 % of meas integ. It did not check the playback, the refinement on profile points, the signoff fault run, the CI time or the library's size.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The triangle added for a negative knot carried charge of the other sign. nand4_1 B rise with A = C = D = 0, VPWR at 10 ps (one lobe of -127.05 uA, band 1.27 uA) rebuilt from the 23.05 ps shape took a triangle of +38.4 uA and reached +24.99 uA, 19.7 times the band. Off the grid, at 136 ps into 3.8 fF on the reviewer's grid, a triangle of +1.228 mA gave +977.6 and -1510.8 uA.
     - high
     - A triangle that would drive its piece past the band against the sign of the piece's charge, or past the main peak, stops the rebuild with the piece named, on and off the grid. The grid point then misses and its rail is left out.
     - tests/reconstruct.test (reconstruct-hat-3 to -5, a case just past and just inside the band and one past the main peak).
   * - L2
     - Adding the nearest free grid point for every grid point that missed, four rounds, left 96 and 93 of 144 clkinv_8 grid points as shapes and the rails still missed, and 35 of 128 nand4_1 rails with a shape at every grid point.
     - high
     - At most two shapes a round for four rounds after the corners, the middle and one a signature. What misses after that is the method's miss and is listed. The report gives the shapes of every rail.
     - reports/profiles_tt.md (shapes a rail), signoff/pending (isupply:invariant rows).
   * - L3
     - The lobe and peak pairing of a mixed grid cell changes at a grid line, so interpolation jumps or stops across it. lvt chain A fall VPWR at 15.18 ps has its main peak 227.3 uA at 11.39 ps on the load line 3.46218 fF and 253.8 uA at 32.51 ps just below it, and the rebuild off the line stops. A synthetic cell with lobes + - + at three corners and + - at one jumps from 256 uA at 32 ps to 300 uA at 76.7 ps across 1e-6 ps of slew.
     - high
     - Not fixed in this step. One pairing a grid cell from all four corners, used on its edges too, with a continuity test across every edge of a mixed cell.
     - signoff/pending (isupply:profiles:pairing-continuity).
   * - L4
     - Inside a grid cell whose corners have their half point in different lobes, interpolation gives two half points (37 of 121 clkinv_8 A rise VPWR cell centres, 16 of them in cells not counted as mixed), and profiles::check rejects the list. At 1217 ps into 0.5 fF the rebuild has a second positive peak of 31.6 uA where ngspice has one of 50.3 uA.
     - medium
     - Not fixed in this step. One half point a significant lobe, or a change of signature counted as a mixed cell, and the interpolated points checked.
     - signoff/pending (isupply:profiles:half-points).
   * - L5
     - The end point jumps on a flat tail whose current barely changes: clkinv_8 A rise VPWR at 440.8 fF has its end point at 73.9 ps at 10 ps and at 502.9 ps at 23.05 ps, and the tail piece goes from 3.318 to 0.626 fC, since the band follows the main peak.
     - medium
     - Not fixed in this step. An end point against the last lobe's own extremum or an absolute floor, or none in the time bounds of the refinement.
     - signoff/pending (isupply:profiles:end-point).
   * - L6
     - The invariant compares the interpolated points with the stored ones, which agree by construction at a grid point, and does not measure the rebuilt waveform's own zero points. Re-extracted, a rebuild that passed had a zero point 0.46 ps off and another an extra significant peak.
     - medium
     - Not fixed in this step. The rebuild re-extracted and its zero points, count of significant peaks and end point compared.
     - signoff/pending (isupply:profiles:remeasured-invariant).
   * - L7
     - Off the grid a free knot can lift the rebuilt current above the interpolated peak: on the reviewer's 7 by 7 grid, clkinv_8 A rise VGND at 185.9 ps into 57.63 fF gave 1154.9 uA against an interpolated 962.9 uA (+19.9 %) and ngspice's 1024.9 uA. On the build's 12 by 12 clkinv_8 library the two kept rails hold their peak at every cell centre.
     - medium
     - Not fixed in this step. The playback at unseen points judges it, and a check of every cell centre of the build needs no ngspice.
     - signoff/pending (isupply:profiles:off-grid-knots), make check-profiles.
   * - L8
     - The profile check passed a library with no events beside an invariant file whose rails held.
     - medium
     - Every rail that held the invariant when built must be in the library.
     - tests/profile_build.test (build-unlisted-8).
   * - L9
     - profile_ngspice-clkinv-1 expected the VGND signature without the later lobe's peak.
     - low
     - The expectation carries the peak of every lobe.
     - tests/profile_ngspice.test (profile_ngspice-clkinv-1).
   * - L10
     - The figure of a lobe without a peak measured a sign with no lobe at all, the piece figures came from two pieces, and the notes said that only shape currents are stored where the library stores the kept shapes' times.
     - low
     - The figure is current of a sign with no lobe against the band, both piece figures come from the piece furthest past its bound, and doc/profiles.rst says which shapes carry times.
     - tests/profile_build.test (build-broken-2).

The profile playback
--------------------

The rows below carry X5 and X6 of the plan's review and add U1 to U6, which this step's own runs showed. The figures of U1 to U5 came from development builds of this step's code on this machine, which were not committed, and from the tests named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X5
     - A 64-sample rectangular pulse in 1024 points has a null every 16th bin, where tcllib's DFT returns 0.0 and the closed form 2.5e-15, so a per-bin relative bound of 1e-9 fails a correct DFT.
     - low
     - Every spectral error is taken relative to the spectrum's largest magnitude. The tests measured 2e-16 to 5e-16.
     - tests/spectrum.test (tone, pulse, linearity, shift).
   * - X6
     - With the charge-solving envelope, current written in mA where uA is declared was expected to give peak errors of only +17 to +37 %, which a small event's 20 uA floor would hide.
     - medium
     - The fault names the large event clkinv_8 A rise VGND. With this step's envelope every rebuild of that event stops on its head piece instead, as the band shrinks with the currents while the head's charge does not, and the fault is caught there at every unseen point.
     - [[fault]] profile_current_unit in signoff/sky130hd_tt.toml, doc/plan_changes.rst ("The current-unit fault").
   * - U1
     - The played waveform's times were shifted back by the window's start with the wrong sign, so every clkinv_8 point missed by 30 to 80 ps on its zero time and by up to 1.86 ns on its peak time.
     - high
     - The played times are the PWL's plus the window's start.
     - tests/playback_ngspice.test (zero points of the played waveform within 1e-3 ps of the rebuilt ones).
   * - U2
     - The transistor side took its peaks from the extraction's peak points, which leave out current inside the band, while the playback's meas takes the whole window, so a rail with no negative lobe and a main peak above 2 mA could fail on its negative peak by the band.
     - medium
     - Both peaks of the transistor run are its sample extremes over the window less the leakage.
     - tests/playback_rows.test (playback-transistor-1 to -3).
   * - U3
     - The parser of the playback's measure lines accepted a log with an ngspice error line when every source line was whole, a source number written with a leading zero, and a second closing line.
     - medium
     - The parser fails on any line that voids a job, on a number with a leading zero and on a second closing line.
     - tests/playback.test (playback-output-6, -7, -9, -10).
   * - U4
     - tcllib's DFT runs in Tcl, and a hidden event's window of several nanoseconds put 65536 samples through it for each trace, 9.4 s a plot.
     - low
     - A plot and its DFT end where the later end point of the two runs is as far again from the window's start, both runs cut alike. The plots of all events took 42 s.
     - doc/profiles.rst (Plots and spectra), tests/spectrum.test.
   * - U5
     - A rail whose rebuild stopped at one point showed that stop as its worst figure ahead of larger misses at other points. Once judged figures came first, a rail that missed only by its stop showed a passing figure as its worst (nand4_1 C with A = 0, B = 1, D = 0, input fall, VPWR: positive peak +14 %, 0.373 uA against 20 uA).
     - low
     - The worst is the judged figure of largest ratio where it misses or no rebuild stopped, and otherwise the first stop. A row counts the stops beside the worst figure.
     - tests/playback_rows.test (playback-outcome-4, -4b, -4c).
   * - U6
     - The rebuilt profile's end point does not lie where its own waveform enters the band: the synthetic two-lobe event at 31 ps into 4.2 fF gives it at 156.79 ps, where the waveform reads -2.83 uA against a band of 3.16 uA and entered it at 156.39 ps, which moves the pieces beside it by 0.0012 fC.
     - low
     - Not fixed in this step. It is a case of the invariant measuring interpolated points rather than the rebuilt waveform (L6). The playback judges no end point.
     - signoff/pending (isupply:profiles:remeasured-invariant).

Review of the profile playback
------------------------------

A reviewer who had no part in the change read the plan's Part 4, its Checks and Faults tables and the refinement paragraph, the review rows R6, R10 and X1 to X6 and, in this file, S1, S2 and C8, the issue, the change (doc/plan_changes.rst, doc/profiles.rst and the code of the refinement, the unseen points, the playback, the judgment, the plots and the fault) and a development build of commit 44cb27e's code. It ran make check-profiles with and without the unit fault's patch, the profile build of clkinv_8 with the patch, the playback, playback_rows, unseen and refine tests, Tcl scripts over the build's files and 13 ngspice runs of its own on one thread. It found the unseen points redrawn from each cell's seed equal to the stored ones on all 70 event edges, every point inside the grid and off its lines, a point inside a mixed cell of each rail on all 44 edges with mixed cells, the played peak times equal to the interpolated ones, and figures exactly at their bounds passing. It did not run signoff, make check, the characterisation or the plots, and did not check the DFT tests, the report's table, the breakpoint hazard or the CI time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The step rule does not settle times. Of 23 rails left out, 14 failed on one lobe's peak time only, with the transistor current within 1 % of its peak at the played time, and 13 of those runs used an 8 ps step. nand4_1 B with A = 0, C = D = 1, input rise, VGND at 110.4 ps into 0.5 fF peaks at 22.54 ps at 8 ps and at 17.83, 15.48, 14.94 and 15.01 ps at 4, 2, 0.5 and 0.125 ps, each halving moving its 12.1 uA peak by less than the 1 uA floor.
     - high
     - Not fixed in this step, since settling times would lower the steps of every hidden event over its long window. The peak-time rule of M2 judges such a peak against its plateau.
     - signoff/pending (isupply:profiles:step-times).
   * - M2
     - A flat peak has no sharp time. nand4_1 A with B = 1, C = 0, D = 1, input fall, VPWR at 89.42 ps into 0.5 fF stays within 0.5 % of its 18.46 uA peak from 42.31 to 67.07 ps in a 0.25 ps run, and a rebuilt peak at 64.27 ps inside that stretch missed by 4.96 ps against 2.97 ps.
     - medium
     - A peak time is judged from the transistor run's plateau, where its current stays within the band of that peak, with no error inside it. The extraction keeps each peak's plateau.
     - tests/extract.test (extract-plateau-1, -2), tests/playback.test (playback-bound-peak_time cases, playback-shifted), doc/plan_changes.rst ("Peak times on a plateau").
   * - M3
     - The significance rule failed waveforms that agree when a lobe that both sides have sits at 10 %: a -101 uA lobe against a -99 uA one, each about 17.9 fC, failed "charge against none" by 17.9 fC.
     - medium
     - A paired lobe significant on one side only is judged on both sides' charges. Only a significant lobe with no partner counts against zero.
     - tests/playback.test (playback-below-1 to -3), doc/plan_changes.rst ("A lobe significant on one side only").
   * - M4
     - The extraction clamps a first zero point with no crossing before it to the input's start. A 15 uA dip (0.13 fC) on the transistor side only paired its second lobe, zero at 10.57 ps, with the playback's first, clamped at -80 ps, and failed on that zero time. The build shows no instance.
     - low
     - Not fixed in this step. A zero time judged only where it is a crossing on both sides.
     - signoff/pending (isupply:profiles:clamped-zero).
   * - M5
     - The unit fault is caught because the rails it leaves out are not listed. With its two rows added to signoff/pending, make check-profiles passed with the patch applied, and the peak error of X6 never occurs.
     - medium
     - The fault entry and doc/plan_changes.rst give the mechanism as found. A listed row stands for a measured miss of the clean build, as for the invariant's fault.
     - doc/plan_changes.rst ("The current-unit fault").
   * - M6
     - nand4_1 D with A = B = C = 1, input rise, VGND at 32.43 ps into 0.903 fF is a real rebuild error: a 0.125 ps run peaks at 19.24 ps, the rebuild at 23.17 ps and 139.1 against 124.7 uA, as the corners' largest value moves from an early spike to a later plateau. At the interval's centre the error is 0.66 of the playback bound and a third of the way along 2.06 of it.
     - low
     - The check stands. doc/profiles.rst no longer presents the centre test as a bound on the whole interval.
     - signoff/pending (the event's rail and the interval's refinement row).
   * - M7
     - The two sides integrate different windows, apart at 426 of 438 rail points by up to 1405 ps (nand4_1 B with A = 0, C = 1, D = 0, input fall, 800 ps), with at most 0.0034 fC of transistor charge outside the shorter.
     - low
     - Not fixed in this step.
     - signoff/pending (isupply:profiles:playback-window).
   * - M8
     - measure::opposite_peak starts from 0.0, so a rail that never goes below zero has a negative peak of minus its leakage rather than its least sample less the leakage (-0.16 pA at nand4_1 D with A = B = C = 1, input rise, VGND).
     - low
     - Not fixed in this step. It cannot change a verdict at the 20 uA floor.
     - signoff/pending (isupply:profiles:opposite-peak).
   * - M9
     - This file had no rows for the playback and still said X5 and X6 were not built, and doc/profiles.rst gave the first half's results.
     - low
     - This section, and the results of this step's CI build in doc/profiles.rst.
     - This file, doc/profiles.rst (Results).

The largest step at the edge's breakpoints
------------------------------------------

The issue of the playback asked that every breakpoint of the input edge stand at least a tenth of the step from a whole number of steps, since a straight-ramp probe had stopped ngspice with "timestep too small". The row below is this step's own finding, from ngspice runs on one thread outside the build.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1a
     - ngspice restarts its step after every breakpoint at a tenth and doubles, so a stretch between breakpoints that is a whole number of steps and a half long ends a rounding error short of the next breakpoint, and the step forced onto it fails to converge. The rounded edge itself stopped so at 1.5 ns and 0.25 ps in 7 of 8 runs (clkinv_8 A at 2.72312 ns, nand4_1 D at 2.61375 ns), and 37 of 240 placed straight-ramp probes stopped, the nearest to the issue's point clkinv_8 A rise at 122.625 ps into 0.5 fF at 0.25 ps. One shift of the edge moves none of the 33 stretches inside it, and at none of the grid's seven slews does one offset clear every step of the ladder.
     - high
     - The largest step of each point is the first of its step, 4095/4096, 4094/4096 and so on of it that keeps every breakpoint and the window's end 1e-17 s from ngspice's modelled time points at every step of the study. Forced steps of 1e-20 s stopped runs and 1e-19 s and more ran. Of 1890 grid points of two cells over the ladder, 1620 keep their step, 252 take 4094/4096 and 18 take 4095/4096.
     - tests/deck.test (largest-step and clearance cases), tests/edge.test (edge-ngspice-4, -5), doc/characterisation.rst (Time steps).

Review of the largest step
--------------------------

A reviewer who had no part in the change read commit 2bc1541, the paragraphs on it in doc/characterisation.rst and doc/plan_changes.rst, and the breakpoint handling of dctran.c in two public copies of ngspice, and wrote a replica of ngspice's step choice that matched ngspice-45's time vector to 2.6e-23 s at all 35630 points of one run and to a thousandth of the step in 140 random runs. It ran the old and the new deck at the stopping points, 147 random and extreme points on the new deck, and the replica at 756 grid cases and 600 random points. It did not read build/, and did not check extended hidden-event windows, the chains or the playback deck.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E2
     - The model started every stretch at a tenth of the largest step, where ngspice starts at the lesser of twice the last forced step and a tenth of the lesser of the cut step and the stretch. At nand4_1 A with B = C = D = 1, both edges, 996.288 ps into 0.5 fF at 0.25 ps, the rule kept 4096/4096, ngspice forced steps of 3.7e-22 to 4.2e-22 s onto five head-corner breakpoints and stopped at 1.70124 ns.
     - high
     - The model carries ngspice's step from stretch to stretch and matched the reviewer's replica at 10,500 breakpoints of 300 random points within 4e-6 of the largest step. It gives 0 s at the failing point at 4096/4096 and 5.531e-15 s at 4095/4096, which the point then takes and runs.
     - tests/edge.test (the failing point), tests/deck.test.
   * - E3
     - The unit tests compared the model with sums of the model, not with ngspice. ngspice's last step onto the window's end at the fastest slew at 8 ps was 4.023 ps against the model's 5.667 ps, and in 41 of 140 random runs its least step onto a breakpoint was below the model's clearance.
     - medium
     - The model's values in the tests are taken from ngspice's time vector at one fast and one slow point.
     - tests/deck.test.
   * - E4
     - The window's end is kept clear only where ngspice's error control cuts no step: at clkinv_8 A fall, 10 ps into 0.5 fF at 8 ps, one step held at 7.73 ps shifted every later point by 0.267 ps. The run ended normally.
     - low
     - The comments of deck::clearance and job::stop say so.
     - tcl/run/deck.tcl, tcl/run/job.tcl.
   * - E5
     - The reported bound of 0.0027 % on figure changes held for the step study's figures, but leakage_energy moved 0.041 % at clkinv_8 A rise, 1.5 ns into 0.5 fF at 1 ps, and integral_vpwr up to 0.0044 %.
     - low
     - The bound is given with the figures that it covers: 0.0027 % for the step study's figures, and 0.041 % for leakage_energy at that point.
     - This row.
   * - E6
     - edge-ngspice-4 passes with the step as the largest step too, so it guards nothing in this change.
     - low
     - It stays as the record of the issue's point, and the failing point of E2 is the test that fails under the old rule.
     - tests/edge.test.
   * - E7
     - deck::clearance accepted breakpoints out of order and a foot before zero, and failed on an empty or garbled list only with Tcl's own errors.
     - low
     - The list is checked to be numeric, increasing and above zero.
     - tests/deck.test.
   * - E8
     - No test took job::largest_step just past the floor.
     - low
     - Cases just under and just over the floor that take 4095 and 4096.
     - tests/deck.test.

Statements on paths, parasitics and windows
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Nothing said that single-cell paths into falling load pins miss the 10 % path bound, that the libraries hold no layout parasitics, or that two more events outgrow their window.
     - medium
     - Words in signoff/pending, doc/characterisation.rst and the README.
     - signoff/pending.
