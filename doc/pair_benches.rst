I/Q pair testbenches
====================

The pair's testbenches simulate despread_iq on transistors, with the extracted core in both
channels and the other blocks from their schematics. They run from flow/pair.toml, which includes
the locked configuration and adds the pair's testbenches and rows. CI does not run it yet, because
the pair does not fit the CI time budget. Every deck but iq_match drives the pair with the single
channel's sequencer driver, whose DOUT input is DOUT_I, and reads both DOUT levels at the edge
where the sequencer takes its decision. A carrier phase theta puts A cos(theta) on I and A sin(theta) on Q,
both from the same chips.

Testbenches
-----------

============  ==================================================================  ======
testbench     stimulus and readings                                               chips
============  ==================================================================  ======
iq_sign       bits 1 and 0 at A = 25 mV, theta = 60 degrees; both signs, each      256
              channel's gain from the difference of its two outputs at the
              dumps, their ratio (Q over I), VDDA power
iq_crosstalk  bits 1 and 0 with I at 100 mV and Q's input at the common mode;     256
              Q's change over I's change, Q's residual as the mean of its two
              outputs
iq_match      a dump, 16 chips at +100 mV, a dump, 16 chips at -100 mV on both    34
              channels, code and dumps from sources; each gain from the
              difference, their ratio in %
iq_supply     the supply testbench on the pair, 50 mV on both channels            384
iq_linearity  one period from a reset, I at one of nine points from -100 mV to    129
              +100 mV and Q at its negative
============  ==================================================================  ======

The power ratio at tt is taken against the single channel's correlate power at tt, 308 uW in the
clean-clone CI run of 9469aa5.

Results
-------

The figures are from `signoff sim flow/pair.toml` on commit 4caeac6, one run at each corner and 30
seeded samples of iq_match at tt.

=======================================  ============  ==============  ==============  ==============
row                                      limit         tt              ss_cold         ff_hot
=======================================  ============  ==============  ==============  ==============
sign errors of both channels (iq_sign)   0             0               0               0
I's outputs at the dumps                               30.7, -27.0 mV  33.6, -29.9 mV  29.4, -25.1 mV
Q's outputs at the dumps                               52.0, -48.3 mV  56.9, -53.3 mV  49.5, -45.2 mV
gain of I, gain of Q                                   2.311, 2.317    2.540, 2.545    2.178, 2.186
gain ratio, Q over I (iq_gain_ratio)     0.99 to 1.01  1.0028          1.0019          1.0038
VDDA power (iq_power)                    800 uW        557 uW          463 uW          669 uW
power over the single channel's                        1.81
crosstalk (iq_crosstalk)                 0.5%          0.089%          0.065%          0.114%
Q's residual (iq_residual)               5 mV          1.90 mV         1.88 mV         2.17 mV
gain ratio sigma, 30 samples (iq_match)  0.5%          1.72%
=======================================  ============  ==============  ==============  ==============

The channels' gains at tt are about 4% above the single channel's 2.226, which correlate gives on
the same commit (56.8 mV and -54.5 mV at 25 mV, and 308 uW). These runs do not show the cause.

Q's output moves against I's in iq_crosstalk. Q's residual is about twice the single channel's
1.04 mV at tt (residual testbench). The two cores reset through one VCM pin, but these runs do not
separate that from other causes.

The gain ratio sigma is not met. In iq_match the gains of I and Q have sigmas of 1.60% and 1.41%
and are correlated by 0.34. Each core's step per chip shows about 2% of sigma from the first chip
on, which points to the core's chip transfer rather than to the short testbench. The ratios
of the 30 samples lie from 96.1% to 102.8%.

CPU time
--------

Each figure is the elapsed time of one single-threaded ngspice run on a machine shared with other
runs, which ps showed within 2% of its CPU time. The 30 samples of iq_match took 1413 s together.

=================  ======  =======  ======  ============
testbench          tt      ss_cold  ff_hot  per chip, tt
=================  ======  =======  ======  ============
iq_sign            340 s   360 s    359 s   1.33 s
iq_crosstalk       352 s   316 s    328 s   1.37 s
iq_match, sample   47 s                     1.39 s
=================  ======  =======  ======  ============

Supply and linearity at ss_cold
-------------------------------

`make pair-checks` runs the single channel's supply and linearity testbenches on the pair at
ss_cold, where the single channel has its largest linearity deviation.

The supply testbench puts 50 mV on both channels and reads three bits, one clean and one with each
timing of the 50 mV square ripple on VDDA. The linearity testbench runs nine points of one period
each, I at -100 mV to +100 mV in 25 mV steps and Q at the negative of I's input, so each channel
gets the full sweep. The figures are from `make pair-checks` on commit 4caeac6.

==========================================  ========  =========  =========
figure at ss_cold                           limit     I          Q
==========================================  ========  =========  =========
output error with 50 mV supply ripple       3 mV      0.95 mV    0.95 mV
error with ripple on the clock rise                   0.51 mV    0.51 mV
error with ripple 7.8 ns later                        0.95 mV    0.95 mV
best-fit deviation, % of full scale         2%        0.27%      0.27%
full scale (output at +100 mV)                        254 mV     254 mV
output at zero input                                  1.72 mV    1.72 mV
==========================================  ========  =========  =========

With no mismatch and equal inputs the two channels read the same to the last printed digit, and
the mirrored linearity sweep gives each channel the other's points. The supply error is about
three times the single channel's 0.29 mV at ss_cold and stays within its 3 mV limit. The supply
run took 437 s and the nine linearity points 1375 s together, three at a time.
