despread: passive charge-domain DS-CDMA correlator
===================================================

Description
-----------

despread despreads a fully differential DS-CDMA baseband against a 127-chip M-sequence
(x^7 + x^6 + 1) at 64 Mchip/s on SKY130. Each chip of the input is sampled on two 380 fF
capacitors and handed as charge to two 32.8 pF load capacitors, with the sign of the code chip
applied by the choice of input switch. After 127 chips (1.984 us, one data bit) a StrongARM slicer
gives the sign of the bit on DOUT, a hold stage keeps the bit's differential output for a slow ADC
on VHP and VHN, and the outputs are reset to VCM. The IP has no amplifier. A SystemVerilog sequencer
supplies the code bit and the dump strobe, and a real-number SystemVerilog model follows the
correlator for records too long for transistors.

Three techniques set the chip gain and the residual:

- bottom-plate sampling, in which the bottom plate Y of each sampling capacitor is released (pe)
  before its input switch opens, so the sample does not depend on the input switch's charge;
- the charge-error cancellation phase p3, which shorts the two X nodes between sampling and
  integration and turns the differential charge that the input switches leave on them into common
  mode;
- PMOS source-follower level shifters that drive Y from the opposite X node in sampling and from
  the own output in integration, which raise the charge handed to the load from Cs u to about
  (1 + G) Cs u and cancel the shifter's offset.

Per chip the differential output follows v[k+1] = a v[k] + g s[k] u[k], with u the differential
input and s the code chip (+1 or -1). A matched code period gives v = g u (1 - a^127) / (1 - a),
about 2.3 u. The chip weighting a^126 (0.78 at tt) sets how much of the off-peak correlation is
left for a code one chip off.

Block diagram
-------------

::

          VINP VINN  VCM                         IBIAS
            |   |     |                            |
          +-v---v-----v---------------+     +------v-----+
          | core (drawn): 14 tgate,   |<----| bias       |<-- EN
          |                           | VBP +------------+
          | 2 yswitch, Cs+ Cs-, CL+   |
          | CL-, 2 lshift             |
          +---^-------------+---------+
   phases     |             | VOUTP VOUTN
   p1..pr     |             +-------------+
          +---+------+   +--v-------+  +--v-------+
   CLK -->| clkgen   |-->| slicer   |  | hold     |--> VHP VHN to the slow ADC
   PN  -->|          | pk| StrongARM|  | CH+ CH-  |
   DUMP ->|          |-->| SR latch |  +----------+
   EN  -->|          |   +----+-----+     ^ hr hs
          +----------+        |           | (clkgen)
            ^  ^              +--> DOUT
            |  |                      sequencer (SystemVerilog, VDDD):
            |  +-- DUMP <------------ code register x^7 + x^6 + 1 with phase load,
            +----- PN   <------------ dump at the bit's start state, bit capture

.. list-table:: Blocks
   :header-rows: 1

   * - block
     - view
     - contents
   * - core
     - SPICE, drawn and extracted
     - 14 transmission gates, 2 Y switches, Cs (2 x 380 fF), CL (2 x 32.8 pF), 2 level shifters
   * - lshift, bias
     - xschem
     - PMOS source follower over a mirrored PMOS current source (45 uA); diode mirror of IBIAS,
       switched off by EN
   * - clkgen
     - xschem
     - EN flip-flop and clock gate, feedback non-overlap core with the delay line of the sampling
       phase, PN and DUMP latches, phase gates and drivers (p1, p2, ps, pe, p3, p4), and one dump
       chain for pr, pk, hr and hs; 180 transistors
   * - slicer
     - xschem
     - StrongARM with a PMOS input pair and an SR latch
   * - hold
     - xschem
     - CH of about 1 pF a side, reset to VCM (hr) and joined to VOUT (hs) in the bit's last chip
   * - sequencer
     - SystemVerilog
     - LFSR x^7 + x^6 + 1, code-phase load, dump at the start state, bit capture

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function and requirement
   * - VDDA, VSSA
     - supply
     - analog supply, 1.62 V to 1.98 V. VSSA is the substrate.
   * - VINP, VINN
     - in
     - differential baseband input, common mode 0.4 V, driven from at most 500 ohm a side. Chips
       must change in the CLK high half, when no input switch is closed (the testbenches change
       them 3 ns after the rising edge).
   * - VCM
     - in
     - 0.4 V reference for the output reset and the hold reset. It must come from a buffer with
       at most 100 ohm of source resistance and at least 100 pF of decoupling, because each reset
       shares charge with the 32.8 pF loads.
   * - IBIAS
     - in
     - 5 uA bias current, sunk from the pin.
   * - CLK
     - in
     - chip clock, 64 MHz, 50% duty cycle, from 50 ohm with 100 ps edges in the testbenches
   * - PN, DUMP
     - in
     - code bit and dump strobe, from the sequencer through a buffer on VDDD. They must change
       after the rising edge of CLK and arrive within 3 ns of it, the window that the whole
       circuit was run with. A DUMP that arrives later in the high half fails: hs becomes too
       short or never closes, and the held sample is lost.
   * - EN
     - in
     - high: running. Low: standby (see Standby). From a buffer on VDDD, taken at the falling
       edge of CLK.
   * - DOUT
     - out
     - sign of the bit (1 for a positive correlation), valid from the strobe after the bit's last
       chip until the next strobe, one chip later than the held sample. The sequencer takes it at
       the next rising edge.
   * - VOUTP, VOUTN
     - out
     - correlator outputs, for test only. They are reset at every dump.
   * - VHP, VHN
     - out
     - held differential sample of the bit, valid from the end of the bit's last chip for about
       1.97 us.

