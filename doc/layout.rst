Core layout
===========

Design
------

The core is drawn by ``layout/core.tcl``, a Magic script that places every device with the
kit's own generators and draws the wiring as rectangles. ``make layout`` runs it in batch and
writes ``build/layout/core.gds``, and ``make layout-png`` draws ``doc/core_layout.png`` from that
GDS with KLayout. Every device size is set in the block of variables at the top of the script. A
device wider than ``finger_max`` (15 um) is split into equal parallel fingers, each in its own
column, so a change of a switch or shifter width is a one-line edit. The pfet width of the Y
switches (xs11, xs12) was not settled when the core was drawn. It is drawn at 24 um, and the
schematic was set to the same width.

.. figure:: core_layout.png
   :width: 500

   The core as drawn by ``layout/core.tcl``, rendered by ``flow/layout_png.py``
   (``make layout-png``).

The block is 223 um wide and 280 um tall (62,414 um^2). From the bottom up it holds:

* the lower phase channel (p1, p1b, p2, p2b, ps, psb, pe, p3, p3b, p4, p4b, pr) on metal2, with
  gate stubs on metal1;
* the lower row, in which every switch that touches X or a shifter input (xs1 to xs10, xs13) stands
  as an nfet and pfet pair that share one pad, and the nfets of the reset and Y switches hang;
* the signal channel, metal3 tracks with metal2 risers from the source and drain pads of both rows;
* the upper row, with the pfets of the reset and Y switches, the shifter followers and the bias
  units on the outside, and the sampling capacitors in the middle;
* the upper phase channel (peb, prb, VBP);
* the load capacitor array, with the VOUTP and VOUTN trunks on metal5 at its left and right.

Each device keeps the tap ring that the generator draws. The nfet rings and the follower drains
go to VSSA, the only net that taps the substrate. The pfet rings go to VDDA, except that each
follower finger has its well tied to its own source at the shifter output, as in the schematic.
The script plans the channel in a first pass: every net gets a slot, nets whose spans are 2 um
apart share one, and the slots beside X and the shifter inputs stay free over their spans.

Ports are labelled on metal3 (signal and supply tracks) or metal2 (phase tracks) in the top cell,
in the order of the schematic. The inner nets xp, xn, yp, yn, sp, sn, lp and ln are labelled as
well, so that testbenches can probe them in the extraction.

Symmetry
--------

The two halves are mirrored about the vertical axis, with each net replaced by its partner
(xp and xn, yp and yn, sp and sn, lp and ln, VOUTP and VOUTN, VINP and VINN). The cancellation
switch xs13 stands on the axis, its pfet at the centre and its nfet split into two halves on
either side. The output cross switch xs16 is split into two mirrored halves as well. A net and its
partner take the same channel slot wherever their spans do not overlap.

The mirror is broken in three places. The MIM units are all drawn the same way round, with the
bottom-plate contact on their right. The two X nets cross at the shifter input switches (xs7 takes
xn to the left half, xs8 takes xp to the right) and at xs13, so they take two different slots. In
the sampling row the line that joins the outer units (xp) is longer than the one that joins the
inner units (xn). The extraction shows the result (see below): X differs by 1.3 fF between the
halves, Y by 2.9 fF and the shifter inputs by 0.1 fF.

Capacitor arrays
----------------

Each sampling capacitor is two 6.74 um square units, drawn in one row as D A B B A D (A on xp,
B on xn, D a dummy). Both sides have their centroid on the axis. The bottom plates (Y) leave the
units on metal3 tabs to two metal2 lines below the row. The top plates (X) leave on metal4 tabs
to two metal5 lines further down. X and Y reach these lines on metal4 risers from the channel,
X at 1.5 um and Y at 7.5 um from the axis.

Each load capacitor is eight 29.95 um square units (1.82 pF, 14.5 pF a side). The sixteen units
form a 4 x 4 array in the pattern below, inside a ring of 20 dummy units of the same size:

====  ====  ====  ====
A     B     A     B
B     A     B     A
A     B     A     B
B     A     B     A
====  ====  ====  ====

Both outputs have their centroid at the centre of the array, and the pattern maps onto itself
when it is mirrored and A and B are exchanged. All bottom plates sit on one metal3 plate on VSSA.
The A tops leave downwards and the B tops upwards on metal4, to metal5 lines in the gaps between
rows, which end on the VOUTP trunk at the left and on the VOUTN trunk at the right. Every dummy has
its top plate shorted to its bottom plate.

