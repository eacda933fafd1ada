Output hold (hold)
==================

Design
------

The correlator's output is final only from the opening of the last p4 of a bit until the output
reset pr, about 3 ns of each 1.984 us. The hold cell (``xschem/hold.sch``) keeps it for the slow
ADC that follows the IP. Each side has a hold capacitor CH, a switch hs from VOUT to VH and a switch
hr from VH to VCM.

In the period that integrates the last chip of a bit, hr first resets CH to VCM. hs then joins CH
to VOUT for the rest of that p4 and opens shortly before p4 does, so CH takes part in the last
integration and keeps the bit's final output. After p4 opens, the slicer reads the same value on
VOUT, and its kick when pk fires stays off VH. pr then resets VOUT while VH holds. VH is valid from
the opening of hs until the hr of the next bit, about 1.97 us of every bit. Because CH starts every
bit from VCM, nothing of the previous bit remains on it.

.. list-table:: Devices, per side
   :header-rows: 1

   * - device
     - size
     - reason
   * - CH (``sky130_fd_pr__cap_mim_m3_1``)
     - 22 um x 22 um, about 1.0 pF
     - kT/C noise of 64 uV, and a 100 fF ADC takes 9% of the sample
   * - hs, NMOS
     - 4 um / 0.15 um
     - joins CH to VOUT with a time constant near 0.4 ns at ss_cold, VOUT being near 0.4 V
   * - hs, PMOS
     - 0.42 um / 0.15 um
     - off near 0.4 V, kept at the minimum
   * - hr, NMOS
     - 8 um / 0.15 um
     - time constant near 0.25 ns at ss_cold, so under 0.05% of the previous sample is left when hr ends
   * - hr, PMOS
     - 0.42 um / 0.15 um
     - off near 0.4 V, kept at the minimum
   * - wire load on VH
     - 5 fF
     - routing to the ADC

The bottom plate of CH is on VSSA, which is also the substrate tap of this design, so the bottom
plate's capacitance to substrate (about 10 fF at 12.37 aF/um^2 and 40.99 aF/um of edge) lies
between two points of the same net and is not drawn. The top plate carries VH.

.. figure:: schematics/hold.png
   :width: 100%

   The output hold as drawn in ``xschem/hold.sch``, rendered by ``make schematic-png``.

Ports
-----

=====  =========  ==========================================================
port   direction  function
=====  =========  ==========================================================
VOUTP  in         correlator output, positive side
VOUTN  in         correlator output, negative side
VCM    in         reset level of CH, 0.4 V
VHP    out        held sample, positive side, to the ADC
VHN    out        held sample, negative side, to the ADC
hs     in         joins CH to VOUT
hsb    in         complement of hs
hr     in         resets CH to VCM
hrb    in         complement of hr
VDDA   inout      supply, PMOS bodies
VSSA   inout      ground, NMOS bodies and CH bottom plates
=====  =========  ==========================================================

Timing
------

hr and hs come from the clock generator, which describes how they are made. They fire only in the
dump period, once each. hr starts when DUMP arrives and lasts at least 1.0 ns. A gap of at least
150 ps later, hs closes, at the clock rise or later, and stays closed until the raw clock falls,
which opens it ahead of p4. hs is at least 3.5 ns long. Because hs is open while hr resets CH, hr may come before
p4, and CH still shares only the last integration.

With the first clock generator, in the whole circuit (``benches/correlate.sp``, read from its
waveforms at mid-supply), the phases around the two dumps were as below. The lean generator's
figures are in the clock generator notes (clkgen testbench), and correlate now prints the gap from
hs opening to p4 opening itself (table below).

=========================  ==========  ==========  ==========
figure                     tt          ss_cold     ff_hot
=========================  ==========  ==========  ==========
hr width (ns)              1.39        2.01        1.15
hr start before p4 (ns)    0.15        0.70        -0.11 (after)
gap from hr to hs (ns)     0.29        0.43        0.22
hs width (ns)              5.00        4.23        5.34
hs open before p4 (ns)     0.10        0.15        0.09
=========================  ==========  ==========  ==========

The ADC interface
-----------------

The ADC is a sampling converter that takes VH once per bit, from 100 fF a side charged from CH
alone. It must reset its capacitor to VCM before each acquisition. The held sample it reads is then
the bit's output scaled by a fixed factor, and nothing of the previous sample remains. An ADC
capacitor that kept its previous sample would carry about 9% of it into the next reading.