The ADC that reads VHP and VHN must reset its sampling capacitor to VCM before each acquisition,
because a capacitor that kept the previous bit's sample would carry 9% of it into the next reading.
The held sample is a fixed factor (0.909 at tt) times VOUT at the dump, with a 100 fF ADC capacitor
a side included in that factor. The testbenches model the ADC as that switched 100 fF, reset to
VCM and then joined to VH in the middle of each bit.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
     - checked by
   * - VDDA, VDDD
     - 1.62 V to 1.98 V
     - every testbench at ss_cold (1.62 V) and ff_hot (1.98 V)
   * - temperature
     - -40 C to 85 C
     - every testbench at ss_cold (-40 C) and ff_hot (85 C)
   * - chip rate
     - 64 Mchip/s, 127 chips a bit
     - every testbench
   * - differential input
     - -100 mV to +100 mV
     - linearity testbench
   * - input common mode
     - 0.35 V to 0.45 V
     - ``make conditions``
   * - CLK duty cycle
     - 45% to 55%
     - ``make conditions``
   * - chip edge time (0% to 100%)
     - 0.25 ns to 4 ns
     - ``make conditions``
   * - input source resistance
     - at most 500 ohm a side
     - every whole-circuit testbench
   * - VCM
     - 0.4 V, at most 100 ohm, at least 100 pF
     - every whole-circuit testbench
   * - IBIAS
     - 5 uA
     - every whole-circuit testbench

The input common mode, the clock duty cycle and the chip edge time were each swept alone, with the
others at their nominal values (0.4 V, 50% and 1 ns), at ss_cold and ff_hot by ``make conditions``
(testbench correlate, two bits of opposite sign at 25 mV, extracted core, commit 9469aa5's design;
the nominal rows are from its clean-clone CI run). The range given is the
one over which the sign was right for both bits. The matched output at its ends is in the table
below. Outside these ranges nothing was run.

.. list-table:: Sign and matched output at the ends of the checked ranges, testbench correlate, extracted core
   :header-rows: 1

   * - condition
     - value
     - corner
     - errors
     - bit 1 (mV)
     - bit 2 (mV)
     - gain (v1 - v2) / 50 mV
   * - nominal
     - 0.4 V, 50%, 1 ns
     - ss_cold
     - 0
     - 57.0
     - -57.2
     - 2.284
   * - nominal
     - 0.4 V, 50%, 1 ns
     - ff_hot
     - 0
     - 56.4
     - -52.4
     - 2.176
   * - input common mode
     - 0.35 V
     - ss_cold
     - 0
     - 55.2
     - -57.0
     - 2.244
   * - input common mode
     - 0.35 V
     - ff_hot
     - 0
     - 55.5
     - -52.8
     - 2.165
   * - input common mode
     - 0.45 V
     - ss_cold
     - 0
     - 59.5
     - -57.8
     - 2.347
   * - input common mode
     - 0.45 V
     - ff_hot
     - 0
     - 57.3
     - -51.8
     - 2.184
   * - CLK duty cycle
     - 45%
     - ss_cold
     - 0
     - 56.3
     - -56.6
     - 2.258
   * - CLK duty cycle
     - 45%
     - ff_hot
     - 0
     - 56.1
     - -52.1
     - 2.164
   * - CLK duty cycle
     - 55%
     - ss_cold
     - 0
     - 56.6
     - -56.7
     - 2.266
   * - CLK duty cycle
     - 55%
     - ff_hot
     - 0
     - 56.1
     - -52.0
     - 2.161
   * - chip edge time
     - 0.25 ns
     - ss_cold
     - 0
     - 57.0
     - -57.2
     - 2.284
   * - chip edge time
     - 0.25 ns
     - ff_hot
     - 0
     - 56.4
     - -52.4
     - 2.177
   * - chip edge time
     - 4 ns
     - ss_cold
     - 0
     - 57.0
     - -57.2
     - 2.284
   * - chip edge time
     - 4 ns
     - ff_hot
     - 0
     - 56.4
     - -52.4
     - 2.177

