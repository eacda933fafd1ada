Clock generator (clkgen)
========================

Design
------

clkgen turns the 64 MHz chip clock into the switch phases of the correlator core, the strobe of
the slicer and the two phases of the output hold. Every phase is made in static CMOS on
``sky130_fd_pr__nfet_01v8`` and ``pfet_01v8`` from VDDA, from five sub-cells: an inverter, NAND2,
NAND3, NOR2 and a static latch. Phases are active high, and each ``b`` output is the complement of
its phase.

The clock enters one inverter (``clkb``) and the gate ``xgate``, a NAND of CLK and the retimed
enable ``enq``, whose output ``cn`` is low while CLK is high in running mode. Two cross-coupled
feedback paths make the two main phases, so their non-overlap holds by construction:

=======  ================================  ================================================
node     gate                              high while
=======  ================================  ================================================
``s``    NOR of ``cd`` and ``p4i``         the clock is low (``cd`` is ``cn`` delayed by
                                           three inverters) and p4 has ended
``i``    NOR of ``cn`` and ``fbs``         the clock is high and ``fbs``, the end of the
                                           delay line of ``s``, has fallen
=======  ================================  ================================================

``s`` is the sampling phase. Its delay line of six inverters (``xd1`` to ``xd6``, long channels
where delay is wanted) has two taps: ``sa``, two stages in, and ``sbn``, five stages in and
inverted. p3 is the NOR of ``sa`` and ``sbn``, a pulse that starts a gap after the sampling
switches open and ends a gap before ``fbs`` starts p4. p4 is ``i`` through two inverters, and
``p4i`` is a small tap of ``p4b`` that closes the loop into the ``s`` gate, so the slow fall of the
loaded p4 line does not add to the gap from p4 to p1 and p2.

==========  ====================================  ============================================
phase       gate                                  result
==========  ====================================  ============================================
p1, p2      NAND3 of ``s``, held PN (``pnh`` or    sampling phase steered by the code bit
            ``pnl``) and ``enq``, then inverter
ps          NAND2 of ``s`` and ``enq``, then       sampling phase of the shifter inputs
            inverter
pe          NAND2 of ``g`` and ``p4b``, where      high while the clock is low and in p4, so it
            ``g`` is NAND2 of ``clkb`` and         opens at the clock rise ahead of the sampling
            ``enq``; ``peb`` by one inverter       switches and closes with p4
p3          NOR2 of ``sa`` and ``sbn``             pulse between the sampling phase and p4
p4          ``i`` through two inverters            integration phase
==========  ====================================  ============================================

Each output is one gate and at most two inverters, tapered towards the load. No output has a
keeper or a depth-matching stage, so a phase and its complement are one inverter apart
(``skew_ps`` below). For p1, p2, ps, p3 and p4 the nfet is the switch's main device and the
gap rows are read on the phase. The bottom-plate switches conduct mainly through their 48 um
low-threshold pfets, and ``peb`` lags ``pe`` by 130 ps to 175 ps at tt, so the gap from ``peb`` to
the sampling switches is read as well (``gap_peb_p12_ps``).

PN and DUMP are held in static latches (``clkgen_latch``) that are transparent only while p4 is
high. The steering of p1 and p2 and the dump pulses read only the held values, so a change of PN or
DUMP cannot reach a switch between the start of sampling and the opening of p1 and p2.

The dump pulses come from one delay chain that only a dump starts, so it is still between dumps. A
third latch (``dprev``) copies the held DUMP while p4 is low and holds the previous period's DUMP
through every p4. ``first``, the AND of DUMP, ``dprevb`` and ``enq``, rises when DUMP arrives in a
dump period and falls once ``dprev`` has taken the new value. Three long-channel inverters (L 0.95
um) delay it into ``xb``, and the gates read both ends:

=====  ===================================  ==============================================
phase  gate                                 result
=====  ===================================  ==============================================
hr     NAND2 of ``first`` and ``xb``,       from the arrival of DUMP for the delay of the
       then inverter                        three long inverters
hs     NAND2 of ``y`` (``xb`` through one   from a gap after hr until the raw clock falls,
       more long inverter) and CLK, then    so hs opens before p4
       inverter
pk     NOR2 of ``first`` and ``xb``, then   from the fall of ``first`` after p4, for the
       two inverters                        delay of the chain
