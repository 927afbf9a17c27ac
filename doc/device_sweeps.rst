Device sweeps at tt
===================

This note describes the device sweeps and the first-pass fits as built, Part 2
of the architecture. The second pass, which tunes B and alpha to a reference
inverter, needs the inverter integrator of Part 3 and is not built yet.

Design
------

``bin/isupply devices tt`` (``make devices``) sweeps every device size in one
call of the runner, one ngspice job a size, fits each size, and writes one Tcl
dict a size to build/devices/tt/<device>_w<W>_l<L>.sweep and one to
build/devices/tt/<device>_w<W>_l<L>.fit. ``make reports/devices_tt.md``
writes the committed table of fits. The jobs go through the cache like
the cell jobs, and tcl/characterise/reduce.tcl reduces them with the job kind ``sweep``
(tcl/devices/sweep.tcl).

The hd sizes are read from the netlists of the eight cells named under
``devices cells`` in config/tt.tcl, as ``bin/isupply netlists tt`` extracts
them into build/netlists/. The kit writes W and L as ``w=650000u
l=150000u``, which SPICE reads as 0.65 and 0.15, and the models' ``.option
scale=1.0u`` makes them micrometres. tcl/devices/device.tcl reads the scale from the
model files of the corner's section and the files that they include, and
writes W and L into the decks in the same units. Every device must be a
subcircuit of those files, or the command stops and names it.

.. list-table::
   :header-rows: 1
   :widths: 24 16 12 12 36

   * - Device
     - W (um)
     - L (um)
     - Supply (V)
     - Source
   * - nfet_01v8
     - 0.42, 0.52, 0.65
     - 0.15
     - 1.8
     - hd netlists
   * - pfet_01v8_hvt
     - 0.79, 1.0
     - 0.15
     - 1.8
     - hd netlists
   * - nfet_01v8_lvt
     - 0.65
     - 0.15
     - 1.8
     - ``devices chains``
   * - pfet_01v8_lvt
     - 1.0
     - 0.35
     - 1.8
     - ``devices chains``
   * - nfet_g5v0d10v5
     - 0.65
     - 0.5
     - 5.0
     - ``devices chains``
   * - pfet_g5v0d10v5
     - 1.0
     - 0.5
     - 5.0
     - ``devices chains``

The architecture gives the chain devices no width. We took the hd cells'
0.65 um for the nfets and 1.0 um for the pfets, because each lies in a model
bin of its device at its length. A bin holds its lower edge, and ngspice
takes 1.0 um into the 1 to 3 um bin of each pfet, as it does for the hd
pfets.

Sweeps
------

A deck instantiates the kit's subcircuit with W and L only, as the cells do,
with source and body at ground and sources on gate and drain. The cell
netlists give no drain area or perimeter, so the drain charge is the one
that the cell runs see. A pfet is swept to negative voltages. Currents are
the current into the drain, so a conducting pfet gives a negative current.

.. list-table::
   :header-rows: 1
   :widths: 20 46 34

   * - Sweep
     - Deck
     - Points at 1.8 V (at 5.0 V)
   * - Id(Vgs), linear
     - ``dc`` of Vgs from 0 to the supply at Vds = 0.05 V
     - 181 (501)
   * - Id(Vgs), saturation
     - ``dc`` of Vgs at Vds = the supply
     - 181 (501)
   * - Id(Vds)
     - nested ``dc``, five Vgs from half the supply to the supply
     - 5 x 181 (5 x 501)
   * - Gate charge
     - ramp of Vgs with drain and source at ground, ``integ`` of the gate current
     - 181 (501)
   * - Drain charge
     - ramp of Vds with the gate at ground, ``integ`` of the drain current
     - 181 (501)
   * - Gate charge of the drain ramp
     - the same ramp, ``integ`` of the gate current
     - 181 (501)

The step is 0.01 V in every sweep (``devices sweep`` in config/tt.tcl).

We take each charge from the current at the terminal during a transient
ramp. ngspice also reports the BSIM4 gate charge and Cgg of the instance in
a ``dc`` sweep, but for nfet_01v8 at W = 0.65 um that Cgg lies 0.32 fF below
the ``.ac`` capacitance of the gate terminal at 0, 0.6, 1.2 and 1.8 V, and
the ramp agrees with the ``.ac`` figure. The terminal current holds
everything that the kit's subcircuit puts at the pin, which is what a cell's
input sees.

