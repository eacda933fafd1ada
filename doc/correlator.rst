Correlator core and top level
=============================

Design
------

The core (``spice/core.spice``) holds two 380 fF sampling capacitors, two 32.8 pF load capacitors,
two level shifters and sixteen switches (fourteen transmission gates and two Y switches). These are
the sizes of the drawn core, chosen for its extracted wiring (section Drawn core below); the tables
of the earlier sections keep the 190 fF and 14.5 pF of the schematic stage where they say so. It is drawn (see the core layout notes), so its
schematic carries no wire-load estimate and every whole-circuit testbench simulates its extraction.
The top level (``spice/despread.spice``) adds the bias mirror, the clock generator and the slicer,
with wire-load estimates of 15 fF on every phase line.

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
     - Y to the shifter output (yswitch cell, low-threshold PMOS 48 / 0.35 in its own well)
     - 4 / 48
   * - xs13
     - p3
     - X+ to X-
     - 1 / 0.42
   * - xs14, xs15
     - pr
     - outputs to VCM
     - 18 / 4
   * - xs16
     - pr
     - VOUTP to VOUTN
     - 54 / 9

The switches that carry 0.25 V to 0.55 V have a minimum PMOS, because it hardly conducts there and
only adds to the capacitance of the X and shifter-input nodes. The Y switches carry 0.7 V to 1.25 V
(one shifter VSG above the input or output), where both devices lose 0.3 V or more of overdrive to
body effect. The wide PMOS settles Y at ss_cold and tt, and the 4 um NMOS at ff_hot, where Y is
lowest. The MIM bottom plate of every sampling capacitor is on Y. Each sampling capacitor is two
9.6 um square units, and each load capacitor eighteen 29.95 um square units with their bottom plates
on VSSA, so that both sides share one centroid in the drawn 6 x 6 array.

The transmission gates of the core are one cell (``tgate``), whose widths are set per instance by
``wn`` and ``wp``, and the Y switches are the ``yswitch`` cell.

.. figure:: schematics/tgate.png
   :width: 45%

   The transmission gate as drawn in ``xschem/tgate.sch``, rendered by ``make schematic-png``.

.. figure:: schematics/yswitch.png
   :width: 45%

   The Y switch as drawn in ``xschem/yswitch.sch``, rendered by ``make schematic-png``.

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

The relation in the plan takes the charge lost in p3 as (1 + G) Cs Cy / (Cs + Cy). In p3 the X
nodes are shorted while Y floats, so Y follows X by Cs / (Cs + Cy), and the charge left on the X
plate of Cs is Cs ((1 + G) Cs + G Cy) / (Cs + Cy) times u / 2. The loss is therefore only
Cs Cy / (Cs + Cy), and

    g = ((1 + G) Cs - Cs Cy / (Cs + Cy) - Cin) / D

