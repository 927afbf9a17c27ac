Current profiles
================

This note describes the supply-current profiles as built (architecture Part 4, first half). Every transient job of the characterisation extracts the profile of each rail from its own waveform before the waveform is deleted. The profile library of each cell holds the points and piece charges of every grid point of every event with a few reference shapes, and a reconstruction at any slew and load inside the grid aligns a shape to interpolated points and scales it to the interpolated charges. doc/plan_changes.rst gives where the step reads the plan in a particular way.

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
   * - tcl/write/profile_report.tcl
     - reports/profiles_tt.md

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Command
     - What it does
   * - ``bin/isupply profiles tt [cell ...]``
     - writes build/profiles/tt/<cell>.json and <cell>.invariant from the characterisation
   * - ``bin/isupply profile-check tt``
     - rebuilds every event and rail of every library and fails where the invariant misses, or where a rail left out does not stand in signoff/pending as the build gives it
   * - ``bin/isupply profile-report tt``
     - prints the report
   * - ``make profiles``
     - the libraries, one target a cell, and build/reports/profiles_tt.md

`make` builds the libraries. `make check` runs the profile check after the libraries and then the tests of tests/built/, which read the build's libraries.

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

Results
-------

The figures below are those of the CI build of commit 04953e1 (a fresh clone, `HOME=$(mktemp -d) bash .ci/run`, 8 cores), whose report is reports/profiles_tt.md.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Cell
     - Event rails
     - Holding the invariant
     - Left out
     - Profile build (s, one thread)
   * - sky130_fd_sc_hd__clkinv_8
     - 4
     - 2
     - 2
     - 38.5
   * - sky130_fd_sc_hd__nand4_1
     - 128
     - 81
     - 47
     - 191.8
   * - isupply_invchain_lvt
     - 4
     - 2
     - 2
     - 17.5
   * - isupply_invchain_5v0
     - 4
     - 3
     - 1
     - 12.4

The profile check rebuilt all 88 rails that the libraries hold and found the invariant held on each. The rails left out stand in signoff/pending with their first failing grid point. Most of them are nand4_1 hidden events, whose grid is seven slews a factor of 2.3 apart, and the clkinv_8 and nand4_1 rails whose grid cells mix point counts. Their failures are peaks off by 0.3 to 28 % at the rebuilt waveform, and rebuilds that stop on a charge triangle that would cross the band. The largest point count of one grid point is 12 (clkinv_8 A rise VPWR), and the mixed grid cells of every event and rail are in the report.

The cases of the review of Part 4 ran on the same build (tests/built/profiles.test).

* X1. clkinv_8 A rise VPWR at 10 ps into 1711 fF keeps a tail piece of 3.902 fC of the window's -8.66 fC after its end point at 9.175 ps, and the pieces agree with meas integ.
* X2. nand4_1 A rise with B = C = 1, D = 0, rebuilt at 23.05 ps from the 10 ps shape, holds its 7 VPWR and 5 VGND pieces within 4e-14 %.
* X3. clkinv_8 A rise VPWR at 10 ps into 440.8 fF, rebuilt from the grid's shapes without its own, stops because a charge triangle would pass the main peak. It is a listed miss (isupply:profiles:review-x3).
* X4. clkinv_8 A rise VGND at 650.7 ps into 0.5 fF, rebuilt from the 1.5 ns shape, has its largest value at 25.94 ps, the stored peak time.

The second simulation (tests/profile_ngspice.test) reran each deck with ngspice's own measurements. At clkinv_8 A fall, 122.5 ps into 29.25 fF, the charge between zero points, both rails' window charges, Ppeak and Pav agreed within 0.0005 %. At nand4_1 A rise with B = C = 1, D = 0, 10 ps into 0.5 fF, they agreed within 0.004 %.

Extraction raised the reduction's CPU from 584.5 s in 1284 jobs (the CI build of commit d1f7fa0 on the same machine the same day) to 1548.6 s in 1285 jobs. The libraries take 3.4 MB, and build/ 169 MB.
