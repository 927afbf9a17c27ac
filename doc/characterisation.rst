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

The characterisation runs its passes for all cells together, so that one
``make -j`` keeps every core busy. A pass writes its jobs into build/run/jobs.mk.
A job is one ngspice session on one edge of one arc, with at most 16 points,
and it loops over its points in ``.control``. After ngspice, tcl/reduce.tcl
turns the raw files into measured values, stores them in build/cache/ under
the job's key and deletes the raw files.

Passes
------

1. Largest load. Sixteen loads from 1 fF to 4 pF with a 100 ps input. The
   largest load is where the slowest arc's output slew reaches 1.5 ns.
2. Time step. Candidates from 8 ps down to 0.125 ps at the grid's four
   corners, a pair a pass, until a halving settles.
3. Base grid. Seven slews from 10 ps to 1.5 ns by seven loads from 0.5 fF to
   the largest load, both edges of every arc; seven slews for every hidden
   event; every input state for leakage.
4. Refinement. Interval centres at half the bounds of delay and slew, the
   sides of missed intervals, new grid points, for two rounds and a last
   test of the new intervals.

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
     - charge of the input source over the window divided by VDD at the middle slew (and middle load for arcs), the largest over side states, rise and fall apart
   * - leakage
     - power of all sources at DC for every input state, at gmin 1e-15 S

Liberty holds one timing group with ``when`` and ``sdf_cond`` for each side
state and, for each sense of a pin, one default group that holds that sense's
slowest state point by point. Hidden events give the input pins'
internal_power, one table on slew a side state.

Results
-------

The figures below are from the CI run of ``HOME=$(mktemp -d) bash .ci/run``
on a fresh clone of commit df2d96c, on 8 cores, and from ``make bench`` at
commit f51cea4.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - clkinv_8
     - nand4_1
   * - largest load
     - 1711 fF
     - 112 fF
   * - time step
     - 0.125 ps, not settled
     - 0.5 ps
   * - index after refinement (pin A)
     - 12 slews by 12 loads
     - 12 slews by 12 loads
   * - standing refinement misses (pin A)
     - 49 intervals, worst 3.96 %
     - 24 intervals, worst 2.28 %

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - signoff, per-cell view and merged view
     - SIGNOFF PASS, 98 of 98 arcs items
   * - kit median error at tt, plain netlists
     - 9.21 % (bound 25 %)
   * - cold build wall time, 8 cores (make bench)
     - 578 s
   * - ngspice CPU of the cold build
     - 3401 s in 382 jobs
   * - CPU outside ngspice
     - 392 s, 11.5 % (target 10 %)
   * - warm rebuild, every deck cached
     - 3.4 s
   * - cold build wall time with ISUPPLY_JOBS=2 (make bench at 9a1ea49)
     - 1814 s, ngspice CPU 3216 s, CPU outside ngspice 11.8 %
   * - CI wall time, 8 cores
     - 9 min 43 s

What is not met stands in signoff/pending: the clkinv_8 time step, the
refinement misses of each arc, and the benchmark's overhead.
