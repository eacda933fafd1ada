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
          | core: 14 tgate, 2 yswitch,|<----| bias       |  VBP
          | Cs, CL, 2 lshift          |     +------------+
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

| row | limit | tt | ss_cold | ff_hot | testbench | view |
|---|---|---|---|---|---|---|
| sign at 25 mV (errors of 2 bits) | 0 | 0 | 0 | 0 | correlate | schematic |
| matched output at 25 mV, bit 1 and bit 2 | | 56.8 mV, -56.6 mV | 62.7 mV, -62.2 mV | 67.5 mV, -67.5 mV | correlate | schematic |
| zero-input residual | at most 5 mV | below 0.001 mV | below 0.001 mV | below 0.001 mV | residual | schematic (extraction not built) |
| deviation from best-fit line, % of full scale | at most 2% | 0.79% | 1.73% | 0.06% | linearity | schematic |
| full scale (output at 100 mV) | | 232 mV | 233 mV | 270 mV | linearity | schematic |
| shifted-code output, % of matched | at most 5% | 3.93% | | | shifted | schematic |
| output error with 50 mV supply ripple | at most 3 mV | 0.20 mV | 1.14 mV | 0.03 mV | supply | schematic (extraction not built) |
| residual sigma, 30 seeded samples | at most 4 mV | 0.64 mV | | | residual | schematic |
| VDDA power with clock generator | at most 800 uW | 247 uW | | | correlate | schematic |
| stretch: sign at 10 mV (errors) | 0 | 0 | 0 | 0 | sign10 | schematic |
| stretch: power | at most 350 uW | 247 uW | | | correlate | schematic |

The residual of the schematic is zero within the simulator's accuracy, because the two halves are
identical. Its spread comes from mismatch alone, which the 30-sample row measures. The model and
the sequencer's testbench and flow are not built yet, so their rows are open in signoff/pending.

The core is now drawn (layout/core.tcl, described in doc/layout.rst), passes DRC and LVS in
signoff/core.toml, and every whole-circuit testbench simulates its extraction. Its drawn wiring
leaks far more charge than the schematic's estimates, so the sampling capacitors were doubled to
380 fF, the loads raised to 32.8 pF and the Y switches given a low-threshold pfet in a well of its
own (the yswitch cell; doc/correlator.rst, section Drawn core). With the extracted core the
chip-transfer ceiling is 10.54 at tt (9.39 to 11.60 over the corners) and the weighting 0.776
(testbench charge), the shifted-code output is 2.09% (testbench shifted), and both bits are decided
right at every corner (testbench correlate), with 343 uW from VDDA at tt. The zero-input residual
is 2.00 mV to 3.29 mV (testbench residual) and the supply ripple error 0.29 mV to 0.36 mV
(testbench supply) over the corners. The shifter settling margin and the Y
error miss their rows on the extracted core and are listed in signoff/pending. The table above predates
the drawn core. The figures above come from the CI run of `signoff run signoff/despread.toml` on a clean clone,
all on the schematic. It ended in SIGNOFF OPEN, with every failing item on the pending list.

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

Other targets record runs outside CI: `make technique-runs` repeats residual and linearity at tt
with the charge-error cancellation switch held open and with the bottom plate opening after the
input switch, and `make timing-margin` repeats correlate and shifted at tt with the sequencer
outputs delayed by 3 ns.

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
| layout/ | the drawn core, a Magic script |
| flow/ | netlisting, run and figure scripts |
| signoff/ | the signoff configuration, the copy of the locked limits, the pending list |
| doc/ | design review, block notes, datasheet material |
| tests/ | unit tests, test inputs (cases/), planted faults (faults/) |
