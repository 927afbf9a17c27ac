# Developers' notes

## Layout of the code

Each file under tcl/ is one part of the method or one service that the parts share. `bin/isupply` sources them all and holds only the command switch.

| File | Part |
| --- | --- |
| tcl/cell.tcl | context of a run, description of a cell, and the driver that calls one pass after another |
| tcl/job.tcl | deck values, stimulus sources, transient and leakage jobs, points and their windows, gathering results by job identity |
| tcl/load.tcl | the largest-load sweep |
| tcl/step.tcl | the time step rule, the study that sets R, coarse runs, the rule check and the step report |
| tcl/grid.tcl | table keys, grid points, the base grid pass and the doubling of hidden-event windows |
| tcl/refine.tcl | centre and side points, misses, the axis split and one refinement round |
| tcl/chain.tcl | the inverter chains' sizes, supply and netlists, and the check that cells/ holds what the corner file gives |
| tcl/reference.tcl | the reference inverters' largest loads, training and unseen points, run through the runner |
| tcl/inverter.tcl | one CMOS stage integrated in time from the fits, and chains of stages, for the second pass and the equivalent inverters |
| tcl/equinv.tcl | the reduction of each arc to a chain of equivalent inverters and its predictions at the judged points |
| tcl/prediction.tcl | the errors of the predictions against the transistor runs, the histograms, the report and the pending rows of arcs that miss |
| tcl/plot.tcl | the gnuplot PNG of the histograms |
| tcl/reduced.tcl | a reduced arc written as a netlist of kit devices, for the second simulation |
| tcl/tune.tcl | the second pass of the fits, its carrying to every size, and the errors at the training and unseen points |
| tcl/unseen.tcl | the fixed-seed draw of each chain's unseen points and the pass that runs them |
| tcl/pending.tcl | the standing items of a cell and the check of signoff/pending |
| tcl/liberty.tcl | per-cell and merged Liberty |
| tcl/run.tcl | the runner, one make target and one ngspice thread a job |
| tcl/cache.tcl | cache keys and entries |
| tcl/reduce.tcl | reduction of one job folder, run by bin/run-job after ngspice |
| tcl/measure.tcl | wave readers, crossings, integrals and energy |
| tcl/corner.tcl | reading and checking a corner file |
| tcl/device.tcl | device sizes from the netlists and the corner, sweep jobs and their driver, the second simulations |
| tcl/sweep.tcl | reduction of sweep, operating-point and small-signal jobs, sourced by tcl/reduce.tcl |
| tcl/fit.tcl | the alpha-power model, its start from the sweeps, the Nelder-Mead fit and the residuals |
| tcl/deck.tcl | deck templates and the input edge, drawn once for the decks, the Liberty header and `signoff` |
| tcl/kit.tcl, tcl/netlist.tcl, tcl/logic.tcl | the kit's files, subcircuits and cell functions |
| tcl/files.tcl | the one file reader and the one atomic writer |

A pass takes the run context and the state of the characterisation (descriptions, tables, tested centres, misses and deck keys), runs its jobs for all cells at once and adds its results to the state. A job carries its identity (cell, pass, pin, side state and the part of its points) in its dict, and results are gathered by that identity, never by splitting a job name.

Job folders are build/run/<corner>/<job>, and the make file of a run is build/run/<corner>/jobs.mk, so that two corners build side by side.

## Cache

The cache key covers the code of tcl/reduce.tcl and of every file that it sources, listed in `cache::reducing_files`. tests/cache.test follows the sources of the reduction in a child interpreter and fails when a file that it reaches is missing from that list.

## Comments

Most comments are bare labels of two to five words with no period, naming the step below. A sentence or two stands only where an experienced engineer would not expect what the code does, such as a hazard, a workaround or an unusual value, and it gives the action and then the reason. Section comments are in capitals. A file has no header that summarises it.

## Procedures

No proc in tcl/ is longer than 80 lines, and tests/procs.test fails on one that is. A long pass is split along its steps, each a proc of its own.

## Tests

`make test` runs tests/all.tcl. A check or measurement comes with a case just past each limit, unequal values in both orders wherever it picks a worst, least or greatest, and a missing or garbled input, which must fail. Inputs that we write are in tests/cases/, files taken from elsewhere in tests/fixtures/.
