Shifter margin, trial 1: shifter bias
=====================================

The shifter bias was raised from 45 uA (nine units) to 70, 80 and 90 uA (fourteen, sixteen and
eighteen units) on the extraction of the drawn core with its netlist edited, and the settling
testbench was run against the p4 of 6.62 ns at tt, 6.10 ns at ss_cold and 6.89 ns at ff_hot.

=========  =======  ========  ========
bias       tt (ns)  ss_cold   ff_hot
=========  =======  ========  ========
45 uA      10.15    10.73     10.65
70 uA      6.56
80 uA      5.60     11.02     6.48
90 uA      4.74     10.71     5.86
=========  =======  ========  ========

The figures are the shifter's 0.1% settling time of its worst step. 80 uA closes the margin at tt
and ff_hot and costs about 130 uW at tt. At ss_cold the restoring of the floating shifter input
sets the settling, so more current does not close it there. None of the variants is in the design.