The ramp moves one step each picosecond. ``integ`` sums the terminal current
over the simulator's own time points, and ``linearize`` then puts the charge
on the 1 ps grid, so that each charge point falls on a voltage of the grid.
The kit's models are quasi-static and have no gate current (``trnqsmod``,
``igcmod`` and ``igbmod`` are 0 in every model of models_fet.spice), so the
ramp rate does not change the charge, and the fast ramp keeps the off
current out of the drain charge. The charge is counted from zero at 0 V.

The drain charge still holds whatever the off current carries during the
ramp. The reduction fails when the off current at the full supply, over the
whole ramp, would carry more than 1 % of the drain charge. The largest share
in our run is 0.17 %, for pfet_01v8_lvt.

The drain ramp also integrates the gate current, in the same run and on the
same grid. With the gate off, the gate's charge is what the moving drain
pulls through the capacitance between them, so it ends with the sign
opposite to the drain voltage. The gate ramp cannot give that capacitance,
because it turns the channel on. In our run of nfet_01v8 at W = 0.65 um with
the drain held at 0 V, the drain's charge during the gate ramp over the
swing is 0.573 fF/um, more than the whole drain charge of the drain ramp,
0.396 fF/um.

Files
-----

A .sweep file is a Tcl dict with the values as ngspice wrote them.

.. code-block:: tcl

   device nfet_01v8 polarity n w 0.42 l 0.15 vdd 1.8
   idvg_lin {vds 0.05 vgs {...} id {...}}
   idvg_sat {vds 1.8 vgs {...} id {...}}
   idvd {{vgs 0.9 vds {...} id {...}} ... five curves}
   gate_charge {vgs {...} q {...}}
   drain_charge {vds {...} q {...}}
   gate_drain_charge {vds {...} q {...}}

``gate_drain_charge`` is the gate's charge during the drain ramp, from the
column ``q_gate`` that the deck writes beside ``q`` in the drain file.

The reduction fails, naming the file, when a sweep file is missing, lacks a
column, holds a value that is no finite number, holds more or fewer points
than the deck asked for, has a voltage more than 1 uV off the asked grid, or
ends with a charge whose sign is not that of its voltage. The gate's charge
of the drain ramp must end with the other sign, and a drain file without its
``q_gate`` column fails like any other missing column.

Checks against second simulations
---------------------------------

Two small deck templates give the figures a second way for one size.
``device::current`` runs an operating point at one bias.
``device::capacitance`` runs one ``.ac`` point at 1 MHz at each of 19 biases
from 0 to the supply, on the gate with drain and source at ground or on the
drain with the gate at ground. It returns the capacitance, the imaginary part
of the terminal current over omega, at each bias and its mean over the
swing. In theory that mean equals the charge at the supply over the supply.

For the capacitance between gate and drain, tests/device.test takes the
drain job of ``device::small_signal_job``, which biases and drives the drain
with the gate at 0 V, and reads the current at the gate instead of the
drain. A rising drain pulls charge out of the gate, so the imaginary part of
that current over omega, with its sign turned, is the capacitance. The deck
template takes the bias and the current from one source, so the test
rewrites that one line of the deck.

tests/device.test runs them for nfet_01v8 at W = 0.65 um.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Second simulation
     - Sweep
     - Bound in the test
   * - Id at Vgs = Vds = 1.8 V
     - 296.1528686 uA
     - 296.1528686 uA
     - 1e-7 %
   * - Cg, mean against charge over swing
     - 0.8184 fF
     - 0.8180 fF
     - 2 %
   * - Cgd + Cj, mean against drain charge over swing
     - 0.2574 fF
     - 0.2572 fF
     - 2 %
   * - Cgd, mean against gate charge of the drain ramp over swing
     - 0.1603 fF
     - 0.1601 fF
     - 5 %

Over all nine sizes the means are within 1 % of the charges over the swing.
The largest differences are in the drain capacitance, and they come mostly
from the trapezoid sum over 0.1 V steps. With 181
biases instead of 19, the drain mean of pfet_01v8_hvt at W = 1.0 um moves
from 0.9 % below the charge to 0.1 % below it. The gate means lie 0.02 to
0.3 % above the charges, and the trapezoid sum is not the cause there. The
gate means of the three sizes that we also ran at 181 biases moved by less
than 0.02 %.

