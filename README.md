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
```

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 V to 1.98 V; VSSA is the substrate |
| VINP, VINN | in | baseband input, common mode 0.4 V, driven from at most 500 ohm a side |
| VCM | in | 0.4 V reference for the input common mode and the output reset, from a buffer with at least 100 pF of decoupling (100 ohm source) |
| IBIAS | in | 5 uA bias current, sunk from the IP |
| CLK | in | chip clock, 64 MHz, 50% duty |
| PN, DUMP | in | code bit and dump strobe from the sequencer; they must change after the rising edge of CLK and arrive within 3 ns of it, the window that the whole circuit was run with. A DUMP that arrives later in the high half fails: hs becomes too short or never closes, and the held sample is lost |
| EN | in | high: running; low: standby, outputs at VCM, bias and shifters off, VHP and VHN holding the last bit |
| DOUT | out | sign of the bit, valid from the strobe after the bit's last chip to the next strobe |
| VHP, VHN | out | held differential sample of the bit, valid from the end of the bit's last chip for about 1.97 us |

The ADC that reads VHP and VHN must reset its sampling capacitor to VCM before each acquisition,
because a capacitor that kept the previous bit's sample would carry part of it into the next
reading. The testbenches model it as a 100 fF capacitor a side, reset to VCM and then joined to VH
in the middle of each bit.

## Results

Every figure below comes from the clean-clone CI run of `signoff run` on commit 43259fd, with the
core extracted from its layout (layout/core.tcl) and every other block simulated from its
schematic. signoff's own table (build/signoff/despread/spec/table.md) labels such rows "on the
schematic", because the other blocks are schematics. The corners are tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). The datasheet
(doc/datasheet.rst) carries the same figures with the records made outside CI.

| row | limit | tt | ss_cold | ff_hot | testbench |
|---|---|---|---|---|---|
| sign at 25 mV (errors of 2 bits) | 0 | 0 | 0 | 0 | correlate |
| matched output at 25 mV, bit 1 and bit 2 | | 55.7 mV, -55.8 mV | 57.3 mV, -57.0 mV | 54.6 mV, -54.6 mV | correlate |
| held sample after the ADC's acquisition, bit 1 and bit 2 | | 50.7 mV, -50.7 mV | 52.6 mV, -52.3 mV | 49.0 mV, -49.1 mV | correlate |
| held sample over VOUT at the dump | | 0.909 | 0.918 | 0.899 | correlate |
| zero-input residual | at most 5 mV | 0.05 mV | 0.08 mV | 0.08 mV | residual |
| deviation from best-fit line, % of full scale | at most 2% | 0.15% | 0.31% | 0.10% | linearity |
| full scale (output at 100 mV) | | 222 mV | 227 mV | 218 mV | linearity |
| shifted-code output, % of matched, worse data sign | at most 5% | 4.51% | | | shifted |
| output error with 50 mV supply ripple | at most 3 mV | 0.21 mV | 0.18 mV | 0.16 mV | supply |
| residual sigma, 30 seeded samples | at most 4 mV | 0.79 mV | | | residual |
| VDDA power with clock generator | at most 800 uW | 308 uW | 255 uW | 375 uW | correlate |
| model against transistors at 50 mV | at most 5% | 0.22% | 0.27% | 0.28% | model |
| sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic |
| routing and antenna violations of the sequencer | 0 | 0 | | | flow |
| sequencer setup and hold slack, ss_100C_1v60, 5% derate | at least 0 | 0.222 ns, 0.315 ns | | | flow |
| sequencer setup and hold slack, ff_n40C_1v95, 5% derate | at least 0 | 1.748 ns, 0.180 ns | | | flow |
| stretch: sign at 10 mV (errors) | 0 | 0 | 0 | 0 | sign10 |
| stretch: power | at most 350 uW | 308 uW | | | correlate |

The project's own rows of the standby mode (testbench standby) read a VDDA current of 0.65 uA,
0.73 uA and 3.08 uA with EN low and CLK running (at most 3 uA at tt and 10 uA at every corner), a
wake time of 306 ns, 351 ns and 264 ns (at most 500 ns), no error in the two bits after wake-up,
and a p4 of 6.62 ns, 6.24 ns and 6.82 ns when EN falls inside it (at least 5 ns), at tt, ss_cold
and ff_hot. The chip transfer of the extracted core (testbench charge) has a ceiling g / (1 - a) of
10.3, 10.9 and 9.29, a weighting a^126 of 0.780, 0.789 and 0.760, and a matched gain of 2.28, 2.33
and 2.24. At 45% clock duty the matched gain moves by -1.30%, -1.64% and -0.96% (at most 2%). Y is
within 0.47 mV, 0.44 mV and 0.14 mV of the shifter output when pe and p4 open (at most 0.5 mV). The
shifter leaves 1.41%, -1.53% and 1.43% of its step at the end of p4, with a tail time constant of
1.44 ns, 0.74 ns and 1.51 ns (testbench settling). The gap from hs opening to p4 opening in the
whole circuit is 262 ps, 360 ps and 217 ps (at least 50 ps). The model's parameters at tt are
a = 0.99806 and g = 0.02042. The core is 277 um by 357 um and passes DRC and LVS in
signoff/core.toml. All four planted faults are caught: the slicer's inputs swapped (slicer
testbench, row slicer_sign), a wrong LFSR tap (logic testbench), the p1 gate's code input tied high
(model row) and a crossed load unit in the layout (core.toml).

One of the project's own budget rows is missed and stands in signoff/pending with its figures and
its three trials: the shifter's settling margin in p4 (-3.44 ns, -4.48 ns and -3.84 ns against at
least 0.5 ns). The run ended in SIGNOFF PASS for the core and SIGNOFF OPEN for the whole circuit,
with every failing item on the pending list.

The CPU budget of a clean-clone CI run (240 CPU-minutes) is met in every run below, and its
30-minute aim in the runs from 43259fd on. Those ran on a machine that ran the same testbenches two
to three times faster, and the same work took 31 to 34 minutes on the slower machine of the earlier
runs, so the wall time depends on the machine more than on the work. Each run had an empty HOME, ../shared beside the clone and nothing
else running on the 8-core machine, and was timed by `/usr/bin/time` around `.ci/run`. Every one
exited 0 with core SIGNOFF PASS, despread SIGNOFF OPEN (shifter_margin the only open row) and all
four planted faults caught.

| commit | wall | CPU (user + system) | despread rows | despread faults |
|---|---|---|---|---|
| 834f536 | 33 min 53 s | 214.3 CPU-minutes | 28 min | 4 min 7 s |
| eec7cf0 (slicer step, standby first) | 30 min 52 s | 198.0 CPU-minutes | 26 min 37 s | 3 min 10 s |
| b4b6e0a (standby in two runs, pair work beside) | 32 min 12 s | 221.2 CPU-minutes | 27 min 52 s | 3 min 9 s |
| 1182e13 (the change's last commit but text) | 30 min 59 s | 207.0 CPU-minutes | 26 min 22 s | 2 min 52 s |
| 43259fd (shifted code at both signs, 1.66 times as long) | 14 min 49 s | 101.1 CPU-minutes | 12 min 27 s | 1 min 40 s |
| a98a26a (documents and time-out only) | 12 min 54 s | 86.1 CPU-minutes | 10 min 35 s | 1 min 36 s |
| d75d2c5 (documents only) | 13 min 31 s | 91.0 CPU-minutes | 11 min 1 s | 1 min 37 s |
| 18fb1e5 (one reading loop in the shifted testbench) | 15 min 13 s | 102.2 CPU-minutes | 12 min 33 s | 1 min 39 s |

The last two runs differ by the standby testbench, which took 15% less in the second, and by the
sequencer's flow, which runs the pair's sequencer as well. Yet every testbench that neither touches
took 15% to 35% longer in the second (correlate 412 s against 341 s at ff_hot, the 30 residual
samples 4311 s against 3200 s), so the machine ran slower, and the wall time of the same work
moves by about two minutes from run to run. Since eec7cf0 signoff starts standby, the longest of
the project's own testbenches, before the others, and no testbench runs alone at the end; the
rows take about the CPU time over the 8 cores. The run of 1182e13 (12,289 s user and 131 s
system) printed the same table of figures as that of b4b6e0a. The run of 43259fd (5,970 s user and
97 s system) did more work, since its shifted testbench runs six bits instead of four, yet each
deck's rusage printed a half to a third of the elapsed time of the earlier runs (residual 60 s
against 159 s to 227 s, correlate 164 s to 179 s against 398 s to 425 s, shifted 325 s), so the
machine, not the work, made the difference. The runs of a98a26a, d75d2c5 and 18fb1e5 (6,031 s user and
101 s system) printed the same figures as that of 43259fd.

## I/Q pair

despread_iq (spice/despread_iq.spice) holds two channels, I and Q, each with the single channel's
drawn core, slicer and hold, on one sequencer, one clock generator, one bias and one VCM pin. Its
generator, clkpair, is clkgen at twice the width, so each phase drives both cores from one output
node. The sequencer takes DOUT_I and DOUT_Q at the same edge (parameter CHANNELS = 2). The design
notes are in doc/pair.rst.

```
   VINP_I VINN_I --> core I --+--> slicer I --> DOUT_I
                              +--> hold I ----> VHP_I VHN_I
   VINP_Q VINN_Q --> core Q --+--> slicer Q --> DOUT_Q
                              +--> hold Q ----> VHP_Q VHN_Q
   CLK PN DUMP EN --> clkpair (one driver for both cores, a branch of phase lines a core)
   IBIAS ----------> bias (one VBP line to the four shifters)      VCM to both cores
