Correlator core and top level
=============================

Design
------

The core (``spice/core.spice``) holds two 190 fF sampling capacitors, two 14.5 pF load capacitors,
two level shifters and sixteen transmission gates. The top level (``spice/despread.spice``) adds
the bias mirror, the clock generator and the slicer, with wire-load estimates of 15 fF on every
phase line.

Each chip is handled in three phases. In sampling (p1 for a code bit of 1, p2 for 0) the top plate
X of each sampling capacitor takes one input line, and its bottom plate Y is driven by a level
shifter whose input is the opposite X node. At the rising clock edge pe opens first, so the charge
on Cs is fixed while X is still driven. p1 or p2 then opens, and p3 shorts X+ to X-, which turns the
differential charge left on the X parasitics by the input switches into common mode. In p4 X joins
its own output and Y is driven again by the same shifter, now from that output. The shifter's
offset appears in both phases and cancels, and a charge close to (1 + G) Cs u is handed to the
load capacitors whatever their voltage.

.. list-table:: Switches
   :header-rows: 1

   * - switches
     - phase
     - connects
     - size (wn / wp, um)
   * - xs1 to xs4
     - p1, p2
     - X+ and X- to VINP or VINN
     - 2 / 0.42
   * - xs5, xs6
     - p4
     - X to its output
     - 2 / 0.42
   * - xs7, xs8
     - ps
     - shifter input to the opposite X node
     - 0.42 / 0.42
   * - xs9, xs10
     - p4
     - shifter input to its own output
     - 0.42 / 0.42
   * - xs11, xs12
     - pe
     - Y to the shifter output
     - 4 / 96
   * - xs13
     - p3
     - X+ to X-
     - 1 / 0.42
   * - xs14, xs15
     - pr
     - outputs to VCM
     - 8 / 2
   * - xs16
     - pr
     - VOUTP to VOUTN
     - 24 / 4

The switches that carry 0.25 V to 0.55 V have a minimum PMOS, because it hardly conducts there and
only adds to the capacitance of the X and shifter-input nodes. The Y switches carry 0.7 V to 1.25 V
(one shifter VSG above the input or output), where both devices lose 0.3 V or more of overdrive to
body effect. The wide PMOS settles Y at ss_cold and tt, and the 4 um NMOS at ff_hot, where Y is
lowest. The MIM bottom plate of every sampling capacitor is on Y, and each Y node
carries 2.7 fF of bottom-plate estimate (92 um^2 at 12.37 aF/um^2 and 38 um of edge at
40.99 aF/um). The load capacitors are nine 28.23 um square units a side, with their bottom plates on
VSSA.

Chip transfer
-------------

The testbench ``charge`` runs the whole circuit with PN held at 1 and a constant 100 mV input and
fits v[k+1] = a v[k] + g u over 40 chips. The shifter gain G is read in place from the p4 levels of
two chips.

.. list-table:: Chip transfer, schematic, testbench charge at tt
   :header-rows: 1

   * - figure
     - first sizes
     - 6 um Y switch, 35 uA
     - present sizes
     - budget
   * - G (in place)
     - 0.962
     - 0.967
     - 0.959
     -
   * - a
     - 0.99756
     - 0.99806
     - 0.99819
     -
   * - g
     - 0.0219
     - 0.0204
     - 0.0248
     -
   * - ceiling R = g / (1 - a)
     - 8.95
     - 10.50
     - 13.69
     - at least 8
   * - weighting a^126
     - 0.735
     - 0.783
     - 0.796
     - at least 0.75
   * - gain R (1 - a^127)
     - 2.39
     - 2.30
     - 2.82
     - 2 to 4

The first two columns were read at 50 mV. The 6 um Y switch column is the same circuit at 100 mV,
where g differs from the 50 mV reading by under 1%.

@@RELATION@@

Bottom-plate and shifter settling
---------------------------------

Y must follow the shifter output in sampling and in p4, or the charge left on Cs depends on the
previous p4 level. ``charge`` reads Y against the shifter output, on both sides and for every chip
from the fourth on, at the instants when the gates of pe and p4 start to open (2% of their swing).
Later in the edge the switch's own charge injection moves Y, which is not a settling error. The
figure is the largest magnitude.

