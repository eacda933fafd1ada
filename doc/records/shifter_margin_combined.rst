Shifter margin, trial 3: bias and switches together
===================================================

At ss_cold, where the margin is worst, 90 uA of shifter bias was combined with xs9 and xs10 at
2 um, and then also with xs5 and xs6 at a 4 um NMOS, on the extraction of the drawn core with its
netlist edited (testbench settling, p4 of 6.10 ns).

==================================================  ===========================
variant                                             0.1% settling at ss_cold
==================================================  ===========================
90 uA, xs9 and xs10 at 2 um                         8.08 ns
90 uA, xs9 and xs10 at 2 um, xs5 and xs6 at 4 um    6.78 ns
==================================================  ===========================

The best variant misses by 0.68 ns, for twice the shifter current. The error is one exponential
from the follower's gm against about 0.6 pF, and 0.1% needs about four times the current, which the
power rows cannot carry. The error is linear and part of the measured chip transfer, so the budget
is held on the matched gain against the clock duty (row duty_gain), and this row stays printed as
unmet. None of the variants is in the design.