The chip edge time changes nothing, because every edge ends before the clock falls and sampling
begins. The input common mode moves the gain by up to 2.8% for 50 mV (0.45 V at ss_cold), through
the level shifters' operating point, and a 45% duty cycle lowers it by 1.1% at ss_cold, where p4 is
shortest.


Timing
------

Each chip is one CLK period of 15.625 ns. The clock generator derives every phase from both CLK
edges and a delay line, so the high half holds the end of sampling and the integration, and the low
half holds the next sample.

::

   CLK   ____/~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_____________________________/~~~~
   pe    ~~~~~\____________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_
   p1|p2 ~~~~~~~\________________________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~\
   p3    __________/~~\______________________________________________________
   p4    _________________/~~~~~~~~~~~~~~~~~~~~~~\___________________________
   pk    ______________________________________ /~~~\____ (dump period only)
   pr    _____________________________________________/~~~~~~~~~~~~~~~~~~~\__
   hr hs ___________/~hr~\_/~~~~~hs~~~~~~~~~~~\_________ (bit's last chip only)
          |   sample   | p3 |   integrate      |   sample the next chip    |

.. list-table:: Phase timing, clock generator testbench (clkgen), schematic with the extracted core as load
   :header-rows: 1

   * - interval
     - tt
     - ss_cold
     - ff_hot
   * - pe open to p1 or p2 open (ps)
     - 264
     - 385
     - 206
   * - p1 or p2 open to p3 (ps)
     - 291
     - 435
     - 225
   * - p3 width (ps)
     - 378
     - 540
     - 294
   * - p3 to p4 (ps)
     - 251
     - 384
     - 191
   * - p4 width (ns)
     - 6.65
     - 6.12
     - 6.92
   * - p4 open to sampling (ps)
     - 220
     - 328
     - 164
   * - sampling width (ns)
     - 7.80
     - 7.77
     - 7.80
   * - pk width (ns)
     - 1.63
     - 2.26
     - 1.33
   * - pr width (ns)
     - 5.66
     - 4.78
     - 6.08
   * - hr width (ns)
     - 1.38
     - 2.02
     - 1.10
   * - hs width (ns)
     - 5.96
     - 5.19
     - 6.32

DUMP is high for the first chip of each code period. That chip is sampled while the outputs are
read and reset, and it is integrated after the reset. The slicer decides in 686 ps at tt and 872 ps
at ss_cold from pk at 5 mV (slicer testbench, schematic).

Power by block
--------------

Each block of the channel was put on its own VDDA source in one whole-circuit run at tt
(``make power-split`` on commit a83b440, extracted core, the other blocks schematic), averaged over
whole chips and weighted to one bit of 127 chips with its dump.

.. list-table:: VDDA power at tt, power split, extracted core
   :header-rows: 1

   * - block
     - uW
   * - core with its two level shifters
     - 158.9
   * - bias
     - 9.0
   * - clock generator
     - 139.1
   * - slicer
     - 0.7
   * - hold
     - 0.0
   * - channel
     - 307.7

The clock generator's share by group, and the same split for the first generator (184.3 uW of a
352.4 uW channel), are in the clock generator notes.

Standby
-------

With EN low the IP is in standby. EN is taken by a flip-flop on the falling edge of CLK, and that
flip-flop stops the clock at the clock generator's input, so a change of EN takes effect as p4
closes and never shortens a phase. In standby every switch of the core is open except the output
reset, which keeps VOUTP and VOUTN at VCM. The slicer is not strobed and the hold switches stay
open, so VHP and VHN keep the last bit's sample for the ADC. The bias cuts IBIAS from its diode,
holds the IBIAS pin at VSSA and pulls VBP to VDDA, so the level shifters carry no current. CLK may
keep running, and the sequencer may run on through standby or be loaded again.

The integrated charge is lost in standby. The bias follows EN at the pin rather than the retimed
EN, so it starts to switch off inside the p4 that EN falls in, whose chip is lost with the rest, and
starts to wake before the clock restarts. The wake time is 0.5 us: after EN rises, VBP needs at most
that long to come within 1 mV of its final value. The first valid bit is the first whose DUMP comes at least the wake
time after EN rises, counted at the pins. The decision and the held sample at that DUMP belong to
chips integrated while the bias was waking up, and must be discarded.

