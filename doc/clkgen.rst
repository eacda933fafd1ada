Clock generator (clkgen)
========================

Design
------

clkgen turns the 64 MHz chip clock into the switch phases of the correlator core and the strobe of
the slicer. Every phase is produced in static CMOS on ``sky130_fd_pr__nfet_01v8`` and
``pfet_01v8`` from VDDA. Phases are active high, and each ``b`` output is the complement of its
phase, crossing within 50 ps of it.

The clock is buffered by two inverters and drives a delay line of four segments. Each segment is
two long-channel inverters followed by a short-channel inverter that restores the edge, so every tap
switches on both clock edges. The taps are named after the events they start: ``t1n`` (sampling
ends), ``t2p`` (p3 starts), ``t3n`` (p3 ends) and ``t4p`` (p4 and pe start). One gate per phase
combines the buffered clock with the taps:

========  ==============================  ===================================================
phase     gate                            result
========  ==============================  ===================================================
pe        NOR of ``ckn`` and ``t4p``      low from the clock rise until ``t4p`` rises
ps        NAND of ``t1n`` and VDDA        sampling window, from a gap after p4 to ``t1n``
p1, p2    NAND of ``t1n`` and held PN     ps steered by the held code bit
p3        NAND of ``t2p`` and ``t3n``     pulse between the second and third taps
p4        NAND of ``ck`` and ``t4p``      from ``t4p`` until the clock falls
pk        NAND3 of held DUMP, ``t1n``,    from the start of the low half for the length
          ``kp``                          of a separate long-channel chain
pr        NAND3 of held DUMP, ``k2n``,    from a gap after pk until the next clock rise
          ``ckn``
hr        NAND3 of DUMP, ``dump_prevb``,  from the arrival of DUMP in a dump period for the
          ``hr_stop``                     length of its own long-channel chain
hs        NAND3 of ``hs_start``, p4,      from a gap after hr, or from the start of p4 if that
          CLK                             is later, until the raw clock falls
========  ==============================  ===================================================

The gate that makes ps has one input tied to VDDA, so ps passes through the same gate and driver
depth as p1 and p2 and moves with them.

PN and DUMP are held in two static latches (``clkgen_latch``) whose pass gates are driven by p4 and
p4b, so they are transparent only while p4 is high. The steering of p1 and p2 and the dump pulses read
only the held values, and every phase gate is also closed by the clock taps outside its own window.
A change of PN or DUMP therefore cannot reach a switch between the start of sampling and the opening
of p1 and p2.

The hold phases hr and hs act once per bit, in the period whose held DUMP is high. A third latch
(``dump_prev``) copies the held DUMP while p4 is low, so through every p4 it holds the DUMP of the
previous period and never changes. ``first_b``, the NAND of DUMP and ``dump_prevb``, falls when DUMP
arrives in a dump period and rises again once ``dump_prev`` has taken the new value after p4 opens.
A chain of three long-channel inverters and one restoring inverter delays ``first_b`` into
``hr_stop``, which ends hr, and a further segment of the usual form gives ``hs_start``, which starts
hs. hs ends on the raw CLK input, two inverter delays ahead of the edge that opens p4. In the period
after a dump, ``dump_prevb`` is low through the whole p4, so neither the late fall of the held DUMP
nor that of DUMP itself can make a runt hr or hs there.

The hr window starts from DUMP and not from the held DUMP, so hr begins as soon as DUMP arrives,
0.75 ns to 1.5 ns before p4 in this testbench and between 0.7 ns before and 0.1 ns after the start
of p4 in the whole circuit, where DUMP reaches the clock generator later. A window started after p4 and after the DUMP latch
has settled cannot hold hr at 1.0 ns at ff_hot and hs at 3.5 ns at ss_cold together, because p4 is
6.15 ns at ss_cold and the delay chains are about 1.85 times slower there than at ff_hot. hr touches
only the hold capacitors, which hs keeps apart from the core until hr has ended, so its place
before p4 changes nothing else.

Each complementary pair comes from one driver cell (``clkgen_drv``). The active-low gate output
feeds an inverter on one side and an always-on pass gate on the other, so both final inverters see
their input at nearly the same time. A small cross-coupled inverter pair across the two outputs pulls
the crossings together. The pass gate is sized to the OUT stage and the inverter to the OUTB stage,
with p to n ratios of 3 and 4, which equalises the rising and falling paths. pk has no complement and
is driven by three inverters, so its delay matches that of the two-stage drivers.

Schematic
---------

.. figure:: schematics/clkgen.png
   :width: 100%

   The clock generator as drawn in ``xschem/clkgen.sch``, rendered by ``make schematic-png``.