The test also checks Cgd of pfet_01v8_hvt at W = 1.0 um, 0.0747 fF from the
sweep against a mean of 0.0749 fF. Over all nine sizes the sweep's Cgd lies
within 0.6 % of the gate-drain mean, except for pfet_01v8_lvt, where it lies
4.7 % below. Its gate-drain capacitance at Vds = 0 is 3.3 times that at
-0.1 V, and the trapezoid sum over 0.1 V steps weights it too high. With 181
biases the difference is 0.2 %. Driving the gate and reading the drain gives
the reverse coupling instead, which lies 0.7 to 42 % above Cgd over the nine
sizes, the most for pfet_01v8_lvt, so the test reads the gate.

Cost
----

The nine sweep jobs took 2.5 s of ngspice CPU in all.

Fits
----

tcl/devices/fit.tcl fits each size on its own sweeps with the alpha-power law of
Sakurai and Newton, on magnitudes for a pfet. In saturation
Id = B (W/L) (Vgs - Vth0)^alpha (1 + lambda Vds), the saturation voltage is
Kv (Vgs - Vth0)^(alpha/2), and below it the current follows the parabola
Idsat (2 - x) x with x = Vds/Vdsat. lambda enters the parabola as well, so
that the current and its slope are continuous at Vdsat. Below Vth0 the model
gives no current.

* The start comes from the sweeps. Vth0 is the maximum-transconductance
  extrapolation of Id(Vgs) at Vds = 0.05 V, less Vds/2. alpha and B come from
  the top of the Id(Vgs) curve at Vds = VDD, Kv from the knee of the Id(Vds)
  curve at Vgs = VDD, and lambda from the slope of its top.
* The fitter is tcllib's Nelder-Mead on the sum of squared relative current
  errors of every Id point with Vgs above the start's Vth0 + 0.1 V. It stops
  on its tolerance (1e-8) or after ``devices fit iterations`` iterations
  (2000 at tt), whichever comes first, and reports which. The installed
  math::optimize counts two for each pass of the simplex, so the fitter asks
  for twice the count and reports passes.
* A current of the wrong sign for the polarity fails the fit, naming the
  device and the curve, unless it is below 1 pA. ngspice leaves about
  1e-21 A of either sign where Vds is 0.
* The residuals are the RMS and worst relative current error over the points
  that the fit used, split into saturation (Vds above Vdsat), the linear
  region (Vds below Vdsat) and output conductance (the Id(Vds) points above
  Vdsat). Cg, Cgd and Cj come from the charges as the next section
  describes. A Cj that is not positive fails the fit, naming the size.
* The fit is also judged where a switching cell's output starts to move: the
  fitted current at Vgs = Vds = VDD against the sweep's.
* A fit whose saturation RMS or current at VDD passes ``devices fit
  target_pct`` (10 %) stands in signoff/pending as
  isupply:fit:<device>/w<W>/l<L>, and ``bin/isupply listed`` fails when such
  a row is missing or stale. At tt the three nfet_01v8 sizes stand, 11.2 to
  11.5 % high at VDD. The model has no term for the drain's pull on the
  threshold, so lambda stands in for it and tilts the top Id(Vds) curve. The
  second pass, which tunes B and alpha to a reference inverter, is the plan's
  answer to that.

tests/device.test checks each kind of figure against a second simulation.
The fitted current of pfet_01v8_hvt at W 1.0 um at Vgs = Vds = -1.8 V meets
an operating point within 10 %. The fitted Cg, and Cgd plus Cj, of
nfet_01v8 at W 0.65 um times the width meet the mean small-signal
capacitance of the gate and of the drain over 19 ``.ac`` biases within 2 %.
Cgd of that size and of pfet_01v8_hvt at W 1.0 um meets the mean gate-drain
capacitance within 5 %, and for both Cgd plus Cj times the width and the
swing gives back the drain charge of the sweep within 0.1 %. On nfet_01v8
at W 0.65 um the fitted current at VDD is 330 uA against 296 uA by an
operating point, 11.5 % high, and that case is kept as the listed miss.

reports/devices_tt.md gives the parameters, residuals and iteration counts of
every size, with the ngspice CPU of the sweeps and the Tcl time of the fits.

Capacitances
------------