.. list-table:: Standby, testbench standby, schematic
   :header-rows: 1
   :widths: 34 10 10 10 16 8

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - limit
     - unit
   * - VDDA current, EN low and CLK running
     - 0.73
     - 0.80
     - 3.20
     - 3 at tt, 10
     - uA
   * - wake time, EN rising to VBP within 1 mV of its final value
     - 307
     - 351
     - 264
     - 500
     - ns
   * - wake time stated
     - 500
     - 500
     - 500
     -
     - ns
   * - sign errors of two bits at 25 mV, first DUMP 500 ns after EN
     - 0
     - 0
     - 0
     - 0
     -
   * - width of the p4 that EN falls inside
     - 6.73
     - 6.21
     - 6.97
     - at least 5
     - ns
   * - phases opening in standby
     - 0
     - 0
     - 0
     - 0
     -
   * - change of a held sample of 4 mV over standby
     - -0.01
     - -0.01
     - -0.01
     -
     - uV

Every figure in the table is from the schematic: the testbench simulates the core extracted from
its layout and every other block from its schematic. They come from ``signoff sim
signoff/despread.toml standby`` at tt, ss_cold and ff_hot on commit 32e7604, with the netlist of
the lean clock generator before its schematic was drawn. The testbench holds EN low for 309 ns with
CLK running and reads the VDDA current over twelve whole chips from 121 ns after EN falls, so the
flip-flop's clock is included. The wake time is read from VBP once a chip, 0.5 ns before each rising
edge of CLK, up to the first DUMP, and the final value is the mean from chip 200 on. Each dump
kicks VBP by 8 mV (ss_cold) to 11 mV (ff_hot), and VBP is back within 1 mV three chips later, so
neither reading includes a dump. At ss_cold about a quarter of the standby current is static, and the rest is drawn at the CLK edges
by the retiming flip-flop and the CLK input buffer. The rise to 3.2 uA at ff_hot is leakage.

Electrical characteristics
--------------------------

Minimum and maximum are over the three corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high
R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Typical is tt. Every whole-circuit figure
simulates the core extracted from its layout with every other block from its schematic. The
source column names the testbench, of the clean-clone CI run of commit 43259fd unless it says
otherwise, and whether the figure comes from the model, the schematic or the extraction.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 10 24

   * - parameter
     - min
     - typ
     - max
     - limit
     - unit
     - source
   * - sign of both bits at 25 mV (errors)
     - 0
     - 0
     - 0
     - 0
     -
     - correlate, extracted
   * - sign of both bits at 10 mV (errors)
     - 0
     - 0
     - 0
     - 0 (stretch)
     -
     - sign10, extracted
   * - matched output at 25 mV, bit 1
     - 54.6
     - 55.7
     - 57.3
     -
     - mV
     - correlate, extracted
   * - matched output at 25 mV, bit 2
     - -57.0
     - -55.8
     - -54.6
     -
     - mV
     - correlate, extracted
   * - full scale (output at 100 mV)
     - 218
     - 222
     - 227
     -
     - mV
     - linearity, extracted
   * - deviation from the best-fit line over +-100 mV
     - 0.10
     - 0.15
     - 0.31
     - at most 2
     - % of full scale
     - linearity, extracted
   * - zero-input residual, magnitude
     - 0.05
     - 0.05
     - 0.08
     - at most 5
     - mV
     - residual, extracted
   * - residual sigma, 30 seeded mismatch samples (tt)
     -
     - 0.79
     -
     - at most 4
     - mV
     - residual with mismatch, extracted core, other blocks schematic
   * - shifted-code output, worst code phase (tt)
     -
     - 4.51
     -
     - at most 5
     - % of matched
     - shifted, extracted
   * - output error with 50 mV p-p 16 MHz supply ripple
     - 0.16
     - 0.21
     - 0.21
     - at most 3
     - mV
     - supply, extracted
   * - VDDA power with clock generator
     - 255
     - 308
     - 375
     - at most 800 (350 stretch)
     - uW
     - correlate, extracted
   * - held sample over VOUT at the dump
     - 0.899
     - 0.909
     - 0.918
     -
     -
     - correlate, extracted
   * - chip retention a
     - 0.99785
     - 0.99806
     - 0.99815
     -
     -
     - model, extracted
   * - chip transfer g
     - 0.02030
     - 0.02042
     - 0.02071
     -
     -
     - model, extracted
   * - chip weighting a^126
     - 0.760
     - 0.780
     - 0.789
     - at least 0.70 (0.75 at tt)
     -
     - charge, extracted
   * - ceiling g / (1 - a)
     - 9.29
     - 10.3
     - 10.9
     - at least 8
     -
     - charge, extracted
   * - level shifter gain G
     - 0.955
     - 0.958
     - 0.961
     - at least 0.95
     -
     - lshift, schematic
   * - model against transistors, 50 mV
     - 0.22
     - 0.22
     - 0.28
     - at most 5
     - %
     - model, extracted
   * - output noise of one period
     - 30.8
     - 33.7
     - 37.9
     -
     - uV rms
     - ``make noise`` (noise and charge, outside CI), extracted, estimate
   * - slicer decision, CK to DOUT at 5 mV
     - 598
     - 686
     - 891
     - 1000
     - ps
     - slicer, schematic; the maximum (ss_cold) from this run, the minimum and typical from the
       clean-clone CI run of e6cf592, with the same slicer
   * - slicer offset sigma, 20 seeded samples
     - 2.7
     - 2.7
     - 2.9
     - 5
     - mV
     - slicer alone, mismatch run outside CI (notes on the slicer), schematic
   * - p4 width
     - 6.27
     - 6.65
     - 6.85
     - at least 5.0
     - ns
     - clkgen, schematic with the extracted core as load
   * - shifter settling margin in p4
     - -4.48
     - -3.44
     - -3.84
     - at least 0.5 (budget, missed)
     - ns
     - settling, extracted