The schematic was regrouped from nine units a side to eight for this array (``spice/core.spice``).
The sampling capacitor was regrouped from one 9.6 um unit to two 6.74 um units. Both keep their
capacitance within 0.3%.

Phase lines
-----------

No phase line crosses X or Y. X and Y run only in the signal channel, in the pads of the lower
row and in the sampling row, which lies between the channel and the upper phase channel. The
complementary phases of the paired switches run below the lower row together with the true phases,
because those pfets stand in the lower row. No shield was needed.

Verification
------------

``signoff run signoff/core.toml -j 2`` checks the core alone. The results of the last run:

=============================  ==========================================================
check                          result
=============================  ==========================================================
DRC, KLayout deck              0 errors
DRC, Magic full rules          0 errors
LVS (Magic and netgen)         match: 57 transistors and 42 MIM units against the schematic
planted fault                  caught by LVS (``load_unit_crossed``, one A unit taken to VOUTN)
chip-transfer ceiling          5.12 to 6.56 against at least 8 (open, see below)
=============================  ==========================================================

The extraction is capacitance only (``parasitics = "c"``). It gives the wiring capacitance below,
against the estimates that the schematic carried before the core was drawn. Own plate is the
coupling from X to the Y plate of its own sampling capacitor, which adds to Cs.

=======  ==========  ========  =========  ========  =========================================
net      former      to VSSA   own plate  to other  largest couplings to other nets
         estimate
=======  ==========  ========  =========  ========  =========================================
xp       3 fF        11.2 fF   9.9 fF     8.7 fF    xn 2.8 fF, VDDA 1.9 fF
xn       3 fF        10.0 fF   10.0 fF    8.6 fF    xp 2.8 fF, VDDA 1.9 fF
yp       2.7 fF      10.0 fF   9.9 fF     20.7 fF   VDDA 8.9 fF, lp 5.2 fF
yn       2.7 fF      7.8 fF    10.0 fF    19.8 fF   VDDA 8.9 fF, ln 5.2 fF
sp       1.5 fF      6.4 fF               11.2 fF   lp 3.2 fF, VOUTN 2.2 fF, yp 2.1 fF
sn       1.5 fF      6.4 fF               11.1 fF   ln 3.2 fF, VOUTN 2.4 fF, yn 2.1 fF
lp       3 + 5 fF    45.4 fF              20.2 fF   VDDA 8.6 fF, yp 5.2 fF
VOUTP    10 fF       782 fF               70.5 fF   VOUTN 48.6 fF, VCM 13.7 fF
VOUTN    10 fF       785 fF               64.3 fF   VOUTP 48.6 fF, VCM 2.8 fF
=======  ==========  ========  =========  ========  =========================================

Most of the 45 fF on lp and ln is the junction of the follower wells, which are tied to the output
and which the schematic does not model. Magic adds the overlap of each MIM unit's metal4 top plate
on its metal3 bottom plate (84 aF/um^2) to the device. That accounts for most of the 782 fF on each
output (5.4% of CL) and for the 10 fF across each sampling capacitor.

Inside the core the phase lines carry 3 fF (p3b) to 21 fF (prb) of wiring and VBP 44 fF. The top
level still adds its own estimate of 15 fF on every phase line and 20 fF on VBP for the route from
the clock generator and the bias cell.

Chip transfer
-------------

The testbench ``core_charge`` drives the core alone, with every phase from a pulse source through
50 ohm with 100 ps edges, the input at 50 mV through 500 ohm a side, VBP from the bias cell and
100 fF on each output, and fits v[k+1] = a v[k] + g u over 40 chips like ``charge``.

===============================  =========  =========  =========  ==========
figure                           tt         ss_cold    ff_hot     netlist
===============================  =========  =========  =========  ==========
ceiling R = g / (1 - a)          15.85      18.03      15.81      schematic
ceiling R = g / (1 - a)          5.24       6.56       5.12       extracted
weighting a^126                  0.824      0.837      0.824      schematic
weighting a^126                  0.604      0.647      0.597      extracted
gain R (1 - a^127)               2.82       2.97       2.81       schematic
gain R (1 - a^127)               2.09       2.33       2.07       extracted
===============================  =========  =========  =========  ==========

