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
     - 0.42 / 6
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
only the PMOS conducts. The MIM bottom plate of every sampling capacitor is on Y, and each Y node
carries 2.7 fF of bottom-plate estimate (92 um^2 at 12.37 aF/um^2 and 38 um of edge at
40.99 aF/um). The load capacitors are nine 28.23 um square units a side, with their bottom plates on
VSSA.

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

Every figure below comes from the schematic netlist through signoff's testbenches.

@FIGURES@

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
