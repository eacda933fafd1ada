Core layout
===========

Design
------

The core is drawn by ``layout/core.tcl``, a Magic script that places every device with the
kit's own generators and draws the wiring as rectangles. ``make layout`` runs it in batch and
writes ``build/layout/core.gds``, and ``make layout-png`` draws ``doc/core_layout.png`` from that
GDS with KLayout. Every device size is set in the block of variables at the top of the script. A
device wider than ``finger_max`` (15 um) is split into equal parallel fingers, each in its own
column, so a change of a switch or shifter width is a one-line edit. The finger width is computed
in floating point, because Tcl divides two integers to an integer.

.. figure:: core_layout.png
   :width: 500

   The core as drawn by ``layout/core.tcl``, rendered by ``flow/layout_png.py``
   (``make layout-png``).

The block is 277 um wide and 357 um tall (99,121 um^2). From the bottom up it holds:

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
go to VSSA, the only net that taps the substrate. The pfet rings go to VDDA, except in two places
where the schematic puts the body on a signal. Each follower finger has its well tied to its own
source at the shifter output, and each finger of a Y-switch pfet (``pfet_01v8_lvt``, in the
``yswitch`` cell) has its well tied by metal1 to its pad on the shifter output.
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

The mirror is broken in two places. The two X nets cross at the shifter input switches (xs7
takes xn to the left half, xs8 takes xp to the right) and at xs13, so they take two different
slots. In the sampling row the outer units belong to xp and the inner ones to xn, so the row maps
onto itself with each net kept rather than exchanged. Each unit therefore has risers of its own to
the channel, and no row line runs past the other side's units. The extraction shows the result
(see below): X differs by 1.1 fF between the halves, Y by 1.5 fF and the shifter inputs by 0.5 fF,
and the zero-input residual of the whole circuit is 0.05 mV to 0.08 mV at the three corners.

Capacitor arrays
----------------

Each sampling capacitor is two 9.6 um square units (190 fF each, 380 fF a side), drawn in one row
as D A B B A D (A on xp, B on xn, D a dummy). Both sides have their centroid on the axis. The units
right of the axis are flipped, so that every bottom-plate contact faces the axis and the row is a
mirror image about it. Each unit's bottom plate (Y)
leaves on a metal3 tab to a via3 just below the row, and its top plate (X) on a metal4 tab, and from
there each takes a metal4 riser of its own straight down to its track in the channel. The row is
79 um wide, and the followers stand just outside it.

Each load capacitor is eighteen 29.95 um square units (1.82 pF, 32.8 pF a side). The 36 units
form a 6 x 6 array in the pattern below, inside a ring of 28 dummy units of the same size:

====  ====  ====  ====  ====  ====
A     B     A     B     A     B
B     A     B     A     B     A
A     B     A     B     A     B
B     A     B     A     B     A
A     B     A     B     A     B
B     A     B     A     B     A
====  ====  ====  ====  ====  ====

Both outputs have their centroid at the centre of the array, and the pattern maps onto itself
when it is mirrored and A and B are exchanged. The script takes the number of rows and columns
as variables, and any even number of each keeps both properties. All bottom plates sit on one
metal3 plate on VSSA. The A tops leave downwards and the B tops upwards on metal4, to metal5 lines
in the gaps between rows, which end on the VOUTP trunk at the left and on the VOUTN trunk at the
right. Every dummy has its top plate shorted to its bottom plate.

The load dummies sit on the VSSA plate. The two dummies at the ends of the sampling row reach that
plate by a metal3 strap each, across the metal2 phase lines above the row. Before the straps they
were joined plates tied to nothing, a floating node in the extraction for which ngspice reported a
singular matrix at the operating point.

Phase lines
-----------

No phase line crosses X or Y. X and Y run only in the signal channel, in the pads of the lower
row and in the sampling row, which lies between the channel and the upper phase channel. The
complementary phases of the paired switches run below the lower row together with the true phases,
because those pfets stand in the lower row. No shield was needed.

Verification
------------

