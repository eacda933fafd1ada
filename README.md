# despread

despread is a passive charge-domain correlator for the DS-CDMA baseband of a low-power receiver on
SKY130. It multiplies a fully differential input by a 127-chip M-sequence (x^7 + x^6 + 1) at
64 Mchip/s and sums the products as charge on two load capacitors. At the end of each code period
(1.984 us, one data bit) a StrongARM slicer reads the sign of the sum, the outputs are reset, and
only that sign (DOUT) and the differential output voltage leave the IP. The core uses bottom-plate
sampling, PMOS source-follower level shifters that raise the chip gain towards that of an ideal
integrator, and a charge-error cancellation phase that shorts the two sampling nodes between
sampling and integration. A SystemVerilog sequencer supplies the code and the dump strobe.

```
          VINP VINN  VCM                         IBIAS
            |   |     |                            |
          +-v---v-----v---------------+     +------v-----+
          | core: 16 tgate, Cs+ Cs-,  |<----| bias       |  VBP
          | CL+ CL-, 2 lshift         |     +------------+
          +---^-------------+---------+
   phases     |             | VOUTP VOUTN ----> slow ADC
   p1..pr     |             v
          +---+------+   +--+-------+
   CLK -->| clkgen   |-->| slicer   |--> DOUT
   PN  -->|          | pk| StrongARM|
   DUMP ->|          |   | SR latch |
          +----------+   +----------+
            ^  ^                      sequencer (SystemVerilog, VDDD):
            |  +-- DUMP <------------ code register x^7 + x^6 + 1 with phase load,
            +----- PN   <------------ dump at the bit's start state, bit capture
```

## Results

Every figure is from the schematic (no block is drawn yet) and names the testbench and corner that
made it. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot
(ff, 1.98 V, 85 C, low R and C). A full table from the last CI run is written by signoff to
build/signoff/despread/spec/table.md.

@RESULTS@

## Use

Two commands set up and check a fresh machine:

| command | what it does |
|---|---|
| `make` | netlists every leaf cell from xschem, builds the testbench logic with Icarus, and runs the whole circuit at tt (testbench correlate), printing both decisions |
| `make test` | runs the unit tests of the project's own measurements, then `signoff run` on each configuration in signoff/, and prints signoff/pending |

`.ci/run` installs what it uses and runs `make test`.

signoff is the project's sign-off command and a tool this project needs; it is installed on the
machine and is not part of the repository. It runs the testbenches at every corner, with a fixed-seed
mismatch run, and holds each figure to the specification. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which names every limit not met yet and every part of the specification not built
yet.

Other targets: `make technique-runs` repeats residual and linearity at tt with the charge-error
cancellation switch held open and with the bottom plate opening after the input switch.

## Tools

ngspice 45 with XSPICE and its Icarus co-simulation (d_cosim), xschem, Icarus Verilog, Tcl 8.6
with tcltest, GNU make and the sky130A PDK under PDK_ROOT are used as installed on the machine.
No package had to be replaced by another.

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: tgate, lshift, bias, clkgen (with its sub-cells), slicer |
| spice/ | core and despread, hand-written above the leaf cells |
| rtl/ | the sequencer |
| tb/ | the digital side of the whole-circuit testbenches (sequencer, reset, transmitter) |
| benches/ | ngspice testbenches and their measurement script |
| flow/ | netlisting and run scripts |
| signoff/ | the signoff configuration, the copy of the locked limits, the pending list |
| doc/ | design review, block notes, datasheet material |
| tests/ | unit tests, test inputs (cases/), planted faults (faults/) |