Two runs of ``charge`` at tt with the Y switches replaced by ideal 300 ohm switches check this. With
Y carrying only its 2.7 fF bottom-plate estimate, g is 0.02460. With 60 fF added on each Y node, g
is 0.02160, 12.2% lower, which the corrected relation predicts (12.2%), while the plan's form
predicts 24%. With G = 0.958, Cin = 4.2 fF (testbench lshift at tt), Cs = 190 fF and D = 14.64 pF
(CL, the ADC's 100 fF, wiring and the 26 fF that the measured a gives), the corrected relation
gives 0.02494 for the ideal switch, 1.4% above the transistors. That remainder is of the order of
the input settling through 500 ohm and is not resolved further.

With the real switch, Y also carries the junction and overlap capacitance of the 96 um PMOS and
the 4 um NMOS, of the order of 60 fF by the kit's junction parameters, which alone would lower g by
about 12%. The measured g (0.0248) is instead 0.8% above the ideal switch. When pe opens, part of
the switch's channel charge lands on the floating Y, and that charge follows the sampled Y level,
which carries the signal (-G u / 2 on the positive side), so it acts as added gain and nearly
cancels the capacitive loss at tt. The model takes a and g from the transistors and carries both
effects. The injected charge follows the switch's overdrive, which is not linear in Y and vanishes
where the switch is near cut-off, so it is one of the candidates for the bend at ss_cold.

Bottom-plate and shifter settling
---------------------------------

Y must follow the shifter output in sampling and in p4, or the charge left on Cs depends on the
previous p4 level. ``charge`` reads Y against the shifter output, on both sides and for every chip
from the fourth on, 0.1 ns before the gates of pe and p4 have moved 2% of their swing. Within the
edge the switch's own feedthrough moves Y, which is not a settling error. The figure is the
largest magnitude.

The settling margin is measured by ``settling``, which runs the whole circuit with the real clock
generator. The input is 100 mV, and VOUTP and VOUTN are held at 0.55 V and 0.25 V, so one shifter
steps 0.35 V to 0.55 V (up, the slow direction) and the other 0.45 V to 0.25 V at the start of p4.
After six chips at 64 MHz one chip has a 100 ns high half, in which every node settles. The settling
time runs from p4 rising through half supply until the difference of the two shifter outputs stays
within 0.1% of its step, taken from the sampling level to the level at the end of that long p4. The
margin is the shortest p4 of the normal chips, measured at half supply in the same run, minus that
time. Y is read the same way.

The schematic-stage table below was read with the first versions of both testbenches (each node
alone, reading inside the edges), which the section Drawn core corrects.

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

The two 96 um PMOS gates put roughly 0.3 pF on peb (gate area and overlap, estimated). In the whole
circuit (testbench charge, waveforms read around one clock edge) peb rises in 0.35 ns at tt and
0.47 ns at ss_cold from 10% to 90%, and p1 falls through half supply 0.18 ns (tt) and 0.11 ns
(ss_cold) after peb rises through it. The Y switch's PMOS turns off early in that edge, once peb
exceeds Y less its threshold, while the input switch's NMOS opens late in the fall of p1, so the
bottom plate still opens first, by about 0.25 ns at ss_cold. The clock generator's testbench loads
peb with 25 fF and does not show this.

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

Every figure below comes from the schematic netlist, one testbench at one corner at a time with
``signoff sim``, with xtrtol 7 as the whole-circuit decks set it. The budget column gives the plan's
budget and, where it differs, the specification's limit.

.. list-table:: Whole circuit, schematic
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - budget
     - testbench
   * - ceiling R
     - 13.69
     - 16.56
     - 12.53
     - at least 8
     - charge
   * - weighting a^126
     - 0.796
     - 0.826
     - 0.780
     - at least 0.75 at tt, 0.70
     - charge
   * - gain R (1 - a^127)
     - 2.82
     - 2.89
     - 2.77
     - 2 to 4
     - charge
   * - shifter gain G in place
     - 0.959
     - 0.972
     - 0.958
     -
     - charge
   * - Y error, worst (mV)
     - 0.400
     - 0.174
     - 0.454
     - at most 0.5
     - charge
   * - settling margin (ns)
     - 1.49
     - -3.99
     - 0.85
     - at least 0.5
     - settling
   * - sign errors at 25 mV (of 2 bits)
     - 0
     - 0
     - 0
     - 0
     - correlate
   * - matched output at 25 mV, bits 1 and 2 (mV)
     - 70.45, -70.43
     - 72.06, -71.60
     - 69.34, -69.33
     -
     - correlate
   * - sign errors at 10 mV (of 2 bits)
     - 0
     - 0
     - 0
     - 0
     - sign10
   * - matched output at 10 mV, bits 1 and 2 (mV)
     - 28.18, -28.17
     - 28.85, -28.70
     - 27.73, -27.73
     -
     - sign10
   * - zero-input residual (mV)
     - below 0.001
     - below 0.001
     - below 0.001
     - at most 5
     - residual
   * - deviation from best-fit line (% of full scale)
     - 0.03
     - 1.99
     - 0.04
     - 1 (limit 2)
     - linearity
   * - full scale at 100 mV (mV)
     - 281.5
     - 270.4
     - 277.4
     -
     - linearity
   * - shifted-code output (% of matched)
     - 4.07
     -
     -
     - 4.5 (limit 5)
     - shifted
   * - supply ripple error (mV)
     - 0.05
     - 2.53
     - 0.14
     - 1.5 (limit 3)
     - supply
   * - VDDA power (uW)
     - 310
     - 254
     - 381
     - 290 (limit 800, stretch 350 at tt)
     - correlate
   * - residual sigma, 30 samples (mV)
     - 2.56
     -
     -
     - 2.5 (limit 4)
     - residual

The nominal residual is below 0.001 mV at every corner, because the schematic's two halves are
identical. Its spread comes from mismatch alone, which the 30-sample row measures (``signoff sim``
with three cores, the 30 seeded samples of the row). With the first 6 um Y switch the sigma was
0.64 mV, and with the 96 um switch it is 2.56 mV, just above the plan's 2.5 mV. Every chip, whatever
its code bit, the two Y switches open and leave part of their channel charge on Y, and a threshold
or size mismatch between them leaves a differential charge that adds up over the period in the same
direction. The wider the switch, the larger that charge. The power at
ss_cold and ff_hot is given for reference, since the row holds it at tt. The shifters now take
2 x 45 uA, so the power at tt is 310 uW against the plan's 290 uW.

Linearity at ss_cold
--------------------

With the wider Y switch the deviation fell from 0.79% to 0.03% at tt, and is 0.04% at ff_hot. At
ss_cold it is 1.99%, under the 2% limit and above the plan's 1% budget. The step per 25 mV at
ss_cold (testbench linearity) is 71.3 mV next to zero and falls to 69.9 mV between -75 mV and
-100 mV and to 63.1 mV between 75 mV and 100 mV, so the transfer compresses at full scale, more
on the positive side. The circuit and its phases are mirror-symmetric between the halves, so the
difference between the two sides is not explained by the mechanism below. It was not traced
further, and the run at the default truncation tolerance, which would show a numerical part, was
made at tt only.

The shifter's headroom is not the cause. With the outputs at 0.55 V and 0.25 V (settling testbench,
ss_cold, 100 mV input), the current source keeps 350 mV of VSD (testbench lshift: 331 mV at 0.57 V)
and the follower's VGS is 0.72 V at the high output and 0.73 V at the low one. What changes at full
scale is settling. On the high side (read with the 0.42 um NMOS in the Y switch, which is off at
ss_cold), at the moment p4 opens, X is still 2.7 mV below the output and the shifter output and
Y are 3.7 mV and 4.0 mV from their final levels, after a 200 mV step. On the low side Y creeps, because the Y switch barely conducts near 0.95 V (see Bottom-plate and shifter
settling). Each chip then hands over less than its full charge, and less the further the output is
from VCM, which is a compression. A second candidate is the charge that the Y switch injects when pe
opens, which follows the switch's overdrive and vanishes where it is near cut-off (see Chip
transfer).

.. list-table:: Linearity attempts, schematic, testbench linearity at ss_cold
   :header-rows: 1

   * - design
     - deviation (%)
     - full scale (mV)
   * - first circuit: Y switch 0.42 um / 6 um, 35 uA
     - 1.73
     - 233
   * - Y switch 4 um / 96 um, 45 uA (present design)
     - 1.99
     - 270.4
   * - present design with the shifter input switches xs9 and xs10 at 2 um
     - 1.78
     - 268.8