``signoff run signoff/core.toml`` checks the core alone. The results of the clean-clone CI run of
43259fd, which ended in SIGNOFF PASS:

=============================  ==========================================================
check                          result
=============================  ==========================================================
DRC, KLayout deck              0 errors
DRC, Magic full rules          0 errors
LVS (Magic and netgen)         match, 69 transistors (wide devices as fingers) and 70 MIM
                               units in the extraction
planted fault                  caught by LVS (``load_unit_crossed``, one A unit taken to VOUTN)
chip-transfer ceiling          9.26 to 11.83 against at least 8 (testbench core_charge)
=============================  ==========================================================

The extraction is capacitance only (``parasitics = "c"``). It gives the wiring capacitance below,
against the estimates that the schematic carried before the core was drawn. Own plate is the
coupling from X to the Y plate of its own sampling capacitor, which adds to Cs.

=======  ==========  ========  =========  ========  =========================================
net      former      to VSSA   own plate  to other  largest couplings to other nets
         estimate
=======  ==========  ========  =========  ========  =========================================
xp       3 fF        11.7 fF   18.2 fF    7.7 fF    VDDA 1.9 fF, xn 1.8 fF
xn       3 fF        10.5 fF   18.2 fF    8.8 fF    VDDA 1.9 fF, xp 1.8 fF, yp 1.2 fF
yp       2.7 fF      13.4 fF   18.2 fF    28.4 fF   lp 13.8 fF, VDDA 4.9 fF
yn       2.7 fF      11.5 fF   18.2 fF    30.0 fF   ln 13.6 fF, VDDA 9.4 fF
sp       1.5 fF      6.6 fF               11.4 fF   lp 3.3 fF, yp 2.2 fF, VOUTN 2.2 fF
sn       1.5 fF      6.8 fF               10.9 fF   ln 3.3 fF, VOUTN 2.4 fF, VDDA 1.8 fF
lp       3 + 5 fF    70.8 fF              31.4 fF   yp 13.8 fF, VDDA 8.4 fF
ln       3 + 5 fF    70.8 fF              31.2 fF   yn 13.6 fF, VDDA 8.3 fF
VOUTP    10 fF       1717 fF              156 fF    VOUTN 127 fF, VCM 17.9 fF
VOUTN    10 fF       1720 fF              149 fF    VOUTP 127 fF, VCM 5.9 fF
=======  ==========  ========  =========  ========  =========================================

Most of the 70 fF on lp and ln is the junction of the wells of the followers and of the Y-switch
pfets, which are tied to the output and which the schematic does not model. Magic adds the overlap
of each MIM unit's metal4 top plate on its metal3 bottom plate (84 aF/um^2) to the device. That
accounts for most of the 1.7 pF on each output (5.3% of CL) and for the 18 fF across each sampling
capacitor. The coupling of Y to lp and ln is the source and drain wiring of the Y switch itself.

Inside the core the phase lines carry 3 fF (p3b) to 31 fF (peb) of wiring and VBP 59 fF. The top
level still adds its own estimate of 15 fF on every phase line and 20 fF on VBP for the route from
the clock generator and the bias cell.

Chip transfer
-------------

The testbench ``core_charge`` drives the core alone, with every phase from a pulse source through
50 ohm with 100 ps edges, the input at 50 mV through 500 ohm a side, VBP from the bias cell and
100 fF on each output, and fits v[k+1] = a v[k] + g u over 40 chips like ``charge``. Its own
measurement (``measure.tcl core_charge``) leaves out the Y readings of ``charge``, which this
testbench does not print.

.. list-table:: Chip transfer of the core alone, testbench core_charge, present core from the CI run of 43259fd
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - netlist
   * - ceiling R = g / (1 - a), first drawn core
     - 5.77
     - 6.63
     - 5.14
     - extracted
   * - ceiling R = g / (1 - a), present core
     - 10.13
     - 11.83
     - 9.26
     - extracted
   * - weighting a^126, present core
     - 0.785
     - 0.803
     - 0.775
     - extracted
   * - gain R (1 - a^127), present core
     - 2.19
     - 2.35
     - 2.10
     - extracted