The minimum and maximum are the lowest and highest of the three corners, and the typical is tt. The limits
are the specification's, and those of the plan's budgets are marked so. The shifter settling
budget is missed at every corner (see the notes on the correlator core), while the linearity that
it protects is met with margin.

Model and long records
----------------------

The model (``model/despread_model.sv``) updates v once a chip by v[k+1] = a v[k] + g s[k] u[k] +
r, takes PN and DUMP at the falling clock edge, and on a dump decides DOUT = (v + offset > 0),
holds a fixed factor of v and resets v. The model testbench takes a, g, r, the hold factor and the
slicer offset from short block simulations of the extracted core at each corner and compares the
model's matched output at 50 mV with one code period on the transistors.

.. list-table:: Model parameters, testbench model on the extracted core, clean-clone CI run of 43259fd
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - a
     - 0.998063
     - 0.998152
     - 0.997851
   * - g
     - 0.020424
     - 0.020711
     - 0.020302
   * - residual r, per chip (mV)
     - -0.0019
     - -0.0002
     - -0.0030
   * - share of the output left when the hold joins
     - 0.9722
     - 0.9717
     - 0.9723
   * - hold factor
     - 0.9057
     - 0.9180
     - 0.8950
   * - slicer offset (mV)
     - -0.66
     - 0.01
     - -0.29
   * - matched output at 50 mV, transistors (mV)
     - 111.42
     - 114.29
     - 109.17
   * - matched output at 50 mV, model (mV)
     - 111.66
     - 113.98
     - 109.47
   * - model.err_pct (limit 5)
     - 0.22
     - 0.27
     - 0.28