The wider input switches shorten the high-side settling (10.1 ns to 7.6 ns) and take 0.2% off the
deviation, and they are not in the design, because the low side is unchanged and they add to Cin.
The step that remains is a Y switch that conducts near 0.95 V at ss_cold, such as a pfet_01v8_lvt in
its own well with the body on the shifter side, which settled the low side in 2.4 ns in a trial.

Recorded runs outside CI
------------------------

The timing-margin and technique runs below were made on the first circuit (0.42 um / 6 um Y switch,
35 uA of shifter bias) and have not been repeated on the present design. The crossings at the end of
the section were run on the present design.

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

.. rubric:: Crossings of the ranges, present design

``make crossings`` runs the shortest testbench of each block (charge, lshift, clkgen, slicer and,
for the whole circuit with the hold, residual) at four corners kept in flow/sweeps.toml, which CI
does not run: ss at -40 C and 1.98 V (ss_cold_high), ff at 85 C and 1.62 V (ff_hot_low), ss at
-40 C and 1.62 V with low R and C (ss_rc_low), and ff at 85 C and 1.98 V with high R and C
(ff_rc_high). The core is extracted and the other blocks are schematics. Every row of
signoff/despread.toml that these testbenches carry holds at all four crossings. y_settling read
1.58 mV to 1.89 mV there with the first reading inside the pe edge (section Drawn core), and
0.173 mV to 0.287 mV with the corrected charge testbench, run alone at the same four corners
(``signoff sim flow/sweeps.toml charge --corner ss_cold_high,ff_hot_low,ss_rc_low,ff_rc_high``).
No block stopped working, so no crossing became a row of its own.

.. list-table:: Crossings, make crossings
   :header-rows: 1

   * - figure
     - ss_cold_high
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - zero-input residual (mV)
     - 1.04
     - 1.79
     - 1.38
     - 0.74
   * - ceiling R, weighting a^126 (charge)
     - 11.2, 0.791
     - 8.92, 0.751
     - 9.63, 0.763
     - 9.76, 0.767
   * - shifter settling of a 0.3 V step (ns), current-source VSD (mV)
     - 3.79, 688
     - 5.12, 703
     - 4.04, 331
     - 4.84, 1060
   * - shortest of the gaps held to 150 ps (ps), p4 width (ns)
     - 203, 6.75
     - 225, 6.59
     - 328, 6.12
     - 163, 6.92
   * - slicer errors, decision time at 5 mV (ps)
     - 0, 595
     - 0, 757
     - 0, 871
     - 0, 600

The slicer's idle current at the two hot crossings is 159 nA and 318 nA, leakage at 85 C, against
under 1 nA cold. The make target exited non-zero on that run because of the first y_settling
reading. It was not run whole again.

.. rubric:: Power-up, present design

``make powerup`` runs four bits (1, 0, 1, 1) at 25 mV and ss_cold from outputs, hold capacitors,
ADC capacitors and the VCM node all at 0 V, with the VCM source at 0.4 V behind 100 ohm and
100 pF. Every decision is right from the first bit (``right_from_bit = 1``). VCM is within 4 mV of
0.4 V at the end of the first bit. The output common mode at the end of a bit is 245 mV after the
first bit and 254 mV, 257 mV and 259 mV after the next three, so the first bit carries a 14 mV
common-mode error that decays over about three bits. The matched outputs are 56.6 mV, -58.3 mV,
56.5 mV and 56.4 mV, within 2 mV of a run that starts from a reset at VCM.

.. rubric:: Ripple sweep, present design

``make ripple-sweep`` runs the supply testbench at ss_cold, the worst corner of the supply row in
CI, with both ripple timings moved by 0, 1.95, 3.91 and 5.86 ns, so the ripple edge falls at eight
offsets across a chip. The error is the change of the output at 50 mV against the clean period of
the same run.

.. list-table:: Ripple sweep, make ripple-sweep, ss_cold
   :header-rows: 1

   * - ripple edge after the CLK rise (ns)
     - 0
     - 1.95
     - 3.91
     - 5.86
     - 7.8
     - 9.77
     - 11.7
     - 13.7
   * - output error (mV)
     - 0.48
     - 0.43
     - 0.53
     - 0.50
     - 0.63
     - 0.61
     - 0.70
     - 0.65

Every offset stays under the plan's 1.5 mV and the 3 mV limit. The clean output itself moves by
0.3 mV between these runs, which only differ in where the ripple source puts its breakpoints, so
differences between offsets of that size are the simulator's.

.. rubric:: Technique runs on the extracted core

``make technique-runs`` applies the two technique patches of tests/cases/technique to copies of the
present design (the cancellation one to both the core's schematic and its layout script, so that
the extraction still matches) and runs residual and linearity at the three corners, shifted code
at tt and the 30 mismatch samples of the residual at tt. The as-built figures are those of the
clean-clone CI run of 139ef1a, and the patched runs were made on the same commit's design.

.. list-table:: Technique runs, extracted core, make technique-runs
   :header-rows: 1

   * - figure
     - as built
     - p3 held open
     - pe opening late
   * - residual at tt (mV)
     - 0.35
     - 2.95
     - 1.67
   * - residual at ss_cold (mV)
     - 1.20
     - 1.17
     - 0.09
   * - residual at ff_hot (mV)
     - 1.53
     - 4.27
     - 4.91
   * - residual sigma, 30 samples at tt (mV)
     - 1.17
     - 3.92
     - 0.44
   * - deviation at tt (%)
     - 0.17
     - 0.17
     - 0.14
   * - deviation at ss_cold (%)
     - 0.32
     - 0.25
     - 0.18
   * - deviation at ff_hot (%)
     - 0.11
     - 0.08
     - 0.08
   * - full scale at tt (mV)
     - 222
     - 251
     - 235
   * - shifted-code output at tt (%)
     - 3.69
     - 1.68
     - 2.93

