# Developers' notes

## Layout of the code

tcl/ holds one folder a part of the architecture and one file a concern, with tcl/pending.tcl at the top. `bin/isupply` sources them all and holds only the command switch.

| Folder | File | Concern |
| --- | --- | --- |
| tcl/run/ | files.tcl | the one file reader and the one atomic writer |
| | deck.tcl | deck templates and the input edge, drawn once for the decks, the Liberty header and `signoff` |
| | job.tcl | deck values, stimulus sources, transient and leakage jobs, points and their windows, gathering results by job identity |
| | run.tcl | the runner, one make target and one ngspice thread a job |
| | cache.tcl | cache keys and entries |
| tcl/kit/ | kit.tcl, netlist.tcl, logic.tcl | the kit's files, subcircuits and cell functions |
| | corner.tcl | reading and checking a corner file |
| | chain.tcl | the inverter chains' sizes, supply and netlists, and the check that cells/ holds what the corner file gives |
| tcl/devices/ | device.tcl | device sizes from the netlists and the corner, sweep jobs and their driver, the second simulations |
| | sweep.tcl | reduction of sweep, operating-point and small-signal jobs, sourced by tcl/characterise/reduce.tcl |
| | fit.tcl | the alpha-power model, its start from the sweeps, the Nelder-Mead fit and the residuals |
| | reference.tcl | the reference inverters' largest loads, training and unseen points, run through the runner |
| | tune.tcl | the second pass of the fits, its carrying to every size, and the errors at the training and unseen points |
| tcl/characterise/ | cell.tcl | context of a run, description of a cell, and the driver that calls one pass after another |
| | load.tcl | the largest-load sweep |
| | step.tcl | the time step rule, the study that sets R, coarse runs, the rule check and the step report |
| | grid.tcl | table keys, grid points, the base grid pass and the doubling of hidden-event windows |
| | refine.tcl | centre and side points, misses on delay, slew and the profile points of both rails, the axis split and one refinement round |
| | unseen.tcl | the fixed-seed draws of each chain's unseen points and of every event edge's unseen profile points, and the passes that run them |
| | reduce.tcl | reduction of one job folder, run by bin/run-job after ngspice |
| | measure.tcl | wave readers, crossings, integrals and energy |
| tcl/equinv/ | equinv.tcl | the reduction of each arc to a chain of equivalent inverters and its predictions at the judged points |
| | inverter.tcl | one CMOS stage integrated in time from the fits, and chains of stages, for the second pass and the equivalent inverters |
| | prediction.tcl | the errors of the predictions against the transistor runs, the histograms, the report and the pending rows of arcs that miss |
| | reduced.tcl | a reduced arc written as a netlist of kit devices, for the second simulation |
| tcl/profiles/ | extract.tcl | the points, pieces, powers and shape of one rail, sourced by tcl/characterise/reduce.tcl |
| | library.tcl | the events of a characterisation, the profile library's JSON writer and reader, point counts and mixed grid cells |
| | reconstruct.tcl | interpolation, lobe alignment, reference shapes, the time warp, the amplitude envelope and the invariant |
| | build.tcl | the library of one cell with its shapes, invariant and playback, the check and the pending rows |
| | playback.tcl | the playback deck and jobs, the transistor side, the outcome of every rail, its pending rows and the plots |
| | replay.tcl | reduction of a playback job, run by bin/run-job in place of tcl/characterise/reduce.tcl |
| | judge.tcl | lobes, their pairing and the figures of one rail at one point against the playback bounds |
| tcl/write/ | liberty.tcl | per-cell and merged Liberty |
| | plot.tcl | the gnuplot PNG of the histograms |
| | profile_plot.tcl | the DFT of a profile on a uniform grid and the gnuplot PNG of an event |
| | profile_report.tcl | reports/profiles_tt.md |
| tcl/ | pending.tcl | the standing items of a cell and the check of signoff/pending |

A pass takes the run context and the state of the characterisation (descriptions, tables, tested centres, misses and deck keys), runs its jobs for all cells at once and adds its results to the state. A job carries its identity (cell, pass, pin, side state and the part of its points) in its dict, and results are gathered by that identity, never by splitting a job name.

Job folders are build/run/<corner>/<job>, and the make file of a run is build/run/<corner>/jobs.mk, so that two corners build side by side.

## Cache

The cache key covers the code of tcl/characterise/reduce.tcl and of every file that it sources, tcl/profiles/extract.tcl among them, listed in `cache::reducing_files`. tests/cache.test follows the sources of the reduction in a child interpreter and fails when a file that it reaches is missing from that list. A job may name its own reduction (the playback's is tcl/profiles/replay.tcl), which the runner writes into the job folder as `reducer`. Such jobs are keyed by the code of that reduction and what it sources, `playback::reducing_files`, and not by the model files.

## Comments

Most comments are bare labels of two to five words with no period, naming the step below. A sentence or two stands only where an experienced engineer would not expect what the code does, such as a hazard, a workaround or an unusual value, and it gives the action and then the reason. Section comments are in capitals. A file has no header that summarises it.

## Procedures

No proc under tcl/ is longer than 80 lines, and tests/procs.test fails on one that is. A long pass is split along its steps, each a proc of its own.

## Tests

`make test` runs tests/all.tcl. The tests of tests/built/ read the build's results, so `make check` runs them after the build with `tclsh tests/all.tcl built`; a missing build fails them. A check or measurement comes with a case just past each limit, unequal values in both orders wherever it picks a worst, least or greatest, and a missing or garbled input, which must fail. Inputs that we write are in tests/cases/, files taken from elsewhere in tests/fixtures/.
