Current profiles
================

This note describes the supply-current profiles as built (architecture Part 4). Every transient job of the characterisation extracts the profile of each rail from its own waveform before the waveform is deleted. The profile library of each cell holds the points and piece charges of every grid point of every event with a few reference shapes, and a reconstruction at any slew and load inside the grid aligns a shape to interpolated points and scales it to the interpolated charges. Each event is then played back in ngspice at unseen slews and loads against direct transistor runs, and only what meets its bounds there stays in the library. doc/plan_changes.rst gives where the step reads the plan in a particular way.

Design
------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Part
   * - tcl/profiles/extract.tcl
     - the points, pieces, powers and shape of one rail, sourced by the reduction of every job
   * - tcl/profiles/library.tcl
     - the events of a characterisation, the library's JSON writer and reader, point counts and mixed grid cells
   * - tcl/profiles/reconstruct.tcl
     - interpolation, lobe alignment in mixed grid cells, reference shapes, the time warp, the amplitude envelope and the invariant
   * - tcl/profiles/build.tcl
     - the library of one cell with the invariant of every event and rail, the check and the pending rows
   * - tcl/characterise/unseen.tcl
     - the unseen profile points of every event edge, drawn and run with the characterisation
   * - tcl/characterise/refine.tcl
     - the grid refinement, on delay, slew and the profile points of both rails
   * - decks/playback.sp, tcl/profiles/playback.tcl
     - the playback deck, its jobs, the transistor side, the rows of rails left out and the plots
   * - tcl/profiles/replay.tcl
     - the reduction of a playback job, which the runner calls in place of the transient reduction
   * - tcl/profiles/judge.tcl
     - lobes, their pairing and the figures of one rail at one point against their bounds
   * - tcl/write/profile_plot.tcl
     - the DFT on a uniform 1 ps grid and the gnuplot PNG of an event
   * - tcl/write/profile_report.tcl
     - reports/profiles_tt.md

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Command
     - What it does
   * - ``bin/isupply profiles tt [cell ...]``
     - writes build/profiles/tt/<cell>.json and <cell>.invariant from the characterisation, after the playback of every rail that holds the invariant
   * - ``bin/isupply check-profiles tt [cell ...]``, ``make check-profiles``
     - plays back every rail of every library at its unseen points and fails where one misses, or where a rail left out does not stand in signoff/pending as the build gives it
   * - ``bin/isupply profile-plots tt``
     - draws every event that a library holds into build/reports/profiles/tt/
   * - ``bin/isupply profile-check tt``
     - rebuilds every event and rail of every library and fails where the invariant misses, or where a rail left out does not stand in signoff/pending as the build gives it
   * - ``bin/isupply profile-report tt``
     - prints the report
   * - ``make profiles``
     - the libraries, one target a cell, and build/reports/profiles_tt.md

`make` builds the libraries. `make check` runs the profile check and the playback check after the libraries and then the tests of tests/built/, which read the build's libraries.

Extraction
----------

The reduction takes each rail current as the cell draws it, into the cell at VPWR and out of it at VGND, with time zero at the input's 50 % crossing. The mean current over the lead before the input moves is the leakage, and it is taken off every value. The main peak is the extremum of largest magnitude with its sign, and the band is 1 % of it.

* A lobe starts when the current leaves the band on the side opposite to the present lobe. Its zero point is the last zero crossing before that, and never earlier than the input's start, because over the lead the current less its mean is rounding noise.
* A significant peak is a local extremum of the lobe's sign above 10 % of the main peak. Two peaks count apart only when the current falls by 10 % of the main peak between them.
* The half point is where the current falls to half of the last peak. The end point is where it enters the band for good.
* The half-height times on both sides of each peak are stored as well. Where the current between a peak and its neighbouring point does not fall to half, the time of least magnitude between them stands.

The pieces run from the window's start to the first zero point (the head), between consecutive points, and from the end point to the window's end (the tail). Their sum is the rail charge over the window less the leakage, so with the leakage it equals the integral that internal power uses. The average current between consecutive zero points, Ppeak as the largest VDD i(t) and Pav as VDD/T times the integral of i(t) over the window T are stored too, both powers with the leakage in.