```

The pair's testbenches and rows run from flow/pair.toml, which CI does not run yet because they do
not fit its time budget, and signoff/pending says so (pair_in_ci). From `signoff sim
flow/pair.toml` on commit f7115d1 (clkpair as a schematic, the core extracted), beside the single
channel's figures from the CI run of 43259fd:

| row | limit | pair, tt | pair, ss_cold | pair, ff_hot | single channel, tt |
|---|---|---|---|---|---|
| sign at 25 mV, carrier phase 60 degrees (errors of both channels) | 0 | 0 | 0 | 0 | 0 (correlate) |
| gain, I and Q, from the difference of two bits | | 2.231, 2.233 | 2.300, 2.297 | 2.183, 2.186 | 2.230 |
| gain ratio, Q over I | 0.99 to 1.01 | 1.0011 | 0.9991 | 1.0014 | |
| VDDA power | 800 uW at tt | 604 uW | 500 uW | 736 uW | 308 uW |
| crosstalk, Q's change over I's | at most 0.5% | 0.034% | 0.033% | 0.044% | |
| Q's zero-input residual | at most 5 mV | 0.04 mV | 0.18 mV | 0.02 mV | 0.05 mV (residual) |
| gain-ratio sigma, 30 samples | at most 0.5% | 0.361% | | | |
| phase skew between the cores, pe and p4 | at most 20 ps | 0.4 ps | 0.4 ps | 0.4 ps | |
| pair model against transistors, I and Q | at most 5% | 0.31%, 0.20% | 0.85%, 0.76% | 0.60%, 0.45% | 0.22% (model) |

The pair took about 1.32 s of CPU per chip at tt (iq_sign on commit 948274f, 338 s for 256
chips), within its budget of 1.6 s.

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

Other targets record runs outside CI, with the results in the block notes and the datasheet:

| command | what it runs |
|---|---|
| `make technique-runs` | residual and linearity at the three corners, shifted code at tt and the 30 mismatch samples of the residual, with the charge-error cancellation switch held open and with the bottom plate opening after the input switch |
| `make timing-margin` | correlate and shifted at tt with the sequencer outputs delayed by 3 ns |
| `make crossings` | the shortest testbench of each block at the crossings of the ranges: ss at -40 C and 1.98 V, ff at 85 C and 1.62 V, ss with low R and C, ff with high R and C (flow/sweeps.toml, which CI does not run) |
| `make powerup` | four bits from discharged outputs and a discharged reference at ss_cold |
| `make ripple-sweep` | the supply testbench with its ripple moved in eight steps across a chip, at ss_cold |
| `make layout-png` | the layout figure doc/core_layout.png |
| `make schematic-png` | the schematic figures doc/schematics/CELL.png of every leaf cell and sub-cell |
| `make schematics-check` | netlists every leaf cell and sub-cell and compares it with its reference in tests/cases/netlists, by netgen and by the sorted device lines |
| `make conditions` | correlate at ss_cold and ff_hot at the ends of the input common mode (0.35 V, 0.45 V), the clock duty cycle (45%, 55%) and the chip edge time (0.25 ns, 4 ns) |
| `make latch-case` | the clock generator testbench with the sequencer's late changes moved into the clock-low half |
| `make power-split` | the whole circuit at tt with every block and every group of the clock generator on a VDDA source of its own (groups in flow/power_groups.tcl) |
| `make noise` | the noise estimate: .noise of the core with its phases held, referred to the output of one period |
| `make ber` | the model's bit error rate against chip amplitude, 10^5 bits a point, with the noise estimate, with and without the slicer offset, against BPSK with a processing gain of 127; and the I/Q pair's model at uniformly random carrier phases with the two held samples combined |
| `make pair-checks` | the supply and linearity testbenches on the I/Q pair at ss_cold (flow/pair.toml), results in doc/pair.rst |
| `make carrier` | the pair model's two held samples as the carrier phase turns through a full turn at 25 mV, against A cos(theta) and A sin(theta) (doc/plots/carrier.png) |
| `make channel-table` | the channel parameters of each corner that the pair model's comparison reads (model/channel_parameters.csv) |
| `make users` | the model with ten users at equal power on other code phases with random data, four phase sets of 25,000 bits |
| `make offsets` | the model's output at 50 mV against the code offset |
| `make plots` | the datasheet's curves in doc/plots from a signoff run and the records above |
| `make logic`, `make sequencer-flow` | the sequencer's testbenches and its OpenROAD flow, as CI runs them |

## Testbench time

signoff starts about one testbench run a core and runs the three corners of a testbench together.
The linearity testbench runs its nine points, and the model testbench its four decks, from a pool
that holds as many ngspice runs at once as the cores divided by the corners (two on 8 cores), so
the three corners of either stay within the machine. Every deck ends with `rusage totalcputime`,
and the two command testbenches print cpu_s, the user and system time of their ngspice runs. The
ngspice on this machine is built without getrusage, so rusage prints the elapsed time of the run.
It came within 2% of the CPU time while the machine was not overloaded (the linearity points at
ss_cold) and 1.6 times higher while it was (correlate at ss_cold).

The time-out of each testbench (`minutes` in signoff/despread.toml) is at least four times the
CPU time of one run at its slowest measured corner, rounded up to 5 minutes (shifted: four bits'
651 s at ss_cold times 1.66 for its six bits). A testbench without
`minutes` has signoff's 30. A time-out guards against a hang, and the factor of four covers a
machine that runs about three ngspice runs a core.

| testbench | tt (s) | ss_cold (s) | ff_hot (s) | minutes |
|---|---|---|---|---|
| correlate | 519 | 593 | 498 | 40 |
| sign10 | | 521 | 358 | 35 |
| residual | 227 | 212 | 205 | 20 |
| linearity | 1446 | 1260 | 1655 | 115 |
| model | | 304 | | 25 |
| shifted (four bits) | 534 | 651 | 442 | 75 |
| supply | 542 | 624 | 446 | 45 |
| charge | 118 | 102 | 92 | 30 |
| settling | 38 | 37 | 36 | 30 |
| clkgen | | 58 | 70 | 30 |
| slicer | 147 | 121 | 155 | 30 |
| kick | 5 | 4 | 3 | 30 |
| lshift | | 11 | 16 | 30 |
| core_charge | | 5 | 5 | 30 |
| logic | 2 | | | 30 |
| flow | | | | 15 |

The figures are the user and system time of each ngspice process, sampled from /proc every 2 s
while it ran, for `signoff sim signoff/despread.toml BENCH --corner CORNER --samples 0 -j 1`
(signoff/core.toml for core_charge) with the testbenches of commit 996a7c6, two runs at a time on
the 8-core machine with other work beside them. For linearity and model they are the sums over
their ngspice runs (cpu_s). kick is one mismatch sample, whose run is too short to sample, so its
figure is what rusage printed. logic is the whole `signoff sim` run, since it has no ngspice run.
An empty cell was not run, and flow was not measured. correlate at ss_cold ran while the machine
was overloaded (about 16 runs on 8 cores). The runs used the first clock generator (254
transistors), so the figures bound those of the lean generator from above.

In the clean-clone CI run of commit b4b6e0a each deck's rusage printed the following elapsed times,
about one ngspice run a core. They bound the CPU time from above: correlate at tt printed 438 s in
the CI run of 9469aa5 and took 266 s of user and system time alone under `/usr/bin/time` (commit
37540e2, same design and decks, three other runs on the machine).

| testbench | tt | ss_cold | ff_hot | minutes |
|---|---|---|---|---|
| correlate | 398 | 425 | 412 | 40 |
| sign10 | 258 | 260 | 254 | 35 |
| residual, nominal | 159 | 151 | 171 | 20 |
| residual, each of 30 samples (tt) | 118 to 184, 4311 in all | | | 20 |
| linearity (cpu_s, nine points) | 1094 | 1133 | 1179 | 115 |
| model (cpu_s, four decks) | 191 | 197 | 194 | 25 |
| shifted (four bits) | 493 | | | 75 |
| supply | 494 | 510 | 496 | 45 |
| standby (two runs) | 242 | 212 | 206 | 40 |
| charge | 48 | 46 | 45 | 30 |
| settling | 13 | 14 | 15 | 30 |
| clkgen | 40 | 38 | 38 | 30 |
| slicer | 6 | 7 | 7 | 30 |
| lshift | 13 | 13 | 12 | 30 |
| kick, each of 30 samples (tt) | 3 | | | 30 |

The sequencer's flow testbench (both the single and the pair's sequencer through the stock flow)
took 247 s of wall time in that run, and the logic testbench 1 s.

The whole channel takes 0.83 s of CPU per chip at tt (correlate, 266 s of user and system time
under `/usr/bin/time` for the 322.6 chips of its 5.04 us, with the cosimulated sequencer and the
measurement included), within the budget of 1.0 s. The first clock generator took about 1.6 s.

## Tools

ngspice 45 with XSPICE and its Icarus co-simulation (d_cosim), xschem, Magic, netgen, Icarus
Verilog, the OpenROAD flow under FLOW_HOME with Yosys and OpenSTA, Tcl 8.6 with tcltest, GNU make,
KLayout's Python module (for the layout figure) and the sky130A PDK under PDK_ROOT are used as
installed on the machine. The schematic figures also need rsvg-convert and pngquant (the Debian
packages librsvg2-bin and pngquant), which `make schematic-png` installs when they are missing, and
the curves need gnuplot (gnuplot-nox), which `make plots` installs.
No package had to be replaced by another.

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: tgate, yswitch, lshift, bias, clkgen (with its sub-cells), slicer, hold |
| spice/ | core and despread, hand-written above the leaf cells |
| rtl/ | the sequencer |
| model/ | the real-number model of the correlator |
| tb/ | the digital side of the whole-circuit testbenches, the sequencer's testbench and reset test, the model's testbenches |
| benches/ | ngspice testbenches and their measurement script |
| layout/ | the drawn core, a Magic script |
| flow/ | netlisting, run and figure scripts |
| signoff/ | the signoff configuration, the copy of the locked limits, the pending list |
| doc/ | the datasheet, design review, block notes, figures |
| tests/ | unit tests, test inputs (cases/), planted faults (faults/) |