pr     NAND3 of held DUMP, ``cn`` and       from a gap after pk until the next clock rise,
       ``wb`` (``xb`` delayed), NAND2       and high in standby
       with ``enq``, then two inverters
=====  ===================================  ==============================================

hr starts from DUMP and not from the held DUMP, so it begins as soon as DUMP arrives, before p4 in
this testbench. hr touches only the hold capacitors, which hs keeps apart from the core until hr
has ended, so its place before p4 changes nothing else. In the period after a dump, ``dprevb`` is
low through the whole p4, so neither the late fall of the held DUMP nor that of DUMP itself can make
a runt hr or hs there.

Standby
~~~~~~~

EN is retimed by a flip-flop of two latches (``xenm`` transparent while CLK is high, ``xens`` while
it is low), so ``enq`` changes only at a falling edge of the raw CLK, where p4 opens. ``enq`` gates
CLK at ``xgate``, the first gate, and every sampling, pe and dump gate. With EN low, ``cn`` stays
high, ``s`` stays high but its gates are closed by ``enq``, ``i`` and p4 stay low, and nothing
toggles but the clock inverter and the flip-flop. Every core switch is open except pr, which
``xpri`` forces high so both outputs stay at VCM. hr and hs stay open, so the last held sample
stays on the hold capacitors, and pk stays low. A fall of EN inside p4 takes effect only at the
next falling edge, so p4 keeps its full width, and the first p4 after a rise of EN starts at the
next clock rise.

Schematic
---------

.. figure:: schematics/clkgen.png
   :width: 100%

   The clock generator as drawn in ``xschem/clkgen.sch``, rendered by ``make schematic-png``.

The sheet has one row for each function, read left to right: the clock input and the EN
flip-flop, the non-overlap core with the delay line of ``s``, the code and dump latches, and the
dump chain. The phase gates and their inverters stand in a column at the right with the outputs at
the sheet's edge. Nets that cross rows (``s``, ``p4``, ``p4b``, ``enq``, ``cn`` and the held
latch outputs) reach their gates through labels, and a note beside each unusual size gives its
reason.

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
CLK    in         chip clock, 64 MHz, 45% to 55% duty
PN     in         code bit from the sequencer, latched while p4 is high
DUMP   in         dump strobe from the sequencer, latched while p4 is high
EN     in         high: running; low: standby, retimed at the falling CLK edge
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
pr     out        output reset, after pk in a dump period, and in standby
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
hs rises and stays high until the raw clock falls, so hs opens before p4. In every other period hr
and hs stay low.

Gaps must lie between 150 ps at ff_hot and 500 ps at ss_cold. The delays change by a factor of
about 1.8 to 2.4 across the three corners, so the window is narrow for the gaps that pass through
the loaded phase lines, and the longest gap from p4 to p1 and p2 at ss_cold sets the sizes of the
sampling gates.

Measured figures
----------------

Every figure below comes from ``benches/clkgen.sp``, with the clock generator's schematic driving
the blocks it drives in the product: the extracted core, the hold, the slicer and the bias, on a
supply of their own, and the top level's phase wiring estimates. The testbench runs a warm-up
period and ten measured clock periods. PN follows 1, 0, 1, 1, 0 twice and DUMP is high in two
periods. The sequencer outputs change near 0.3 ns after the clock rise in the first five periods and
near 3 ns after it in the last five. Each gap or width is the worst case over the run, measured at
mid-supply crossings. A gap figure is the shortest gap and its ``_max`` partner the longest. The
figures are from the clean-clone CI run of commit 9469aa5.

