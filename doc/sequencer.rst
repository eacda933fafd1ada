Sequencer (sequencer)
=====================

Design
------

The sequencer (``rtl/sequencer.sv``) supplies the code bit PN and the dump strobe DUMP to the clock
generator and takes each bit's decision from DOUT. It runs on the chip clock CLK at 64 MHz
(15.625 ns) and contains a 7-bit code register and three more flip-flops (DUMP, rx_bit and
bit_valid).

The code register is a Fibonacci LFSR for x^7 + x^6 + 1. It shifts left, bit 6 XOR bit 5 enters at
bit 0, and PN is bit 6. The code repeats every 127 chips, which is one data bit. Every bit starts at
the same state, the parameter START (7'h7f), and DUMP is high during the chip whose state equals
START. There is no chip counter, so the code and the dump cannot drift apart.

A code-phase load (``load`` high at a rising edge) sets the state to ``phase``, which is the state
of the chip received in the following period. The dump stays tied to START and therefore to the bit
boundary, wherever in a bit the load falls. A zero phase word loads START, and the all-zero state,
which would lock the register, steps to START as well. An upset of the state register is an ordinary
code-phase error. The code and the dump follow the upset state together, and the next load puts the
code back in line with the transmitter, so one upset spoils only the bits before that load. This
follows the error recovery of "A 100 Mbps, 4.1 pJ/bit Threshold Detection-Based Impulse Radio UWB
Transceiver in 90 nm CMOS" (Section 3.2).

DUMP is a flip-flop loaded with (next state == START), so it equals (state == START) in every period
and has no decoder glitch. The clock generator starts hr from the raw DUMP, and a glitch in another
period could reset the hold capacitors in the middle of a bit.

rx_bit takes DOUT at the rising edge that ends a dump period, and bit_valid is high for the period
after it. The slicer decides in the low half of the dump period, so DOUT then holds the decision on
the bit that has just ended. Reset (``rst_n`` low, asynchronous) sets the state to START, DUMP high,
and rx_bit and bit_valid low.

In the I/Q pair both channels share the code and the dump, so both slicers decide in the same low
half. dout and rx_bit are then two bits wide, and one flip-flop per channel takes each decision at
the same edge under the same bit_valid. The code register and DUMP do not depend on CHANNELS.

At the default, the synthesized netlist has the same cells and connections as the sequencer
before the parameter was added (Yosys on both versions, mapped to the typical Liberty). The one
difference is that dout and rx_bit are declared as one-bit vectors, so the routed netlist names
their pins dout[0] and rx_bit[0]. The transistor testbenches run the RTL under d_cosim, where such
a port is one bit as before, and the single channel's driver gave the same trace of all its
outputs before and after the change over 8.2 us of a digital deck.

Ports
-----

=========  =========  ========  ==========================================================
port       direction  width     function
=========  =========  ========  ==========================================================
clk        in         1         chip clock, 64 MHz
rst_n      in         1         asynchronous reset, active low
load       in         1         code-phase load, taken at the rising edge
phase      in         7         state of the chip received after the load, 0 loads START
dout       in         CHANNELS  slicer decisions, I on bit 0 and Q on bit 1 in the pair
pn         out        1         code bit
dump       out        1         dump strobe, high in the first chip of every bit
rx_bit     out        CHANNELS  decisions on the last bit (bit is a keyword)
bit_valid  out        1         high for one period after rx_bit is taken
=========  =========  ========  ==========================================================

The parameter START (7 bits, default 7'h7f) sets the start state. The worst-phase testbenches build
the sequencer with START = 7'h7e. The parameter CHANNELS (default 1) sets the number of
correlators whose decisions are taken. The single channel uses the default, and the I/Q pair
(despread_iq) uses CHANNELS = 2, with DOUT_I on dout[0] and DOUT_Q on dout[1].

Timing
------

All outputs change after the rising edge of CLK. PN and DUMP reach the clock generator through a
sky130_fd_sc_hd__buf_2 and are held there in latches that are transparent only during p4. The whole
circuit was run with both arriving 3 ns after the rise. The constraints (``flow/sequencer/constraint.sdc``)
model the ports as follows.

===========================  ==========================  ========================================
ports                        delay, max and min          reason
===========================  ==========================  ========================================
pn, dump                     13.125 ns and 0 ns output   required 2.5 ns after the rise, which
                                                         leaves buf_2 its share of the 3 ns
rx_bit, bit_valid            3.125 ns and 0 ns output    taken by the receiver at the next rise
dout                         10.9 ns and 7.8 ns input    set by the slicer after pk in the low half
load, phase, rst_n           3.125 ns and 0 ns input     from registers of the receiver
===========================  ==========================  ========================================

Every output drives 12 fF (a buf_2 input and about 10 fF of wire), and every input is driven by a
buf_2. The SDC carries the 5% derate of sign-off, so that the flow repairs to the same figure.

Testbench
---------

``tb/sequencer_tb.sv`` runs the sequencer around the real-number model of the correlator
(``model/despread_model.sv`` with its own a and g, a 2 mV slicer offset and 5 mV rms of input noise
each chip, seed 11). The model's DOUT drives the sequencer, whose PN and DUMP drive the model. A
transmitter sends bits (seed 5) as 25 mV chips of the same code, changing 3 ns after each rising
edge.

The testbench builds its reference code from the recurrence c[n] = c[n-6] XOR c[n-7], started from
the seven chips of START, and checks that it has 64 ones and holds each of the 127 states. The
receiver's expected position in that code is an index that steps every edge, and a load or an upset
moves it to the position of the new state. At every falling edge, where the model takes them, PN and
DUMP are compared with that index, and a DUMP must find the state at START. A dump with no load or
upset since the previous one must come exactly 127 chips after it. A period whose 127 chips all
carried one bit against the receiver's own code is a whole bit. Its decision (rx_bit at bit_valid)
must equal the sent bit, and the model's output at the dump must reach 40 mV with the bit's sign.
Decisions on other periods (after reset, across an upset or a load that moves the code) are printed
and not judged. A case that judged fewer decisions than it should counts as a failure, and so does a
run that stalls.

======================  ===============================================  =============================
case                    stimulus                                         checked
======================  ===============================================  =============================
reset                   three edges in reset                             PN 1, DUMP 1, rx_bit 0,
                                                                         bit_valid 0, state START
aligned bits            six bits from reset                              code, dump, decisions
load that agrees        the transmitter's own state loaded 50 chips      dump still 127 chips apart,
                        into a bit                                       decisions across the load
upset, zero word        state moved 40 chips ahead, then phase 0         code and dump follow the
                        loaded as the transmitter starts a bit           upset, then decisions right
upset, load in a bit    state moved 90 chips ahead, then the             dump on the bit boundary,
                        transmitter's state loaded in the middle of a    decisions right
                        bit, then six bits of alternating sign
======================  ===============================================  =============================

The upsets are deposits on the state register in the high half of a period.

With CHANNELS = 2 the same testbench builds the pair's sequencer and two channel models on its PN
and DUMP (the second with noise seed 12). The carrier phase is 120 degrees, so I receives
cos(120 degrees) = -0.5 of each chip and Q receives sin(120 degrees) = 0.87 of it. I's decision
must then be the complement of the sent bit and Q's must equal it, so decisions taken from the wrong
channel fail. Each whole bit must reach 40 mV times the channel's share of the chip, with the sign
that the channel should read.

``benches/logic.tcl`` runs the testbench for the single channel and for the pair. The logic testbench
at tt (``signoff sim signoff/despread.toml logic --corner tt``, on commit 7048bf8) gave these
results. ``logic.failures`` is the sum over both runs.

================================  ===================  ===================
figure                            single channel       pair
================================  ===================  ===================
code and dump checks              3175                 3175
dumps                             27                   27
intervals of 127 chips checked    22                   22
decisions                         27                   27
decisions judged                  19                   19 on each channel
loads, upsets                     3, 2                 3, 2
model output on whole bits        55.5 mV to 58.5 mV   I 27.7 mV to 30.7 mV,
                                                       Q 47.2 mV to 52.1 mV
failures                          0                    0
================================  ===================  ===================

Two altered copies of the sequencer were run in the pair's testbench. With the two decisions
crossed it printed 38 failures, and with both taken from dout[0] it printed 19. The single
channel's run prints exactly what it printed before the parameter was added, apart from the
channel's label on the line of whole-bit outputs.

Reset test
----------

``tb/sequencer_reset_tb.sv`` applies reset with no clock and with load, phase and DOUT unknown, then
runs four clock periods in reset with those inputs still unknown. It releases reset with known
inputs and runs 600 periods of random loads, phase words and decisions (seed 3). Every output is
sampled 1 ns after each clock edge, 1210 samples in all. ``logic.unknown_outputs`` is the number of
output bits (four for the single channel, five for the pair) that were ever X or Z from the first
sample on, summed over both runs. A run with fewer than 1000 samples counts all of its outputs. It
was 0 for both in the same run. A copy of the pair's sequencer whose reset clears only rx_bit[0]
gave 1 (rx_bit[1] unknown from the first sample).

Both testbenches run in ``benches/logic.tcl``, which compiles each of them with Icarus Verilog
(``iverilog -g2012``) once with CHANNELS = 1 and once with CHANNELS = 2, runs them with vvp in the
run folder and fails when either step fails or a figure is missing. It prints each run's figures
(``failures_single``, ``failures_pair`` and the same for ``unknown_outputs``) beside the sums.

Testbench drivers
-----------------

The whole-circuit testbenches run the sequencer and a transmitter of the same code under d_cosim
(Icarus). ``tb/bench_driver.sv`` holds both and is built into ``build/sim/bench_driver.vvp``, and
``tb/bench_driver_iq.sv`` wraps it with CHANNELS = 2 for the pair (``build/sim/bench_driver_iq.vvp``,
``make drivers``). d_cosim takes the inputs and then the outputs of the top module in the order of
its port list, so a deck connects them as follows.

.. code-block:: spice

   adrv [dclk ddout] [dpn ddump dchip drxbit dvalid dtxbit] driver
   adrv [dclk ddout_i ddout_q] [dpn ddump dchip drx_i drx_q dvalid dtxbit] driver

================  ==========  ====================================================================
pair driver port  deck node   function
================  ==========  ====================================================================
clk               dclk        chip clock from an adc_bridge
dout_i            ddout_i     DOUT_I, to the sequencer's dout[0]
dout_q            ddout_q     DOUT_Q, to the sequencer's dout[1]
pn                dpn         code bit
dump              ddump       dump strobe
chip              dchip       transmitted chip, 3 ns after the rising edge
rx_bit_i          drx_i       decision taken from DOUT_I (rx_bit[0])
rx_bit_q          drx_q       decision taken from DOUT_Q (rx_bit[1])
bit_valid         dvalid      high for one period after both decisions are taken
tx_bit            dtxbit      data bit being sent
================  ==========  ====================================================================

Both drivers take the same plusargs: ``+bits`` (the data bits in order, up to 64), ``+shift`` and
``+slip`` (the transmitter leads by that many chips from that bit on), ``+delay`` (ps added to PN and
DUMP), and ``+load`` with ``+phase`` (a code-phase load at that edge). Reset is released after two
edges, and the receiver returns to START at edge 1 + 127 k for bit k.

The unit test ``tests/driver.test`` builds the pair driver and runs it in a digital deck
(``tests/cases/driver_iq.sp``) with DOUT_I high and DOUT_Q low and the bits 0 and 1. It checks that
drx_i reads 1 and drx_q reads 0 in both bits, that dtxbit follows the bits, that dvalid rises one
period after ddump, and that dchip equals PN XNOR the data bit in 268 periods. The same driver with
I and Q crossed in its wrapper fails the first four of those checks.

Flow
----

``flow/sequencer_flow.tcl`` takes the RTL through the stock OpenROAD flow on sky130_fd_sc_hd
(``flow/sequencer/config.mk``), in the run folder. The die is 70 um x 70 um with a 60 um x 60 um
core, large enough for two straps of the power grid. The flow repairs at the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) corners together, with 0.1 ns of setup and hold margin. The
script then times the routed netlist with its extracted parasitics (6_final.v and 6_final.spef) in
OpenSTA, one Liberty corner at a time, with the committed constraints, a propagated clock and a
derate of 0.95 early and 1.05 late. Routing violations come from the detailed router's report, which
must agree with the router's own last count, and antenna violations are the nets that the last
antenna check after routing reports.

The script runs the flow twice in the same folder: the single channel's sequencer
(``flow/sequencer/config.mk``), then the pair's (``flow/sequencer/iq.mk``, the same configuration
with CHANNELS = 2 set through VERILOG_TOP_PARAMS and the design nickname sequencer_iq). Both use the
same constraints, in which ``get_ports dout`` and ``get_ports rx_bit`` take every bit of the two
vectors. The figures of the rows are the sums of the violations and the smaller slack of each kind,
and each design's own figures are printed beside them with the suffix ``_single`` or ``_pair``.

