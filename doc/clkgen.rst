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
========  ==============================  ===================================================

The gate that makes ps has one input tied to VDDA, so ps passes through the same gate and driver
depth as p1 and p2 and moves with them.

PN and DUMP are held in two static latches (``clkgen_latch``) whose pass gates are driven by p4 and
p4b, so they are transparent only while p4 is high. The steering of p1 and p2 and the dump pulses read
only the held values, and every phase gate is also closed by the clock taps outside its own window.
A change of PN or DUMP therefore cannot reach a switch between the start of sampling and the opening
of p1 and p2.

Each complementary pair comes from one driver cell (``clkgen_drv``). The active-low gate output
feeds an inverter on one side and an always-on pass gate on the other, so both final inverters see
their input at nearly the same time. A small cross-coupled inverter pair across the two outputs pulls
the crossings together. The pass gate is sized to the OUT stage and the inverter to the OUTB stage,
with p to n ratios of 3 and 4, which equalises the rising and falling paths. pk has no complement and
is driven by three inverters, so its delay matches that of the two-stage drivers.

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

Gaps must lie between 150 ps at ff_hot and 500 ps at ss_cold. Across the three corners the delay of
the long-channel inverters changes by a factor of about 1.85, so the segments were set for gaps near
400 ps at ss_cold. Note that pr ends at the next clock rise plus the delay of its gate and driver,
0.3 ns to 0.55 ns after the clock crosses mid-supply and more than 0.8 ns before p4 closes.

Measured figures
----------------

Every figure below comes from ``benches/clkgen.sp`` on the schematic netlist, with the output loads
of the core switches and the slicer (25 fF on p1 and p2 down to 8 fF on p3b, 80 fF on pr). The
testbench runs a warm-up period and ten measured clock periods. PN follows 1, 0, 1, 1, 0 twice and
DUMP is high in two periods. The sequencer outputs change near 0.3 ns after the clock rise in the
first five periods and near 3 ns after it in the last five. Each gap or width is the worst case over
the run, measured at mid-supply crossings. A gap figure is the shortest gap and its ``_max`` partner
the longest.

==========================  ========  ========  ========  =======================
figure                      tt        ss_cold   ff_hot    view
==========================  ========  ========  ========  =======================
gap_pe_p12_ps               245       346       198       schematic
gap_pe_p12_max_ps           276       394       223       schematic
gap_p12_p3_ps               263       387       203       schematic
gap_p12_p3_max_ps           292       432       228       schematic
p3_width_ps                 371       538       289       schematic
gap_p3_p4_ps                268       394       202       schematic
gap_p3_p4_max_ps            269       410       206       schematic
p4_width_ns                 6.66      6.15      6.92      schematic
gap_p4_p12_ps               230       329       182       schematic
gap_p4_p12_max_ps           257       366       199       schematic
sample_width_ns             7.80      7.77      7.80      schematic
gap_p4_pk_ps                265       392       202       schematic
pk_width_ns                 1.63      2.26      1.33      schematic
gap_pk_pr_ps                288       399       231       schematic
pr_width_ns                 5.64      4.77      6.06      schematic
gap_pr_p4_ps                1135      1649      876       schematic
pr_fall_after_clk_ps        383       548       309       schematic
skew_ps                     19.9      31.3      22.2      schematic
edge_ps                     148       189       140       schematic
steer_errors                0         0         0         schematic
power_uw                    119       90        161       schematic
==========================  ========  ========  ========  =======================

``skew_ps`` is the largest time between a phase and its complement crossing mid-supply, over every
edge of the run. ``edge_ps`` is the slowest 10% to 90% edge of any output. ``steer_errors`` counts
periods in which the wrong one of p1 and p2 sampled, the idle one of them rose above mid-supply while
the other was closing, or pk or pr fired (or stayed low) against the held DUMP. ``power_uw`` is the
mean VDDA power over ten periods with the loads above. The sequencer edge arrives at clkgen 0.21 ns to
0.26 ns after the clock in the early half of the run and 2.93 ns to 3.03 ns after it in the late half.

The cell holds 190 transistors and 13 wire-load capacitors of 1 fF to 2 fF.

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