The sheet reads from left to right. The clock buffers and the PN and DUMP latches are on the left,
the delay line takes one row for each segment with the hold-pulse chain below it, and the phase
gates stand on the right, each beside its driver. The delay taps, p4 and p4b and the held latch
outputs reach the gates through net labels, and the supplies of the gate cells are labelled at
their pins. The text under each instance gives the reason for its size.

.. figure:: schematics/clkgen_drv.png
   :width: 100%

   The phase driver ``clkgen_drv``, rendered by ``make schematic-png``.

.. figure:: schematics/clkgen_latch.png
   :width: 100%

   The latch ``clkgen_latch``, rendered by ``make schematic-png``.

The inverter, NAND and NOR cells (``doc/schematics/clkgen_inv.png``, ``clkgen_nand2.png``,
``clkgen_nand3.png`` and ``clkgen_nor2.png``) are drawn the same way, with the PMOS devices on
top and the NMOS stack below.

Ports
-----

=====  =========  ==========================================================
port   direction  function
=====  =========  ==========================================================
CLK    in         chip clock, 64 MHz, 50% duty
PN     in         code bit from the sequencer, latched while p4 is high
DUMP   in         dump strobe from the sequencer, latched while p4 is high
p1     out        input switches, code bit 1
p1b    out        complement of p1
p2     out        input switches, code bit 0
p2b    out        complement of p2
ps     out        shifter input switches in sampling (p1 or p2)
psb    out        complement of ps
pe     out        Y-side switches, open from the clock rise until p4
peb    out        complement of pe
p3     out        X+ to X- short
p3b    out        complement of p3
p4     out        integration switches
p4b    out        complement of p4
pr     out        output reset, after pk in a dump period
prb    out        complement of pr
pk     out        slicer strobe in a dump period
hr     out        hold reset, once in a dump period
hrb    out        complement of hr
hs     out        hold sampling, after hr until just before p4 opens
hsb    out        complement of hs
VDDA   inout      supply
VSSA   inout      ground
=====  =========  ==========================================================

Timing
------

In every period the clock rise opens pe first, a gap later the sampling switch (p1 or p2) and ps
open, a gap later p3 closes, and a gap after p3 opens p4 and pe close. p4 stays closed until the
clock falls. A gap after p4 opens, the switch picked by the held PN closes together with ps and
samples until the next rise. In a low half whose held DUMP is high, pk rises a gap after p4 falls,
and a gap after pk falls, pr rises and stays high until the next clock rise.

In a dump period hr rises soon after DUMP arrives and lasts at least 1.0 ns. A gap after hr falls,
hs rises (not before p4) and stays high until the raw clock falls, so hs opens before p4. In every
other period hr and hs stay low.

Gaps must lie between 150 ps at ff_hot and 500 ps at ss_cold. Across the three corners the delay of
the long-channel inverters changes by a factor of about 1.85, so the segments were set for gaps near
400 ps at ss_cold. Note that pr ends at the next clock rise plus the delay of its gate and driver,
0.3 ns to 0.55 ns after the clock crosses mid-supply and more than 0.8 ns before p4 closes.

Measured figures
----------------

Every figure below comes from ``benches/clkgen.sp``, with the clock generator's schematic driving
the blocks it drives in the product: the extracted core, the hold, the slicer and the bias, on a
supply of their own, and the top level's phase wiring estimates. The
testbench runs a warm-up period and ten measured clock periods. PN follows 1, 0, 1, 1, 0 twice and
DUMP is high in two periods. The sequencer outputs change near 0.3 ns after the clock rise in the
first five periods and near 3 ns after it in the last five. Each gap or width is the worst case over
the run, measured at mid-supply crossings. A gap figure is the shortest gap and its ``_max`` partner
the longest.

==========================  ========  ========  ========  =======================
figure                      tt        ss_cold   ff_hot    load
==========================  ========  ========  ========  =======================
gap_pe_p12_ps               264       385       206       extracted core load
gap_pe_p12_max_ps           271       394       212       extracted core load
gap_p12_p3_ps               291       435       225       extracted core load
gap_p12_p3_max_ps           297       445       230       extracted core load
p3_width_ps                 378       540       294       extracted core load
gap_p3_p4_ps                251       384       191       extracted core load
gap_p3_p4_max_ps            272       413       204       extracted core load
p4_width_ns                 6.65      6.12      6.92      extracted core load
gap_p4_p12_ps               220       328       164       extracted core load
gap_p4_p12_max_ps           226       338       174       extracted core load
sample_width_ns             7.80      7.77      7.80      extracted core load
gap_p4_pk_ps                221       341       163       extracted core load
pk_width_ns                 1.63      2.26      1.33      extracted core load
gap_pk_pr_ps                318       437       256       extracted core load
pr_width_ns                 5.66      4.78      6.08      extracted core load
gap_pr_p4_ps                1133      1670      867       extracted core load
pr_fall_after_clk_ps        447       619       367       extracted core load
hr_width_ns                 1.38      2.02      1.10      extracted core load
hs_width_ns                 5.96      5.19      6.32      extracted core load
gap_hr_hs_ps                245       349       181       extracted core load
gap_hs_p4_ps                156       208       131       extracted core load
hr_lead_ps                  1085      1647      812       extracted core load
hr_width_late_ns            1.38      2.02      1.10      extracted core load
hs_width_late_ns            3.26      2.49      3.62      extracted core load
hold_pulse_errors           0         0         0         extracted core load
skew_ps                     58.5      61.6      54.1      extracted core load
edge_ps                     222       308       198       extracted core load
steer_errors                0         0         0         extracted core load
power_uw                    206       159       273       extracted core load
==========================  ========  ========  ========  =======================

