Level shifter and bias mirror
=============================

Design
------

The level shifter ``lshift`` is a PMOS source follower. The follower is a
``pfet_01v8_lvt`` in its own n-well with the body tied to the source at OUT, so
there is no body effect and the gate-source and gate-body capacitances are
bootstrapped by the output. Its drain goes to VSSA. A ``pfet_01v8`` current
source from VDDA, gated by VBP, supplies 45 uA at tt. The output sits one
follower VSG above the input, and the voltage gain G is set by the follower's
gm against its own output conductance and that of the current source.

In the correlator each shifter drives the bottom plate of a 380 fF sampling
capacitor whose top plate is held at low impedance, so OUT is loaded with about
400 fF, and with about 100 fF of its own drawn wiring and well junctions. The
testbench below keeps the 200 fF of the first design. The input is switched between an input line (0.35 V to 0.45 V) and an
output node (0.25 V to 0.57 V). Only the gate-drain overlap and the unbootstrapped
fraction (1 - G) of the gate-source and gate-body capacitance appear at IN.

The bias cell ``bias`` is a diode-connected ``pfet_01v8`` that takes the 5 uA
drawn from IBIAS. Each shifter's current source is nine separate copies of the
diode device, which gives a 1:9 mirror without shared mismatch. A metal-1 link
joins the diode to VBP, so IBIAS and VBP stay separate pins. VBP is decoupled to
VDDA by a 20 um x 20 um ``cap_mim_m3_1`` (about 0.8 pF), with the bottom plate on
VDDA so that its substrate parasitic lands on the supply.

EN switches the bias off for standby. With EN low, an NMOS switch cuts IBIAS from
the diode, a second NMOS driven by the inverted EN holds the IBIAS pin at VSSA, and a
PMOS pulls the diode node, and with it VBP, to VDDA, so the shifters' current sources
carry no current. The IBIAS pin is held because the outside sink would otherwise pull
it below VSSA until a junction conducts. When EN rises, the 5 uA of IBIAS must pull
VBP down by one diode VSG (1.01 V at ff_hot to 1.24 V at ss_cold) against the
decoupling and the shifter gates, and the decoupling is the largest that keeps this
wake-up within 0.5 us at ss_cold. A transient of the bias cell with two shifters at
ss_cold, run outside the testbenches, brought VBP within 1 mV in 0.69 us with the
30 um x 30 um capacitor of the first design and in 0.33 us with 20 um x 20 um. The
standby testbench gives 0.35 us for the whole circuit there.

In the whole circuit VBP steps down by 8 mV (ss_cold) to 11 mV (ff_hot) while the output
reset pr is closed in each dump period, and steps back when pr opens (standby testbench,
schematic). The step follows pr's edges, which points to coupling from the pr lines of the
extracted core. Both shifters see it alike, and VBP is back within 1 mV three chips later.

Schematics
----------

.. figure:: schematics/lshift.png
   :width: 100%

   The level shifter as drawn in ``xschem/lshift.sch``, rendered by ``make schematic-png``.

.. figure:: schematics/bias.png
   :width: 70%

   The bias mirror as drawn in ``xschem/bias.sch``, rendered by ``make schematic-png``.

The nine current-source units of the shifter stand in a row under VDDA with their gates on VBP and
their drains on OUT, and the follower hangs from OUT to VSSA.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - direction
     - function
   * - lshift
     - IN
     - input
     - follower gate
   * - lshift
     - OUT
     - output
     - follower source and n-well
   * - lshift
     - VBP
     - input
     - current source gate
   * - lshift
     - VDDA
     - supply
     - 1.62 V to 1.98 V
   * - lshift
     - VSSA
     - supply
     - ground, follower drain
   * - bias
     - IBIAS
     - inout
     - 5 uA drawn to ground outside the block
   * - bias
     - VBP
     - output
     - mirror gate line to both shifters
   * - bias
     - EN
     - input
     - high: running; low: standby, IBIAS cut and VBP at VDDA
   * - bias
     - VDDA
     - supply
     - 1.62 V to 1.98 V
   * - bias
     - VSSA
     - supply
     - ground

Sizes
-----

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W / L (um)
     - reason
   * - lshift M1
     - pfet_01v8_lvt
     - 45 / 0.55
     - wide for gm, length for gain of at least 0.95 at ff_hot
   * - lshift M2 to M10
     - pfet_01v8
     - 2 / 0.5 each
     - copies of the bias diode, short to keep the gate-drain coupling into VBP small
   * - bias M1
     - pfet_01v8
     - 2 / 0.5
     - mirror unit at 5 uA
   * - bias M2
     - nfet_01v8
     - 2 / 0.15
     - IBIAS switch, 3 mV to 7 mV across it at 5 uA
   * - bias M3
     - pfet_01v8
     - 1 / 0.5
     - standby pull-up, long to keep its leakage out of the mirror
   * - bias M6
     - nfet_01v8
     - 1 / 0.15
     - IBIAS clamp, holds the pin within 5 mV of VSSA against the 5 uA sink
   * - bias M4, M5
     - pfet_01v8, nfet_01v8
     - 0.84 / 0.15, 0.42 / 0.15
     - EN inverter for the clamp
   * - bias C1
     - cap_mim_m3_1
     - 20 / 20
     - holds VBP against kicks from the shifter outputs and the clock; the largest that wakes
       VBP within 0.5 us at ss_cold
   * - bias R1
     - res_generic_m1
     - 0.5 / 2
     - metal link between the diode and VBP

