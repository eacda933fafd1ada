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
extracted core and every other block from its schematic. The runs are those of ``make
channel-table`` on the design of commit 43259fd, one corner at a time.

=====================  ==========  ==========  ==========
figure                 tt          ss_cold     ff_hot
=====================  ==========  ==========  ==========
a                      0.998063    0.998152    0.997851
g                      0.020424    0.020711    0.020302
residual_mv per chip   -0.001930   -0.000179   -0.002998
share                  0.97218     0.97171     0.97230
hold                   0.90571     0.91804     0.89496
offset_mv              -0.664      0.008       -0.289
transistor_mv          111.42      114.29      109.17
model_mv               111.66      113.98      109.47
err_pct                0.22        0.27        0.28
=====================  ==========  ==========  ==========

The slicer's trip point comes from the default tolerances, which the slicer notes give as
uncertain by about 1 mV. It moves only DOUT, not the figure.

.. list-table:: CPU time of the same runs (s)
   :header-rows: 1

   * - run
     - simulated time (ns)
     - tt
     - ss_cold
     - ff_hot
   * - chips
     - 720
     - 34
     - 39
     - 41
   * - residual
     - 367
     - 17
     - 19
     - 21
   * - slicer
     - 12 x 8
     - 2
     - 2
     - 1
   * - period
     - 2025
     - 98
     - 110
     - 114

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

I/Q pair
--------

Equations
~~~~~~~~~

The pair model (``model/despread_iq_model.sv``, module ``despread_iq_model``) holds two instances
of the channel model, I and Q, on one clock, one PN and one DUMP. Its input u is the chip of the
baseband, u[k] = A c[k] d, where A is the chip amplitude, c[k] the transmitted code chip and d the
data bit (each +1 or -1). The carrier phase THETA splits it between the channels:

    u_I[k] = cos(THETA) u[k]
    u_Q[k] = sin(THETA) u[k]

and each channel follows the recursion of the single channel with the same code bit s[k]:

    v_I[k+1] = a v_I[k] + g s[k] u_I[k] + r
    v_Q[k+1] = a v_Q[k] + g s[k] u_Q[k] + r

Over a matched bit the chips add with the weights a^j, so with S = (1 - a^127) / (1 - a) the held
samples are

    VH_I = K A d cos(THETA) + R
    VH_Q = K A d sin(THETA) + R

with K = HOLD SHARE g S and R = HOLD SHARE r S. The difference of two bits of opposite sign,
v(d = 1) - v(d = -1) = 2 SHARE g S A cos(THETA) on I and the same with sin(THETA) on Q, carries no
residual.

The parameters are those of the channel model (A, G, RESIDUAL, SHARE, HOLD, OFFSET, NOISE, SEED),
the same for both channels, and THETA, the carrier phase in radians. Q's noise is drawn from the
seed SEED + 1, so the two channels' noise is independent.

=======  =========  ==========================================================
port     direction  function
=======  =========  ==========================================================
clk      in         chip clock
pn       in         code bit from the sequencer
dump     in         dump strobe from the sequencer
u        in         chip of the baseband A c[k] d (real, V, differential)
dout_i   out        I's decision
dout_q   out        Q's decision
vout_i   out        I's differential output (real, V)
vout_q   out        Q's differential output (real, V)
vhold_i  out        I's held sample (real, V)
vhold_q  out        Q's held sample (real, V)
=======  =========  ==========================================================

Comparison with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's section on the I/Q pair compares the pair model with the transistors of the pair
testbench iq_sign (two bits of opposite sign, A = 25 mV, THETA = 60 degrees) within 5% on each
channel. The comparison is made on each channel's difference of the two bits, where the residual
cancels, because a comparison bit by bit would carry the residual into the figure (the design
review, case E4). The testbench's post step (``benches/measure.tcl iq_sign``) calls

    tclsh flow/pair_model.tcl compare model/channel_parameters.csv 25 60

which reads the transistors' outputs at the two dumps from the run's log (``i_bit1_vout``,
``i_bit2_vout``, ``q_bit1_vout``, ``q_bit2_vout``, differential, V), runs
the pair model with the corner's parameters under Icarus (``tb/pair_model_bench.sv``, driven by the
pair's driver with ``+bits=10``) and prints

    model_err_i_pct = 100 |(m1_I - m2_I) - (t1_I - t2_I)| / |t1_I - t2_I|

and model_err_q_pct in the same way, with m the model's output (its held sample over HOLD) and t the
transistors'. It also prints the model's two differences (model_diff_i_mv, model_diff_q_mv). Two equal
transistor bits, a missing or garbled value, a model bit that did not integrate exactly 127 chips,
or an Icarus failure end the script with an error.