The flow testbench (``signoff sim signoff/despread.toml flow --corner tt``, on commit 7048bf8) gave
these figures.

========================  ========  ===============================  ========  ===============================
figure                    single    worst path                       pair      worst path
========================  ========  ===============================  ========  ===============================
violations                0         routing 0, antenna 0             0         routing 0, antenna 0
setup slack, slow         0.222 ns  state[6] to pn                   0.228 ns  state[6] to pn
hold slack, slow          0.315 ns  rst_n to bit_valid (removal)     0.339 ns  rst_n to rx_bit[0] (removal)
setup slack, fast         1.748 ns  DUMP register to dump            1.752 ns  state[6] to pn
hold slack, fast          0.180 ns  rst_n to bit_valid (removal)     0.192 ns  rst_n to rx_bit[0] (removal)
========================  ========  ===============================  ========  ===============================

The single channel's figures equal those of commit 6437bc2. Synthesis gives
33 cells (470 um^2) for the single channel, of which 10 are flip-flops, and 35 cells (510 um^2)
for the pair, with 11 flip-flops. The placed designs take 803 um^2 and 866 um^2, 24% and 25% of the
core. Each flow takes about 2 minutes, so the testbench takes about 4.

Planted fault
-------------

``tests/faults/lfsr_wrong_tap.patch`` feeds back bit 4 of the code register in place of bit 5. With
the patch applied to a copy of the project at commit 6437bc2 and ``make drivers`` run there, the
logic testbench at tt printed failures = 1714 and
missed the logic_bench row, while unknown_outputs stayed 0. The patch now names the lines of the
parameterized sequencer. With it applied to a copy of commit caa4e92 and ``make drivers`` run there, the
logic testbench printed failures = 3428 (1714 in the single channel's run and 1714 in the pair's) and
missed the logic_bench row, while unknown_outputs stayed 0.

Design failures
---------------

Decoded DUMP
   DUMP was first a decoder of the seven state bits (state == START). In the first flow run OpenSTA
   gave 0.028 ns of setup slack at the slow corner with the derate, on the path from a set flip-flop
   (1.16 ns from its clock) through a NAND4 and a NOR2 to DUMP. A decoder can also glitch while
   several state bits change at one edge, and the clock generator starts hr from the raw DUMP. DUMP
   is now a flip-flop loaded with (next state == START). A random simulation of both versions side
   by side over 200,000 periods, with resets, loads and zero words, gave the same outputs in every
   period. The clean-clone CI run of commit e6cf592 then ran every transistor-level testbench with
   the registered DUMP, and every row that they hold was met again.

Transmitter one chip late in the testbench
   The transmitter's chip was first set in an always block of its own, which read the chip index
   before or after the other block advanced it at the same edge. 27 to 36 of the 127 chips of each
   bit then worked against the receiver's code, and the bits read reached only 25 mV to 34 mV while
   every decision was still right. The chip is now set in the block that advances the index, and
   the testbench checks that every whole bit reaches 40 mV.
