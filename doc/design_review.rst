Design review
=============

The plan was examined before design work by reviewers who had taken no part in it and who worked
concrete cases through it by hand. A second reading later added the cases S1 to S4, and a review of the first working circuit,
its netlists, testbenches and waveforms added C1 to C9. Each finding
below has the failing case, its severity, the fix or the reason for none, and the testbench or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 24 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PN can change 0.15 ns to 0.7 ns after CLK rises while pe opens 0.2 ns to 0.35 ns after it,
       so at each code change the closing sample is steered partly to the other input. A 25 ps
       lead already pushes the shifted-code figure over 5%.
     - Blocks the design
     - clkgen holds PN and DUMP in latches that are transparent only in p4 and steers p1 and p2
       from the held value. Input chips change 3 ns after the CLK rising edge.
     - correlate and shifted at tt with the sequencer output delayed by 0 ns and by 3 ns
       (``make timing-margin``), recorded in the design notes
   * - R2
     - The weighted one-chip-off sum depends on the code phase and reaches 3.4% of the matched
       output at a chip weighting of 0.70, so with the residual budget the shifted-code figure
       reads 5.4%.
     - Misses a limit
     - Weighting of at least 0.75 at tt, residual budget 1.5 mV at tt, shifted-code budget 4.5%.
       The shifted testbench runs the worst code phase and direction with both data signs.
     - tests/cases/worst_phase.tcl and its test (flat weights give 1/127, both directions are
       searched), the shifted testbench at that phase
   * - R3
     - The charge relation left out the shifter input node Cin and the floating bottom plate Cy.
       With them the weighting and the gain miss their budgets together, because the ceiling
       R = g / (1 - a) does not depend on CL.
     - Misses a limit
     - Relation with Cin and Cy, ceiling R of at least 8, Cx + Cin at most 20 fF, Cs 180 fF to
       200 fF and CL 13 pF to 14.5 pF.
     - charge testbench at tt (G, a, g, R, weighting and gain from the transistors)
   * - R4
     - At ss and -40 C the follower's threshold leaves its current source 0.02 V to 0.17 V
       against the 0.15 V it needs at full scale, so the level shift differs between sampling
       and integration on large signals.
     - Misses a limit at ss
     - VCM lowered to 0.4 V and the headroom recomputed with a 0.85 V follower VGS.
     - lshift testbench at ss_cold (follower VGS and current-source VSD), linearity at ss_cold
   * - R5
     - The 16 MHz ripple is exactly CLK / 4, so a fixed 90 degree offset lands every ripple edge
       at the same point of each chip and misses either the end of sampling or the end of p4.
     - Risk
     - Ripple edges 0 ns and 7.8 ns after a CLK rising edge.
     - supply testbench at both timings in CI; ``make ripple-sweep`` moves both timings over
       eight offsets across a chip at ss_cold (results in the notes on the correlator core)
   * - R6
     - The reference's source impedance shares charge with both load capacitors, so one reset
       leaves a large common-mode error and a cold start needs several bits to settle.
     - Risk
     - VCM from 0.4 V through 100 ohm with 100 pF, stated in the datasheet. Every testbench
       starts from a reset with the outputs at VCM.
     - ``make powerup``, from discharged outputs at ss_cold, outside CI (every decision right from
       the first bit, notes on the correlator core)
   * - R7
     - With a separate free-running chip counter, one upset moves the dump for good and every
       later bit becomes a shifted-code case.
     - Risk
     - DUMP is decoded from the code state and the all-zero state reloads a valid state, so no
       counter exists.
     - the logic testbench (``tb/sequencer_tb.sv``, in CI) deposits two state upsets, checks that
       code and dump follow each together, and judges the decisions after the next load
   * - R8
     - DOUT holds from one strobe to the next, so a missing strobe would let a stale DOUT pass.
     - Risk
     - A bit counts as right only if pk rose after its last p4.
     - the correlate testbench's readout in benches/measure.tcl and its tests, in which a right
       DOUT with no strobe after the last p4 counts as an error
   * - R9
     - A 2.6 ns p3 and 0.5 ns gaps leave p4 3.7 ns to 4.2 ns at ss, short of the 4.5 ns the
       follower needs for 0.1% settling.
     - Risk
     - p3 at most 1.0 ns, p4 at least 5.0 ns and sampling at least 7.0 ns at ss.
     - clkgen testbench (every phase width and gap) at ss_cold and ff_hot
   * - R10
     - The mismatch row and the residual row read the same testbench, so once the core is drawn
       the mismatch samples run on the extraction.
     - Risk
     - None needed. The extraction holds the same devices plus their wiring, and the figure says
       extracted.
     - The mismatch row itself, which now runs its 30 samples on the extracted core (1.16 mV at
       tt in the CI run)
   * - R11
     - About 13,700 chips of whole-circuit simulation at 0.4 s to 1.6 s of CPU each is 1.5 to 6
       CPU-hours, and linearity alone can pass a 30 minute limit.
     - Risk
     - linearity gets 60 minutes; CPU per chip is measured at tt and ss_cold.
     - CPU time per chip and the CI run time, recorded in the design notes and the README's CI
       table (13 min 31 s and 91 CPU-minutes in the clean-clone run of d75d2c5)
   * - S1
     - The finished output exists for about 3 ns per bit, between the end of p4 and the reset,
       so a slow ADC cannot sample it.
     - Misses the function
     - A hold stage whose capacitor is reset to VCM and then joined to VOUT within the p4 of the
       bit's last chip, and held until the next bit's last chip.
     - The hold cell, its phases in the clock generator, and the hold rows on the correlate and
       clock generator testbenches (notes on the output hold)
   * - S2
     - Loading phase word 0 puts the code register in the all-zero state, which reloads 0, so
       DUMP stays high on every chip.
     - Misses the function
     - A zero phase word loads the start state, and reset goes to the start state.
     - the zero phase word case of the logic testbench (``tb/sequencer_tb.sv``, in CI)
   * - S3
     - The shifted testbench sent the same bit before the measured period. With the opposite
       neighbouring bit the code term alone grows from 2.9% to 4.3%.
     - Misses a limit
     - The worst-phase search covers both neighbouring bits, and the shifted testbench sends the
       opposite bit next to the measured one.
     - tests/cases/worst_phase.tcl, the shifted testbench
   * - S4
     - DUMP fired when the code state equalled the loaded word, so a load in the middle of a bit
       made every later dump straddle two bits.
     - Misses the function
     - DUMP is tied to the fixed start state of a bit; the load only sets the code state.
     - the mid-bit load case of the logic testbench, followed by bits of alternating sign
       (``tb/sequencer_tb.sv``, in CI)
   * - C1
     - When pe opened at the end of sampling, Y was still about 10 mV from the shifter output at
       tt and ss_cold with 100 mV input, so the charge left on Cs depended on the previous p4 and
       the chip gain g came out 17% below the relation.
     - Misses a budget
     - The Y switch is its own leaf cell (yswitch) with a low-threshold PMOS whose well sits on
       the shifter side. Cs and CL were rebalanced for the drawn core's wiring. The Y error is
       0.13 mV to 0.37 mV on the extracted core.
     - charge testbench, row y_settling (Y within 0.5 mV of the shifter output when pe opens and
       when p4 ends) at every corner
   * - C2
     - The finished output exists for about 3 ns per bit, so no slow ADC can take it (S1).
     - Misses the function
     - Hold stage, as for S1.
     - correlate testbench, rows hold_match and hold_droop at every corner
   * - C3
     - The shifter settling row was held at ss_cold alone, but the shifter settles slowest at
       ff_hot, and a shorter clock-high half shortens p4 further.
     - Risk
     - A row on the margin, p4 width minus the shifter's 0.1% settling, from one run. On the
       extracted core the margin is missed by 3.5 ns to 4.6 ns. Shifter bias closes it at tt and
       ff_hot from about 80 uA, not at ss_cold, and no trial is in the design (notes on the
       correlator core). The row stays open.
     - settling testbench (real clock generator and shifters), row shifter_margin at every corner
   * - C4
     - When pk fires, the StrongARM's tail step kicks both VOUT nodes by about 10 mV of common mode
       and 2 mV to 3 mV apart while the decision is made.
     - Risk
     - The hold takes its sample before p4 opens, so the kick never reaches VH. The kick is
       measured on the real load.
     - slicer testbench (kick at every corner) and kick testbench, row slicer_kick with 30
       seeded samples at tt
   * - C5
     - The leaf schematics were grids of devices joined by labels, so their topology could not
       be read.
     - Readability
     - Every leaf schematic drawn with wires, supplies at top and bottom, halves mirrored.
     - every leaf schematic and clkgen sub-cell is drawn so (figures in doc/schematics).
       ``make schematics-check`` compares each netlist with the one before the redraw by netgen
       and by its sorted device lines, and all thirteen match. clkgen and slicer at tt gave the same
       figures before and after the redraw
   * - C6
     - The whole-circuit decks set xtrtol 7, which reads the outputs about 0.6% low at tt, and
       its effect on the other figures was not recorded.
     - Risk
     - Each whole-circuit figure at tt recorded with xtrtol 7 and with the default.
     - recorded run in the notes on the correlator core, made on the schematic before the core was
       drawn (every figure moved by under 0.1%)
   * - C7
     - Gated by the held DUMP and p4 alone, hr would fire a runt at the start of the next bit's
       first p4, while the held DUMP is still high, and remove a third of the held sample.
     - Blocks the held output
     - hr and hs are gated by a latch that holds the previous period's DUMP through every p4, so
       the period after a dump gets no pulse.
     - clock generator testbench, row hold_pulses (one hr and one hs per dump, none elsewhere)
       at every corner
   * - C8
     - A sampling ADC whose capacitor still holds the previous bit's sample carries 9% of it into
       the next reading, which a fixed load can never show.
     - Misses the hold budget
     - The interface requires the ADC to reset its capacitor to VCM before each acquisition. The
       testbenches model the ADC as that switched 100 fF.
     - correlate testbench with opposite bits, row hold_match at every corner
   * - C9
     - Widening the whole Y transmission gate adds load on the shifter, which settles slowest at
       ff_hot.
     - Risk to the settling budget
     - The Y switch's NMOS stays at 4 um, which ff_hot needs where Y is lowest, and its PMOS is a
       low-threshold device in its own well. Shifter bias raised, settling measured with the final
       switch.
     - rows shifter_margin and y_settling at every corner