The whole circuit (testbench ``charge``) gives a ceiling of 5.22 at tt, 6.60 at ss_cold and 5.26
at ff_hot with the extracted core, and a weighting of 0.605, 0.649 and 0.604. At tt the gain is
2.08. The schematic gives 15.20, 0.817 and 2.81 at tt. The deck
that signoff writes for it (``cells.spice`` beside ``run.sp``) holds the extracted core and the
schematics of the other blocks. The shifter gain read in place rises from 0.966 to 1.004.

The extracted core misses the ceiling (at least 8) and the weighting (at least 0.70) at every
corner. From D (1 - a) = Cx + Cin + (1 - G) Cs, the extraction raises (1 - a) from 0.0015 to
0.0040 at tt, about 36 fF more leakage a chip than the schematic. Removing the extracted
capacitance of single nets from the tt netlist shows where it comes from. Without the wiring
capacitance of X (19 fF a side, the coupling to its own plate kept) the ceiling rises from 5.2 to
8.1, without that of the shifter inputs (18 fF a side) to 7.1, and without both to 12.2.
The misses are listed in ``signoff/pending``.

Other whole-circuit rows were run at tt alone. The testbench ``correlate`` decides both bits right
with the extracted core, with matched outputs of 52.9 mV and -52.4 mV at 25 mV (69.9 mV and
-69.6 mV on the schematic), and draws 283 uW from VDDA (253 uW). The testbench ``shifted`` gives
5.52% of the matched output with the extracted core, which misses its limit of 5% (3.50% on the
schematic), because the chip weighting decays faster (a^126 of 0.605 against 0.817), so the
off-peak chips cancel less well.

The zero-input residual of the whole circuit (testbench ``residual``) with the extracted core is
0.11 mV at tt, 0.49 mV at ss_cold and 0.18 mV at ff_hot, against a limit of 5 mV. Mismatch was
not simulated on the extraction.

Design failures met
-------------------

* The first floorplan put every pfet above the channel and the sampling capacitors above the upper
  phase channel, with metal3 shielding under the 100 um X risers. X carried 39 fF and the
  shifter input 21 fF a side, and the ceiling was 4.2. The X switches were moved into the lower
  row as nfet and pfet pairs that share a pad, the sampling capacitors into the middle of the
  upper row, and the followers above the pairs, where their risers clear those below. That removed
  the shield and every crossing but brought the ceiling only to 5.2, because the channel, the
  device pads and the sampling row still carry most of the wiring.
* A version with X on metal4 alone (xp rising through the sampling row to a line above it) took
  1.8 fF off each X node, but its X risers were 30 um and 15 um long and the residual at tt rose
  from 0.11 mV to 1.9 mV. Two metal4 lines of equal length below the row, crossed on metal3
  jumpers, took 1.3 fF of X to VSSA but coupled xp to xn more and X to its own plate less, and the
  ceiling at tt fell from 5.24 to 5.00. The metal5 lines below the row, with equal risers, were kept.
* A via4 placed on a MIM top plate fails Magic's rules, because the plate is covered by the cap
  contact. Each top plate now leaves the capacitor on a metal4 tab, with the via4 outside the capm.
* A Y riser ran through a sampling unit's metal4 tab and shorted xn to yp (LVS). The Y risers moved
  to 7.5 um from the axis, clear of the tabs.
* With VDDA placed below VSSA in the channel, the body risers of a split switch's nfet and pfet met
  in one column and shorted the supplies (LVS). VSSA is kept below VDDA.
* Two via pads of one net 0.275 um apart on a 0.3 um track left a metal3 notch. Close pads on a
  track are now joined at full pad width.
* The 45 um follower and the 24 um Y-switch pfet drawn as single fingers made the upper row 47 um
  tall. They are now split into fingers of at most 15 um.
* Fingers of 11.25 um came out as 11 um from the generator, and LVS reported the follower at
  44 um. The finger limit was set to 15 um, which divides both widths into whole fingers.
* The operating point of ``core_charge`` converges only through ngspice's transient fallback.
  The testbench starts from a reset, and its waveforms show X within 0.15 mV of its output at the
  end of p4 and within 0.12 mV of its input at the end of sampling.