The settling margin is measured by ``settling``, which runs the whole circuit with the real clock
generator. The input is 100 mV, and VOUTP and VOUTN are held at 0.55 V and 0.25 V, so one shifter
steps 0.35 V to 0.55 V (up, the slow direction) and the other 0.45 V to 0.25 V at the start of p4.
After six chips at 64 MHz one chip has a 100 ns high half, in which every node settles. The settling
time runs from p4 rising through half supply until the node stays within 0.1% of its step around
the level at the end of that long p4. The margin is the shortest p4 of the normal chips, measured
at half supply in the same run, minus the slower shifter.

.. list-table:: Settling, schematic
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - budget
     - testbench
   * - Y error when pe opens (mV)
     - 0.400
     - 0.144
     - 0.454
     -
     - charge
   * - Y error when p4 opens (mV)
     - 0.252
     - 0.174
     - 0.228
     -
     - charge
   * - Y error, worst (mV)
     - 0.400
     - 0.174
     - 0.454
     - at most 0.5
     - charge
   * - p4 width (ns)
     - 6.62
     - 6.15
     - 6.89
     -
     - settling
   * - shifter settling, rising step (ns)
     - 5.13
     - 10.13
     - 6.04
     -
     - settling
   * - shifter settling, falling step (ns)
     - 4.58
     - 9.55
     - 3.59
     -
     - settling
   * - Y settling, worst (ns)
     - 5.37
     - 10.75
     - 6.43
     -
     - settling
   * - settling margin (ns)
     - 1.49
     - -3.99
     - 0.85
     - at least 0.5
     - settling

With the first Y switch (0.42 um / 6 um) Y was 8.2 mV (tt) and 8.7 mV (ss_cold) from the shifter
output when pe opened, and 9.2 mV and 8.6 mV when p4 opened. With 35 uA of shifter bias, widening
the PMOS alone to 24 um, 48 um and 64 um brought the worst ss_cold figure to 1.03 mV, 0.49 mV and
0.38 mV. At ff_hot Y sits lowest (about 0.7 V in sampling) and the PMOS is off. With the 96 um PMOS
and 45 uA, the 0.42 um NMOS left 0.59 mV when pe opened, and 1 um, 2 um and 4 um gave 0.57 mV,
0.55 mV and 0.45 mV.

The wider switch loads the shifter, and at ff_hot, where the shifter is slowest, its rising step
took 6.79 ns of a 6.90 ns p4 with 40 uA of shifter bias. At 45 uA (nine mirror units) it takes
6.04 ns, a margin of 0.85 ns. Shifter bias was raised for that reason, from 35 uA.

At ss_cold the margin is missed on both sides, and the settling testbench shows two causes. On the
low side the output is at 0.25 V and Y near 0.95 V, where the NMOS of the Y switch has 0.67 V of
gate drive and the pfet_01v8, with its well at VDDA, is barely on, so Y creeps towards the shifter
output (9.5 ns with the 96 um PMOS, 35 ns with the first 6 um). On the high side the shifter input
switch xs9 passes 0.55 V with its NMOS alone. While the shifter input floats between sampling and p4,
the opening pe edge kicks the shifter output through the PMOS overlap, and the floating input
follows it through the follower's bootstrapped gate capacitance. In p4 the weak xs9 then brings the
input back slowly, and the output rings for about 8 ns. A 2 um xs9 shortens the rising step at
ss_cold from 10.1 ns to 7.6 ns and does not help the low side. A Y switch whose PMOS is a
pfet_01v8_lvt in its own well, with the body on the shifter side, conducts near 0.95 V. In a trial
with that device (48 um / 0.35 um) and a 2 um xs9 the falling step settled in 2.4 ns at ss_cold,
and the rising step in 7.3 ns. That device needs its own leaf cell and is not in the design yet.

Measured figures
----------------

Every figure below comes from the schematic netlist, in the CI run of ``signoff run`` on a clean
clone.

.. list-table:: Whole circuit, schematic
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - testbench
   * - ceiling R
     - 10.27
     - 13.01
     - 12.36
     - charge
   * - weighting a^126
     - 0.780
     - 0.808
     - 0.783
     - charge
   * - gain R (1 - a^127)
     - 2.28
     - 2.52
     - 2.70
     - charge
   * - shifter gain G in place
     - 0.963
     - 0.978
     - 0.955
     - charge
   * - matched output at 25 mV, bits 1 and 2 (mV)
     - 56.8, -56.6
     - 62.7, -62.2
     - 67.5, -67.5
     - correlate
   * - matched output at 10 mV, bits 1 and 2 (mV)
     - 22.6, -22.5
     - 25.2, -24.9
     - 27.0, -27.0
     - sign10
   * - deviation from best-fit line (% of full scale)
     - 0.79
     - 1.73
     - 0.06
     - linearity
   * - full scale at 100 mV (mV)
     - 232
     - 233
     - 270
     - linearity
   * - shifted-code output (% of matched)
     - 3.93
     -
     -
     - shifted
   * - supply ripple error (mV)
     - 0.20
     - 1.14
     - 0.03
     - supply
   * - residual sigma, 30 samples (mV)
     - 0.64
     -
     -
     - residual
   * - VDDA power (uW)
     - 247
     - 201
     - 307
     - correlate

