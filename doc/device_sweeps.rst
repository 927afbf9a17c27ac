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
the cell jobs, and tcl/reduce.tcl reduces them with the job kind ``sweep``
(tcl/sweep.tcl).

The hd sizes are read from the netlists of the eight cells named under
``devices cells`` in config/tt.tcl, as ``bin/isupply netlists tt`` extracts
them into build/netlists/. The kit writes W and L as ``w=650000u
l=150000u``, which SPICE reads as 0.65 and 0.15, and the models' ``.option
scale=1.0u`` makes them micrometres. tcl/device.tcl reads the scale from the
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

The reduction fails, naming the file, when a sweep file is missing, lacks a
column, holds a value that is no finite number, holds more or fewer points
than the deck asked for, has a voltage more than 1 uV off the asked grid, or
ends with a charge whose sign is not that of its voltage.

Checks against second simulations
---------------------------------

Two small deck templates give the figures a second way for one size.
``device::current`` runs an operating point at one bias.
``device::capacitance`` runs one ``.ac`` point at 1 MHz at each of 19 biases
from 0 to the supply, on the gate with drain and source at ground or on the
drain with the gate at ground. It returns the capacitance, the imaginary part
of the terminal current over omega, at each bias and its mean over the
swing. In theory that mean equals the charge at the supply over the supply.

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
   * - Cj, mean against charge over swing
     - 0.2574 fF
     - 0.2572 fF
     - 2 %

Over all nine sizes the means are within 1 % of the charges over the swing.
The largest differences are in the drain capacitance, and they come mostly
from the trapezoid sum over 0.1 V steps. With 181
biases instead of 19, the drain mean of pfet_01v8_hvt at W = 1.0 um moves
from 0.9 % below the charge to 0.1 % below it. The gate means lie 0.02 to
0.3 % above the charges, and the trapezoid sum is not the cause there. The
gate means of the three sizes that we also ran at 181 biases moved by less
than 0.02 %.

Cost
----

The nine sweep jobs took 2.5 s of ngspice CPU in all.

Fits
----

tcl/fit.tcl fits each size on its own sweeps with the alpha-power law of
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
  Vdsat). Cg and Cj are the end charge of the gate and drain ramps over the
  swing per um of width.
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
an operating point within 10 %. The fitted Cg and Cj of nfet_01v8 at W
0.65 um times the width meet the mean small-signal capacitance of 19 ``.ac``
biases within 2 %. On nfet_01v8 at W 0.65 um the fitted current at VDD is
330 uA against 296 uA by an operating point, 11.5 % high, and that case is
kept as the listed miss.

reports/devices_tt.md gives the parameters, residuals and iteration counts of
every size, with the ngspice CPU of the sweeps and the Tcl time of the fits.