On the extraction the two techniques together hold the residual within 1.6 mV at every corner,
while either one removed leaves 4.3 mV or 4.9 mV at ff_hot, close to the 5 mV limit. At ss_cold the
design as built is the worst of the three, so the residual there is set by something other than
the charge that these techniques remove. Neither technique lowers the deviation from the best-fit
line, which is slightly lower without either one, and the matched gain is 6% to 13% higher without
them. Both point to a charge that the techniques remove and that scales with the signal, so that
removing it costs gain and buys nothing in linearity, while it sets the zero-input residual. The
shifted-code output is lower without either technique at tt, which suggests that the residual and
the off-peak code term partly cancel as built. Under mismatch the cancellation matters most. Without p3 the residual sigma of 30 samples at tt
rises from 1.17 mV to 3.92 mV, and single samples reach 13.2 mV, beyond the 5 mV residual limit.
With pe opening late the sigma falls to 0.44 mV, so the bottom-plate order as built adds mismatch
at tt while it removes 3.4 mV of residual at ff_hot. None of these observations was traced
further.

Simulation time
---------------

With XSPICE devices in a deck, ngspice lowers the truncation-error tolerance trtol from 7 to 1,
which doubles to triples the run time of the whole circuit. The whole-circuit testbenches set
xtrtol to 7. On the first circuit this moved v1 of correlate at tt from 57.14 mV to 56.82 mV (0.6%
low). On the charge testbench, which has no XSPICE device, trtol 7 reads the 40th chip 0.2% below
trtol 1, and trtol 1 agrees with a run at reltol 1e-4 within 0.01%.

Every whole-circuit figure of the present design was run at tt once as the decks stand and once
from a copy of the decks without the xtrtol line. Both are from the schematic.

.. list-table:: Truncation tolerance, schematic, tt
   :header-rows: 1

   * - figure
     - xtrtol 7
     - default
     - testbench
   * - matched output at 25 mV, bits 1 and 2 (mV)
     - 70.449, -70.427
     - 70.465, -70.451
     - correlate
   * - sign errors at 25 mV
     - 0
     - 0
     - correlate
   * - VDDA power (uW)
     - 310.1
     - 308.7
     - correlate
   * - matched output at 10 mV, bits 1 and 2 (mV)
     - 28.180, -28.172
     - 28.184, -28.180
     - sign10
   * - sign errors at 10 mV
     - 0
     - 0
     - sign10
   * - zero-input residual (mV)
     - 7.5e-8
     - 3.3e-9
     - residual
   * - deviation from best-fit line (%)
     - 0.030
     - 0.015
     - linearity
   * - full scale at 100 mV (mV)
     - 281.5
     - 281.7
     - linearity
   * - shifted-code output (% of matched)
     - 4.066
     - 4.025
     - shifted
   * - supply ripple error (mV)
     - 0.050
     - 0.047
     - supply

In the present design the default tolerance moves the matched outputs by 0.02% to 0.03% and the full
scale by 0.08%, the deviation from 0.030% to 0.015% and the shifted-code ratio from 4.066% to
4.025%, so xtrtol 7 costs well under 0.1% of any whole-circuit figure at tt, and the 0.6% seen on the
first circuit does not recur. The default runs took 2.2 to 2.4 times as long (correlate 451 s
against 189 s, linearity 1847 s against about 830 s).

A larger maximum time step was tried on the three whole-circuit testbenches that take the most
time at tt. Their tran lines (``tran 0.5n ...``, so a maximum step of 0.5 ns) were given a maximum
step of 1 ns in a copy of the tree, and both were run with ``signoff sim signoff/despread.toml
BENCH --corner tt --samples 0 -j 1`` on the extracted core. A change was to be adopted only if
every figure of a testbench moved by less than a tenth of its margin to its limit.

.. list-table:: Maximum time step, extracted core, tt
   :header-rows: 1

   * - figure
     - 0.5 ns
     - 1 ns
     - limit
     - testbench
   * - sign errors at 25 mV
     - 0
     - 0
     - 0
     - correlate
   * - matched output, bits 1 and 2 (mV)
     - 56.165, -55.175
     - 56.248, -55.305
     -
     - correlate
   * - VDDA power (uW)
     - 353.49
     - 353.49
     - 800 (stretch 350)
     - correlate
   * - held sample match (%)
     - 0.016
     - 0.009
     - 0.5
     - correlate
   * - hold droop (uV)
     - 0.6
     - 0.5
     - 500
     - correlate
   * - zero-input residual (mV)
     - 0.349
     - 0.322
     - 5
     - residual
   * - deviation from best-fit line (%)
     - 0.1657
     - 0.1654
     - 2
     - linearity
   * - full scale at 100 mV (mV)
     - 222.48
     - 222.85
     -
     - linearity
   * - run time, correlate (s)
     - 536
     - 489
     -
     -
   * - run time, residual (s)
     - 232
     - 230
     -
     -
   * - run time, linearity, nine points (s)
     - 1451
     - 1883
     -
     -

Run times are those that rusage prints at the end of each deck. The CPU time of the linearity
points, which the testbench prints as cpu_s, rose from 1446 s to 1839 s. Every figure moved by
less than a tenth of its margin, but the larger step saved 9% on correlate and 1% on residual and
cost 30% on linearity, with other work running on the machine during both. The maximum step
stays at 0.5 ns.

Two testbenches had a maximum step of 0.1 ns, and each was tried with a larger one at tt on the
same terms (``signoff sim signoff/despread.toml BENCH --corner tt``, both versions at once with
two other runs beside them):

