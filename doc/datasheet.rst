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
          | core (drawn): 14 tgate,   |<----| bias       |  VBP
          | 2 yswitch, Cs+ Cs-, CL+   |     +------------+
          | CL-, 2 lshift             |
          +---^-------------+---------+
   phases     |             | VOUTP VOUTN
   p1..pr     |             +-------------+
          +---+------+   +--v-------+  +--v-------+
   CLK -->| clkgen   |-->| slicer   |  | hold     |--> VHP VHN to the slow ADC
   PN  -->|          | pk| StrongARM|  | CH+ CH-  |
   DUMP ->|          |-->| SR latch |  +----------+
          +----------+   +----+-----+     ^ hr hs
            ^  ^              +--> DOUT   | (clkgen)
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
     - PMOS source follower over a mirrored PMOS current source (45 uA); diode mirror of IBIAS
   * - clkgen
     - xschem
     - input buffers, PN and DUMP latches, delay line, phase gates and drivers (p1, p2, ps, pe, p3,
       p4, pr, pk, hr, hs)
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
       after the rising edge of CLK and settle before its falling edge.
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
     - @VINCM_RANGE@
     - ``make conditions``
   * - CLK duty cycle
     - @DUTY_RANGE@
     - ``make conditions``
   * - chip edge time (0% to 100%)
     - @EDGE_RANGE@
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
(testbench correlate, two bits of opposite sign at 25 mV, extracted core). The range given is the
one over which the sign was right for both bits. The matched output at its ends is in the table
below. Outside these ranges nothing was run.

@CONDITIONS_TABLE@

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

Electrical characteristics
--------------------------

Minimum and maximum are over the three corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high
R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Typical is tt. Every whole-circuit figure
simulates the core extracted from its layout with every other block from its schematic. The
source column names the testbench of the clean-clone CI run of commit @COMMIT@ and says whether
the figure comes from the model, the schematic or the extraction.

@CHARACTERISTICS_TABLE@

Model and long records
----------------------

The model (``model/despread_model.sv``) updates v once a chip by v[k+1] = a v[k] + g s[k] u[k] +
r, takes PN and DUMP at the falling clock edge, and on a dump decides DOUT = (v + offset > 0),
holds a fixed factor of v and resets v. The model testbench takes a, g, r, the hold factor and the
slicer offset from short block simulations of the extracted core at each corner and compares the
model's matched output at 50 mV with one code period on the transistors.

@MODEL_TABLE@

Noise
~~~~~

ngspice has no periodic noise analysis, so the noise is an estimate. ``make noise`` runs .noise on
the core with its phases held as in sampling and as in integration (testbench noise). The sampled
differential noise across the two sampling capacitors, integrated from 10 kHz to 100 GHz, is
referred to the input by the sampling gain (1.96) and carried to the output with the chip transfer
g and the weighting of the 127 chips. The integration phase adds its own noise each chip.

@NOISE_TABLE@

Bit error rate
~~~~~~~~~~~~~~

``make ber`` runs the model with the parameters of the model testbench at tt, the chip noise above
as a Gaussian input error on each chip and the slicer offset, for 10^5 bits at each amplitude. The
theory is coherent BPSK after a processing gain of 127, BER = Q(sqrt(127) A / sigma), with A the
chip amplitude and sigma the chip noise.

@BER_TABLE@

Ten users
~~~~~~~~~

``make users`` runs the model with ten chip-synchronous users at 10 mV chips each, user 0 on the
receiver's code phase and the other nine on distinct other phases of the same code, each with
random data, for 25,000 bits with each of four phase sets.

@USERS_TABLE@

Sequencer
---------

@SEQUENCER@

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

Area
----

The drawn core (switches, capacitors and level shifters) is 277 um by 356 um (98,885 um^2), from
``layout/core.tcl``, and passes DRC and LVS in ``signoff/core.toml``. The clock generator (379
transistors with the rest of the IP), slicer, bias and hold are not drawn, and the sequencer's
routed area is given under Sequencer. No figure for the whole IP's area exists.

Figures
-------

@FIGURES@

Not run
-------

@NOT_RUN@