The figures are from the clean-clone CI run. ``skew_ps`` is the largest time between a phase and its
complement crossing mid-supply, over every edge of the run. With the real loads it is 54 ps to 62 ps,
against the 31 ps of the first fixed loads, and the slowest edge is 308 ps at ss_cold; no row holds
either, and the gap rows above hold the order of the phases. ``edge_ps`` is the slowest 10% to 90% edge of any output. ``steer_errors`` counts
periods in which the wrong one of p1 and p2 sampled, the idle one of them rose above mid-supply while
the other was closing, or pk or pr fired (or stayed low) against the held DUMP. ``power_uw`` is the
mean power of the clock generator's own supply over ten periods.

``hold_pulse_errors`` counts, over all ten periods, every hr or hs pulse above a tenth of the supply
beyond one of each in a dump period and none elsewhere, and every missing one. The widths and the
gaps from hr to hs and from hs to p4 (``gap_hs_p4_ps``, hs opening before p4) are taken at the dump
of period 2, whose DUMP edge comes 0.25 ns after the clock as it does in the whole circuit.
``hr_lead_ps`` is the time by which hr starts before p4. The dump of period 8, with the DUMP edge
3 ns after the clock, starts hr only when DUMP arrives, so its hs is shorter (``hs_width_late_ns``).
It is counted like the other but holds no width row, because the sequencer's edge reaches the clock
generator 0.2 ns to 0.3 ns after the clock. The sequencer edge arrives at clkgen 0.21 ns to
0.26 ns after the clock in the early half of the run and 2.93 ns to 3.03 ns after it in the late half.

The cell holds 254 transistors and 18 wire-load capacitors of 1 fF to 2 fF.

Changes in the low half
~~~~~~~~~~~~~~~~~~~~~~~

``make latch-case`` runs the same testbench with the late changes of periods 6 to 10 moved from
3 ns to 11 ns after the clock rise, into the low half where the chip is sampled and the PN and DUMP
latches are closed. The sampling width stays 7.80 ns, 7.77 ns and 7.80 ns (tt, ss_cold, ff_hot),
as in the normal run, so neither p1 nor p2 moves during a sample. Each of the five PN changes is
steered only from the next p4 on, which the testbench's steering check, written for changes in
the high half, counts as five steering errors. The late DUMP moves hr and hs into the following
period (two hold pulse errors). This is the latches' purpose: a late edge costs one chip of code
phase and never a partial sample. The sequencer's outputs are constrained to arrive within 2.5 ns
of the clock rise (see the sequencer notes), so this case does not occur in the product.

Power
-----

``make power-split`` runs the whole circuit at tt with the clock generator's schematic, the
extracted core and the other blocks as schematics, in one transient. Every block of despread and
every element on the clock generator's top sheet draws VDDA through a 0 V source of its own, so the
branch currents add up to the VDDA source's exactly. The driver loads the code phase at the third
clock edge so that period 10 dumps as a bit does, and the run stops after period 13. Each source's
power is integrated over whole chips from period 3 to period 13. A bit counts periods 10 and 11
(the dump, and the end of pr with the held DUMP) once and the mean of the other nine chips 125
times. The script fails unless p4 rises once in every chip and pk, pr, hr and hs rise in period 10
alone, unless the blocks add up to the VDDA source and the groups to the clock generator within
1%, and unless every element on VDDA is in exactly one group of ``flow/power_groups.tcl``.

The table below is from run ``build/power-split`` on the design of commit d5b6607 (schematic
clock generator, extracted core). The chip column is the mean of the chips without the dump, and
the dump column is the extra energy of the two dump chips.

================================  ========  ========  ========
block                             chip uW   dump pJ   bit uW
================================  ========  ========  ========
core with its shifters            158.35    0.067     158.38
bias                              8.99      0.000     8.99
clock generator                   183.34    1.907     184.30
slicer                            0.07      1.238     0.69
hold                              0.00      0.000     0.00
sum of the blocks                                     352.37
VDDA source                       350.75    3.212     352.37
================================  ========  ========  ========

