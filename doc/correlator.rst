Correlator core and top level
=============================

Design
------

The core (``spice/core.spice``) holds two 190 fF sampling capacitors, two 14.5 pF load capacitors,
two level shifters and sixteen transmission gates. It is drawn (see the core layout notes), so its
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
     - Y to the shifter output
     - 0.42 / 24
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
only adds to the capacitance of the X and shifter-input nodes. The Y switches sit near 1.1 V, where
only the PMOS conducts. The MIM bottom plate of every sampling capacitor is on Y. Each sampling
capacitor is two 6.74 um square units, and each load capacitor eight 29.95 um square units with
their bottom plates on VSSA, so that both sides share one centroid in the drawn array.

Chip transfer
-------------

The testbench ``charge`` runs the whole circuit with PN held at 1 and a constant 50 mV input and
fits v[k+1] = a v[k] + g u over 40 chips. The shifter gain G is read in place from the p4 levels of
two chips.

.. list-table:: Chip transfer, schematic, testbench charge at tt
   :header-rows: 1

   * - figure
     - first sizes
     - present sizes
     - budget
   * - G (in place)
     - 0.962
     - 0.963
     -
   * - a
     - 0.99756
     - 0.99803
     -
   * - g
     - 0.0219
     - 0.0203
     -
   * - ceiling R = g / (1 - a)
     - 8.95
     - 10.27
     - at least 8
   * - weighting a^126
     - 0.735
     - 0.780
     - at least 0.75
   * - gain R (1 - a^127)
     - 2.39
     - 2.28
     - 2 to 4

From the relation, D (1 - a) = Cx + Cin + (1 - G) Cs. With D = CL / a this gives
Cx + Cin of about 22 fF for the present sizes, against a budget of 20 fF. The relation's g with
that G, Cs = 190 fF and a floating Y of about 11 fF is 0.0243, while the transistors give 0.0203.
The 17% shortfall is not explained yet and is listed for the model, which takes a and g from
the transistors.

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