- slicer, whose 34 strobes lie 1.984 us apart with nothing moving between them, with a maximum
  step of 2 ns: 10.6 s against 160.7 s; errors and hold errors 0 in both, decision time 691.7 ps
  against 686.1 ps (row at most 1000 ps), energy 1295.3 fJ against 1294.9 fJ, kick 0.152 mV
  against 0.155 mV, trip point -0.5 mV in both. Adopted, which also shortens the run of the
  slicer's planted fault.
- standby, with 0.5 ns: 230 s against 315 s; wake time 306.5 ns against 306.4 ns, p4 at the EN fall
  6.612 ns against 6.616 ns, no errors, but the standby current 0.722 uA against 0.653 uA. That
  is less than a tenth of its margin to 3 uA, yet a datasheet figure 10% off, because the current
  in standby is a train of short spikes on the clock edges. The deck now runs twice instead: up to
  400 ns (EN falling inside p4, standby and the rise of EN) with the 0.1 ns step, then the whole
  run with the 0.5 ns step for the wake time and the two bits. At tt that read a standby current
  of 0.653 uA, a wake time of 306.5 ns, a p4 of 6.616 ns at the EN fall and no error, in 260 s with
  other runs beside it.

Two solver settings were tried on the residual testbench at tt (``signoff sim signoff/despread.toml
residual --corner tt --samples 0``), each beside the unchanged deck. With ``.options klu`` the run
had covered 0.53 us of the 2.03 us after six minutes, against 95 s for the whole run with the
default sparse solver, and was stopped. With ``option method=gear`` it took 164 s against 127 s,
with 18,305 time points and 74,154 iterations against 13,232 and 57,279, and read 1.029 mV against
1.039 mV. Neither is adopted. In the default run 70% of the time goes to loading the devices' models
(63 s of 89 s), 4.3 iterations a time point.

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
   * - Y 8 mV to 9 mV from the shifter output when pe and p4 opened (tt and ss_cold, 100 mV), g
       17% below the relation
     - the 6 um PMOS of the Y switch, with its well at VDDA, has little overdrive at 0.9 V to
       1.2 V, and the NMOS is nearly off there
     - PMOS widened to 96 um (0.17 mV at ss_cold, 0.40 mV at tt)
   * - Y 0.59 mV from the shifter output when pe opened at ff_hot with the 96 um PMOS
     - Y sits near 0.7 V in sampling at ff_hot, where the PMOS is off and the 0.42 um NMOS
       carries the current
     - NMOS widened to 4 um (0.45 mV)
   * - shifter settling of 10 ns in a 6.15 ns p4 at ss_cold, full-scale outputs
     - the Y switch barely conducts near 0.95 V, and the shifter input switch passes 0.55 V on
       its NMOS alone while the floating input has been kicked through the follower
     - open, see Bottom-plate and shifter settling
   * - the relation overstated the loss to the floating Y node by a factor 1 + G
     - Y follows X in p3 through Cs, so only Cs Cy / (Cs + Cy) of charge is lost
     - relation corrected, checked with ideal switches and 60 fF added on Y
   * - the first testbenches read no output
     - ngspice's meas inside .control does not take v(voutp,voutn)
     - the difference is formed with let and measured as a vector
   * - shifted code read 3.24% at the worst code phase, but 5.84% with a negative bit there
       (extracted core, tt)
     - the testbench ran the positive bit alone, and the residual of +1.04 mV adds to the
       off-peak term for one data sign only
     - the testbench runs both data signs and reports the worse; the sampling row was rewired
       (layout notes, Design failures met), 4.51% and 4.37%

Drawn core
----------

The drawn wiring (see the core layout notes) leaks charge from X and the shifter inputs on every
chip, far more than the estimates that the schematic carried. With the first drawn core (190 fF
sampling and 14.5 pF load capacitors) the whole circuit gave a ceiling of 5.22 and a weighting of
0.605 at tt (testbench charge, extracted). The core was therefore rebalanced, and its Y switch was
made a leaf cell of its own. The sizes below replace those in Design and in the Switches table
above. Every figure in this section is from the extracted core.

.. list-table:: Sizes of the drawn core
   :header-rows: 1

   * - part
     - size
     - reason
   * - Cs
     - two 9.6 um units a side, 380 fF
     - holds the ceiling above 8 against about 40 fF of wiring leak on X and the shifter input
   * - CL
     - eighteen 29.95 um units a side, 32.8 pF
     - weighting near 0.78 at tt with the gain still above 2
   * - xs11, xs12 (``yswitch``)
     - pfet_01v8_lvt 48 / 0.35, nfet_01v8 4 / 0.15
     - the pfet's well is on the shifter side, so it conducts with Y near 0.95 V at ss_cold
   * - xs14, xs15
     - 18 / 4 (wn / wp, um)
     - common-mode reset, scaled with CL
   * - xs16
     - 54 / 9
     - Ron CL / 2 under 0.5 ns at ss, scaled with CL
   * - shifters
     - 45 uA, nine bias units
     - unchanged

Ports of the ``yswitch`` cell:

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - A
     - Y, the bottom plate of Cs
   * - B
     - shifter output, also the pfet's well
   * - CK, CKB
     - pe and peb
   * - VSSA
     - nfet body

Choice of Cs and CL
~~~~~~~~~~~~~~~~~~~

The relation of the plan gives R = ((1 + G) Cs Cs / (Cs + Cy) - Cin) / (Cx + Cin + (1 - G) Cs),
independent of CL. A larger Cs raises R against fixed wiring, and CL then sets the weighting. The
leak D (1 - a) measured at tt grew with Cs more than the relation predicts: 57 fF at 190 fF,
66 fF at 279 fF and 77 fF at 380 fF, about 37 fF plus 0.1 Cs, where (1 - G) Cs is near 0.04 Cs.
The waveforms show the shifter output still moving at the end of p4 and of sampling, so a part of
each step, which grows with the load that Cs puts on the shifter, is carried into the next chip.
The trials below were run on the extraction of the first drawn core with its netlist edited (units
resized, load units repeated, wiring capacitance scaled), so their wiring is that of the 190 fF
layout.

