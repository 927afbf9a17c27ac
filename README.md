# isupply-datasheet

isupply-datasheet is a Tcl 8.6 characteriser for the sky130 standard cells. We run ngspice on the transistor netlists of sky130_fd_sc_hd cells with the kit's own device models and turn the measurements into Liberty with supply-current data: delay and slew tables, the supply charge of both rails, internal energy, pin capacitance and leakage. The kit's netlists hold no layout parasitics, so neither do the libraries. Every number comes from our own runs, and no table is taken from a shipped Liberty file. The first corner is tt (1.8 V, 25 C). The cells characterised now are sky130_fd_sc_hd__clkinv_8 and sky130_fd_sc_hd__nand4_1, and two four-stage inverter chains of our own, isupply_invchain_lvt (lvt devices at 1.8 V) and isupply_invchain_5v0 (5 V devices at 5.0 V), each at its own supply. The device sizes of the eight cells and the chains are swept and fitted with the alpha-power law. Each arc is also reduced to a chain of equivalent inverters, integrated in Tcl with the tuned device fits, and its delay, transition and rail peaks are compared with the transistor runs. Every event of every cell keeps its supply-current profile of each rail as zero points, peaks, half and end points and the charge between them at every grid point, with reference shapes, in a profile library a cell, and a reconstruction at any slew and load inside the grid aligns a shape to the interpolated points and scales it to the interpolated charges. Each profile is played back in ngspice at unseen slews and loads against direct transistor runs, and a rail that misses its bounds there is left out of the library and listed. The parts of the design that are not built yet, such as the other cells, and every rail left out each stand as a row in signoff/pending.

## Tools

| Tool | Command | Used for |
| --- | --- | --- |
| ngspice | `ngspice` | every transistor run |
| OpenSTA | `sta` | reads the Liberty files in sign-off, times the small design |
| Yosys | `yosys`, `yosys-abc` | reads the Liberty files, maps the small design; ABC's Liberty reader in `make check` |
| Icarus Verilog | `iverilog` | the test of how SDF COND entries are applied |
| tcllib | `tclsh` packages | tests (tcltest), cache keys (sha256), the device fitter (math::optimize), profile libraries (json), profile spectra (math::fourier) |
| gnuplot | `gnuplot` | the equivalent-inverter error histograms; profile and spectrum plots |
| signoff | `signoff` | the project's sign-off |

A library is signed off only when the last line of `signoff` reads SIGNOFF PASS. SIGNOFF OPEN means that only rows of signoff/pending failed.

## Commands

| Command | What it does |
| --- | --- |
| `make` | runs the main job on the default corner (tt) and writes build/lib/tt/cells/<cell>.lib, build/lib/tt/merged/isupply_tt.lib, the chain libraries, the device fits, reference-inverter runs and second-pass fits in build/devices/tt/, the equivalent-inverter predictions in build/equinv/tt/ with their report and histograms in build/reports/, and the profile libraries in build/profiles/tt/ with their report |
| `make check-profiles` | plays back every rail of every profile library as built at its unseen points in ngspice and fails where one misses or where a rail left out is not listed |
| `make check` | runs the tests (tcltest, closing line "N passed, N failed"), builds the default corner, the device fits, the equivalent-inverter predictions and the profile libraries, checks the reconstruction invariant on every event and rail of every library (`bin/isupply profile-check tt`), plays every rail of every library back at its unseen points (`make check-profiles`) and runs the tests of tests/built/ on the build, reads every library with ABC's Liberty reader (`bin/isupply abc tt`), checks signoff/pending against the build (`bin/isupply listed tt`), runs `signoff run signoff/sky130hd_tt.toml` for the per-cell view and then with `-D view=merged`, then `signoff run` on signoff/isupply_invchain_lvt.toml and signoff/isupply_invchain_5v0.toml, and prints signoff/pending last |

`bin/isupply waveform tt` prints the input edge of the characterisation as `signoff`'s `[models] waveform` line, which signoff/sky130hd_tt.toml holds.

On a fresh Debian machine both commands install what is missing when run as root, and otherwise stop with the exact command to run. The check is bin/install-deps. OpenSTA and `signoff` are not Debian packages, so it stops and names them when they are missing.

