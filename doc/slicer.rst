Slicer
======

The slicer reads the sign of the differential voltage on the two load capacitors once per data bit.
It is a StrongARM latch with a PMOS input pair, followed by a NAND set-reset latch that holds the
decision from one CK rising edge to the next. DOUT is high when INP is above INN. The input common
mode is 0.4 V and the inputs stay between 0.25 V and 0.55 V, where an NMOS pair would be off. The
cell draws no bias current, and its supply current between decisions is leakage alone.

Ports
-----

====== ========= ===========================================================
Port   Direction Function
====== ========= ===========================================================
INP    in        positive input, a load capacitor of the core
INN    in        negative input
CK     in        strobe (pk from the clock generator), evaluates while high
DOUT   out       decision, held until the next CK rising edge
VDDA   inout     analog supply, 1.62 V to 1.98 V
VSSA   inout     analog ground
====== ========= ===========================================================

Operation
---------

While CK is low, an internal inverter holds CKB high. The tail switch M3 is off and four NMOS
switches hold the input-pair drains (FP, FN) and the latch outputs (OP, ON) at VSSA. Both set-reset
inputs SB and RB are then high, so the NAND latch keeps DOUT.

When CK rises, CKB falls and turns the tail on. The input pair M1 and M2 charges FP and FN, the side
with the lower gate voltage faster. Once FP or FN passes the threshold of the latch PMOS M4 and M5,
OP and ON rise, and the cross-coupled PMOS and NMOS pairs regenerate the difference to a full
level. OP ends high when INP is above INN. The inverters M14 to M17 turn the rising output into a low
set or reset input, and the NAND latch M18 to M25 drives DOUT directly. When CK falls, OP and ON
return to VSSA and the latch holds.

The inverters have a strong PMOS and a weak NMOS, so their threshold is above the common-mode level
that OP and ON reach together before the latch regenerates. They also keep the latch state away from
OP and ON, so the load on the StrongARM outputs does not depend on the previous decision.

Schematic
---------

.. figure:: schematics/slicer.png
   :width: 100%

   The slicer as drawn in ``xschem/slicer.sch``, rendered by ``make schematic-png``.

The StrongARM stage is drawn symmetric about a vertical axis. The tail M3 is at the top, the input
pair M1 and M2 below it, then the cross-coupled PMOS pair M4, M5 and NMOS pair M6, M7, with the
reset switches M8 to M11 outside them. The CK inverter is on the left, and the buffers M14 to M17
and the NAND latch follow on the right. CKB, OP, ON and the latch feedback reach their gates
through net labels, and the wire-load estimates hang from the nodes they load.

Sizing
------

============= ============== ============== ==================================================
Devices       Type           W / L (um)     Reason
============= ============== ============== ==================================================
M1, M2        pfet_01v8_lvt  60 / 0.5       input pair, conducts at 0.55 V at ss and -40 C,
                                            area for 2 mV threshold sigma per device
M3            pfet_01v8      8 / 0.15       tail, narrow so that the pair runs at a moderate
                                            overdrive and has gain before the latch starts
M4, M5        pfet_01v8_lvt  8 / 0.35       latch PMOS, low threshold for speed at ss
M6, M7        nfet_01v8      2 / 0.15       latch NMOS, regular threshold so that it starts late
M8 to M11     nfet_01v8      0.5 / 0.15     reset switches, small to limit clock feedthrough
M12, M13      pfet, nfet     4, 3 / 0.15    CK inverter driving the tail and reset gates
M14 to M17    pfet, nfet     2, 0.5 / 0.15  buffers with a high threshold
M18 to M21    pfet, nfet     2 / 0.15       NAND driving DOUT, a buf_2 input and 10 fF
M22 to M25    pfet, nfet     1 / 0.15       NAND of the complementary latch node
============= ============== ============== ==================================================

The cell contains 25 transistors. Wire-load estimates of 2 fF to 3 fF are placed on TAIL, FP, FN,
OP, ON and CKB. Every device of a matched pair is a separate instance.

Offset
------

The kit's threshold mismatch coefficient is 10.89 mV um for pfet_01v8_lvt, so each input device has
a threshold sigma of 2.0 mV and the pair 2.8 mV (Pelgrom estimate). The latch devices add little,
because the pair runs at a moderate overdrive and the regular-threshold NMOS latch starts only after
the difference has grown. A mismatch run of 20 samples per corner, each finding the trip point of a
slow input ramp at 0.4 V common mode with reltol 1e-5, gave the sigma in the table below. That run
is an estimate outside the testbench. The testbench prints the trip point of one sample in 1 mV
steps.

Measured figures
----------------

All figures are from the testbench ``benches/slicer.sp`` on the schematic netlist. The testbench
drives each input from an ideal source through 10 kohm with 14.5 pF to ground, as the load
capacitors of the core do, shorts INP to INN
for 100 ns after each strobe, strobes every 1.984 us with a 1.5 ns CK pulse with 100 ps edges, and
loads DOUT with a sky130_fd_sc_hd__buf_2 input and 10 fF. It strobes +5, -5, +1 and -5 mV in
alternating order at common modes 0.25 V, 0.4 V and 0.55 V, then -8 mV to +8 mV in 1 mV steps at
0.4 V.

