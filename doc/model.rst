Real-number model
=================

Design
------

The model (``model/despread_model.sv``) stands for the whole correlator in SystemVerilog with real
numbers and one update per chip. It is meant for records too long for the transistors, such as
interference between users and long bit-error records, and for the sequencer's testbench. Its
parameters are measured from the transistors at each corner by the testbench ``model``, which also
compares the model with one transistor code period.

Between dumps the differential output v (VOUTP - VOUTN) follows

    v[k+1] = a v[k] + g s[k] u[k] + r

where u[k] is the differential input (VINP - VINN) sampled in chip k, s[k] is +1 for PN = 1 and -1
for PN = 0, a is the part of v kept across one chip, g the chip transfer and r the residual that a
chip adds with no input. When NOISE is not zero, a seeded normal sample of that rms is added to
u[k] before the update.

PN and DUMP are taken at the falling clock edge, since the clock generator holds them for the low
half, in which the chip is sampled. The chip sampled in the low half is integrated at the next
rising edge, which stands for p4. When DUMP is high at a falling edge, the low half that follows
holds the read and the reset of the bit:

1. v is scaled by the hold share SHARE.
2. DOUT is set to (v + OFFSET > 0), and VH to HOLD v.
3. v is reset to zero, as pr does.

The hold share stands for the hold capacitors, which are reset to VCM and joined to the outputs in
the p4 of the bit's last chip, so they take part in the last integration and lower the output that
the slicer reads (near CL / (CL + CH)). The model applies it at the falling edge, before the read,
so ``vout`` shows the value without it during the high half of that chip.

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - figure
     - meaning
   * - A
     - model.a
     - chip retention a
   * - G
     - model.g
     - chip transfer g
   * - RESIDUAL
     - model.residual_mv
     - residual r added each chip (V, printed in mV)
   * - SHARE
     - model.share
     - output of the dump chip over the value the recursion gives without the hold
   * - HOLD
     - model.hold
     - held sample over VOUT at the dump, after the ADC has taken it
   * - OFFSET
     - model.offset_mv
     - added to v before the sign is taken, so the slicer trips at v = -OFFSET (V, printed in mV)
   * - NOISE
     -
     - rms of the sampled differential input each chip (V), zero in the testbench
   * - SEED
     -
     - seed of the noise samples

SHARE was added to the model's parameters. Its default of 1 leaves out the hold's share, so an
instance that does not set it keeps its earlier behaviour.

Ports
-----

=====  =========  ==========================================================
port   direction  function
=====  =========  ==========================================================
clk    in         chip clock
pn     in         code bit from the sequencer
dump   in         dump strobe from the sequencer
u      in         differential input VINP - VINN (real, V)
dout   out        sign of the bit, valid from the falling edge of the dump
vout   out        differential output v (real, V)
vhold  out        held sample HOLD v of the last bit (real, V)
=====  =========  ==========================================================

Parameter runs
--------------

The testbench ``model`` (``benches/model.tcl``) runs four ngspice decks at each corner, through
the corner's header and netlist. The whole-circuit runs simulate the extracted core and the
other blocks from their schematics. Every deck uses the same transient step (0.5 ns), xtrtol 7 and
the default tolerances.

chips
   The whole circuit with PN held at 1 and a constant 50 mV input through 500 ohm a side, from a
   dump over the first two chips. Each of 40 chips is read 0.2 ns after p4 falls through half
   supply. A least-squares fit of v[k+1] = a v[k] + b over them gives a, and g is (b - r) / u.
   DUMP is raised again for the next chip, the dump chip, whose output is read at the same instant
   after p4, ahead of pk and pr. SHARE is that output over a v[39] + b. The ADC's 100 fF a side is
   reset to VCM and joined to VH in the next chip, and HOLD is the held sample after that, over the
   output of the dump chip.
residual
   The same deck at zero input, 20 chips and no further dump. r is the mean of v[k+1] - a v[k].
slicer
   The slicer alone, its inputs on 32.8 pF a side through 10 kohm at a 0.4 V common mode, and DOUT
   loaded as in the correlator. Each trial starts from rest, strobes once for 1.5 ns and reads DOUT
   4 ns after the strobe begins. The two ends (-8 mV and +8 mV) must decide low and high, and ten halvings then find
   the trip point to within 16 uV. OFFSET is minus the trip point.