==========================  ========  ========  ========
figure                      tt        ss_cold   ff_hot
==========================  ========  ========  ========
gap_pe_p12_ps               304       419       250
gap_pe_p12_max_ps           321       447       266
gap_peb_p12_ps              171       209       152
gap_p12_p3_ps               249       309       208
gap_p12_p3_max_ps           266       337       223
p3_width_ps                 537       674       458
gap_p3_p4_ps                264       395       203
gap_p3_p4_max_ps            302       449       234
p4_width_ns                 6.65      6.27      6.85
gap_p4_p12_ps               235       392       170
gap_p4_p12_max_ps           258       424       187
sample_width_ns             7.66      7.53      7.71
gap_p4_pk_ps                324       526       229
pk_width_ns                 1.77      2.54      1.43
gap_pk_pr_ps                276       364       205
pr_width_ns                 5.45      4.37      5.95
gap_pr_p4_ps                1158      1552      957
pr_fall_after_clk_ps        471       647       382
hr_width_ns                 1.52      1.94      1.30
hs_width_ns                 5.62      4.98      5.96
gap_hr_hs_ps                296       426       226
gap_hr_hs_max_ps            296       426       226
gap_hs_p4_ps                258       360       211
hr_lead_ps                  1048      1427      846
hr_width_late_ns            1.52      1.94      1.30
hs_width_late_ns            2.92      2.28      3.27
skew_ps                     308       421       253
edge_ps                     307       435       261
power_uw                    158       125       206
steer_errors                0         0         0
hold_pulse_errors           0         0         0
==========================  ========  ========  ========

``skew_ps`` is the largest time between a phase and its complement crossing mid-supply, over every
edge of the run, and ``edge_ps`` the slowest 10% to 90% edge of any output. No row holds either.
The complement leads its phase by one inverter for p1, p2, ps, p4, pr, hr and hs, so their pfets
turn off before the nfets that the gap rows read. ``peb`` lags ``pe`` by 130 ps at tt when the bottom-plate switch opens and by 175 ps when it closes. ``p3b`` comes from the taps ahead of those
that make p3, so it rises 57 ps before p3 falls and falls 308 ps before p3 rises, about 40 ps
before the sampling switches have opened. The pfet of the p3 switch is 0.42 um and barely conducts
near VCM, so that early start only matters for its charge, which the nfet's short absorbs.
``gap_peb_p12_ps`` is the shortest time from ``peb`` crossing mid-supply to the first
sampling switch opening, held at 50 ps or more. ``steer_errors`` counts periods in which the wrong
one of p1 and p2 sampled, the idle one of them rose above mid-supply while the other was closing,
or pk or pr fired (or stayed low) against the held DUMP. ``power_uw`` is the mean power of the
clock generator's own supply over ten periods with two dumps, five times the dump rate of a bit.

``hold_pulse_errors`` counts, over all ten periods, every hr or hs pulse above a tenth of the supply
beyond one of each in a dump period and none elsewhere, and every missing one. The widths and the
gaps from hr to hs and from hs to p4 (``gap_hs_p4_ps``, hs opening before p4) are taken at the dump
of period 2, whose DUMP edge comes 0.25 ns after the clock as it does in the whole circuit.
``hr_lead_ps`` is the time by which hr starts before p4. The dump of period 8, with the DUMP edge
3 ns after the clock, starts hr only when DUMP arrives, so its hs is shorter (``hs_width_late_ns``).
It is counted like the other but holds no width row. The whole circuit prints the gap from hs to p4
at both dumps of correlate as well, where the phase lines carry the core as built: 262 ps at tt,
360 ps at ss_cold and 217 ps at ff_hot in the same run, held at 50 ps or more.

The cell holds 180 transistors in 51 sub-cell instances, against 254 transistors in the first
generator.

Changes in the low half
~~~~~~~~~~~~~~~~~~~~~~~

``make latch-case`` runs the same testbench with the late changes of periods 6 to 10 moved from
3 ns to 11 ns after the clock rise, into the low half where the chip is sampled and the PN and DUMP
latches are closed. The sampling width stays 7.66 ns, 7.54 ns and 7.71 ns (tt, ss_cold, ff_hot,
``make latch-case`` on commit a83b440), as in the normal run, so neither p1 nor p2 moves during a sample. Each of the five PN changes is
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

The groups are in ``flow/power_groups.tcl``. ``tclsh flow/power_split.tcl check GROUPS NETLIST``
holds a groups file against a clock generator netlist without a run.

After the rebuild
~~~~~~~~~~~~~~~~~

The table below is from the same command on commit a83b440, the lean generator with EN held
high. Its groups follow the lean sheet, so they differ from the first table's where the circuits
differ: the delay line group holds the s and i gates, the delay line of s and every phase gate, and
the p3 line holds the NAND that makes p3b.

================================  ========  ========  ========
block                             chip uW   dump pJ   bit uW
================================  ========  ========  ========
core with its shifters            158.82    0.065     158.86
bias                              8.99      0.001     8.99
clock generator                   138.32    1.583     139.12
slicer                            0.06      1.303     0.72
hold                              0.00      -0.000    0.00
sum of the blocks                                     307.68
VDDA source                       306.19    2.952     307.68
================================  ========  ========  ========