Every lobe keeps its extremum as a peak point even below 10 % of the main peak, so that a rebuild holds its height. Besides the half-height times, the times where the current passes 25 % and 10 % of each peak on both sides are stored as warp points.

The shape of a grid point is its current at 256 samples. Each segment between consecutive warp times (the window's ends, the points, the half-height times and the lower levels) gets an equal share of the samples. Inside a segment they are uniform, but in the head and the tail they crowd towards the event by a logarithmic spacing, because a tail can fall within a few picoseconds of the end point and then last nanoseconds. The reduction stores only the currents, since the times follow from the points, and the library stores the kept shapes with their times.

Library
-------

build/profiles/tt/<cell>.json declares its units (ps, uA, fC, uW and fF for loads) and its provenance (the hash of the cell's deck keys, the ngspice version and the commit). For every event edge and rail it holds the profile of every grid point and the reference shapes. A shape is kept at the four grid corners and at the middle grid point, and for every signature of point kinds and signs on the grid that these lack, at the grid point with that signature nearest the middle. Where a grid point then misses the invariant, up to four rounds each add the nearest free grid point of the first two that miss.

Reconstruction
--------------

Points, half-height times, piece charges, the window's ends and the leakage are interpolated bilinearly over the grid cell around the slew and load, and linearly in slew for a hidden event. Points are matched by their place in the sequence.

Where the corners of a grid cell differ in point count or in the sign of the main peak, the lobes are aligned before they are interpolated. Corners with the same sequence of signs keep their places. Otherwise each corner is anchored on its largest peak of the sign of the corners' main peaks added together, and its other lobes keep their time order on both sides. A lobe absent at a corner counts there as one of zero charge whose points stand at the neighbouring zero point, and lobes of zero width are dropped, so reconstruction at a grid point returns its stored points exactly.

The shape is the nearest reference shape, in log slew and log load, whose signature matches. A lobe that it lacks takes its shape from the nearest shape that has it. The shape is warped piecewise linearly in time so that its points, half-height times and lower levels land on the interpolated ones. The amplitude envelope holds each peak's factor flat between the warped shape's 90 % points around that peak, gives every other point the factor of its nearest peak, and has one free knot a piece, solved so that the piece holds its interpolated charge. A knot below zero or above twice its neighbours' mean takes that mean, and a triangle over the piece adds the charge that it lacks. A triangle that would drive its piece past the band against its charge, or past the main peak, stops the rebuild with the piece named.

Invariant
---------

At every grid point we rebuild the profile with that grid point's own shape excluded and ask for the following.

* The stored zero points come back exactly.
* The largest positive and the largest negative value of the rebuilt waveform and their times equal the stored ones within 1e-9 of the peak and of the window.
* Every stored piece charge is kept within 0.5 % or 0.01 fC.
* The stored pieces with the leakage agree with ngspice's ``meas integ`` over the window within 0.5 % or 0.01 fC.
* The current changes sign outside the band only at the stored zero points.

A lobe that only one grid point has can come from no other shape. There it takes that grid point's own shape, the invariant is still asked of the rest of the rebuild, and the report counts such grid points. A rail that misses is left out of its library and stands in signoff/pending as isupply:invariant:<cell>/<pin>/<side state>/<edge>/<rail> with its first failing grid point.

Refinement on profile points
----------------------------

The grid refinement of the output arcs (doc/characterisation.rst) tests every interval centre on the profile points of both rails as well as on delay and slew. A centre misses where the mean of its four corners is off its own run by more than 2.5 % or 10 uA in a peak value, 2.5 % or 1 ps in a zero-point or peak time, or 2.5 % or 0.5 fC in a piece charge. These thresholds are half the playback bounds and are not halved again. Half-point and end-point times are not figures of their own, because the half point changes lobe and the end point jumps on a flat tail inside a cell (review findings L4 and L5), but the pieces around them are.

The centre test samples one point of each interval. It bounds the estimate there and not across the interval: the review found nand4_1 D with A = B = C = 1, input rise, VGND 0.66 of the playback bound off at an interval's centre and 2.06 of it a third of the way along.

An interval whose corners differ in point count or in the sign of the main peak on either rail and edge misses as a mixed cell, and one whose corners agree but whose signature differs between corners or from the centre's misses as a change of structure. Both rank above every numeric miss when the worst intervals are chosen for the index. An axis cures an interval only where the side midpoints' mean meets the centre on every figure and every signature agrees. What still misses after the refinement limit stands in signoff/pending as isupply:refine:<cell>/<pin>/<side state>/profiles with its counts and worst figure. Hidden events are not refined, as their grid is the slews at one load.

Unseen points
-------------

Every event edge of every cell and chain gets unseen points of its own, drawn log-uniformly off its grid lines from a seed of the cell's own (the corner's ``unseen profile_seed`` plus the cell's place among the cells and chains).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Event edge
     - Points
   * - output arc
     - 6, slew and load, each at least a tenth of its interval's log width from a grid line
   * - hidden event
     - 2, slew only, at the least load
   * - either, with mixed grid cells
     - one more inside a mixed cell of each rail, drawn by the seed, where none of the others falls in one

They run at transistor level with the characterisation, at the step rule's step, through the runner and the cache, as pass profile-unseen. A hidden event's points take the longest window that its grid needed and are doubled further where they do not settle. They stay out of the tables, the refinement and the library's deck hash.

Playback
--------

After the invariant, ``bin/isupply profiles`` writes the library, reads it back with its declared units, and rebuilds every rail that it holds at every unseen point of the event. Each rebuilt waveform becomes a PWL current source into a 1 ohm resistor in decks/playback.sp, one job an event edge, run through the runner and the cache with tcl/profiles/replay.tcl as its reduction. The reduction keeps ngspice's meas of the largest and least current and of the integral over the source's own window, and the extraction of the played waveform. A rail that misses at any point is left out of the library, which is written again, and stands in signoff/pending as isupply:profiles:<cell>/<pin>/<side state>/<edge>/<rail> with its worst figure and point.

The transistor side of each point is the unseen run. Its peaks are the extremes of its samples over the whole window and its charge is ngspice's integral over the window, each less the leakage, because the rebuilt profile holds none. Both sides are judged figure by figure, each bound being the larger of a share of the transistor's value and a floor, a figure exactly at its bound passing.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Bound
   * - largest positive and largest negative current
     - 5 % or 20 uA
   * - charge over the whole window, tail included
     - 5 % or 1 fC
   * - time of each zero point and of each lobe's peak
     - 5 % or 2 ps
   * - charge between consecutive zero points
     - 5 % or 1 fC

A lobe runs from its zero point to the next, the last to the window's end, and is significant when its largest peak reaches 10 % of the main peak. Lobes of equal sign are paired in time order as a longest common subsequence, preferring pairs of two significant lobes, then more pairs, then the least sum of zero-time differences. A paired lobe that is significant on both sides is judged on its times and, where both sides have a next zero point, on its charge. Its peak time is judged from the transistor run's plateau, the stretch where its current stays within the band of that peak, with no error inside it. A pair significant on one side only is judged on the charges of both sides, and a significant lobe that nothing pairs counts against one of zero charge. Two insignificant lobes are not compared. A profile played 2.5 ps late then fails on its times, and two lobes whose charge errors cancel fail on their own charges.

``make check-profiles`` plays the libraries back as built. It fails where a rail in a library misses, where a rail left out does not stand in signoff/pending with the build's figures, and where a rail left out is still in its library.

Plots and spectra
-----------------

``bin/isupply profile-plots`` draws every event that a library holds at its first unseen point, the transistor run as its stored shape samples and the rebuilt profile, both rails, over the DFT magnitude of each. The DFT resamples a waveform linearly on a uniform 1 ps grid, pads it with zeros to the first power of two holding at least twice the samples, and scales each bin by the step, so that bin 0 is the charge. The plot ends once the later end point of the two runs is as far again from the window's start, because a hidden event's window of several nanoseconds would otherwise put 65536 samples through tcllib's DFT for each trace. Both runs are cut alike, and frequencies are drawn up to 200 GHz.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Fault
     - Patch
     - Caught by
   * - charge scaling dropped from the envelope
     - tests/faults/profile_charge_scaling.patch
     - ``bin/isupply profile-check``, on the piece charge of clkinv_8 A rise VGND
   * - currents written in mA where uA is declared
     - tests/faults/profile_current_unit.patch
     - ``make check-profiles``, on clkinv_8 A rise VGND, whose rebuild stops on its head piece at every unseen point

Results
-------

The figures below are those of the CI build of commit bdcaa4f (a fresh clone, `HOME=$(mktemp -d) bash .ci/run`, 8 cores, 36 min 59 s), whose report is reports/profiles_tt.md.

.. list-table::
   :header-rows: 1
   :widths: 36 12 16 16 10 10

   * - Cell
     - Event rails
     - Holding the invariant
     - Missing the playback
     - In the library
     - Profile build (s)
   * - sky130_fd_sc_hd__clkinv_8
     - 4
     - 2
     - 1
     - 1
     - 31.4
   * - sky130_fd_sc_hd__nand4_1
     - 128
     - 81
     - 5
     - 76
     - 163.9
   * - isupply_invchain_lvt
     - 4
     - 2
     - 0
     - 2
     - 37.0
   * - isupply_invchain_5v0
     - 4
     - 2
     - 1
     - 1
     - 32.1

The profile check and the playback check passed on all 80 rails that the libraries hold. Of the 60 rails left out, 53 miss the invariant and 7 the playback, and each stands in signoff/pending with its figure. The playback misses are clkinv_8 A fall VPWR (positive peak +5.39 %, 103 uA against 95.7 uA, at 16.09 ps into 23.32 fF), five nand4_1 rails (two hidden events whose second lobe's peak time is 100 and 140 ps early at slews of 410 ps and 1 ns, two rebuilds that stop on a charge triangle, and D with A = B = C = 1, input rise, VGND, whose peak time is 2.16 ps late against 2 ps at 32.43 ps into 0.903 fF) and the 5 V chain A fall VGND (a zero time 3.56 ps early). Over the rails that the playback judged, the worst peak is 1.08 of its bound, the worst charge 0.11 of its bound and the worst time 5.37 of its bound, all at rails now left out.

The unseen points took 149.3 s of ngspice CPU with their coarse runs, and the playback 9.5 s. The refinement's centre, side and grid runs took 2685 s against 1158 s in the CI build of commit 04953e1, most of it the chains, whose grids now refine to 12 by 12 on their profile points.

The cases of the review of Part 4 ran on the same build (tests/built/profiles.test).

* X1. clkinv_8 A rise VPWR at 10 ps into 1711 fF keeps a tail piece of 3.902 fC of the window's -8.66 fC after its end point at 9.175 ps, and the pieces agree with meas integ.
* X2. nand4_1 A rise with B = C = 1, D = 0, rebuilt at 23.05 ps from the 10 ps shape, holds its 7 VPWR and 5 VGND pieces within 4e-14 %.
* X3. clkinv_8 A rise VPWR at 10 ps into 440.8 fF, rebuilt from the grid's shapes without its own, stops because a charge triangle would pass the main peak. It is a listed miss (isupply:profiles:review-x3).
* X4. clkinv_8 A rise VGND at 650.7 ps into 0.5 fF, rebuilt from the 1.5 ns shape, has its largest value at 25.94 ps, the stored peak time.

The second simulation (tests/profile_ngspice.test) reran each deck with ngspice's own measurements. At clkinv_8 A fall, 122.5 ps into 29.25 fF, the charge between zero points, both rails' window charges, Ppeak and Pav agreed within 0.0005 %. At nand4_1 A rise with B = C = 1, D = 0, 10 ps into 0.5 fF, they agreed within 0.004 %.

Extraction raised the reduction's CPU from 584.5 s in 1284 jobs (the CI build of commit d1f7fa0 on the same machine the same day) to 1548.6 s in 1285 jobs. The libraries take 3.4 MB, and build/ 169 MB.
