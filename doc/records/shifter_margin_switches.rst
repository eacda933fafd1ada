Shifter margin, trial 2: switch sizes
=====================================

With the shifter at 45 uA, the shifter input switches xs9 and xs10 were widened to 2 um, and in a
second run the integration switches xs5 and xs6 were given a 4 um NMOS, each alone, on the
extraction of the drawn core with its netlist edited (testbench settling, tt).

==================================  ==============================
variant                             0.1% settling at tt (ns)
==================================  ==============================
present core                        10.15
xs9 and xs10 at 2 um                11.81
xs5 and xs6 NMOS at 4 um            9.59
==================================  ==============================

The wider input switch adds to the shifter's input capacitance and settles later. The wider
integration switch gains 0.56 ns against a shortfall of 3.5 ns. Neither is in the design.