The parameters come from a committed table, ``model/channel_parameters.csv``, with one row per
corner. ``make channel-table`` makes it: it runs the model testbench at tt, ss_cold and ff_hot one
after another and writes their a, g, residual, share, hold and offset with ``flow/channel_table.tcl``.
Each row also holds a SHA-256 fingerprint of the files the parameters follow from (the core's SPICE
and layout script, the top level, every schematic and symbol, the model testbench's scripts and the
corner definitions). The comparison fails when the fingerprint of the working tree differs, so a
change to the channel requires a new table before the pair is compared again.

A table was chosen over measuring the parameters in the pair testbench for these reasons. Each
channel of the pair is the single channel's core, slicer and hold, which the model testbench
measures at every corner in CI, so the table holds the same figures that CI makes. iq_sign is an
ngspice deck whose post step has no corner header or netlist of its own to run the chip and residual
decks with, and those decks would add about a minute of CPU time a corner to testbenches that are
already kept outside CI for their cost. The fingerprint keeps the table from standing for a channel
that has since changed. The script reads any table of the same columns, so a pair testbench that
measures its own parameters can write one row and pass it instead.

The comparison has not been run against transistors, because the pair testbench iq_sign does not
exist yet. Its arithmetic, its reading of the table and the run log, and a run end to end against
the model itself are tested in ``tests/pair_model.test``: a transistor difference 5% over the model
on I and 3% under it on Q, each bit with 1.5 mV of residual, reads 4.76% and 3.09%.

Carrier record
~~~~~~~~~~~~~~

``make carrier`` runs the pair model with the parameters of the model testbench at tt (as ``make
ber`` does) for one matched bit at 25 mV chips, at carrier phases from 0 to 360 degrees in 10 degree
steps, and plots the two held samples against K A cos(THETA) + R and K A sin(THETA) + R
(``doc/plots/carrier.png``, drawn by ``flow/pair_model.tcl``). The values are in
``build/link/carrier.csv``.

.. image:: plots/carrier.png

With a = 0.99803, g = 0.020469, r = 7.2 uV, SHARE = 0.97219 and HOLD = 0.90746 (the model
testbench at tt on the core as drawn before commit 43259fd), K is 2.0301 and R is 0.714 mV, so the held
samples swing by 50.75 mV about R. Every held sample lay on its line to within 5 fV, the resolution
at which the testbench prints them. The record shows that I and Q take the cos and sin parts of the
same chips, and that the residual adds the same R to both channels at every phase, which a
comparison bit by bit would read as a gain error that changes with the phase.

Bit error rate with a random carrier phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make ber`` adds a record of the pair (``tb/link_iq_tb.sv``): the pair's sequencer and the pair
model with the parameters of the model testbench at tt, the residual and the slicer offset set to
zero, the chip noise of ``make noise`` added independently to each channel, and random data. Each
bit is decided on the held samples combined coherently,

    y = VH_I cos(THETA) + VH_Q sin(THETA) = K A d + (noise of one channel)

since cos^2 + sin^2 = 1 and the two channels' noise is independent. The combined bit therefore has
the signal and the noise of one channel at the full amplitude, and its error rate follows coherent
BPSK after a processing gain of 127, BER = Q(sqrt(127) A / sigma), at every carrier phase. Each
point is 10^5 bits, made of 10^4 bits at each of ten carrier phases drawn uniformly from 0 to 360
degrees (Tcl's rand() seeded with 17), with fixed noise and data seeds. The results are in
``build/link/ber_iq.csv``, each phase's counts in ``build/link/ber_iq_phases.csv``.

.. list-table:: Bit error rate of the pair, make ber, model with the tt parameters, chip noise 164.6 uV rms, ten random carrier phases
   :header-rows: 1

   * - chip amplitude (uV)
     - errors in 10^5 bits
     - BER, model
     - BER, BPSK theory
   * - 7.3
     - 30868
     - 0.309
     - 0.309
   * - 14.6
     - 16021
     - 0.160
     - 0.159
   * - 21.9
     - 6628
     - 0.0663
     - 0.0668
   * - 29.2
     - 2294
     - 0.0229
     - 0.0228
   * - 36.5
     - 666
     - 0.00666
     - 0.00621
   * - 43.8
     - 144
     - 0.00144
     - 0.00135
   * - 51.1
     - 26
     - 0.00026
     - 0.000233
   * - 58.4
     - 1
     - 1e-05
     - 3.17e-05

The phases drawn were 85.0, 304.3, 286.9, 20.5, 260.0, 287.9, 194.7, 197.3, 320.3 and 187.0 degrees.
Every count lies within 1.8 binomial standard deviations of the theory, except at 58.4 uV, where
one error came against 3.2 expected (a chance of 0.17 for so few). At 29.2 uV each phase gave 205
to 263 errors in its 10^4 bits, against 227 expected, with no trend in the phase. The counts agree
with those of the single channel with noise alone at the same amplitudes (datasheet, bit error
rate). The record (commit 2c091e1) is 80 runs of Icarus of about 33 s of CPU each. Run two at a
time, it took about 23 minutes, and ``make ber`` runs four at a time.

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