================================  ========  ========  ========
clock generator group             chip uW   dump pJ   bit uW
================================  ========  ========  ========
input buffer                      5.31      0.002     5.31
PN and DUMP latches               1.67      0.035     1.68
delay line and phase gates        35.29     -0.002    35.29
pk and pr delay chain             11.24     -0.002    11.24
dump and hold pulse logic         0.28      0.591     0.58
pe driver                         57.82     -0.027    57.80
p4 driver                         25.30     -0.008    25.30
ps driver                         15.27     -0.001    15.27
p1 and p2 drivers                 16.93     0.009     16.94
p3 driver                         14.23     -0.001    14.23
pr driver                         0.00      0.798     0.40
pk driver                         0.00      0.105     0.05
hr driver                         0.00      0.232     0.12
hs driver                         0.01      0.176     0.09
================================  ========  ========  ========

The clock generator takes 184.3 uW and the channel 352.4 uW. The plan budgets 140 uW for the
generator and 310 uW in all at tt, under the 315 uW that meets the specification's stretch row of
350 uW with 10% to spare, so both figures are over. The groups add up to the clock generator's source and the blocks to the
VDDA source within 0.001%. Over the nine chips without the dump the VDDA power lies between
349.1 uW and 352.9 uW, and the generator's between 181.1 uW and 184.6 uW. correlate, which
averages over two whole code periods, reads 353 uW at tt.

The p1 and p2 drivers share a line because the code decides which of them fires in each chip, and
nine chips do not hold the two in the proportion of a whole code period. The hold draws nothing
from VDDA, which reaches only the n-wells of its switches, and the charge of its switch gates is
counted in the hr and hs drivers.

The groups of the lean generator are in ``flow/power_groups_lean.tcl``, with lines that match the
ones above where the circuits allow. Its table is made by naming that file in the power_split
testbench of ``flow/sweeps.toml``. ``tclsh flow/power_split.tcl check GROUPS NETLIST`` holds a
groups file against a clock generator netlist without a run.

Design failures
---------------

The first driver placed its cross-coupled pair on the internal nodes behind the pass gate. The
preceding gate then had to overpower the pair through the pass gate, and the NAND3 of pr stalled near
0.8 V, so pr fell 2 ns after the clock rise and overlapped p4. The pair was moved to the outputs,
where the final stages overpower it easily.

With the output stages at a p to n ratio of 3 and 0.42 um output nfets on the light loads, the rising
edges reached 270 ps at ss_cold. The ratio was raised to 3.5 and the smallest output nfet to 0.6 um,
which brought every edge under 200 ps.

With a p to n ratio of 2 in both the inverter and the pass gate of the driver, the complement
crossed up to 55 ps ahead of a falling phase at ss_cold, because the pass gate passes a rising edge
slowly, and pr crossed up to 65 ps ahead of prb on its rising edge. Ratios of 4 in the inverter and
3 in the pass gate, and a pass gate sized to the OUT stage, brought the worst skew to 31 ps.

pk was first driven by a single inverter, one stage faster than the drivers of p4, so the gap from p4
to pk was 139 ps at ff_hot. Two more inverters in the pk path fixed it, and the gap from pk to pr
was restored with longer channels in its own segment.

The first hold phases took the held DUMP. hr ran from the settled latch through a NOR with the
previous period's DUMP, and hs ended on the raw clock. At tt hr started 0.65 ns after p4, and the
gap from hr to hs was 136 ps. Scaled to ss_cold, an hr of 1.0 ns at ff_hot would have left hs
about 3.2 ns of the 6.15 ns p4. hr now starts from DUMP itself, gated by the previous period's
held DUMP, and the segment between hr and hs has 0.45 um channels.

hs was then also gated by ``t4p``, so that it never rises before p4. The extra gate on that
minimum-size restoring inverter delayed p4 and pe by 30 ps at tt and 45 ps at ss_cold, and the
longest gap from p3 to p4 grew from 410 ps to 462 ps at ss_cold. hs now takes p4 itself, whose
driver barely notices the load.

The testbench first loaded the phases with fixed capacitors sized for the first switches. Once the
drawn core took a low-threshold 48 um Y switch, peb carried about 340 fF against the 25 fF of the
testbench, and the shortest gap from pe to p1 or p2 read 126 ps at ff_hot when the testbench was
given the real loads. The testbench now drives the blocks themselves (the extracted core, the hold,
the slicer and the bias, on a supply of their own) with the phase wiring estimates of the top
level. The pe driver's output stages were widened (pe 1.4 / 4.9 um, peb 4.0 / 14.0 um, with a wider
inverter and pass gate ahead of them) and the NOR that makes pe doubled, which gave 206 ps at
ff_hot, 264 ps at tt and 385 ps at ss_cold (testbench clkgen, extracted core).