A .fit holds three capacitances per um of width in fF/um, each the charge
at the end of a ramp over the swing. Cg and Cgd share the gate charge, and
Cgd and Cj share the drain charge. A model that puts Cgd between input and
output, Cg less Cgd from the input to the rail and Cj from the output to the
rail therefore counts every charge once.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Capacitance
     - From the sweeps
     - Carries
   * - Cg
     - gate charge of the gate ramp, drain and source at 0 V
     - all the gate charge
   * - Cgd
     - gate charge of the drain ramp, gate at 0 V, sign turned
     - the part of it between gate and drain, the Miller coupling from input
       to output
   * - Cg - Cgd
     - the difference of the two
     - the input's charge to the device's own rail
   * - Cj
     - drain charge of the drain ramp less Cgd
     - drain to body and rail

We ran ``bin/isupply devices tt`` on all nine sizes. Cgd of nfet_01v8 is
0.246 fF/um at each of its three widths, 62 % of its drain charge over the
swing of 0.396 fF/um, and leaves Cj at 0.149 fF/um. Over the nine sizes
the share of Cgd in the drain charge runs from 11 % for pfet_01v8_lvt to
94 % for nfet_g5v0d10v5, whose Cj is 0.018 fF/um. reports/devices_tt.md
gives Cg, Cgd and Cj of every size.


Reference inverters and the second pass
---------------------------------------

Each flavour pair has a reference inverter, a subcircuit of one n and one p
device in cells/, written from config/tt.tcl by
``bin/isupply chain-netlists tt`` and checked like the chains.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Reference inverter
     - Devices (W / L in um)
     - Supply, largest load
   * - isupply_refinv_hd
     - nfet_01v8 0.65 / 0.15, pfet_01v8_hvt 1.0 / 0.15
     - 1.8 V, 143 fF
   * - isupply_refinv_lvt
     - nfet_01v8_lvt 0.65 / 0.15, pfet_01v8_lvt 1.0 / 0.35
     - 1.8 V, 166 fF
   * - isupply_refinv_5v0
     - nfet_g5v0d10v5 0.65 / 0.5, pfet_g5v0d10v5 1.0 / 0.5
     - 5.0 V, 131 fF

``bin/isupply references tt`` runs each through the runner and the cache at
its own supply. Its largest load comes from its own largest-load sweep. The
training points are the corners, edge midpoints and centre of the grid of
the corner's slew range by the loads up to that largest load, nine an edge.
The unseen points are 12 an edge, drawn from a seed of each inverter's own
between the training grid's lines, as the chains' are. Every point runs at
the floor step of 0.0625 ps, so no step study is needed. The results are
build/devices/tt/<inverter>.runs.

tcl/equinv/inverter.tcl integrates one stage in time. The output node carries the
load, both drain capacitances (Cj W) and both gate-drain couplings (Cgd W)
between input and output, and each device's Cg - Cgd couples the input to
its own rail, so that the rail currents carry the input's displacement
current. Both devices conduct at every instant, and a device whose drain
passes its source conducts in reverse. The method is second-order Gear on
the output node's charge, with the step the lesser of the ramp over 160 and
the transition of a coarse run over 100 while the input moves, and the
transition over 100 after it.

``bin/isupply second-pass tt <inverter>`` tunes B and alpha of the pair's n
and p device with tcllib's Nelder-Mead so that the integrator meets the
inverter's delays, transitions and main rail peaks at the training points.
Each error is taken over its bound (5 % or 2 ps, 5 % or 20 uA for a peak),
so that a delay near zero at a slow input weighs no more than any other.
The pass stops on its tolerance of 1e-6, with 400 iterations as the cap, and
the change is carried to every size of the flavour as a factor on B and a
shift of alpha. The second-pass fits are written beside the first-pass ones,
under build/devices/tt/second/, with the deck keys of the reference runs and
the ngspice version. reports/devices_tt.md gives, for each flavour, the
tuned numbers, the errors with the first-pass and the second-pass fits at the
training and the unseen points, and the I-V residuals of every size before
and after.

In the build that made reports/devices_tt.md, whose figures the CI build of
commit 5a12e4d repeated, the second pass brings no flavour within the bound at
the unseen points. The worst unseen errors with the second-pass fits are
delays 15 to 19 % short, transitions 12 to 22 % off and peaks up to 54 %
off, and each flavour stands as isupply:equinv:reference/<flavour> with its
figures. The hd pass raises the saturation RMS of the hd sizes from about
6 % to about 12 % (nfet) and from about 4 % to about 15 % (pfet).