.. list-table:: Trials, edited extraction, testbench core_charge at tt
   :header-rows: 1

   * - variant
     - ceiling R
     - weighting a^126
     - gain
   * - 190 fF, 14.5 pF (first drawn core)
     - 5.77
     - 0.629
     - 2.15
   * - 190 fF, 14.5 pF, X and shifter-input wiring halved
     - 8.52
     - 0.725
     - 2.36
   * - 279 fF, 29 pF
     - 7.56
     - 0.764
     - 1.80
   * - 380 fF, 29 pF
     - 8.64
     - 0.731
     - 2.34
   * - 380 fF, 29 pF, shifter bias 68 uA
     - 9.53
     - 0.744
     - 2.46
   * - 380 fF, 29 pF, X and shifter-input wiring halved
     - 11.57
     - 0.789
     - 2.45

On the drawn 380 fF and 29 pF core, removing the X wiring from the netlist (own plate kept) raised
the ceiling at tt from 9.67 to 14.6, removing the shifter-input wiring to 12.3, and removing the Y
wiring to 10.8. With the X and shifter-input wiring halved, even 190 fF gave a ceiling of 8.52,
but the one wiring change tried (metal3 strips on Y under the X lines, see the layout notes)
gained nothing. The remaining floorplan changes (followers beside their input switches, a
shorter X channel track) were not tried, so the budgets are met by Cs, CL and the Y switch, with
the drawn wiring as it was.

.. list-table:: Whole circuit, extracted core, testbench charge
   :header-rows: 1

   * - design
     - ceiling R (tt, ss_cold, ff_hot)
     - weighting a^126
     - gain
     - Y error (mV)
   * - first drawn core
     - 5.22, 6.60, 5.26
     - 0.605, 0.649, 0.604
     - 2.08 at tt
     -
   * - 380 fF, 29.1 pF, 70 uA, 96 um pfet_01v8 Y switch
     - 10.19 at tt
     - 0.754 at tt
     - 2.52 at tt
     - 1.28 at tt
   * - 380 fF, 32.8 pF, 70 uA, 96 um pfet_01v8 Y switch
     - 10.19, 11.31, 9.04
     - 0.778, 0.790, 0.755
     - 2.27, 2.39, 2.23
     - 1.30, 1.35, 1.08
   * - as above with the ``yswitch`` cell
     - 11.23, 12.40, 9.85
     - 0.783, 0.795, 0.760
     - 2.46, 2.56, 2.38
     - 1.28, 1.02, 1.80
   * - present core (45 uA)
     - 10.54, 11.60, 9.39
     - 0.776, 0.789, 0.755
     - 2.38, 2.47, 2.32
     - 1.09, 0.89, 1.36
   * - present core, stronger pe driver (CI run)
     - 10.15, 10.68, 8.97
     - 0.775, 0.783, 0.750
     - 2.30, 2.34, 2.26
     - 1.72, 1.64, 1.84
   * - present core, each sampling unit on its own risers (CI run of 43259fd)
     - 10.29, 10.94, 9.29
     - 0.780, 0.789, 0.760
     - 2.28, 2.33, 2.24
     - 0.47, 0.44, 0.14
   * - budget
     - at least 8
     - at least 0.75 at tt, 0.70
     - 2 to 4
     - at most 0.5

The last row is the clean-clone CI run after the pe driver of the clock generator was widened for
the 48 um Y switch gates (notes on the clock generator). The faster pe edge lowered the zero-input
residual from 2.39 mV, 2.00 mV and 3.29 mV to 0.11 mV, 1.30 mV and 1.16 mV (testbench residual at
tt, ss_cold and ff_hot), within the plan's 1.5 mV and 2.5 mV, and the residual sigma of 30 samples
at tt is 1.16 mV. The shifted-code output rose from 2.09% to 3.93% at tt and the Y error from about
1.1 mV to 1.7 mV. Neither change was traced further.

The last row has each sampling unit wired to the channel on risers of its own, with the units
right of the axis flipped (layout notes, section Capacitor arrays), so that no wiring loads one
side's X or Y more than the other's. The output common mode falls from 0.40 V to about 0.30 V
over a period (residual testbench at tt, read on the core before the rewiring), and any such difference turns that fall into a
differential residual, which keeps its sign whatever the data and adds to the off-peak term for
one data sign. The residual is 0.05 mV, 0.08 mV and 0.08 mV and its sigma over 30 samples
0.79 mV. The shifted code at the worst code phase (start 7e, transmitter one chip early, the
opposite bit after it) reads 4.51% with a negative bit and 4.37% with a positive one. The search
for that phase (tests/cases/worst_phase.tcl) ranks every start state, direction and neighbouring
bit by the weighted one-chip-off sum at a weighting of 0.75, which is the same for both data
signs. Only the worst case runs on the transistors. The testbench reads VOUT 0.2 ns after p4 falls
in the dump chip, before pk rises. In the negative bit at tt VOUT moved by 4 uV from 0.2 ns before
p4 fell to that reading, and by 35 uV more in the next 0.8 ns as the strobe began (the same deck
run again with three extra readings).

The 70 uA shifters (fourteen bias units) were tried to hold the shifter's settling with the doubled
Cs. With the ``yswitch`` cell the ceiling no longer needs them, and they shortened only the
falling step (5.1 ns against 7.0 ns at tt) while adding 90 uW, so the shifters stay at 45 uA.