period
   The linearity testbench's deck at 50 mV: one matched code period from reset, with the sequencer
   and transmitter under d_cosim, read 0.2 ns after the last p4 falls through half supply.

The model then runs under Icarus (``tb/model_bench.sv``) with the measured parameters, driven by
the same sequencer and transmitter (``tb/bench_driver.sv``, one bit of 1) and the clock of the
transistor testbenches. Its output at the dump after edge 128 is read back from VH over HOLD, and
the testbench fails unless exactly 127 chips were integrated in that period. The figure is

    model.err_pct = 100 |model - transistors| / |transistors|

and the specification's limit on it is 5% at every corner. Any failed simulation or measurement, a
missing or garbled value, or an Icarus failure ends the testbench with an error.

The waveforms of the chips run were read at tt, from the same deck with more nodes saved. Within
p4 the output still rises by about 30 uV per ns at its close (chip 20, 21.1 mV), and once p4 has
closed it stays within 10 uV until the next p4, so the read instant freezes the chip. In the dump
chip p4 closes about 8.3 ns after the clock edge, pk rises about 0.3 ns later and pr about 2 ns
after that, so the read falls between p4 and pk. VH is flat from the opening of hs, and the ADC's
sample has settled well before it is read.

Results
-------

Every figure comes from the testbench ``model`` at the named corner, with ``signoff sim`` on the
extracted core and every other block from its schematic.

=====================  ==========  ==========  ==========
figure                 tt          ss_cold     ff_hot
=====================  ==========  ==========  ==========
a                      0.998142    0.998190    0.997823
g                      0.020483    0.020779    0.020437
residual_mv per chip   -0.000305   -0.013513   0.009237
share                  0.97187     0.97189     0.97209
hold                   0.90860     0.91818     0.89540
offset_mv              -0.664      0.008       -0.289
transistor_mv          111.89      113.03      111.22
model_mv               112.66      113.17      111.32
err_pct                0.69        0.12        0.09
=====================  ==========  ==========  ==========

The slicer's trip point comes from the default tolerances, which the slicer notes give as
uncertain by about 1 mV. It moves only DOUT, not the figure.

.. list-table:: CPU time of the runs (s)
   :header-rows: 1

   * - run
     - simulated time (ns)
     - tt
     - ss_cold
     - ff_hot
   * - chips
     - 720
     - 78
     - 81
     - 73
   * - residual
     - 367
     - 44
     - 47
     - 41
   * - slicer
     - 12 x 8
     - 2
     - 2
     - 2
   * - period
     - 2025
     - 195
     - 205
     - 219

signoff runs the three corners together, so each corner runs as many decks at once as the cores
divided by the corners (two on 8 cores), the same pool as the linearity testbench. The period run
starts first and outlasts the other three, so the testbench still takes about the wall time of the
period run, 4.5 minutes at tt on a shared machine.

Limits of the model
-------------------

a, g and r are taken with PN held at 1, so the model gives chips with PN = 0 the same transfer. A
circuit in which the two code bits transfer differently is therefore caught by the comparison with
the period run, which the planted fault below shows. The residual is taken without a code running,
and the comparison is made at one amplitude (50 mV) only. The output still settles at the end of
p4, and the fit carries that loss in a and g at the amplitude where they were taken.

Planted fault
-------------

``tests/faults/p1_gate_tied_high.patch`` ties the second input of the p1 gate in the clock
generator to VDDA, as on the ps gate beside it, in place of the held code bit. p1 then opens in
every chip, so in a chip with PN = 0 both p1 and p2 join the sampling capacitors to the input and
the chip transfers almost nothing, while the chips run with PN held at 1 is unchanged. With the patch
applied to a copy of the project, the testbench at tt measured the same parameters as without it
(g = 0.020483) and a transistor output of 56.68 mV against the model's 112.66 mV, so err_pct was
98.8% and the row failed.

Design failures
---------------

Output read without the hold
   The first model had no hold share and read v at the dump as the recursion gives it. The
   transistors read lower, because the hold capacitors join the outputs in the last chip. At tt
   the model would give 115.92 mV against 111.89 mV, 3.6% high, which leaves little of the 5%
   for anything else. SHARE, measured in the chips run, closes that gap.

Comparison read as a file name
   In an ngspice ``let``, ``>`` is taken as an output redirection. The slicer deck first wrote a
   file named after the right operand, and its check of the two ends failed. The deck
   now uses ``gt`` and ``lt``.
