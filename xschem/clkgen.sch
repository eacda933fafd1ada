v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=PN}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=DUMP}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=p1}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=p1b}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=p2}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=p2b}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=ps}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=psb}
C {devices/opin.sym} -400 -220 0 0 {name=p10 lab=pe}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=peb}
C {devices/opin.sym} -400 -180 0 0 {name=p12 lab=p3}
C {devices/opin.sym} -400 -160 0 0 {name=p13 lab=p3b}
C {devices/opin.sym} -400 -140 0 0 {name=p14 lab=p4}
C {devices/opin.sym} -400 -120 0 0 {name=p15 lab=p4b}
C {devices/opin.sym} -400 -100 0 0 {name=p16 lab=pr}
C {devices/opin.sym} -400 -80 0 0 {name=p17 lab=prb}
C {devices/opin.sym} -400 -60 0 0 {name=p18 lab=pk}
C {devices/iopin.sym} -400 -40 0 0 {name=p19 lab=VDDA}
C {devices/iopin.sym} -400 -20 0 0 {name=p20 lab=VSSA}
C {clkgen_inv.sym} -100 0 0 0 {name=x1 wn=0.84 wp=1.68 l=0.15}
C {devices/lab_pin.sym} -160 -10 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -40 -10 0 1 {name=l2 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} -160 10 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -40 10 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {clock input, fanout of three} -140 35 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 400 0 0 0 {name=x2 wn=0.84 wp=1.68 l=0.15}
C {devices/lab_pin.sym} 340 -10 0 0 {name=l5 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 460 -10 0 1 {name=l6 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 340 10 0 0 {name=l7 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 460 10 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {drives the p4 gate and the delay line} 360 35 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 900 0 0 0 {name=x3 wn=0.42 wp=0.84 l=0.3}
C {devices/lab_pin.sym} 840 -10 0 0 {name=l9 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 960 -10 0 1 {name=l10 sig_type=std_logic lab=g1a}
C {devices/lab_pin.sym} 840 10 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 10 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {long channel sets the gaps around sampling} 860 35 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 1400 0 0 0 {name=x4 wn=0.42 wp=0.84 l=0.3}
C {devices/lab_pin.sym} 1340 -10 0 0 {name=l13 sig_type=std_logic lab=g1a}
C {devices/lab_pin.sym} 1460 -10 0 1 {name=l14 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 1340 10 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1460 10 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {long channel, same delay element} 1360 35 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 1900 0 0 0 {name=x5 wn=0.84 wp=1.68 l=0.15}
C {devices/lab_pin.sym} 1840 -10 0 0 {name=l17 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 1960 -10 0 1 {name=l18 sig_type=std_logic lab=t1n}
C {devices/lab_pin.sym} 1840 10 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1960 10 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {fanout of six} 1860 35 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 2400 0 0 0 {name=x6 wn=0.42 wp=0.84 l=0.4}
C {devices/lab_pin.sym} 2340 -10 0 0 {name=l21 sig_type=std_logic lab=t1n}
C {devices/lab_pin.sym} 2460 -10 0 1 {name=l22 sig_type=std_logic lab=g2a}
C {devices/lab_pin.sym} 2340 10 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2460 10 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {long channel sets the gap before p3} 2360 35 0 0 0.2 0.2 {}
C {clkgen_inv.sym} -100 200 0 0 {name=x7 wn=0.42 wp=0.84 l=0.4}
C {devices/lab_pin.sym} -160 190 0 0 {name=l25 sig_type=std_logic lab=g2a}
C {devices/lab_pin.sym} -40 190 0 1 {name=l26 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} -160 210 0 0 {name=l27 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -40 210 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {long channel, same delay element} -140 235 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 400 200 0 0 {name=x8 wn=0.42 wp=0.84 l=0.15}
C {devices/lab_pin.sym} 340 190 0 0 {name=l29 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 460 190 0 1 {name=l30 sig_type=std_logic lab=t2p}
C {devices/lab_pin.sym} 340 210 0 0 {name=l31 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 460 210 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {min size, restores the edge} 360 235 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 900 200 0 0 {name=x9 wn=0.42 wp=0.84 l=0.5}
C {devices/lab_pin.sym} 840 190 0 0 {name=l33 sig_type=std_logic lab=t2p}
C {devices/lab_pin.sym} 960 190 0 1 {name=l34 sig_type=std_logic lab=w3a}
C {devices/lab_pin.sym} 840 210 0 0 {name=l35 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 210 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {long channel sets the p3 width} 860 235 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 1400 200 0 0 {name=x10 wn=0.42 wp=0.84 l=0.5}
C {devices/lab_pin.sym} 1340 190 0 0 {name=l37 sig_type=std_logic lab=w3a}
C {devices/lab_pin.sym} 1460 190 0 1 {name=l38 sig_type=std_logic lab=w3b}
C {devices/lab_pin.sym} 1340 210 0 0 {name=l39 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1460 210 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {long channel, same delay element} 1360 235 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 1900 200 0 0 {name=x11 wn=0.42 wp=0.84 l=0.15}
C {devices/lab_pin.sym} 1840 190 0 0 {name=l41 sig_type=std_logic lab=w3b}
C {devices/lab_pin.sym} 1960 190 0 1 {name=l42 sig_type=std_logic lab=t3n}
C {devices/lab_pin.sym} 1840 210 0 0 {name=l43 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1960 210 0 1 {name=l44 sig_type=std_logic lab=VSSA}
T {min size, restores the edge} 1860 235 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 2400 200 0 0 {name=x12 wn=0.42 wp=0.84 l=0.35}
C {devices/lab_pin.sym} 2340 190 0 0 {name=l45 sig_type=std_logic lab=t3n}
C {devices/lab_pin.sym} 2460 190 0 1 {name=l46 sig_type=std_logic lab=g4a}
C {devices/lab_pin.sym} 2340 210 0 0 {name=l47 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2460 210 0 1 {name=l48 sig_type=std_logic lab=VSSA}
T {long channel sets the gap before p4} 2360 235 0 0 0.2 0.2 {}
C {clkgen_inv.sym} -100 400 0 0 {name=x13 wn=0.42 wp=0.84 l=0.35}
C {devices/lab_pin.sym} -160 390 0 0 {name=l49 sig_type=std_logic lab=g4a}
C {devices/lab_pin.sym} -40 390 0 1 {name=l50 sig_type=std_logic lab=g4b}
C {devices/lab_pin.sym} -160 410 0 0 {name=l51 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -40 410 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {long channel, same delay element} -140 435 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 400 400 0 0 {name=x14 wn=0.42 wp=0.84 l=0.15}
C {devices/lab_pin.sym} 340 390 0 0 {name=l53 sig_type=std_logic lab=g4b}
C {devices/lab_pin.sym} 460 390 0 1 {name=l54 sig_type=std_logic lab=t4p}
C {devices/lab_pin.sym} 340 410 0 0 {name=l55 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 460 410 0 1 {name=l56 sig_type=std_logic lab=VSSA}
T {min size, restores the edge} 360 435 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 900 400 0 0 {name=x15 wn=0.42 wp=0.84 l=0.9}
C {devices/lab_pin.sym} 840 390 0 0 {name=l57 sig_type=std_logic lab=t1n}
C {devices/lab_pin.sym} 960 390 0 1 {name=l58 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 840 410 0 0 {name=l59 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 410 0 1 {name=l60 sig_type=std_logic lab=VSSA}
T {long channel sets the pk width} 860 435 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 1400 400 0 0 {name=x16 wn=0.42 wp=0.84 l=0.9}
C {devices/lab_pin.sym} 1340 390 0 0 {name=l61 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 1460 390 0 1 {name=l62 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 1340 410 0 0 {name=l63 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1460 410 0 1 {name=l64 sig_type=std_logic lab=VSSA}
T {long channel, same delay element} 1360 435 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 1900 400 0 0 {name=x17 wn=0.42 wp=0.84 l=0.9}
C {devices/lab_pin.sym} 1840 390 0 0 {name=l65 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 1960 390 0 1 {name=l66 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 1840 410 0 0 {name=l67 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1960 410 0 1 {name=l68 sig_type=std_logic lab=VSSA}
T {long channel, same delay element} 1860 435 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 2400 400 0 0 {name=x18 wn=0.42 wp=0.84 l=0.9}
C {devices/lab_pin.sym} 2340 390 0 0 {name=l69 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 2460 390 0 1 {name=l70 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 2340 410 0 0 {name=l71 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2460 410 0 1 {name=l72 sig_type=std_logic lab=VSSA}
T {long channel, same delay element} 2360 435 0 0 0.2 0.2 {}
C {clkgen_inv.sym} -100 600 0 0 {name=x19 wn=0.42 wp=0.84 l=0.15}
C {devices/lab_pin.sym} -160 590 0 0 {name=l73 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} -40 590 0 1 {name=l74 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} -160 610 0 0 {name=l75 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -40 610 0 1 {name=l76 sig_type=std_logic lab=VSSA}
T {min size, restores the edge} -140 635 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 400 600 0 0 {name=x20 wn=0.42 wp=0.84 l=0.4}
C {devices/lab_pin.sym} 340 590 0 0 {name=l77 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} 460 590 0 1 {name=l78 sig_type=std_logic lab=k5}
C {devices/lab_pin.sym} 340 610 0 0 {name=l79 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 460 610 0 1 {name=l80 sig_type=std_logic lab=VSSA}
T {long channel sets the gap from pk to pr} 360 635 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 900 600 0 0 {name=x21 wn=0.42 wp=0.84 l=0.4}
C {devices/lab_pin.sym} 840 590 0 0 {name=l81 sig_type=std_logic lab=k5}
C {devices/lab_pin.sym} 960 590 0 1 {name=l82 sig_type=std_logic lab=k6}
C {devices/lab_pin.sym} 840 610 0 0 {name=l83 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 610 0 1 {name=l84 sig_type=std_logic lab=VSSA}
T {long channel, same delay element} 860 635 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 1400 600 0 0 {name=x22 wn=0.42 wp=0.84 l=0.15}
C {devices/lab_pin.sym} 1340 590 0 0 {name=l85 sig_type=std_logic lab=k6}
C {devices/lab_pin.sym} 1460 590 0 1 {name=l86 sig_type=std_logic lab=k2n}
C {devices/lab_pin.sym} 1340 610 0 0 {name=l87 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1460 610 0 1 {name=l88 sig_type=std_logic lab=VSSA}
T {min size, restores the edge} 1360 635 0 0 0.2 0.2 {}
C {clkgen_latch.sym} 1900 600 0 0 {name=x23}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l89 sig_type=std_logic lab=PN}
C {devices/lab_pin.sym} 1840 590 0 0 {name=l90 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 1840 610 0 0 {name=l91 sig_type=std_logic lab=p4b}
C {devices/lab_pin.sym} 1960 570 0 1 {name=l92 sig_type=std_logic lab=pnh}
C {devices/lab_pin.sym} 1960 590 0 1 {name=l93 sig_type=std_logic lab=pnl}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l94 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1960 610 0 1 {name=l95 sig_type=std_logic lab=VSSA}
T {transparent while p4 is high} 1860 655 0 0 0.2 0.2 {}
C {clkgen_latch.sym} 2400 600 0 0 {name=x24}
C {devices/lab_pin.sym} 2340 570 0 0 {name=l96 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 2340 590 0 0 {name=l97 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 2340 610 0 0 {name=l98 sig_type=std_logic lab=p4b}
C {devices/lab_pin.sym} 2460 570 0 1 {name=l99 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 2460 590 0 1 {name=l100 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 2340 630 0 0 {name=l101 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2460 610 0 1 {name=l102 sig_type=std_logic lab=VSSA}
T {transparent while p4 is high} 2360 655 0 0 0.2 0.2 {}
C {clkgen_nor2.sym} -100 800 0 0 {name=x25 wn=0.84 wp=3.36}
C {devices/lab_pin.sym} -160 780 0 0 {name=l103 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} -160 800 0 0 {name=l104 sig_type=std_logic lab=t4p}
C {devices/lab_pin.sym} -40 780 0 1 {name=l105 sig_type=std_logic lab=pe_i}
C {devices/lab_pin.sym} -160 820 0 0 {name=l106 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -40 800 0 1 {name=l107 sig_type=std_logic lab=VSSA}
T {series pull-up at four times min width} -140 845 0 0 0.2 0.2 {}
C {clkgen_nand2.sym} 400 800 0 0 {name=x26 wn=0.84 wp=1.26}
C {devices/lab_pin.sym} 340 780 0 0 {name=l108 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 340 800 0 0 {name=l109 sig_type=std_logic lab=t4p}
C {devices/lab_pin.sym} 460 780 0 1 {name=l110 sig_type=std_logic lab=p4_i}
C {devices/lab_pin.sym} 340 820 0 0 {name=l111 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 460 800 0 1 {name=l112 sig_type=std_logic lab=VSSA}
T {series pair at twice min width} 360 845 0 0 0.2 0.2 {}
C {clkgen_nand2.sym} 900 800 0 0 {name=x27 wn=0.84 wp=1.26}
C {devices/lab_pin.sym} 840 780 0 0 {name=l113 sig_type=std_logic lab=t1n}
C {devices/lab_pin.sym} 840 800 0 0 {name=l114 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 780 0 1 {name=l115 sig_type=std_logic lab=ps_i}
C {devices/lab_pin.sym} 840 820 0 0 {name=l116 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 800 0 1 {name=l117 sig_type=std_logic lab=VSSA}
T {matches the p1 and p2 gates} 860 845 0 0 0.2 0.2 {}
C {clkgen_nand2.sym} 1400 800 0 0 {name=x28 wn=0.84 wp=1.26}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l118 sig_type=std_logic lab=t1n}
C {devices/lab_pin.sym} 1340 800 0 0 {name=l119 sig_type=std_logic lab=pnh}
C {devices/lab_pin.sym} 1460 780 0 1 {name=l120 sig_type=std_logic lab=p1_i}
C {devices/lab_pin.sym} 1340 820 0 0 {name=l121 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1460 800 0 1 {name=l122 sig_type=std_logic lab=VSSA}
T {series pair at twice min width} 1360 845 0 0 0.2 0.2 {}
C {clkgen_nand2.sym} 1900 800 0 0 {name=x29 wn=0.84 wp=1.26}
C {devices/lab_pin.sym} 1840 780 0 0 {name=l123 sig_type=std_logic lab=t1n}
C {devices/lab_pin.sym} 1840 800 0 0 {name=l124 sig_type=std_logic lab=pnl}
C {devices/lab_pin.sym} 1960 780 0 1 {name=l125 sig_type=std_logic lab=p2_i}
C {devices/lab_pin.sym} 1840 820 0 0 {name=l126 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1960 800 0 1 {name=l127 sig_type=std_logic lab=VSSA}
T {series pair at twice min width} 1860 845 0 0 0.2 0.2 {}
C {clkgen_nand2.sym} 2400 800 0 0 {name=x30 wn=0.84 wp=1.26}
C {devices/lab_pin.sym} 2340 780 0 0 {name=l128 sig_type=std_logic lab=t2p}
C {devices/lab_pin.sym} 2340 800 0 0 {name=l129 sig_type=std_logic lab=t3n}
C {devices/lab_pin.sym} 2460 780 0 1 {name=l130 sig_type=std_logic lab=p3_i}
C {devices/lab_pin.sym} 2340 820 0 0 {name=l131 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2460 800 0 1 {name=l132 sig_type=std_logic lab=VSSA}
T {series pair at twice min width} 2360 845 0 0 0.2 0.2 {}
C {clkgen_nand3.sym} -100 1000 0 0 {name=x31 wn=1.0 wp=0.84}
C {devices/lab_pin.sym} -160 970 0 0 {name=l133 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} -160 990 0 0 {name=l134 sig_type=std_logic lab=t1n}
C {devices/lab_pin.sym} -160 1010 0 0 {name=l135 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} -40 970 0 1 {name=l136 sig_type=std_logic lab=pk_i}
C {devices/lab_pin.sym} -160 1030 0 0 {name=l137 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -40 990 0 1 {name=l138 sig_type=std_logic lab=VSSA}
T {min pull-up, pk edges are not critical} -140 1055 0 0 0.2 0.2 {}
C {clkgen_nand3.sym} 400 1000 0 0 {name=x32 wn=1.5 wp=2.0}
C {devices/lab_pin.sym} 340 970 0 0 {name=l139 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 340 990 0 0 {name=l140 sig_type=std_logic lab=k2n}
C {devices/lab_pin.sym} 340 1010 0 0 {name=l141 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 460 970 0 1 {name=l142 sig_type=std_logic lab=pr_i}
C {devices/lab_pin.sym} 340 1030 0 0 {name=l143 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 460 990 0 1 {name=l144 sig_type=std_logic lab=VSSA}
T {wide, pr must fall soon after the clock} 360 1055 0 0 0.2 0.2 {}
C {clkgen_drv.sym} 900 1000 0 0 {name=x33 wan=1.0 wap=4.0 wtn=0.6 wtp=1.8 wn=1.4 wp=4.9 wnb=4.0 wpb=14.0 wkn=0.65 wkp=1.3}
C {devices/lab_pin.sym} 840 980 0 0 {name=l145 sig_type=std_logic lab=pe_i}
C {devices/lab_pin.sym} 960 980 0 1 {name=l146 sig_type=std_logic lab=pe}
C {devices/lab_pin.sym} 960 1000 0 1 {name=l147 sig_type=std_logic lab=peb}
C {devices/lab_pin.sym} 840 1000 0 0 {name=l148 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 1020 0 1 {name=l149 sig_type=std_logic lab=VSSA}
T {outputs sized for the y switch gates, 30 fF and 340 fF} 860 1045 0 0 0.2 0.2 {}
C {clkgen_drv.sym} 1400 1000 0 0 {name=x34 wan=0.42 wap=1.68 wtn=0.63 wtp=1.89 wn=1.4 wp=4.9 wnb=0.75 wpb=2.62 wkn=0.42 wkp=0.84}
C {devices/lab_pin.sym} 1340 980 0 0 {name=l150 sig_type=std_logic lab=p4_i}
C {devices/lab_pin.sym} 1460 980 0 1 {name=l151 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 1460 1000 0 1 {name=l152 sig_type=std_logic lab=p4b}
C {devices/lab_pin.sym} 1340 1000 0 0 {name=l153 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1460 1020 0 1 {name=l154 sig_type=std_logic lab=VSSA}
T {outputs sized for 28 fF and 15 fF} 1360 1045 0 0 0.2 0.2 {}
C {clkgen_drv.sym} 1900 1000 0 0 {name=x35 wan=0.42 wap=1.68 wtn=0.42 wtp=1.26 wn=0.7 wp=2.45 wnb=0.7 wpb=2.45 wkn=0.42 wkp=0.84}
C {devices/lab_pin.sym} 1840 980 0 0 {name=l155 sig_type=std_logic lab=ps_i}
C {devices/lab_pin.sym} 1960 980 0 1 {name=l156 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1960 1000 0 1 {name=l157 sig_type=std_logic lab=psb}
C {devices/lab_pin.sym} 1840 1000 0 0 {name=l158 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1960 1020 0 1 {name=l159 sig_type=std_logic lab=VSSA}
T {outputs sized for 12 fF and 12 fF} 1860 1045 0 0 0.2 0.2 {}
C {clkgen_drv.sym} 2400 1000 0 0 {name=x36 wan=0.42 wap=1.68 wtn=0.59 wtp=1.77 wn=1.3 wp=4.55 wnb=0.6 wpb=2.1 wkn=0.42 wkp=0.84}
C {devices/lab_pin.sym} 2340 980 0 0 {name=l160 sig_type=std_logic lab=p1_i}
C {devices/lab_pin.sym} 2460 980 0 1 {name=l161 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2460 1000 0 1 {name=l162 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 2340 1000 0 0 {name=l163 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2460 1020 0 1 {name=l164 sig_type=std_logic lab=VSSA}
T {outputs sized for 25 fF and 10 fF} 2360 1045 0 0 0.2 0.2 {}
C {clkgen_drv.sym} -100 1200 0 0 {name=x37 wan=0.42 wap=1.68 wtn=0.59 wtp=1.77 wn=1.3 wp=4.55 wnb=0.6 wpb=2.1 wkn=0.42 wkp=0.84}
C {devices/lab_pin.sym} -160 1180 0 0 {name=l165 sig_type=std_logic lab=p2_i}
C {devices/lab_pin.sym} -40 1180 0 1 {name=l166 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} -40 1200 0 1 {name=l167 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} -160 1200 0 0 {name=l168 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -40 1220 0 1 {name=l169 sig_type=std_logic lab=VSSA}
T {outputs sized for 25 fF and 10 fF} -140 1245 0 0 0.2 0.2 {}
C {clkgen_drv.sym} 400 1200 0 0 {name=x38 wan=0.42 wap=1.68 wtn=0.42 wtp=1.26 wn=0.6 wp=2.1 wnb=0.6 wpb=2.1 wkn=0.42 wkp=0.84}
C {devices/lab_pin.sym} 340 1180 0 0 {name=l170 sig_type=std_logic lab=p3_i}
C {devices/lab_pin.sym} 460 1180 0 1 {name=l171 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 460 1200 0 1 {name=l172 sig_type=std_logic lab=p3b}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l173 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 460 1220 0 1 {name=l174 sig_type=std_logic lab=VSSA}
T {outputs sized for 10 fF and 8 fF} 360 1245 0 0 0.2 0.2 {}
C {clkgen_drv.sym} 900 1200 0 0 {name=x39 wan=0.42 wap=1.68 wtn=1.8 wtp=5.4 wn=4.0 wp=14.0 wnb=1.3 wpb=4.55 wkn=0.65 wkp=1.3}
C {devices/lab_pin.sym} 840 1180 0 0 {name=l175 sig_type=std_logic lab=pr_i}
C {devices/lab_pin.sym} 960 1180 0 1 {name=l176 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 960 1200 0 1 {name=l177 sig_type=std_logic lab=prb}
C {devices/lab_pin.sym} 840 1200 0 0 {name=l178 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 1220 0 1 {name=l179 sig_type=std_logic lab=VSSA}
T {outputs sized for 80 fF and 25 fF} 860 1245 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 1400 1200 0 0 {name=x40 wn=0.42 wp=0.84 l=0.2}
C {devices/lab_pin.sym} 1340 1190 0 0 {name=l180 sig_type=std_logic lab=pk_i}
C {devices/lab_pin.sym} 1460 1190 0 1 {name=l181 sig_type=std_logic lab=pk1}
C {devices/lab_pin.sym} 1340 1210 0 0 {name=l182 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1460 1210 0 1 {name=l183 sig_type=std_logic lab=VSSA}
T {matches the pk delay to the drivers} 1360 1235 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 1900 1200 0 0 {name=x41 wn=0.42 wp=0.84 l=0.2}
C {devices/lab_pin.sym} 1840 1190 0 0 {name=l184 sig_type=std_logic lab=pk1}
C {devices/lab_pin.sym} 1960 1190 0 1 {name=l185 sig_type=std_logic lab=pk2}
C {devices/lab_pin.sym} 1840 1210 0 0 {name=l186 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1960 1210 0 1 {name=l187 sig_type=std_logic lab=VSSA}
T {long channel, same delay element} 1860 1235 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 2400 1200 0 0 {name=x42 wn=1.0 wp=3.5 l=0.15}
C {devices/lab_pin.sym} 2340 1190 0 0 {name=l188 sig_type=std_logic lab=pk2}
C {devices/lab_pin.sym} 2460 1190 0 1 {name=l189 sig_type=std_logic lab=pk}
C {devices/lab_pin.sym} 2340 1210 0 0 {name=l190 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2460 1210 0 1 {name=l191 sig_type=std_logic lab=VSSA}
T {sized for 20 fF} 2360 1235 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 -600 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 -630 0 0 {name=l192 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 3000 -570 0 0 {name=l193 sig_type=std_logic lab=VSSA}
T {wire load} 3020 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 -600 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3200 -630 0 0 {name=l194 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 3200 -570 0 0 {name=l195 sig_type=std_logic lab=VSSA}
T {wire load} 3220 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 3400 -600 0 0 {name=C3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3400 -630 0 0 {name=l196 sig_type=std_logic lab=t1n}
C {devices/lab_pin.sym} 3400 -570 0 0 {name=l197 sig_type=std_logic lab=VSSA}
T {wire load} 3420 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 -600 0 0 {name=C4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3600 -630 0 0 {name=l198 sig_type=std_logic lab=t2p}
C {devices/lab_pin.sym} 3600 -570 0 0 {name=l199 sig_type=std_logic lab=VSSA}
T {wire load} 3620 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 3800 -600 0 0 {name=C5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3800 -630 0 0 {name=l200 sig_type=std_logic lab=t3n}
C {devices/lab_pin.sym} 3800 -570 0 0 {name=l201 sig_type=std_logic lab=VSSA}
T {wire load} 3820 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 4000 -600 0 0 {name=C6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4000 -630 0 0 {name=l202 sig_type=std_logic lab=t4p}
C {devices/lab_pin.sym} 4000 -570 0 0 {name=l203 sig_type=std_logic lab=VSSA}
T {wire load} 4020 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 -450 0 0 {name=C7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 -480 0 0 {name=l204 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} 3000 -420 0 0 {name=l205 sig_type=std_logic lab=VSSA}
T {wire load} 3020 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 -450 0 0 {name=C8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3200 -480 0 0 {name=l206 sig_type=std_logic lab=k2n}
C {devices/lab_pin.sym} 3200 -420 0 0 {name=l207 sig_type=std_logic lab=VSSA}
T {wire load} 3220 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 3400 -450 0 0 {name=C9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3400 -480 0 0 {name=l208 sig_type=std_logic lab=pnh}
C {devices/lab_pin.sym} 3400 -420 0 0 {name=l209 sig_type=std_logic lab=VSSA}
T {wire load} 3420 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 -450 0 0 {name=C10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3600 -480 0 0 {name=l210 sig_type=std_logic lab=pnl}
C {devices/lab_pin.sym} 3600 -420 0 0 {name=l211 sig_type=std_logic lab=VSSA}
T {wire load} 3620 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 3800 -450 0 0 {name=C11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3800 -480 0 0 {name=l212 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 3800 -420 0 0 {name=l213 sig_type=std_logic lab=VSSA}
T {wire load} 3820 -460 0 0 0.2 0.2 {}
C {devices/opin.sym} -400 0 0 0 {name=p21 lab=hr}
C {devices/opin.sym} -400 20 0 0 {name=p22 lab=hrb}
C {devices/opin.sym} -400 40 0 0 {name=p23 lab=hs}
C {devices/opin.sym} -400 60 0 0 {name=p24 lab=hsb}
C {clkgen_latch.sym} -100 1400 0 0 {name=x43}
C {devices/lab_pin.sym} -160 1370 0 0 {name=l214 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} -160 1390 0 0 {name=l215 sig_type=std_logic lab=p4b}
C {devices/lab_pin.sym} -160 1410 0 0 {name=l216 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} -40 1370 0 1 {name=l217 sig_type=std_logic lab=dump_prev}
C {devices/lab_pin.sym} -40 1390 0 1 {name=l218 sig_type=std_logic lab=dump_prevb}
C {devices/lab_pin.sym} -160 1430 0 0 {name=l219 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -40 1410 0 1 {name=l220 sig_type=std_logic lab=VSSA}
T {DUMP of the previous period, closed while p4 is high} -140 1455 0 0 0.2 0.2 {}
C {clkgen_nand2.sym} 400 1400 0 0 {name=x44 wn=0.84 wp=1.26}
C {devices/lab_pin.sym} 340 1380 0 0 {name=l221 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l222 sig_type=std_logic lab=dump_prevb}
C {devices/lab_pin.sym} 460 1380 0 1 {name=l223 sig_type=std_logic lab=first_b}
C {devices/lab_pin.sym} 340 1420 0 0 {name=l224 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 460 1400 0 1 {name=l225 sig_type=std_logic lab=VSSA}
T {low from DUMP to the end of the dump period} 360 1445 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 900 1400 0 0 {name=x45 wn=0.42 wp=0.84 l=0.9}
C {devices/lab_pin.sym} 840 1390 0 0 {name=l226 sig_type=std_logic lab=first_b}
C {devices/lab_pin.sym} 960 1390 0 1 {name=l227 sig_type=std_logic lab=h1a}
C {devices/lab_pin.sym} 840 1410 0 0 {name=l228 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 1410 0 1 {name=l229 sig_type=std_logic lab=VSSA}
T {long channel sets the hr width} 860 1435 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 1400 1400 0 0 {name=x46 wn=0.42 wp=0.84 l=0.9}
C {devices/lab_pin.sym} 1340 1390 0 0 {name=l230 sig_type=std_logic lab=h1a}
C {devices/lab_pin.sym} 1460 1390 0 1 {name=l231 sig_type=std_logic lab=h1b}
C {devices/lab_pin.sym} 1340 1410 0 0 {name=l232 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1460 1410 0 1 {name=l233 sig_type=std_logic lab=VSSA}
T {long channel, same delay element} 1360 1435 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 1900 1400 0 0 {name=x47 wn=0.42 wp=0.84 l=0.9}
C {devices/lab_pin.sym} 1840 1390 0 0 {name=l234 sig_type=std_logic lab=h1b}
C {devices/lab_pin.sym} 1960 1390 0 1 {name=l235 sig_type=std_logic lab=h1c}
C {devices/lab_pin.sym} 1840 1410 0 0 {name=l236 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1960 1410 0 1 {name=l237 sig_type=std_logic lab=VSSA}
T {long channel, same delay element} 1860 1435 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 2400 1400 0 0 {name=x48 wn=0.42 wp=0.84 l=0.15}
C {devices/lab_pin.sym} 2340 1390 0 0 {name=l238 sig_type=std_logic lab=h1c}
C {devices/lab_pin.sym} 2460 1390 0 1 {name=l239 sig_type=std_logic lab=hr_stop}
C {devices/lab_pin.sym} 2340 1410 0 0 {name=l240 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2460 1410 0 1 {name=l241 sig_type=std_logic lab=VSSA}
T {min size, restores the edge} 2360 1435 0 0 0.2 0.2 {}
C {clkgen_inv.sym} -100 1600 0 0 {name=x49 wn=0.42 wp=0.84 l=0.45}
C {devices/lab_pin.sym} -160 1590 0 0 {name=l242 sig_type=std_logic lab=hr_stop}
C {devices/lab_pin.sym} -40 1590 0 1 {name=l243 sig_type=std_logic lab=h2a}
C {devices/lab_pin.sym} -160 1610 0 0 {name=l244 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -40 1610 0 1 {name=l245 sig_type=std_logic lab=VSSA}
T {long channel sets the gap from hr to hs} -140 1635 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 400 1600 0 0 {name=x50 wn=0.42 wp=0.84 l=0.45}
C {devices/lab_pin.sym} 340 1590 0 0 {name=l246 sig_type=std_logic lab=h2a}
C {devices/lab_pin.sym} 460 1590 0 1 {name=l247 sig_type=std_logic lab=h2b}
C {devices/lab_pin.sym} 340 1610 0 0 {name=l248 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 460 1610 0 1 {name=l249 sig_type=std_logic lab=VSSA}
T {long channel, same delay element} 360 1635 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 900 1600 0 0 {name=x51 wn=0.42 wp=0.84 l=0.15}
C {devices/lab_pin.sym} 840 1590 0 0 {name=l250 sig_type=std_logic lab=h2b}
C {devices/lab_pin.sym} 960 1590 0 1 {name=l251 sig_type=std_logic lab=hs_start}
C {devices/lab_pin.sym} 840 1610 0 0 {name=l252 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 1610 0 1 {name=l253 sig_type=std_logic lab=VSSA}
T {min size, restores the edge} 860 1635 0 0 0.2 0.2 {}
C {clkgen_nand3.sym} 1400 1600 0 0 {name=x52 wn=1.0 wp=1.26}
C {devices/lab_pin.sym} 1340 1570 0 0 {name=l254 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 1340 1590 0 0 {name=l255 sig_type=std_logic lab=dump_prevb}
C {devices/lab_pin.sym} 1340 1610 0 0 {name=l256 sig_type=std_logic lab=hr_stop}
C {devices/lab_pin.sym} 1460 1570 0 1 {name=l257 sig_type=std_logic lab=hr_i}
C {devices/lab_pin.sym} 1340 1630 0 0 {name=l258 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1460 1590 0 1 {name=l259 sig_type=std_logic lab=VSSA}
T {hr from DUMP until hr_stop falls} 1360 1655 0 0 0.2 0.2 {}
C {clkgen_nand3.sym} 1900 1600 0 0 {name=x53 wn=1.0 wp=1.26}
C {devices/lab_pin.sym} 1840 1570 0 0 {name=l260 sig_type=std_logic lab=hs_start}
C {devices/lab_pin.sym} 1840 1590 0 0 {name=l261 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 1840 1610 0 0 {name=l262 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1960 1570 0 1 {name=l263 sig_type=std_logic lab=hs_i}
C {devices/lab_pin.sym} 1840 1630 0 0 {name=l264 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1960 1590 0 1 {name=l265 sig_type=std_logic lab=VSSA}
T {raw CLK ends hs two stages ahead of p4} 1860 1655 0 0 0.2 0.2 {}
C {clkgen_drv.sym} -100 1800 0 0 {name=x54 wan=0.42 wap=1.68 wtn=0.9 wtp=2.7 wn=2.0 wp=7.0 wnb=0.75 wpb=2.62 wkn=0.42 wkp=0.84}
C {devices/lab_pin.sym} -160 1780 0 0 {name=l266 sig_type=std_logic lab=hr_i}
C {devices/lab_pin.sym} -40 1780 0 1 {name=l267 sig_type=std_logic lab=hr}
C {devices/lab_pin.sym} -40 1800 0 1 {name=l268 sig_type=std_logic lab=hrb}
C {devices/lab_pin.sym} -160 1800 0 0 {name=l269 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -40 1820 0 1 {name=l270 sig_type=std_logic lab=VSSA}
T {outputs sized for 45 fF and 17 fF} -140 1845 0 0 0.2 0.2 {}
C {clkgen_drv.sym} 400 1800 0 0 {name=x55 wan=0.42 wap=1.68 wtn=0.59 wtp=1.77 wn=1.3 wp=4.55 wnb=0.75 wpb=2.62 wkn=0.42 wkp=0.84}
C {devices/lab_pin.sym} 340 1780 0 0 {name=l271 sig_type=std_logic lab=hs_i}
C {devices/lab_pin.sym} 460 1780 0 1 {name=l272 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} 460 1800 0 1 {name=l273 sig_type=std_logic lab=hsb}
C {devices/lab_pin.sym} 340 1800 0 0 {name=l274 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 460 1820 0 1 {name=l275 sig_type=std_logic lab=VSSA}
T {outputs sized for 30 fF and 17 fF} 360 1845 0 0 0.2 0.2 {}
C {devices/capa.sym} 4000 -450 0 0 {name=C12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4000 -480 0 0 {name=l276 sig_type=std_logic lab=dump_prev}
C {devices/lab_pin.sym} 4000 -420 0 0 {name=l277 sig_type=std_logic lab=VSSA}
T {wire load} 4020 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 -300 0 0 {name=C13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 -330 0 0 {name=l278 sig_type=std_logic lab=first_b}
C {devices/lab_pin.sym} 3000 -270 0 0 {name=l279 sig_type=std_logic lab=VSSA}
T {wire load} 3020 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 -300 0 0 {name=C14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3200 -330 0 0 {name=l280 sig_type=std_logic lab=hr_stop}
C {devices/lab_pin.sym} 3200 -270 0 0 {name=l281 sig_type=std_logic lab=VSSA}
T {wire load} 3220 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 3400 -300 0 0 {name=C15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3400 -330 0 0 {name=l282 sig_type=std_logic lab=hs_start}
C {devices/lab_pin.sym} 3400 -270 0 0 {name=l283 sig_type=std_logic lab=VSSA}
T {wire load} 3420 -310 0 0 0.2 0.2 {}