Y error and shifter settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both settling testbenches first read their nodes at instants where the clock edges had already
moved them, and the figures of the previous CI run (Y error 1.72 mV, 1.64 mV and 1.84 mV, margin
-42.1 ns, -19.1 ns and -27.2 ns at tt, ss_cold and ff_hot) came from those readings.

``charge`` read Y against the shifter output once the gate of pe had moved 2% of its swing. Around
one edge (testbench charge at tt, chip 10, waveforms read every 0.1 ns) Y stays within 0.2 mV of the
shifter output up to the edge. Within the next 0.1 ns the 48 um switch couples the edge onto Y, Y
moves X through Cs, X moves the shifter input through the still-closed input switch, and Y and the
shifter output then move by tens of millivolts at different rates. The 2% instant lies inside that
feedthrough. The testbench now reads 0.1 ns before it. The feedthrough itself is charge injection,
which the residual and linearity rows and the technique runs cover.

``settling`` took the step from the level at p4 rising, where the nodes are still moving from the
same edges, and so read a 108 mV step and a 0.11 mV band on the falling side instead of about
188 mV. It also took each shifter alone against its level at the end of the 95 ns p4, by which time
VBP has drifted 0.4 mV as it relaxes from the chip-rate kicks. That drift moves both shifters
alike, is absent from the charge that p4 transfers, and only a p4 this long shows it. The
testbench now takes the step from the sampling level, read 0.1 ns before pe starts to open, and
reads the difference of the two shifter outputs and of the two Y nodes.

.. list-table:: Settling, present core, extracted, corrected testbenches, clean-clone CI run of 139ef1a
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - budget
   * - Y error when pe opens (mV)
     - 0.220
     - 0.229
     - 0.105
     -
   * - Y error when p4 opens (mV)
     - 0.326
     - 0.449
     - 0.164
     - at most 0.5 for both
   * - p4 width (ns)
     - 6.62
     - 6.09
     - 6.89
     -
   * - shifter settling, differential, 0.1% (ns)
     - 10.14
     - 10.72
     - 10.64
     -
   * - Y settling, differential, 0.1% (ns)
     - 10.26
     - 10.79
     - 11.05
     -
   * - settling margin (ns)
     - -3.52
     - -4.63
     - -3.76
     - at least 0.5

Before the sampling-row dummies were tied to VSSA (layout notes), the same testbenches gave a Y
error of 0.243 mV, 0.371 mV and 0.130 mV when p4 opens, and the same margins within 0.02 ns.

The Y error now meets its budget at every corner, with the least room at ss_cold. The shifter does not settle to 0.1% within p4.
At tt the differential output follows a single time constant near 1.45 ns from about 1 ns after p4
opens, so it is the follower's gm against the Y node, Cs and the two switch wells. At ss_cold the
positive shifter input also overshoots by about 60 mV, since it floats between sampling and p4 and
the opening pe edge moves it, and the 0.42 um xs9 restores it at 0.55 V with a time constant near
1 ns.

Trials on the extraction with its netlist edited (testbench settling, corrected, shifter settling
in ns against a p4 of 6.62 ns at tt, 6.10 ns at ss_cold and 6.89 ns at ff_hot):

.. list-table::
   :header-rows: 1

   * - variant
     - tt
     - ss_cold
     - ff_hot
   * - present core (45 uA, nine bias units)
     - 10.15
     - 10.73
     - 10.65
   * - xs9 and xs10 at 2 um
     - 11.81
     -
     -
   * - xs5 and xs6 NMOS at 4 um
     - 9.59
     -
     -
   * - 70 uA (fourteen units)
     - 6.56
     -
     -
   * - 80 uA (sixteen units)
     - 5.60
     - 11.02
     - 6.48
   * - 90 uA (eighteen units)
     - 4.74
     - 10.71
     - 5.86
   * - 90 uA, xs9 and xs10 NMOS at 2 um
     -
     - 8.08
     -
   * - 90 uA, xs9 and xs10 NMOS at 2 um, xs5 and xs6 NMOS at 4 um
     -
     - 6.78
     -

Shifter bias closes the margin at tt and ff_hot from about 80 uA, which costs about 130 uW at tt
(the power stretch row is already missed at 354 uW). At ss_cold the restoring of the shifter input
sets the settling, and the best trial there still misses by 0.7 ns. None of these is in the design.
Linearity, the figure this budget protects, is 0.10% to 0.42% against the 1% budget, and the matched
gain is within its budget at every corner. A design that meets the margin at ss_cold would keep the
shifter input driven through the gap between sampling and p4, which changes the phase plan.

The budget that stands in for the margin is the matched gain against the clock duty (row
duty_gain). The charge testbench runs the 40 chips at 50% and again at 45% clock duty and reads
each chip 0.2 ns after p4 falls through half supply. At 45% p4 ends 0.78 ns earlier at tt and at
ss_cold. The settling testbench prints the shifter's error at the end of a normal p4 in % of its
step, and the time constant of the tail from the first crossings of 10% and 2% of the step. Two
readings near the end of p4 do not give a time constant at ss_cold, where the differential output
passes its final level about 1 ns before p4 ends and stays up to 5.5 mV above it until about 11 ns
after p4 rises.

.. list-table:: Gain against clock duty and end-of-p4 error, extracted core
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - matched gain at 50% duty
     - 2.297
     - 2.318
     - 2.263
   * - change of matched gain at 45% duty (%, at most 2)
     - -1.35
     - -2.23
     - -0.74
   * - shifter error at the end of a normal p4 (% of the step)
     - 1.44
     - -1.34
     - 1.28
   * - tail time constant, 10% to 2% of the step (ns)
     - 1.45
     - 0.76
     - 1.52