A review of the single channel as built, with its CI runs, netlists and a split of its power by
supply, added D1 to D7. A reading of the plan for the lean clock generator, the standby mode, the
shifter budget and the I/Q pair added E1 to E5, of which E2 to E4 concern the pair, and a run
of the shifted code at both data signs added E6.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 24 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Power at tt was 353 uW against the 350 uW stretch row. The clock generator took 183 uW of
       it and held 254 of the circuit's 379 transistors: nine drivers with cross-coupled keepers
       that no row needed, and a pk and pr delay chain that toggled every chip for a pulse used
       once per bit.
     - Misses the stretch row
     - The lean clock generator: one feedback non-overlap core, one gate and at most two inverters
       an output, and one dump chain that only a dump starts. 180 transistors, 139.1 uW of a
       307.7 uW channel at tt.
     - correlate's power at tt (stretch row), the clkgen testbench's rows at every corner,
       ``make power-split`` (tables before and after in the clock generator notes)
   * - D2
     - The shifter's settling budget (0.1% of the step with 0.5 ns to spare) is missed by 3.5 ns
       to 4.6 ns at every corner. The error is one exponential from the follower's gm against
       about 0.6 pF, and 0.1% needs about four times the current.
     - Budget set on the wrong figure
     - The budget is held on the matched gain against the clock duty (row duty_gain). The first
       budget stays printed as unmet, with its three trials as its out-of-reach record.
     - the charge testbench at 50% and 45% duty, the settling testbench's end-of-p4 error and tail
       time constant, at every corner
   * - D3
     - A clean-clone CI run took 44 to 56 minutes and about 370 CPU-minutes against the 30-minute
       aim.
     - Blocks later work
     - The lean clock generator, faults aimed at the shortest testbench that shows them, and
       testbench tails no longer than their readings need. No limit, sample count or tolerance is
       eased.
     - the clean-clone CI time and CPU time and each testbench's CPU time in the README
   * - D4
     - prb and peb couple 6.4 fF and 1.3 fF onto VBP in the extracted core, a 5.9 mV
       common-mode step on VBP at each dump. It cancels in one channel, but in the I/Q pair one
       VBP line reaches both channels' shifters.
     - Risk to the pair's crosstalk
     - In the pair, VBP runs from the bias to both cores on a line between VSSA tracks and away
       from the phase lines, so it has no coupling to them outside the cores. The couplings inside
       the drawn core remain until its layout moves VBP, which stands in the pending list.
     - the pair's crosstalk row (iq_crosstalk, from flow/pair.toml outside CI)
   * - D5
     - The gap from hs opening to p4 opening was 131 ps in the clkgen testbench but 72 ps in the
       whole circuit at ff_hot, because the testbench did not load the phases as the core does.
     - Thin margin, read on the wrong load
     - correlate reads the gap at both dumps in the whole circuit. With the lean generator it is
       263 ps, 362 ps and 218 ps at tt, ss_cold and ff_hot.
     - rows hs_before_p4 (clkgen) and hs_before_p4_circuit (correlate) at every corner
   * - D6
     - The hold notes gave figures from before the drawn core (14.6 pF load capacitors).
     - Stale document
     - The hold notes carry the figures of the drawn core and the lean generator.
     - reading of the hold notes
   * - D7
     - A clean-clone CI run on a busy machine, and one alone on its machine, failed on time-outs:
       signoff starts about one run per core and the linearity command started its nine points at
       once at each corner, so 24 ngspice runs shared 8 cores.
     - Blocks landings on a slower machine
     - Each testbench's time-out is at least four times its CPU time at its slowest corner, and
       the linearity and model commands run at most the cores over the corners at once.
     - each testbench's CPU time and time-out side by side in the README
   * - E1
     - With EN held in the p4-transparent latch, the clock buffer, the non-overlap core and the
       latch enables would keep toggling in standby (about 4.8 uA at tt), an EN edge inside p4
       would cut p4 short, and a first DUMP one chip after EN would judge a bit integrated with the
       shifters off.
     - Blocks the standby mode
     - EN is retimed by a flip-flop on the falling CLK edge that gates CLK at the first gate. In
       standby every core switch is open except pr, hr and hs are open, and the bias cuts IBIAS
       and pulls VBP to VDDA. The datasheet states the wake time and that the first valid bit is
       the first whose DUMP comes at least the wake time after EN rises.
     - the standby testbench at every corner: current, wake time, both bits after wake-up, and the
       width of the p4 that EN falls inside
   * - E2
     - Both drive choices for the pair charge twice the switch gate load, so the pair's power is
       about twice the single channel's less the bias and the generator's load-independent logic
       (near 590 uW at 310 uW a channel), and a bound of 1.7 times the single channel cannot be
       met.
     - Misses a limit of the plan
     - The pair's power is held at 0.8 mW at tt, with its ratio to the single channel printed.
       The pair's generator (clkpair) is clkgen at twice the width, which doubles the
       load-independent logic too (about 20 uW).
     - iq_sign's power at tt (row iq_power), from flow/pair.toml outside CI
   * - E3
     - The pair's testbenches at twice the single channel's cost a chip add more CPU time than the
       CI budget holds, above all a mismatch run of one code period a sample.
     - Misses the CI budget
     - The pair's mismatch testbench runs 16 chips of each sign a sample, gains from the
       difference. Every deck prints its CPU time. The pair's testbenches run from their own
       configuration outside CI until the CI budget holds them (signoff/pending).
     - each pair testbench's CPU time in the pair's notes; the clean-clone CI time in the README
   * - E4
     - With a gain near 2.9 and a residual of 1.5 mV, a gain ratio taken bit by bit reads 1.017 or
       0.982 for two equal channels, and a model compared bit by bit carries the residual into
       its 5% agreement.
     - Misses a limit of the plan
     - Each channel's gain is taken from the difference of its two bits, (v1 - v2) / (2 A cos
       theta) and with sin theta for Q, and the pair model is compared on the same difference.
     - rows iq_gain_ratio, iq_model_i and iq_model_q of iq_sign, from flow/pair.toml outside CI
   * - E5
     - An end-of-p4 error budget of 2% does not keep the duty effect on the matched gain under
       1.5%, because the gain's slope against the p4 width grows with the error.
     - Budget set on the wrong figure
     - The budget is on the matched gain itself, at 45% duty within 2% of that at 50%, and the
       IP is specified for a clock duty of 45% to 55%.
     - row duty_gain at every corner, ``make conditions``
   * - E6
     - A +1.04 mV residual adds to the off-peak term for one data sign (5.84% with a negative
       bit at the worst code phase).
     - Misses a limit
     - Own risers for each sampling unit, right-hand units flipped.
     - row shifted, both data signs

The figures of the covering runs are kept in the block notes: the timing-margin runs (R1), the chip
transfer (R3), the CPU time per chip (R11) and the technique runs in the notes on the correlator
core, the follower VGS and current-source headroom at ss_cold (R4) in the level shifter notes, and
every phase width and gap at the three corners (R9) in the clock generator notes. The clock
generator, level shifter, slicer and chip-transfer budgets are also rows of signoff/despread.toml,
so CI holds them at every corner.