The model's g and r are taken with PN high. A fault that makes chips with PN low transfer
differently (``tests/faults/p1_gate_tied_high.patch``, the p1 gate's code input tied high) leaves
them unchanged and moves the transistors' matched output to 56.7 mV at tt, so the figure reads
about 99% and the row fails.

Noise
~~~~~

ngspice has no periodic noise analysis, so the noise is an estimate. ``make noise`` runs .noise on
the core with its phases held as in sampling and as in integration (testbench noise). The sampled
differential noise across the two sampling capacitors, integrated from 10 kHz to 100 GHz, is
referred to the input by the sampling gain (1.96) and carried to the output with the chip transfer
g and the weighting of the 127 chips. The integration phase adds its own noise each chip.

.. list-table:: Noise estimate, testbenches noise and charge on the extracted core
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - sampled differential noise on the two Cs (uV rms)
     - 204
     - 185
     - 230
   * - sampling gain, differential sample over u
     - 1.958
     - 1.961
     - 1.955
   * - integration noise added to v each chip (uV rms)
     - 2.61
     - 2.37
     - 3.00
   * - input-referred noise of one chip (uV rms)
     - 165
     - 149
     - 188
   * - output noise of one period (uV rms)
     - 33.7
     - 30.8
     - 37.9

The plan's budget for the output noise is 0.2 mV rms. The sampled noise exceeds the kT/C of the
two capacitors (147 uV at 27 C) by the level shifters' and the source resistors' noise. The
estimate leaves out the hold share (0.97), which lowers it by 3%.

Bit error rate
~~~~~~~~~~~~~~

``make ber`` runs the model with the parameters of the model testbench at tt, the chip noise above
as a Gaussian input error on each chip and the slicer offset, for 10^5 bits at each amplitude. The
theory is coherent BPSK after a processing gain of 127, BER = Q(sqrt(127) A / sigma), with A the
chip amplitude and sigma the chip noise.

.. list-table:: Bit error rate, make ber, model with the tt parameters, chip noise 164.9 uV rms
   :header-rows: 1

   * - curve
     - chip amplitude (uV)
     - errors in 10^5 bits
     - BER, model
     - BER, BPSK theory
   * - noise alone
     - 7.3
     - 30848
     - 0.308
     - 0.308
   * - noise alone
     - 14.6
     - 16045
     - 0.161
     - 0.159
   * - noise alone
     - 21.9
     - 6750
     - 0.0675
     - 0.0668
   * - noise alone
     - 29.3
     - 2280
     - 0.0228
     - 0.0227
   * - noise alone
     - 36.6
     - 653
     - 0.00653
     - 0.00621
   * - noise alone
     - 43.9
     - 151
     - 0.00151
     - 0.00135
   * - noise alone
     - 51.2
     - 25
     - 0.00025
     - 0.000233
   * - noise alone
     - 58.5
     - 7
     - 7e-05
     - 3.17e-05
   * - residual and slicer offset
     - 288.7
     - 46008
     - 0.46
     - below 1e-12
   * - residual and slicer offset
     - 300.5
     - 36574
     - 0.366
     - below 1e-12
   * - residual and slicer offset
     - 312.3
     - 21240
     - 0.212
     - below 1e-12
   * - residual and slicer offset
     - 324.1
     - 8060
     - 0.0806
     - below 1e-12
   * - residual and slicer offset
     - 335.9
     - 1822
     - 0.0182
     - below 1e-12
   * - residual and slicer offset
     - 353.6
     - 68
     - 0.00068
     - below 1e-12

With noise alone every count lies within 1.5 standard deviations of the theory, except at the
highest amplitude (7 errors against 3.2 expected, 2.2 standard deviations). The chip weighting costs almost nothing, because the sum of
a^k over the root of the sum of a^2k is 11.26 against the root of 127, 11.27. The chip noise of
164.9 uV holds the sampled noise (104 uV referred to the input) and the integration noise referred
to the input in the same way, both taken as white from chip to chip. With the residual and the
slicer offset (-0.66 mV at the slicer at tt, no mismatch) the bits of one sign are lost until the
output passes the offset, near 0.31 mV of chip amplitude, which is 10 times the noise. The
receiver's sensitivity is set by the slicer offset and the residual, and not by the noise. With the
slicer's mismatch (2.7 mV sigma at tt) the offset reaches several mV, equal to a chip amplitude of
about 1 mV per 2.3 mV of offset.

Ten users
~~~~~~~~~

``make users`` runs the model with ten chip-synchronous users at 10 mV chips each, user 0 on the
receiver's code phase and the other nine on distinct other phases of the same code, each with
random data, for 25,000 bits with each of four phase sets.

.. list-table:: Ten users, make users, model with the tt parameters and the noise estimate
   :header-rows: 1

   * - phase set (seed)
     - bits
     - errors
     - output of user 0 (mV)
     - sigma of the output (mV)
   * - 31
     - 25,000
     - 0
     - 22.55
     - 2.44
   * - 32
     - 25,000
     - 0
     - 22.60
     - 3.93
   * - 33
     - 25,000
     - 0
     - 22.56
     - 3.68
   * - 34
     - 25,000
     - 0
     - 22.56
     - 2.97

The output is taken with the sign of user 0's bit. Its spread comes from the nine other users,
whose bits change within user 0's period, so the partial correlations of the code add up. The
sum of the ten users stays within +-100 mV, the range over which the linearity was run. No error
was found in 100,000 bits. The output against the code offset of a single user at 50 mV
(``make offsets``, the same parameters) is at most 2.6% of the matched output at any offset,
below the 4.51% that the shifted testbench finds on the transistors at its worst code phase with
the opposite neighbouring bit and either data sign.

Sequencer
---------

The sequencer (``rtl/sequencer.sv``) is a 7-bit LFSR for x^7 + x^6 + 1 whose bit 6 is PN. Every
data bit starts at the start state (7'h7f), DUMP is high in the chip whose state equals it, and a
code-phase load sets the state of the chip received next, so the dump stays on the bit boundary. A
zero phase word and reset load the start state. There is no chip counter, so an upset state is a
code-phase error that the next load corrects. DOUT is taken at the rising edge after each dump
(rx_bit, bit_valid).

.. list-table:: Sequencer figures
   :header-rows: 1

   * - figure
     - value
     - limit
     - source
   * - failures of the self-checking testbench
     - 0
     - 0
     - logic (``tb/sequencer_tb.sv`` around the model)
   * - outputs X or Z after reset
     - 0
     - 0
     - logic (``tb/sequencer_reset_tb.sv``)
   * - routing and antenna violations
     - 0
     - 0
     - flow
   * - setup slack, ss_100C_1v60, 5% derate
     - 0.222 ns
     - at least 0
     - flow
   * - hold slack, ss_100C_1v60, 5% derate
     - 0.315 ns
     - at least 0
     - flow
   * - setup slack, ff_n40C_1v95, 5% derate
     - 1.748 ns
     - at least 0
     - flow
   * - hold slack, ff_n40C_1v95, 5% derate
     - 0.180 ns
     - at least 0
     - flow
   * - cells, placed area
     - 33 (10 flip-flops), 803 um^2
     -
     - flow

The flow (``flow/sequencer_flow.tcl``) runs the stock OpenROAD flow on sky130_fd_sc_hd at 64 MHz in
a 70 um x 70 um die and times the routed netlist with its parasitics in OpenSTA, one corner at a
time. The constraints require PN and DUMP within 2.5 ns of the clock rise, which leaves the buffers
to the clock generator the rest of the 3 ns that the whole circuit was run with.

I/Q pair
--------

despread_iq holds an I and a Q channel, each the single channel's drawn core, slicer and hold, on
one sequencer, one clock generator (clkpair, clkgen at twice the width), one bias and one VCM pin.
The same PN and DUMP reach both cores through one driver a phase. Its pins are those of the single
channel with VINP, VINN, VOUTP, VOUTN, VHP, VHN and DOUT once for each channel (suffixes _I and
_Q); the pin table and the design notes are in doc/pair.rst. A carrier phase theta puts
A cos(theta) on I and A sin(theta) on Q.

The figures below are from ``signoff sim flow/pair.toml`` on commit f7115d1, with both cores
extracted and the other blocks from their schematics. That configuration is not run by CI yet,
because the pair's testbenches do not fit its time budget.

.. list-table:: I/Q pair, extracted cores
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - limit
     - testbench
   * - sign errors of both channels, 25 mV at 60 degrees
     - 0
     - 0
     - 0
     - 0
     - iq_sign
   * - gain ratio, Q over I, from the difference of two bits
     - 1.0011
     - 0.9991
     - 1.0014
     - 0.99 to 1.01
     - iq_sign
   * - VDDA power (uW)
     - 604
     - 500
     - 736
     - 800 at tt
     - iq_sign
   * - crosstalk, Q's change over I's (%)
     - 0.034
     - 0.033
     - 0.044
     - at most 0.5
     - iq_crosstalk
   * - Q's zero-input residual (mV)
     - 0.04
     - 0.18
     - 0.02
     - at most 5
     - iq_crosstalk
   * - gain-ratio sigma, 30 samples (%)
     - 0.361
     -
     -
     - at most 0.5
     - iq_match
   * - phase skew between the cores, pe and p4 (ps)
     - 0.4
     - 0.4
     - 0.4
     - at most 20
     - clkgen_iq (clkpair as a schematic)
   * - pair model against transistors, I and Q (%)
     - 0.31, 0.20
     - 0.85, 0.76
     - 0.60, 0.45
     - at most 5
     - iq_sign

The pair takes 1.96 times the single channel's power at tt, because both cores' switch gates are
charged and the generator's logic is doubled with its drivers. The model's carrier record
(``make carrier``) shows the two held samples as the carrier phase turns through a full turn at
25 mV, against A cos(theta) and A sin(theta) scaled by the held gain.

.. image:: plots/carrier.png

Design changes
--------------

.. list-table::
   :header-rows: 1

   * - change
     - reason
   * - Level shifter reworked: the follower is a low-threshold PMOS in its own n-well with its body
       on the source, 45 um / 0.55 um, over nine mirrored 5 uA units (45 uA), and VCM lowered from
       0.5 V to 0.4 V
     - At 1.62 V, ss and -40 C the follower's VGS of about 0.85 V left its current source less than
       the 0.15 V it needs at full scale, so the level shift differed between sampling and
       integration. The width and current also set its settling in p4.
   * - Y switch (yswitch cell): a 48 um / 0.35 um low-threshold PMOS in its own well with a 4 um
       NMOS, in place of a transmission gate
     - Y sits at 0.7 V to 1.25 V, where a transmission gate's NMOS is off and a PMOS with its well on
       VDDA barely conducts at ss_cold. Y was 10 mV from the shifter output when pe opened.
   * - Output hold stage (hold cell) added
     - The final output exists for about 3 ns of each bit, too short for a slow ADC.
   * - Cs doubled to 380 fF and CL raised to 32.8 pF in the drawn core
     - The drawn wiring leaks about 40 fF a chip from X and the shifter inputs, which lowered the
       ceiling g / (1 - a) below 8. CL follows Cs to keep the weighting a^126 near 0.78.
   * - PN and DUMP latched in the clock generator, transparent only in p4, and input chips changed
       3 ns after the clock edge
     - A code bit that changed while pe opened steered part of the closing sample to the other
       input.
   * - hr started from DUMP, hs ended on the raw clock
     - hr of 1.0 ns at ff_hot and hs of 3.5 ns at ss_cold do not both fit after the latch in a
       6.1 ns p4.
   * - Sampling-row dummies of the layout tied to VSSA
     - Floating dummies left singular nodes in the extracted netlist.
   * - Each sampling-capacitor unit of the layout wired to the channel on its own risers, the
       units right of the axis flipped
     - Lines joining the outer units ran past the inner ones and left a residual of 1.04 mV at
       tt, which added to the shifted-code output for one data sign (5.84% at the worst code
       phase).
   * - Standby: EN input, the bias switched off by it, and the VBP decoupling cut from 30 um x
       30 um to 20 um x 20 um
     - A duty-cycled receiver needs the IP off between bursts. With 1.9 pF on VBP the 5 uA of IBIAS
       took 0.69 us at ss_cold to bring VBP back, against the 0.5 us wake time.
   * - Lean clock generator: one feedback non-overlap core, one gate and at most two inverters an
       output, and one dump chain started only by a dump (254 transistors to 180)
     - The first generator took 183 uW of a 353 uW channel at tt, over the 350 uW stretch row, and
       most of the simulation time. The lean one takes 139.1 uW of 307.7 uW.
   * - Shifter settling budgeted on the matched gain against the clock duty (45% against 50%),
       with the clock duty specified as 45% to 55%
     - The shifter's error at the end of p4 is linear and is part of the measured chip transfer, so
       what it costs is a gain that follows the p4 width. Settling to 0.1% would need about four
       times the shifter current.

Area
----

The drawn core (switches, capacitors and level shifters) is 277 um by 357 um (99,121 um^2), from
``layout/core.tcl``, and passes DRC and LVS in ``signoff/core.toml``. The clock generator (180
transistors), slicer, bias and hold are not drawn, so no figure exists for the area of the whole
IP. The sequencer's placed cells take 803 um^2 (see Sequencer).

Figures
-------

Each figure is made by a committed script from the run named in its title and below. The curves
are drawn by ``make plots`` (``flow/plots.tcl``, gnuplot).

.. list-table::
   :header-rows: 1

   * - figure
     - run
     - script
   * - ``doc/plots/transfer.png``, matched output against input with its best-fit line and the
       deviation from it
     - linearity testbench at tt, clean-clone CI run of commit e6cf592, extracted core
     - ``make plots``
   * - ``doc/plots/code_offset.png``, output against code offset at 50 mV
     - model with the tt parameters of the model testbench (``make offsets``, commit e6cf592)
     - ``make plots``
   * - ``doc/plots/ber.png``, bit error rate against chip amplitude with the BPSK curve
     - ``make ber``, commit e6cf592, model
     - ``make plots``
   * - ``doc/plots/residual_histogram.png``, zero-input residual of the 30 mismatch samples
     - residual testbench with mismatch at tt, clean-clone CI run of commit e6cf592, extracted core
     - ``make plots``
   * - ``doc/core_layout.png``, the drawn core
     - ``layout/core.tcl``
     - ``make layout-png``
   * - ``doc/schematics/*.png``, every leaf schematic and the clkgen sub-cells
     - the xschem sources
     - ``make schematic-png``

.. image:: plots/transfer.png

.. image:: plots/code_offset.png

.. image:: plots/ber.png

.. image:: plots/residual_histogram.png

Not run
-------

The following were not run, and nothing in this datasheet claims them.

- A periodic noise analysis. ngspice has none, so the noise is an estimate from .noise with the
  phases held, and the transient testbenches are noiseless.
- A layout of anything but the core. The clock generator, slicer, bias, hold and the wiring between
  them are schematics with wire-load estimates, and no figure comes from a whole-IP extraction.
- Mismatch at ss_cold and ff_hot for the whole circuit. The 30 seeded samples of the residual run at
  tt, and the slicer's 20-sample offset figure comes from the slicer alone.
- Operating conditions beyond the ranges above: other chip rates, VCM other than 0.4 V, IBIAS
  other than 5 uA, inputs beyond +-100 mV, and two conditions moved together.
- The shifted-code testbench at ss_cold and ff_hot, which the specification names at tt only.
- The sequencer's routed netlist with the analog blocks. The whole-circuit testbenches run its RTL
  under Icarus, with each output through a transistor-level buf_2.
- The model beyond 50 mV, and its chip transfer with PN low, which it takes equal to that with PN
  high.
- Ten users with chip timing offsets, carrier phase or multipath. The ten-user record is chip
  synchronous and uses the model only.
- ESD, pads, latch-up and antenna rules of the analog blocks.
- Standby longer than 309 ns, EN falling anywhere but inside a p4, and EN rising anywhere but just
  after a rising edge of CLK. Standby with CLK stopped.
- The I/Q pair's testbenches in CI. They run from flow/pair.toml by hand, and signoff's fault check
  has not run the pair's planted fault.
- The pair's standby and wake time, its hold pulse and strobe widths (pk, pr, hr, hs), its
  supply and linearity testbenches at tt and ff_hot, and a layout of the pair or of clkpair.

The plan's shifter settling margin in p4 is missed at every corner (-3.5 ns to -4.6 ns against at
least 0.5 ns). The shifter output still settles to 0.1% in 10.2 ns to 10.7 ns, against a p4 of
6.1 ns to 6.9 ns. The measured a and g include the part left unsettled, and the linearity and gain
rows that this budget protects are met.
