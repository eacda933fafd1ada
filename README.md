# despread

despread is a passive charge-domain correlator for the DS-CDMA baseband of a low-power receiver on
SKY130. It multiplies a fully differential input by a 127-chip M-sequence (x^7 + x^6 + 1) at
64 Mchip/s and sums the products as charge on two load capacitors. At the end of each code period
(1.984 us, one data bit) a StrongARM slicer reads the sign of the sum, a hold stage keeps the bit's
output for a slow ADC, and the outputs are reset. Only that sign (DOUT) and the held differential
sample (VHP, VHN) leave the IP. The core uses bottom-plate sampling, PMOS source-follower level
shifters that raise the chip gain towards that of an ideal integrator, and a charge-error
cancellation phase that shorts the two sampling nodes between sampling and integration. A
SystemVerilog sequencer supplies the code and the dump strobe.

```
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
```

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 V to 1.98 V; VSSA is the substrate |
| VINP, VINN | in | baseband input, common mode 0.4 V, driven from at most 500 ohm a side |
| VCM | in | 0.4 V reference for the input common mode and the output reset, from a buffer with at least 100 pF of decoupling (100 ohm source) |
| IBIAS | in | 5 uA bias current, sunk from the IP |
| CLK | in | chip clock, 64 MHz, 50% duty |
| PN, DUMP | in | code bit and dump strobe from the sequencer, changed after the rising edge of CLK |
| DOUT | out | sign of the bit, valid from the strobe after the bit's last chip to the next strobe |
| VHP, VHN | out | held differential sample of the bit, valid from the end of the bit's last chip for about 1.97 us |

The ADC that reads VHP and VHN must reset its sampling capacitor to VCM before each acquisition,
because a capacitor that kept the previous bit's sample would carry part of it into the next
reading. The testbenches model it as a 100 fF capacitor a side, reset to VCM and then joined to VH
in the middle of each bit.

## Results

RESULTS_TABLE

## Use

Two commands set up and check a fresh machine:

| command | what it does |
|---|---|
| `make` | netlists every leaf cell from xschem, draws the core with Magic, builds the testbench logic with Icarus, and runs the whole circuit at tt (testbench correlate), printing both decisions |
| `make test` | runs the unit tests of the project's own measurements, then `signoff run` on each configuration in signoff/ (despread.toml for the whole circuit, core.toml for the drawn core's DRC, LVS and extraction), and prints signoff/pending |

`.ci/run` installs what it uses and runs `make test`.

signoff is the project's sign-off command and a tool this project needs; it is installed on the
machine and is not part of the repository. It runs the testbenches at every corner, with a fixed-seed
mismatch run, and holds each figure to the specification. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which names every limit not met yet and every part of the specification not built
yet.

Other targets record runs outside CI, with the results in the block notes:

| command | what it runs |
|---|---|
| `make technique-runs` | residual and linearity at the three corners, shifted code at tt and the 30 mismatch samples of the residual, with the charge-error cancellation switch held open and with the bottom plate opening after the input switch |
| `make timing-margin` | correlate and shifted at tt with the sequencer outputs delayed by 3 ns |
| `make crossings` | the shortest testbench of each block at the crossings of the ranges: ss at -40 C and 1.98 V, ff at 85 C and 1.62 V, ss with low R and C, ff with high R and C (flow/sweeps.toml, which CI does not run) |
| `make powerup` | eight bits from discharged outputs and a discharged reference at ss_cold |
| `make ripple-sweep` | the supply testbench with its ripple moved in eight steps across a chip, at tt and ss_cold |
| `make layout-png` | the layout figure doc/core_layout.png |

## Tools

ngspice 45 with XSPICE and its Icarus co-simulation (d_cosim), xschem, Magic, Icarus Verilog,
Tcl 8.6 with tcltest, GNU make, KLayout's Python module (for the layout figure) and the sky130A PDK
under PDK_ROOT are used as installed on the machine.
No package had to be replaced by another.

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: tgate, yswitch, lshift, bias, clkgen (with its sub-cells), slicer, hold |
| spice/ | core and despread, hand-written above the leaf cells |
| rtl/ | the sequencer |
| tb/ | the digital side of the whole-circuit testbenches (sequencer, reset, transmitter) |
| benches/ | ngspice testbenches and their measurement script |
| layout/ | the drawn core, a Magic script |
| flow/ | netlisting, run and figure scripts |
| signoff/ | the signoff configuration, the copy of the locked limits, the pending list |
| doc/ | design review, block notes, datasheet material |
| tests/ | unit tests, test inputs (cases/), planted faults (faults/) |