================================  ========  ========  ========
clock generator group             chip uW   dump pJ   bit uW
================================  ========  ========  ========
input buffer and enable gate      4.05      0.001     4.05
PN and DUMP latches               1.70      0.074     1.74
delay line and phase gates        56.93     0.000     56.93
dump and hold pulse logic         0.01      0.485     0.25
pe driver                         36.71     -0.010    36.71
p4 driver                         22.46     0.001     22.46
ps driver                         5.26      -0.002    5.26
p1 and p2 drivers                 6.39      -0.007    6.38
p3 driver                         4.80      0.000     4.80
pr driver                         0.00      0.754     0.38
pk driver                         0.00      0.094     0.05
hr driver                         0.00      0.118     0.06
hs driver                         0.00      0.075     0.04
================================  ========  ========  ========

The generator takes 139.1 uW against its budget of 140 uW and the channel 307.7 uW, under the
315 uW that meets the stretch row with 10% to spare. Most of what is left charges the phase lines
and the switch gates. The pe driver's share is the 48 um pfets of the bottom-plate switches, and
the phase wiring estimates of 15 fF a line take about 40 uW across the fourteen core phases.

Design failures
---------------

The first lean sheet drove every complement through one inverter after its phase. Every gap row
was met, and the generator took 138 uW, but the zero-input residual of the whole circuit rose from
0.35 mV to 1.91 mV at tt (testbench residual, nominal run). ``peb`` lagged ``pe`` by 160 ps, so the
bottom-plate switch, whose 48 um pfet carries it, opened only 99 ps before the sampling switches at
ff_hot, and ``p3b`` lagged p3 by 135 ps, so the pfet of the p3 switch opened after its nfet, with
the X nodes floating. A stronger ``peb`` driver alone gave 1.49 mV, and ``p3b`` from the earlier
taps alone gave 1.45 mV. Both together, with the pe NAND widened so that ``peb`` rises early, gave
0.37 mV, and the sizes were then trimmed back to the 140 uW budget, which leaves 1.04 mV at tt
(residual testbench, nominal run, commit a83b440). The row gap_peb_p12 now holds the bottom-plate
pfet's edge.

That trimmed generator, with ``peb`` falling 240 ps after ``pe`` at the start of p4, moved the
matched gain at 45% clock duty by -3.0% against 50% at ss_cold (testbench charge), over the 2% of
row duty_gain, because the bottom-plate switch closed late in the shortened p4. A 4 um nfet in the
``peb`` inverter gave -1.0%, but the Y error at the end of sampling then read 0.54 mV at tt against
the 0.5 mV of row y_settling. With a 2.5 um nfet the change is -1.3%, -1.6% and -0.9% (tt,
ss_cold, ff_hot) and the Y error 0.47 mV at tt. Both rows are within 0.1 mV or 0.5% of their
limits in some of these runs, so they are the first to watch when a size changes. Narrowing the pe NAND instead, so that ``pe`` moved towards ``peb``, raised the residual to
3.2 mV.

Feeding ``p3b``'s NAND from ``d1`` while ``d1`` was the long-channel stage loaded that slow node,
and the longest gap from the sampling switches to p3 grew to 678 ps at ss_cold. The long channel was
moved to the second stage (``xd2``), so ``d1`` is a fast restoring node.

With the narrower output stages of one trial, the p3 pulse no longer reached 90% of the supply at
ss_cold and the edge measurements of p3b failed. The NOR that makes p3 kept a 2.4 um pfet once it
no longer drives an inverter.

Narrowing the three sampling gates to 1.6 um nfets took the longest gap from p4 to p1 and p2 to
503 ps at ss_cold, because the ``s`` gate then took p4 from the loaded p4 line, whose fall is slow.
A small inverter from ``p4b`` (``xp4i``) now feeds the ``s`` gate.

With the pe NAND's pfet at 3 um, pe closed late at ss_cold and the longest gap from p3 to p4 (read
on the later of p4 and pe) reached 512 ps. It is 4 um.

First generator
~~~~~~~~~~~~~~~

The notes below are from the first generator, whose drivers (``clkgen_drv``) and delay-line
taps the lean sheet replaced.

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