=================================== ========== ========== ========== ===================
Figure                              tt         ss_cold    ff_hot     Source
=================================== ========== ========== ========== ===================
errors (5 mV strobes, 13)           0          0          0          slicer, schematic
hold_errors (33 strobes)            0          0          0          slicer, schematic
decide_ps, CK to DOUT at 5 mV       686        872        598        slicer, schematic
energy_fj per decision              1290       743        2922       slicer, schematic
power_uw at one decision per bit    0.65       0.37       1.47       slicer, schematic
idle_na, supply current, CK low     1.9        0.8        318        slicer, schematic
offset_mv, trip point               -0.5       0.5        -0.5       slicer, schematic
offset sigma (mV), 20 samples       2.7        2.9        2.8        mismatch estimate
kick_mv, differential               0.35                             slicer, schematic
kick_cm_mv, common mode             12.1                             slicer, schematic
=================================== ========== ========== ========== ===================

The figures at ss_cold and ff_hot were taken with 13.6 pF on each input, before the kick
measurement was added. The kick is read on every strobe from 50 ps before CK rises to 1.6 ns
after, as the largest change of the differential (kick_mv) and of the common-mode (kick_cm_mv)
input voltage. The StrongARM's tail step moves both inputs by about 12 mV at tt, and the two
sides differ by 0.35 mV on the matched schematic. With the 10 kohm sources open for that short
time, the inputs see the load capacitors alone, as in the correlator.

Mismatch changes the split of the kick between the sides. The row on it runs 30 seeded samples at
tt and holds every sample to 4 mV. The kick lands on the inputs while the latch decides, so at worst
it acts as added offset, and 4 mV is what the 5 mV offset sigma budget leaves beside the measured
2.9 mV (root sum of squares).

The energy per decision includes the leakage over one bit period. At ff_hot that leakage is
about 1.2 pJ of the 2.9 pJ, mostly through the off tail switch and the off PMOS devices of the
NAND latch.

Design failures
---------------

Input pair off at ss_cold
   A pfet_01v8 input pair has a threshold of 1.13 V at ss and -40 C, so with the tail at 1.6 V and
   the inputs at 0.55 V it carried under 10 uA and no decision was made within the strobe. The pair
   was changed to pfet_01v8_lvt (0.68 V at the same corner).

Slow regeneration at ss_cold
   With pfet_01v8 latch PMOS devices the outputs rose too slowly at ss, and no decision was made
   within the 1.5 ns strobe. With lvt latch PMOS devices and a 20 / 1 um input pair, a 5 mV
   decision still took up to 1.17 ns at ss. A 40 / 0.5 um pair, with the same gate area and four
   times the W/L, brought it to 0.75 ns. The pair later became 60 / 0.5 um for matching.

Offset at ff_hot
   With a 24 um tail and an lvt NMOS latch the offset sigma was 5.8 mV at ff_hot against 2.9 mV at
   ss. At ff the pair ran at about 1.3 V of overdrive and the low-threshold latch started at once, so
   the pair gave almost no gain ahead of the latch mismatch. A narrower tail (8 um) and a
   regular-threshold NMOS latch brought it to 2.8 mV, and the 5 mV delay at ss rose to 0.87 ns.

Apparent hysteresis of the trip point
   A slow up and down ramp showed the trip point moving by 2.4 mV with the previous decision, with
   no mismatch. It disappeared with reltol 1e-5, so it was the error of the default transient
   tolerances. The trip point that the testbench prints uses the default tolerances and is
   uncertain by about 1 mV.

Stalled transient in the testbench
   The input steps were first placed on the edges of the reset pulse, and ngspice stopped with a
   time step too small at one of the nearly coincident breakpoints. The steps are now 10 ns after
   each strobe.

Strobe list read as arithmetic
   In ngspice, ``compose ... values 5 -5`` is read as the single value 0. Negative values in the
   strobe list are therefore written in parentheses.

Planted fault lost in the redraw
   The patch of the planted fault ``slicer_inputs_swapped`` named label lines of the schematic
   before it was drawn with wires, so it no longer applied and the first CI run after the redraw
   stopped in its faults check. The patch now exchanges the names of the two input pins of the
   redrawn sheet, which swaps the gates of M1 and M2 in the netlist. The technique patch
   ``late_bottom_plate`` of the clock generator was regenerated the same way.

Wrong decisions never counted
   The testbench counted a wrong decision with a product of comparisons written with ``>`` and
   ``<``. An ngspice ``let`` line takes these as output and input redirection, so the line wrote an
   empty file named ``0)`` and the count stayed at 0 whatever DOUT did. The comparisons are now
   written ``gt`` and ``lt``. With the planted fault ``slicer_inputs_swapped``, now aimed at the
   row slicer_sign, all 13 decisions at 5 mV are wrong at tt, ss_cold and ff_hot, and the slicer
   as drawn makes none.