The table above is from the first clock generator, with which the gain row was missed at
ss_cold. With the lean generator the clean-clone CI run of 9469aa5 gives -1.28%, -1.58% and -0.91%
(tt, ss_cold, ff_hot), met at every corner, and an end-of-p4 error of 1.41%, -1.50% and 1.42% with
a tail time constant of 1.45 ns, 0.75 ns and 1.52 ns. The clock generator notes record how the
bottom-plate driver was sized for it. Reading the chips 0.3 ns after
CLK falls, as the testbench first did, came before p4 had closed (p4 follows CLK by 0.43 ns at tt
and 0.61 ns at ss_cold) and read each chip up to 0.04 mV low. The change at 45% moved by less than
0.01% with the later reading.

Whole-circuit rows
~~~~~~~~~~~~~~~~~~

.. list-table:: Present core, extracted, one testbench and corner at a time
   :header-rows: 1

   * - figure
     - value
     - budget (limit)
     - testbench, corner
   * - sign errors at 25 mV (of 2 bits)
     - 0, 0, 0
     - 0
     - correlate, tt, ss_cold, ff_hot
   * - matched output at 25 mV, bits 1 and 2
     - 60.0 and -55.0 mV, 61.5 and -58.4 mV, 59.1 and -52.3 mV
     -
     - correlate, tt, ss_cold, ff_hot
   * - VDDA power
     - 343 uW
     - 290 uW (800 uW, stretch 350 uW)
     - correlate, tt
   * - shifted-code output, % of matched
     - 2.09
     - 4.5 (5)
     - shifted, tt
   * - supply ripple error
     - 0.36 mV, 0.30 mV, 0.29 mV
     - 1.5 mV (3 mV)
     - supply, tt, ss_cold, ff_hot
   * - deviation from best-fit line
     - 0.20% (full scale 240.9 mV)
     - 1% (2%)
     - linearity, ss_cold
   * - zero-input residual
     - 2.39 mV, 2.00 mV, 3.29 mV
     - 5 mV
     - residual, tt, ss_cold, ff_hot

The shifted-code output fell from 5.52% (first drawn core) to 2.09%, because the chip weighting is
flatter (a^126 of 0.776 against 0.605), so the off-peak chips cancel better. The supply error at
ss_cold fell from 2.53 mV (schematic with the 96 um pfet_01v8 Y switch) to 0.30 mV. That agrees with
the reading that the drain junction of that pfet coupled the ripple from its VDDA well onto the
floating Y node, since the new pfet's well is on the shifter output, but Cs and CL changed in the
same step, so the run does not separate the causes. The two bits differ by 3 mV to 7 mV in
magnitude, and the zero-input residual rose from 0.11 mV, 0.49 mV and 0.18 mV (first drawn core) to
2.39 mV, 2.00 mV and 3.29 mV. Both point to an offset between the halves of the present core, which
still meets the 5 mV limit. The Y error reading differs between the sides by 0.32 mV at tt and 0.44
mV at ss_cold but not at ff_hot, where the residual is largest, so it does not explain the offset,
and the offset was not traced further. The deviation at ss_cold fell from 1.99% (schematic with the
96 um pfet_01v8 Y switch) to 0.20%. This table was read before the pe driver was widened. On the
present core the clean-clone CI run of 139ef1a gives a zero-input residual of 0.35 mV, 1.20 mV and
1.53 mV, a deviation of 0.17%, 0.32% and 0.11% (tt, ss_cold, ff_hot), a shifted-code output of
3.69%, a residual sigma of 1.17 mV over 30 samples, and no sign error at 10 mV at any corner.

.. list-table:: Design failures, drawn core
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - ceiling 5.22 and weighting 0.605 at tt with the first drawn core (testbench charge)
     - about 19 fF of wiring on each X node and 18 fF on each shifter input, against 3 fF and
       1.5 fF estimated
     - Cs doubled to 380 fF and CL raised to 32.8 pF, Y switch as its own cell
   * - the settling testbench stopped at ngspice's netlist check
     - the top level gained the hold outputs VHP and VHN, and the testbench's instance did not
       have them
     - pins added to the instance
   * - core_charge gave no figure
     - its measurement expected the Y readings of charge, which it does not print
     - a measurement of its own (``measure.tcl core_charge``), with tests
   * - 434.5 uW at tt (testbench correlate) with 70 uA shifters, above the 350 uW stretch row
     - fourteen bias units a shifter
     - back to nine units once the ``yswitch`` cell held the ceiling
   * - Y error 1.6 mV to 1.8 mV at every corner against 0.5 mV (CI run of the drawn core)
     - ``charge`` read Y inside the pe edge, where the switch's feedthrough already moved it
     - reading 0.1 ns before the gate starts to move
   * - settling margin -19 ns to -42 ns (CI run of the drawn core)
     - ``settling`` took the step from a level still moving at p4 rising and read each shifter
       against a level that the bias drift of a 95 ns p4 had moved
     - step from the sampling level, outputs read as differences
   * - the settling measurement stopped at ss_cold, so shifter_margin read as not measured
     - the tail time constant was taken from two readings near the end of p4, and at ss_cold the
       output passes its final level about 1 ns before p4 ends, so the error did not decay
       between them
     - the time constant from the first crossings of 10% and 2% of the step
   * - the matched gain at 45% duty moved by -2.23% at ss_cold (first clock generator) and -3.0%
       with the first trimmed lean generator, against 2%
     - p4 ends 0.78 ns earlier at 45% duty, and a ``peb`` falling 240 ps after ``pe`` closed the
       bottom-plate switch late in it
     - ``peb`` inverter's nfet at 2.5 um, which gives -1.58% at ss_cold
