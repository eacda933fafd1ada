* despread core: switch and capacitor network with its two level shifters
.subckt core VINP VINN VCM VOUTP VOUTN VBP
+ p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb VDDA VSSA

* input switches
* 2 um keeps (500 ohm + ron) (cx + (1 + g) cs) near 1.1 ns at ss with the 380 fF cs, six time
* constants of the 7 ns sampling phase, since a wider switch adds to cx. the pmos is minimum
* since it barely conducts at 0.4 V and only adds to cx
xs1 xp VINP p1 p1b VDDA VSSA tgate wn=2 wp=0.42
xs2 xp VINN p2 p2b VDDA VSSA tgate wn=2 wp=0.42
xs3 xn VINN p1 p1b VDDA VSSA tgate wn=2 wp=0.42
xs4 xn VINP p2 p2b VDDA VSSA tgate wn=2 wp=0.42

* integration switches
xs5 xp VOUTP p4 p4b VDDA VSSA tgate wn=2 wp=0.42
xs6 xn VOUTN p4 p4b VDDA VSSA tgate wn=2 wp=0.42

* shifter inputs, crossed in sampling and own output in p4
* minimum size, since each adds to cin
xs7 sp xn ps psb VDDA VSSA tgate wn=0.42 wp=0.42
xs8 sn xp ps psb VDDA VSSA tgate wn=0.42 wp=0.42
xs9 sp VOUTP p4 p4b VDDA VSSA tgate wn=0.42 wp=0.42
xs10 sn VOUTN p4 p4b VDDA VSSA tgate wn=0.42 wp=0.42

* bottom-plate switches
* y sits at 0.7 V to 1.25 V. the yswitch cell's low-threshold pfet has its well on the shifter
* side and conducts near 0.95 V at ss_cold, where a pfet with its well at VDDA barely does
xs11 yp lp pe peb VSSA yswitch
xs12 yn ln pe peb VSSA yswitch

* charge-error cancellation, small since it only equalises cx
xs13 xp xn p3 p3b VDDA VSSA tgate wn=1 wp=0.42

* output reset
* the cross switch sets ron cl / 2 near 0.5 ns at ss for the 32.8 pf loads, the common mode
* follows slower
xs14 VOUTP VCM pr prb VDDA VSSA tgate wn=18 wp=4
xs15 VOUTN VCM pr prb VDDA VSSA tgate wn=18 wp=4
xs16 VOUTP VOUTN pr prb VDDA VSSA tgate wn=54 wp=9

* sampling capacitors, bottom plate (c1) on y
* two 9.6 um units a side (380 fF) in a row A B B A. the drawn wiring leaks about 40 fF a
* chip from x and the shifter inputs, and cs twice the first 190 fF keeps the ceiling g / (1 - a)
* above 8 against it
xcsp1 xp yp sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6 mult=1
xcsp2 xp yp sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6 mult=1
xcsn1 xn yn sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6 mult=1
xcsn2 xn yn sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6 mult=1

* load capacitors, eighteen 1.82 pF units a side for 32.8 pF
* the leak sets 1 - a, so cl grows with cs to hold the chip weighting a^126 near 0.78, where
* the gain r (1 - a^127) keeps a margin above 2. eighteen a side fill a 6 x 6 array with one
* centroid
xclp1 VOUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xclp2 VOUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xclp3 VOUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xclp4 VOUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xclp5 VOUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xclp6 VOUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xclp7 VOUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xclp8 VOUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xclp9 VOUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xclp10 VOUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xclp11 VOUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xclp12 VOUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xclp13 VOUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xclp14 VOUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xclp15 VOUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xclp16 VOUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xclp17 VOUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xclp18 VOUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xcln1 VOUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xcln2 VOUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xcln3 VOUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xcln4 VOUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xcln5 VOUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xcln6 VOUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xcln7 VOUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xcln8 VOUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xcln9 VOUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xcln10 VOUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xcln11 VOUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xcln12 VOUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xcln13 VOUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xcln14 VOUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xcln15 VOUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xcln16 VOUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xcln17 VOUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1
xcln18 VOUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 mult=1

* level shifters, each driven from the other side in sampling
xlsp sp lp VBP VDDA VSSA lshift
xlsn sn ln VBP VDDA VSSA lshift

.ends core