Relative to the output that the core would give without the hold, the factor is near
D / (D + CH) times CH / (CH + Cadc), where D is the core's output capacitance, the 32.8 pF load capacitors of the drawn core and their wiring. The
first term is already in VOUT at the dump, since CH shares the last integration. The held sample
over VOUT at the dump is the second term together with the charge that hs and the ADC's own switch
inject when they open. The model and the datasheet carry the measured value.

Measured figures
----------------

Every figure comes from the schematic. The held figures come from ``benches/correlate.sp``, which
sends bit 1 and then the opposite bit 2 at 25 mV and models the ADC as 100 fF a side, reset to VCM
by an NMOS switch for 20 ns and then joined to VH by another for 40 ns, in the middle of each bit.
The held sample is VH once the ADC's join switch has opened. The droop is the change of bit 1's held
sample from the opening of hs to the hr of bit 2, with the ADC's step left out. The pulse and width
figures come from ``benches/clkgen.sp``.

==============================  ==========  ==========  ==========  ===================
figure                          tt          ss_cold     ff_hot      source
==============================  ==========  ==========  ==========  ===================
v1_mv, VOUT at the dump, bit 1  56.79       57.00       56.44       correlate
v2_mv, VOUT at the dump, bit 2  -54.49      -57.19      -52.41      correlate
held1_mv                        51.65       52.32       50.72       correlate
held2_mv                        -49.54      -52.50      -47.10      correlate
hold_ratio1                     0.90935     0.91789     0.89862     correlate
hold_ratio2                     0.90921     0.91799     0.89864     correlate
hold_match_pct                  0.0152      0.0110      0.0023      correlate
droop_uv                        0.6         0.7         0.9         correlate
gap_hs_p4_ps, whole circuit     262         360         217         correlate
hr_width_ns                     1.52        1.94        1.30        clkgen
hs_width_ns                     5.62        4.98        5.96        clkgen
gap_hr_hs_ps                    296         426         226         clkgen
gap_hs_p4_ps                    258         360         211         clkgen
hold_pulse_errors               0           0           0           clkgen
==============================  ==========  ==========  ==========  ===================

The figures are from the clean-clone CI run of commit 9469aa5, with the extracted core and the
lean clock generator. The earlier figures of this page were taken with 14.6 pF load capacitors,
before the core was drawn.

``hold_ratio1`` and ``hold_ratio2`` are the held samples over VOUT at the dump, and their mean
(``hold_factor``) is the value that the model and the datasheet carry: 0.9093 at tt, 0.9179 at
ss_cold and 0.8986 at ff_hot. It follows CH, which moves with the capacitor corners.
``hold_match_pct`` is the difference of the two ratios in % of their mean. Bit 2 is of the opposite sign, so any memory of bit 1 would show in it.

With D near 33 pF and CH near 1.0 pF, the first term D / (D + CH) is about 0.97, so the held sample
that the ADC takes is about 0.88 of the output without the hold. The gap from hs opening to p4
opening is read in the whole circuit as well (``gap_hs_p4_ps``, whole circuit), where the phase
lines carry the core as built, and a row holds it at 50 ps or more.

With the first clock generator and the 14.6 pF loads, and the sequencer's outputs delayed by a
further 3 ns (the timing-margin case, run once outside CI
from the correlate deck at tt), hr starts 2.85 ns into p4 and hs lasts 1.96 ns. The held ratios are
then 0.9079 and 0.9083, 0.037% apart, and hr and hs still fire once per dump.

The droop is a differential figure. Each side of VH drifts by less than 0.1 mV over a bit at
ff_hot, and the two sides drift together.

Design failures
---------------

The first timing kept both hr and hs inside the last p4, with hr opening once the DUMP latch had
settled. At tt hr then started 0.65 ns after p4 (clkgen testbench). With p4 at 6.15 ns at ss_cold
and delay chains about 1.85 times slower there than at ff_hot, an hr of at least 1.0 ns at ff_hot
would have left too little of p4 for an hs of 3.5 ns at ss_cold. hr now starts when DUMP arrives,
gated by the DUMP of the previous period, and may come before p4. The clock generator notes give the
details.

The droop was first printed in mV. Its value at ff_hot, 0.0008 mV, read to signoff like a figure
printed without its unit's prefix, and the row was not judged. The testbench now prints it in uV.