The nominal residual is below 0.001 mV at every corner, because the schematic's two halves are
identical. Over the nine linearity inputs the output expands slightly at tt (the step per 25 mV
grows from 56.5 mV to 59.9 mV) and compresses at ss_cold (from 61.9 mV to 54.1 mV), which sets the
larger deviation there.

Recorded runs outside CI
------------------------

``make timing-margin`` runs correlate and shifted at tt with the sequencer outputs as they are and
delayed by a further 3 ns, which moves the PN and DUMP edges at clkgen from about 0.25 ns to about
3.2 ns after the clock rise. The matched outputs at 25 mV were 56.763 mV and -56.556 mV without the
delay and 56.760 mV and -56.553 mV with it, and the shifted-code output was 3.9256% and 3.9257%,
so the two agree within 0.01%.

``make technique-runs`` repeats residual and linearity at tt on the design as built, with the
cancellation switch xs13 held open, and with pe opening from the p3 tap of the clock generator's
delay line, after the input switch, instead of at the clock edge. The mismatch figures are the
sigma of ten seeded samples, whose seeds are the same in every variant.

.. list-table:: Technique runs, schematic, tt
   :header-rows: 1

   * - figure
     - as built
     - p3 held open
     - pe opening late
   * - nominal residual (mV)
     - below 0.001
     - below 0.001
     - below 0.001
   * - residual sigma, 10 samples (mV)
     - 0.82
     - 0.76
     - 0.70
   * - deviation from best-fit line (%)
     - 0.79
     - 0.77
     - 0.51
   * - full scale at 100 mV (mV)
     - 232
     - 245
     - 237

Ten samples give the sigma to about 22%, so the three residual figures do not differ
significantly. At zero input the input switches inject the same charge on both X nodes, and what
remains after a period is set by switch and capacitor mismatch, which neither technique removes.
On the matched schematic neither technique lowers the deviation either. Holding p3 open raises the
full scale by 5.7%, because the differential charge on the X parasitics then joins the signal, and
opening pe late raises it by 2.1%. What the two techniques remove is charge that depends on the
signal and differs between the halves, which a schematic without mismatch does not show. These runs
therefore do not yet show a benefit; the extracted core, with its real wiring asymmetry, is the
place to repeat them.

CPU time per chip was measured with ``/usr/bin/time`` on the correlate deck of the CI run
(257 chips, xtrtol 7, one thread, with the machine fully loaded by other runs): 0.92 s of user time
per chip at tt and 0.94 s at ss_cold, inside the 1 s budget. The whole CI run on a clean clone,
with all 41 rows and the planted fault, took 24 minutes of wall time on 8 cores.

Simulation time
---------------

With XSPICE devices in a deck, ngspice lowers the truncation-error tolerance trtol from 7 to 1,
which doubled the run time of the whole circuit. The whole-circuit testbenches set xtrtol to 7.
On correlate at tt this moved v1 from 57.14 mV to 56.82 mV and v2 from -56.94 mV to -56.61 mV
(0.6% low). On the charge testbench, which has no XSPICE device, trtol 7 reads the 40th chip 0.2%
below trtol 1, and trtol 1 agrees with a run at reltol 1e-4 within 0.01%.

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - weighting a^126 of 0.735 and ceiling R of 8.95 at tt with the first sizes (3 um / 1 um
       input switches, 2 um / 1 um integration and p3 switches, 13.5 pF loads)
     - Cx + Cin near 26 fF, mostly switch junctions and overlaps on the X and shifter-input
       nodes, above the 20 fF budget
     - minimum PMOS where the node stays below 0.6 V, 2 um input switches, a 1 um p3 switch and
       14.5 pF loads, which gave 0.780 and 10.27
   * - the first testbenches read no output
     - ngspice's meas inside .control does not take v(voutp,voutn)
     - the difference is formed with let and measured as a vector