## Outputs

| Path | Contents |
| --- | --- |
| build/lib/tt/cells/<cell>.lib | one Liberty library a cell, with the kit header's units and thresholds |
| build/lib/tt/merged/isupply_tt.lib | the per-cell libraries under one header, made from them by make |
| build/lib/tt/chains/<chain>.lib | one Liberty library a chain, at the chain's own supply |
| cells/<chain>.sp, cells/<chain>.v | the chains' netlists, written from config/tt.tcl by `bin/isupply chain-netlists tt`, and their Verilog |
| build/char/tt/<cell>.tcl | the measured tables, indexes, step study and standing items of a cell |
| build/devices/tt/<device>_w<W>_l<L>.sweep | the I-V and charge sweeps of one device size, written by `bin/isupply devices tt` (doc/device_sweeps.rst) |
| build/devices/tt/<device>_w<W>_l<L>.fit | the first-pass alpha-power fit of one device size with its residuals, the key of its sweep deck and the ngspice version |
| build/devices/tt/<inverter>.runs | a reference inverter's ngspice figures at its training and unseen points, written by `bin/isupply references tt` |
| build/devices/tt/second/ | the second-pass fits of every size and a summary a flavour pair, written by `bin/isupply second-pass tt <inverter>` |
| reports/devices_tt.md | the committed table of device fits |
| build/equinv/tt/<cell>.tcl | each arc of a cell reduced to a chain of equivalent inverters, with the widths, lengths, devices and capacitances of every stage, written by `bin/isupply equinv tt` |
| build/equinv/tt/<cell>.predicted | the integrator's delay, transition and rail peaks of each reduced arc beside the transistor runs of the same points |
| reports/equinv_tt.md, build/reports/equinv_tt.png | the committed per-arc errors, pin capacitances and the delay-error histogram of each device flavour, written by `bin/isupply equinv-report tt`, and the histograms as a gnuplot PNG |
| build/profiles/tt/<cell>.json | the profile library of a cell: for every event edge and rail the points and piece charges of every grid point and the reference shapes, in declared units (ps, uA, fC, uW, fF) with the deck hash, ngspice version and commit, written by `bin/isupply profiles tt` |
| build/profiles/tt/<cell>.invariant | the reconstruction invariant's figures of every event and rail, the shapes kept and the rails left out |
| reports/profiles_tt.md | the committed profile report: per cell and rail the events, point counts, mixed grid cells and the invariant's worst figures, and per cell and event class the playback's worst figures at the unseen points, written by `bin/isupply profile-report tt` |
| build/reports/profiles/tt/<event>.png, reports/profiles/ | each event's transistor run and rebuilt profile at one unseen point over their DFT magnitudes, drawn by `bin/isupply profile-plots tt`, and two of them committed as samples |
| samples/sky130_fd_sc_hd__nand4_1_tt.lib | a committed copy of the generated nand4_1 library, which `signoff`'s rebuilt check compares with the build's |
| samples/isupply_invchain_lvt_tt.lib | a committed copy of the generated lvt chain library, checked the same way |
| reports/steps_tt.md | the committed time steps: R of every arc and hidden event, the study and check points, and the ngspice CPU of each pass |

Each committed generated file names its generator in its first lines. Every library names in its comment the hash over the deck keys that fed it and the ngspice version. The parts that are not built yet and every item that is not met stand in signoff/pending, one row each, and `make check` fails when an unproved step, a refinement miss or a device fit past its target has no row there, or when a row's figure is off the build's by more than its tolerance. doc/characterisation.rst describes the method as built, doc/equivalent_inverters.rst the equivalent-inverter step, doc/profiles.rst the current profiles, doc/plan_changes.rst where it departs from the architecture, and DEVELOPERS.md the layout of the code.

## Environment

| Variable | Default | Meaning |
| --- | --- | --- |
| ISUPPLY_JOBS | `nproc` | parallel ngspice jobs |
| PDK_ROOT | /opt/pdk | folder that holds the kit sky130A |

## Benchmark

`make bench` is a benchmark, not a test. It runs a cold build of the two cells and prints the wall time, the core count, the CPU time of ngspice and of everything else, the longest job, and the time of a warm rebuild with every deck cached.