The first drawn core had 190 fF sampling and 14.5 pF load capacitors and a 96 um ``pfet_01v8``
in the Y switch. The whole-circuit figures of the present core, and how the sizes were chosen,
are in the correlator notes (section Drawn core).

The waveforms of ``core_charge`` at tt show X 1.2 mV above its output at the end of p4 (0.7 mV
at ss_cold), after a step of about 140 mV, and the shifter output still moving by about 0.6 mV/ns.
At the end of sampling X is within 0.3 mV of its input (0.45 mV at ss_cold). The fit takes both
into a and g, since they repeat from chip to chip. Their cause is the slow rising step of the
shifter (see the settling figures in the correlator notes).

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
* With 380 fF sampling capacitors, a metal3 strip on each Y node under its own X line (reached by
  via3 from the Y riser) moved 0.8 fF of xp and 0.6 fF of xn from VSSA to their own plates, but
  the xn riser crossing the yp strip added 0.5 fF from xn to yp, and the ceiling at tt (core_charge)
  went from 9.68 to 9.65. The strips were left out.
* A via4 placed on a MIM top plate fails Magic's rules, because the plate is covered by the cap
  contact. Each top plate now leaves the capacitor on a metal4 tab, with the via4 outside the capm.
* A Y riser ran through a sampling unit's metal4 tab and shorted xn to yp (LVS). Each unit's
  risers now stand on its own tabs.
* The zero-input residual of the first drawn rows (1.04 mV at tt) kept its sign whatever the data,
  so the shifted code at the worst code phase read 5.84% of matched with a negative bit and 3.22%
  with a positive one (limit 5%). The metal5 and metal2 lines that joined the outer units (xp, yp)
  ran past the inner units, and every unit had its bottom-plate contact on its right. Setting
  every coupling of the extraction to the mean of it and its mirror image took the residual at tt
  to 0.0008 mV, and those of X and Y alone to 0.04 mV. The lines were replaced by a riser from each
  unit to the channel and the right-hand units flipped: residual 0.05 mV, 0.08 mV and 0.08 mV (tt,
  ss_cold, ff_hot), shifted code 4.51% and 4.37% (signoff sim at tt on the extraction).
* Two repairs of that residual were left out because their wiring raised the chip leak. Inner
  lines and tabs drawn as long as the outer ones gave a residual of 0.41 mV at tt, but a ceiling
  of 8.88, a weighting of 0.750 and shifted code of 5.21%. A row A B B A B A A B of four 6.73 um
  units a side, which maps onto itself with xp and xn exchanged, gave 0.08 mV to 0.13 mV
  but a ceiling of 7.45 and a weighting of 0.713 at tt (shifted code 5.28%). With each x line
  above its own y line and narrow y lines it gave 8.15, 0.734 and 5.49% (residual 0.32 mV). The
  first A B B A B A A B row ran in signoff sim (residual at the three corners, the rest at tt);
  the other figures come from signoff's decks at tt run again with only the extracted core
  replaced.
* With VDDA placed below VSSA in the channel, the body risers of a split switch's nfet and pfet met
  in one column and shorted the supplies (LVS). VSSA is kept below VDDA.
* Two via pads of one net 0.275 um apart on a 0.3 um track left a metal3 notch. Close pads on a
  track are now joined at full pad width.
* The 45 um follower and the 24 um Y-switch pfet drawn as single fingers made the upper row 47 um
  tall. They are now split into fingers of at most 15 um.
* LVS reported the 96 um Y-switch pfet at 91 um, and an earlier follower of 45 um at 44 um.
  The finger width was computed as an integer quotient in Tcl (96 / 7 gives 13, 45 / 4 gives 11).
  It is now computed in floating point.
* The operating point of ``core_charge`` converges only through ngspice's transient fallback.
  The testbench starts from a reset.
* The two end dummies of the sampling row had their plates joined but tied to nothing, so each
  was a floating node of the extraction, and ngspice reported a singular matrix at the operating
  point of every whole-circuit testbench. Each now reaches the VSSA plate of the load array by a
  metal3 strap.