The shifters are drawn inside the core, so ``lshift`` carries no wire-load
estimate on OUT. The bias cell keeps 5 fF on VBP for the route to both shifters,
and 8 fF from VDDA to VSSA for the MIM bottom plate (12.37 aF/um^2 and
40.99 aF/um of edge for metal3).

Measured figures
----------------

The testbench ``benches/lshift.sp`` runs one bias cell and two shifters on the
shared VBP, with IBIAS from an ideal 5 uA sink, 200 fF on each OUT and each IN
driven through 1 kohm. Every figure is taken from one transient. The gain and the
input charge come from a 10 mV step on IN at 0.4 V. Settling is timed from the
start of a 0.3 V step (0.25 V to 0.55 V and back, 100 ps edge) on one shifter while
the other is held, which is the worst case for the kick onto VBP, until OUT stays
within 0.1% of its final step. All figures below are from the schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - target
   * - gain_g
     - 0.958
     - 0.961
     - 0.955
     - at least 0.95
   * - cin_ff
     - 4.41
     - 3.62
     - 5.17
     - at most 6
   * - settle_ns
     - 5.23
     - 4.39
     - 6.29
     -
   * - settle_up_ns
     - 5.23
     - 4.39
     - 6.29
     -
   * - settle_down_ns
     - 4.07
     - 3.01
     - 5.43
     -
   * - vgs_mv (IN at 0.4 V)
     - 532
     - 726
     - 357
     -
   * - vgs_hi_mv (IN at 0.57 V)
     - 525
     - 719
     - 350
     -
   * - vsd_cs_mv (IN at 0.57 V)
     - 705
     - 331
     - 1060
     - at least 150
   * - ishift_ua
     - 44.1
     - 42.1
     - 45.8
     - 45 at tt
   * - power_uw
     - 168
     - 144
     - 191
     -

The rising step is the slow one. The follower turns off and the current source
slews OUT, then the follower settles with a time constant of about C/gm. In the
correlator the shifter drives Cs through the Y switch, and its settling against
p4 is held by the settling testbench of the core at every corner. The settling
times are 0.4 ns to 1.3 ns longer than with the 1.9 pF decoupling of the first
design, because the step kicks the smaller decoupling further. In the settling
testbench of the whole circuit at tt the shifter settles 0.1 ns faster than before,
since VBP also recovers faster there.

The mirror gives 42.1 uA at ss_cold and 45.8 uA at ff_hot. The diode's
source-drain voltage (its VSG, 1.24 V at ss_cold) differs from that of the
current source, and the 0.5 um units have finite output resistance.

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - Rising-step settling of 6.6 ns at tt with an ideal VBP, follower 10 um / 0.5 um
     - the follower ran in strong inversion (gm 0.26 mS at 35 uA, time constant 0.8 ns)
     - follower widened to 45 um
   * - Gain of 0.93 at tt with a 0.35 um follower
     - follower output conductance at minimum length
     - follower length raised to 0.55 um
   * - Settling of 6.79 ns against a 6.90 ns p4 at ff_hot in the correlator, with the Y switch
       widened to 96 um and 40 uA of bias
     - the Y switch adds its junction and overlap capacitance to OUT, and the follower's gm is
       lowest at ff_hot
     - nine mirror units (45 uA), which gave 6.04 ns
   * - Settling of 12 ns at ss_cold with 1 pF on VBP and 4 um / 1 um mirror units
     - a 0.3 V step on OUT moves VBP by about 0.5 mV through the current source
       gate-drain capacitance, and VBP recovers only through the diode's 1/gm
     - units reduced to 2 um / 0.5 um (same W/L, half the gate-drain capacitance)
       and the decoupling raised to 1.9 pF
   * - VBP took 0.69 us at ss_cold to come within 1 mV after standby, against the 0.5 us wake
       time (bias with two shifters, run outside the testbenches)
     - 5 uA of IBIAS must pull the 1.9 pF of decoupling down by about 0.85 V from VDDA
     - decoupling cut to 20 um x 20 um (0.8 pF), 0.33 us; each dump now kicks VBP by 8 mV to
       11 mV, back within 1 mV three chips later
   * - with IBIAS cut from the diode in standby, the external 5 uA sink would pull the IBIAS pin
       down until a junction conducts
     - nothing held the pin once the diode was cut
     - a clamp (1 / 0.15) driven by an inverter on EN holds the pin about 4 mV below VSSA
