v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
N 60 -10 200 -10 {}
N -200 -10 -60 -10 {}
N 100 -10 100 110 {}
N 100 110 300 110 {}
N 300 110 420 110 {}
N -100 410 -60 410 {}
N -100 430 -60 430 {}
N -200 390 -60 390 {}
N 60 390 160 390 {}
N 160 390 200 390 {}
N 60 410 180 410 {}
N 180 410 200 410 {}
N -100 830 -60 830 {}
N -100 850 -60 850 {}
N -200 810 -60 810 {}
N 60 810 160 810 {}
N 160 810 200 810 {}
N 60 830 200 830 {}
N 700 -10 840 -10 {}
N 960 -10 1100 -10 {}
N 320 -10 420 -10 {}
N 420 -10 580 -10 {}
N 1220 -10 1340 -10 {}
N 1340 -10 1380 -10 {}
N 540 200 580 200 {}
N 700 200 840 200 {}
N 960 200 1100 200 {}
N 1220 200 1340 200 {}
N 1340 200 1380 200 {}
N 540 410 580 410 {}
N 700 410 840 410 {}
N 960 410 1100 410 {}
N 1220 410 1340 410 {}
N 1340 410 1380 410 {}
N 540 620 580 620 {}
N 700 620 840 620 {}
N 960 620 1100 620 {}
N 1220 620 1340 620 {}
N 1340 620 1380 620 {}
N 540 830 580 830 {}
N 700 830 840 830 {}
N 960 830 1100 830 {}
N 1220 830 1360 830 {}
N 1480 830 1620 830 {}
N 1740 830 1860 830 {}
N 1860 830 1900 830 {}
N 540 1040 580 1040 {}
N 700 1040 840 1040 {}
N 960 1040 1100 1040 {}
N 1220 1040 1340 1040 {}
N 1340 1040 1380 1040 {}
N 540 1230 580 1230 {}
N 540 1250 580 1250 {}
N 540 1270 580 1270 {}
N 920 1230 940 1230 {}
N 700 1250 940 1250 {}
N 700 1230 740 1230 {}
N 740 1230 740 1170 {}
N 740 1170 820 1170 {}
N 820 1170 880 1170 {}
N 1360 1230 1500 1230 {}
N 1620 1230 1760 1230 {}
N 1880 1230 2020 1230 {}
N 1060 1230 1160 1230 {}
N 1160 1230 1240 1230 {}
N 2140 1230 2260 1230 {}
N 2260 1230 2300 1230 {}
N 540 1460 580 1460 {}
N 700 1460 840 1460 {}
N 960 1460 1100 1460 {}
N 1220 1460 1340 1460 {}
N 1340 1460 1380 1460 {}
N 2440 -20 2480 -20 {}
N 2440 0 2480 0 {}
N 2600 -20 2800 -20 {}
N 2920 -20 3000 -20 {}
N 2920 0 3000 0 {}
N 2440 190 2480 190 {}
N 2440 210 2480 210 {}
N 2600 190 2800 190 {}
N 2920 190 3000 190 {}
N 2920 210 3000 210 {}
N 2440 400 2480 400 {}
N 2440 420 2480 420 {}
N 2600 400 2800 400 {}
N 2920 400 3000 400 {}
N 2920 420 3000 420 {}
N 2440 610 2480 610 {}
N 2440 630 2480 630 {}
N 2600 610 2800 610 {}
N 2920 610 3000 610 {}
N 2920 630 3000 630 {}
N 2440 820 2480 820 {}
N 2440 840 2480 840 {}
N 2600 820 2800 820 {}
N 2920 820 3000 820 {}
N 2920 840 3000 840 {}
N 2440 1030 2480 1030 {}
N 2440 1050 2480 1050 {}
N 2600 1030 2800 1030 {}
N 2920 1030 3000 1030 {}
N 2920 1050 3000 1050 {}
N 2440 1230 2480 1230 {}
N 2440 1250 2480 1250 {}
N 2440 1270 2480 1270 {}
N 2600 1230 2800 1230 {}
N 2920 1230 3000 1230 {}
N 2920 1250 3000 1250 {}
N 2440 1440 2480 1440 {}
N 2440 1460 2480 1460 {}
N 2440 1480 2480 1480 {}
N 2920 1440 3060 1440 {}
N 3180 1440 3320 1440 {}
N 2600 1440 2800 1440 {}
N 3440 1440 3520 1440 {}
N 2440 1650 2480 1650 {}
N 2440 1670 2480 1670 {}
N 2440 1690 2480 1690 {}
N 2600 1650 2800 1650 {}
N 2920 1650 3000 1650 {}
N 2920 1670 3000 1670 {}
N 2440 1860 2480 1860 {}
N 2440 1880 2480 1880 {}
N 2440 1900 2480 1900 {}
N 2600 1860 2800 1860 {}
N 2920 1860 3000 1860 {}
N 2920 1880 3000 1880 {}
C {clkgen_inv.sym} 0 0 0 0 {name=x1 wn=0.84 wp=1.68 l=0.15}
C {devices/lab_pin.sym} -60 10 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 60 10 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 260 0 0 0 {name=x2 wn=0.84 wp=1.68 l=0.15}
C {devices/lab_pin.sym} 200 10 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 320 10 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {devices/ipin.sym} -200 -10 0 0 {name=p1 lab=CLK}
C {devices/lab_wire.sym} 100 -10 0 0 {name=l5 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 420 110 0 1 {name=l6 sig_type=std_logic lab=ckn}
C {devices/capa.sym} 300 140 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 170 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {clkgen_latch.sym} 0 420 0 0 {name=x23}
C {devices/lab_pin.sym} -60 450 0 0 {name=l8 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 60 430 0 1 {name=l9 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -100 410 0 0 {name=l10 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} -100 430 0 0 {name=l11 sig_type=std_logic lab=p4b}
C {devices/ipin.sym} -200 390 0 0 {name=p2 lab=PN}
C {devices/lab_pin.sym} 200 390 0 1 {name=l12 sig_type=std_logic lab=pnh}
C {devices/lab_pin.sym} 200 410 0 1 {name=l13 sig_type=std_logic lab=pnl}
C {devices/capa.sym} 160 360 2 0 {name=C9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 160 330 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 180 440 0 0 {name=C10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 180 470 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {clkgen_latch.sym} 0 840 0 0 {name=x24}
C {devices/lab_pin.sym} -60 870 0 0 {name=l16 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 60 850 0 1 {name=l17 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -100 830 0 0 {name=l18 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} -100 850 0 0 {name=l19 sig_type=std_logic lab=p4b}
C {devices/ipin.sym} -200 810 0 0 {name=p3 lab=DUMP}
C {devices/lab_pin.sym} 200 810 0 1 {name=l20 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 200 830 0 1 {name=l21 sig_type=std_logic lab=dl}
C {devices/capa.sym} 160 780 2 0 {name=C11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 160 750 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 640 0 0 0 {name=x3 wn=0.42 wp=0.84 l=0.3}
C {devices/lab_pin.sym} 580 10 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 700 10 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 900 0 0 0 {name=x4 wn=0.42 wp=0.84 l=0.3}
C {devices/lab_pin.sym} 840 10 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 10 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 750 -10 0 0 {name=l27 sig_type=std_logic lab=g1a}
C {clkgen_inv.sym} 1160 0 0 0 {name=x5 wn=0.84 wp=1.68 l=0.15}
C {devices/lab_pin.sym} 1100 10 0 0 {name=l28 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l29 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 1010 -10 0 0 {name=l30 sig_type=std_logic lab=g1b}
C {devices/lab_wire.sym} 370 -10 0 0 {name=l31 sig_type=std_logic lab=ck}
C {devices/capa.sym} 420 -40 2 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1380 -10 0 1 {name=l33 sig_type=std_logic lab=t1n}
C {devices/capa.sym} 1340 -40 2 0 {name=C3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1340 -70 0 1 {name=l34 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 640 210 0 0 {name=x6 wn=0.42 wp=0.84 l=0.4}
C {devices/lab_pin.sym} 580 220 0 0 {name=l35 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 700 220 0 1 {name=l36 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 540 200 0 0 {name=l37 sig_type=std_logic lab=t1n}
C {clkgen_inv.sym} 900 210 0 0 {name=x7 wn=0.42 wp=0.84 l=0.4}
C {devices/lab_pin.sym} 840 220 0 0 {name=l38 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 220 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 750 200 0 0 {name=l40 sig_type=std_logic lab=g2a}
C {clkgen_inv.sym} 1160 210 0 0 {name=x8 wn=0.42 wp=0.84 l=0.15}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l41 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l42 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 1010 200 0 0 {name=l43 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l44 sig_type=std_logic lab=t2p}
C {devices/capa.sym} 1340 170 2 0 {name=C4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1340 140 0 1 {name=l45 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 640 420 0 0 {name=x9 wn=0.42 wp=0.84 l=0.5}
C {devices/lab_pin.sym} 580 430 0 0 {name=l46 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 700 430 0 1 {name=l47 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 540 410 0 0 {name=l48 sig_type=std_logic lab=t2p}
C {clkgen_inv.sym} 900 420 0 0 {name=x10 wn=0.42 wp=0.84 l=0.5}
C {devices/lab_pin.sym} 840 430 0 0 {name=l49 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 430 0 1 {name=l50 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 750 410 0 0 {name=l51 sig_type=std_logic lab=w3a}
C {clkgen_inv.sym} 1160 420 0 0 {name=x11 wn=0.42 wp=0.84 l=0.15}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l52 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l53 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 1010 410 0 0 {name=l54 sig_type=std_logic lab=w3b}
C {devices/lab_pin.sym} 1380 410 0 1 {name=l55 sig_type=std_logic lab=t3n}
C {devices/capa.sym} 1340 380 2 0 {name=C5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1340 350 0 1 {name=l56 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 640 630 0 0 {name=x12 wn=0.42 wp=0.84 l=0.35}
C {devices/lab_pin.sym} 580 640 0 0 {name=l57 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 700 640 0 1 {name=l58 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 540 620 0 0 {name=l59 sig_type=std_logic lab=t3n}
C {clkgen_inv.sym} 900 630 0 0 {name=x13 wn=0.42 wp=0.84 l=0.35}
C {devices/lab_pin.sym} 840 640 0 0 {name=l60 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 640 0 1 {name=l61 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 750 620 0 0 {name=l62 sig_type=std_logic lab=g4a}
C {clkgen_inv.sym} 1160 630 0 0 {name=x14 wn=0.42 wp=0.84 l=0.15}
C {devices/lab_pin.sym} 1100 640 0 0 {name=l63 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l64 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 1010 620 0 0 {name=l65 sig_type=std_logic lab=g4b}
C {devices/lab_pin.sym} 1380 620 0 1 {name=l66 sig_type=std_logic lab=t4p}
C {devices/capa.sym} 1340 590 2 0 {name=C6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1340 560 0 1 {name=l67 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 640 840 0 0 {name=x15 wn=0.42 wp=0.84 l=0.9}
C {devices/lab_pin.sym} 580 850 0 0 {name=l68 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 700 850 0 1 {name=l69 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 540 830 0 0 {name=l70 sig_type=std_logic lab=t1n}
C {clkgen_inv.sym} 900 840 0 0 {name=x16 wn=0.42 wp=0.84 l=0.9}
C {devices/lab_pin.sym} 840 850 0 0 {name=l71 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 850 0 1 {name=l72 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 750 830 0 0 {name=l73 sig_type=std_logic lab=k1}
C {clkgen_inv.sym} 1160 840 0 0 {name=x17 wn=0.42 wp=0.84 l=0.9}
C {devices/lab_pin.sym} 1100 850 0 0 {name=l74 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l75 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 1010 830 0 0 {name=l76 sig_type=std_logic lab=k2}
C {clkgen_inv.sym} 1420 840 0 0 {name=x18 wn=0.42 wp=0.84 l=0.9}
C {devices/lab_pin.sym} 1360 850 0 0 {name=l77 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1480 850 0 1 {name=l78 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 1270 830 0 0 {name=l79 sig_type=std_logic lab=k3}
C {clkgen_inv.sym} 1680 840 0 0 {name=x19 wn=0.42 wp=0.84 l=0.15}
C {devices/lab_pin.sym} 1620 850 0 0 {name=l80 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1740 850 0 1 {name=l81 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 1530 830 0 0 {name=l82 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 1900 830 0 1 {name=l83 sig_type=std_logic lab=kp}
C {devices/capa.sym} 1860 800 2 0 {name=C7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1860 770 0 1 {name=l84 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 640 1050 0 0 {name=x20 wn=0.42 wp=0.84 l=0.4}
C {devices/lab_pin.sym} 580 1060 0 0 {name=l85 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 700 1060 0 1 {name=l86 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 540 1040 0 0 {name=l87 sig_type=std_logic lab=kp}
C {clkgen_inv.sym} 900 1050 0 0 {name=x21 wn=0.42 wp=0.84 l=0.4}
C {devices/lab_pin.sym} 840 1060 0 0 {name=l88 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 1060 0 1 {name=l89 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 750 1040 0 0 {name=l90 sig_type=std_logic lab=k5}
C {clkgen_inv.sym} 1160 1050 0 0 {name=x22 wn=0.42 wp=0.84 l=0.15}
C {devices/lab_pin.sym} 1100 1060 0 0 {name=l91 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 1060 0 1 {name=l92 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 1010 1040 0 0 {name=l93 sig_type=std_logic lab=k6}
C {devices/lab_pin.sym} 1380 1040 0 1 {name=l94 sig_type=std_logic lab=k2n}
C {devices/capa.sym} 1340 1010 2 0 {name=C8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1340 980 0 1 {name=l95 sig_type=std_logic lab=VSSA}
C {clkgen_latch.sym} 640 1260 0 0 {name=x43}
C {devices/lab_pin.sym} 580 1290 0 0 {name=l96 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 700 1270 0 1 {name=l97 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l98 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 540 1250 0 0 {name=l99 sig_type=std_logic lab=p4b}
C {devices/lab_pin.sym} 540 1270 0 0 {name=l100 sig_type=std_logic lab=p4}
C {clkgen_nand2.sym} 1000 1250 0 0 {name=x44 wn=0.84 wp=1.26}
C {devices/lab_pin.sym} 940 1270 0 0 {name=l101 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1060 1250 0 1 {name=l102 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l103 sig_type=std_logic lab=DUMP}
C {devices/lab_wire.sym} 850 1250 0 0 {name=l104 sig_type=std_logic lab=dump_prevb}
C {devices/lab_pin.sym} 880 1170 0 1 {name=l105 sig_type=std_logic lab=dump_prev}
C {devices/capa.sym} 820 1140 2 0 {name=C12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 1110 0 1 {name=l106 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 1300 1240 0 0 {name=x45 wn=0.42 wp=0.84 l=0.9}
C {devices/lab_pin.sym} 1240 1250 0 0 {name=l107 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1360 1250 0 1 {name=l108 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 1560 1240 0 0 {name=x46 wn=0.42 wp=0.84 l=0.9}
C {devices/lab_pin.sym} 1500 1250 0 0 {name=l109 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1620 1250 0 1 {name=l110 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 1410 1230 0 0 {name=l111 sig_type=std_logic lab=h1a}
C {clkgen_inv.sym} 1820 1240 0 0 {name=x47 wn=0.42 wp=0.84 l=0.9}
C {devices/lab_pin.sym} 1760 1250 0 0 {name=l112 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1880 1250 0 1 {name=l113 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 1670 1230 0 0 {name=l114 sig_type=std_logic lab=h1b}
C {clkgen_inv.sym} 2080 1240 0 0 {name=x48 wn=0.42 wp=0.84 l=0.15}
C {devices/lab_pin.sym} 2020 1250 0 0 {name=l115 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2140 1250 0 1 {name=l116 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 1930 1230 0 0 {name=l117 sig_type=std_logic lab=h1c}
C {devices/lab_wire.sym} 1110 1230 0 0 {name=l118 sig_type=std_logic lab=first_b}
C {devices/capa.sym} 1160 1200 2 0 {name=C13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 1170 0 1 {name=l119 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2300 1230 0 1 {name=l120 sig_type=std_logic lab=hr_stop}
C {devices/capa.sym} 2260 1200 2 0 {name=C14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2260 1170 0 1 {name=l121 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 640 1470 0 0 {name=x49 wn=0.42 wp=0.84 l=0.45}
C {devices/lab_pin.sym} 580 1480 0 0 {name=l122 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 700 1480 0 1 {name=l123 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 540 1460 0 0 {name=l124 sig_type=std_logic lab=hr_stop}
C {clkgen_inv.sym} 900 1470 0 0 {name=x50 wn=0.42 wp=0.84 l=0.45}
C {devices/lab_pin.sym} 840 1480 0 0 {name=l125 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 1480 0 1 {name=l126 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 750 1460 0 0 {name=l127 sig_type=std_logic lab=h2a}
C {clkgen_inv.sym} 1160 1470 0 0 {name=x51 wn=0.42 wp=0.84 l=0.15}
C {devices/lab_pin.sym} 1100 1480 0 0 {name=l128 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 1480 0 1 {name=l129 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 1010 1460 0 0 {name=l130 sig_type=std_logic lab=h2b}
C {devices/lab_pin.sym} 1380 1460 0 1 {name=l131 sig_type=std_logic lab=hs_start}
C {devices/capa.sym} 1340 1430 2 0 {name=C15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1340 1400 0 1 {name=l132 sig_type=std_logic lab=VSSA}
C {clkgen_nor2.sym} 2540 0 0 0 {name=x25 wn=0.84 wp=3.36}
C {devices/lab_pin.sym} 2480 20 0 0 {name=l133 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2600 0 0 1 {name=l134 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2440 -20 0 0 {name=l135 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 2440 0 0 0 {name=l136 sig_type=std_logic lab=t4p}
C {clkgen_drv.sym} 2860 0 0 0 {name=x33 wan=1.0 wap=4.0 wtn=0.6 wtp=1.8 wn=1.4 wp=4.9 wnb=4.0 wpb=14.0 wkn=0.65 wkp=1.3}
C {devices/lab_pin.sym} 2800 0 0 0 {name=l137 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2920 20 0 1 {name=l138 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 2700 -20 0 0 {name=l139 sig_type=std_logic lab=pe_i}
C {devices/opin.sym} 3000 -20 0 0 {name=p4 lab=pe}
C {devices/opin.sym} 3000 0 0 0 {name=p5 lab=peb}
C {clkgen_nand2.sym} 2540 210 0 0 {name=x26 wn=0.84 wp=1.26}
C {devices/lab_pin.sym} 2480 230 0 0 {name=l140 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2600 210 0 1 {name=l141 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2440 190 0 0 {name=l142 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2440 210 0 0 {name=l143 sig_type=std_logic lab=t4p}
C {clkgen_drv.sym} 2860 210 0 0 {name=x34 wan=0.42 wap=1.68 wtn=0.63 wtp=1.89 wn=1.4 wp=4.9 wnb=0.75 wpb=2.62 wkn=0.42 wkp=0.84}
C {devices/lab_pin.sym} 2800 210 0 0 {name=l144 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2920 230 0 1 {name=l145 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 2700 190 0 0 {name=l146 sig_type=std_logic lab=p4_i}
C {devices/opin.sym} 3000 190 0 0 {name=p6 lab=p4}
C {devices/opin.sym} 3000 210 0 0 {name=p7 lab=p4b}
C {clkgen_nand2.sym} 2540 420 0 0 {name=x27 wn=0.84 wp=1.26}
C {devices/lab_pin.sym} 2480 440 0 0 {name=l147 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2600 420 0 1 {name=l148 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2440 400 0 0 {name=l149 sig_type=std_logic lab=t1n}
C {devices/lab_pin.sym} 2440 420 0 0 {name=l150 sig_type=std_logic lab=VDDA}
C {clkgen_drv.sym} 2860 420 0 0 {name=x35 wan=0.42 wap=1.68 wtn=0.42 wtp=1.26 wn=0.7 wp=2.45 wnb=0.7 wpb=2.45 wkn=0.42 wkp=0.84}
C {devices/lab_pin.sym} 2800 420 0 0 {name=l151 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2920 440 0 1 {name=l152 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 2700 400 0 0 {name=l153 sig_type=std_logic lab=ps_i}
C {devices/opin.sym} 3000 400 0 0 {name=p8 lab=ps}
C {devices/opin.sym} 3000 420 0 0 {name=p9 lab=psb}
C {clkgen_nand2.sym} 2540 630 0 0 {name=x28 wn=0.84 wp=1.26}
C {devices/lab_pin.sym} 2480 650 0 0 {name=l154 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2600 630 0 1 {name=l155 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2440 610 0 0 {name=l156 sig_type=std_logic lab=t1n}
C {devices/lab_pin.sym} 2440 630 0 0 {name=l157 sig_type=std_logic lab=pnh}
C {clkgen_drv.sym} 2860 630 0 0 {name=x36 wan=0.42 wap=1.68 wtn=0.59 wtp=1.77 wn=1.3 wp=4.55 wnb=0.6 wpb=2.1 wkn=0.42 wkp=0.84}
C {devices/lab_pin.sym} 2800 630 0 0 {name=l158 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2920 650 0 1 {name=l159 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 2700 610 0 0 {name=l160 sig_type=std_logic lab=p1_i}
C {devices/opin.sym} 3000 610 0 0 {name=p10 lab=p1}
C {devices/opin.sym} 3000 630 0 0 {name=p11 lab=p1b}
C {clkgen_nand2.sym} 2540 840 0 0 {name=x29 wn=0.84 wp=1.26}
C {devices/lab_pin.sym} 2480 860 0 0 {name=l161 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2600 840 0 1 {name=l162 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2440 820 0 0 {name=l163 sig_type=std_logic lab=t1n}
C {devices/lab_pin.sym} 2440 840 0 0 {name=l164 sig_type=std_logic lab=pnl}
C {clkgen_drv.sym} 2860 840 0 0 {name=x37 wan=0.42 wap=1.68 wtn=0.59 wtp=1.77 wn=1.3 wp=4.55 wnb=0.6 wpb=2.1 wkn=0.42 wkp=0.84}
C {devices/lab_pin.sym} 2800 840 0 0 {name=l165 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2920 860 0 1 {name=l166 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 2700 820 0 0 {name=l167 sig_type=std_logic lab=p2_i}
C {devices/opin.sym} 3000 820 0 0 {name=p12 lab=p2}
C {devices/opin.sym} 3000 840 0 0 {name=p13 lab=p2b}
C {clkgen_nand2.sym} 2540 1050 0 0 {name=x30 wn=0.84 wp=1.26}
C {devices/lab_pin.sym} 2480 1070 0 0 {name=l168 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2600 1050 0 1 {name=l169 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2440 1030 0 0 {name=l170 sig_type=std_logic lab=t2p}
C {devices/lab_pin.sym} 2440 1050 0 0 {name=l171 sig_type=std_logic lab=t3n}
C {clkgen_drv.sym} 2860 1050 0 0 {name=x38 wan=0.42 wap=1.68 wtn=0.42 wtp=1.26 wn=0.6 wp=2.1 wnb=0.6 wpb=2.1 wkn=0.42 wkp=0.84}
C {devices/lab_pin.sym} 2800 1050 0 0 {name=l172 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2920 1070 0 1 {name=l173 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 2700 1030 0 0 {name=l174 sig_type=std_logic lab=p3_i}
C {devices/opin.sym} 3000 1030 0 0 {name=p14 lab=p3}
C {devices/opin.sym} 3000 1050 0 0 {name=p15 lab=p3b}
C {clkgen_nand3.sym} 2540 1260 0 0 {name=x32 wn=1.5 wp=2.0}
C {devices/lab_pin.sym} 2480 1290 0 0 {name=l175 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2600 1250 0 1 {name=l176 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2440 1230 0 0 {name=l177 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 2440 1250 0 0 {name=l178 sig_type=std_logic lab=k2n}
C {devices/lab_pin.sym} 2440 1270 0 0 {name=l179 sig_type=std_logic lab=ckn}
C {clkgen_drv.sym} 2860 1250 0 0 {name=x39 wan=0.42 wap=1.68 wtn=1.8 wtp=5.4 wn=4.0 wp=14.0 wnb=1.3 wpb=4.55 wkn=0.65 wkp=1.3}
C {devices/lab_pin.sym} 2800 1250 0 0 {name=l180 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2920 1270 0 1 {name=l181 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 2700 1230 0 0 {name=l182 sig_type=std_logic lab=pr_i}
C {devices/opin.sym} 3000 1230 0 0 {name=p16 lab=pr}
C {devices/opin.sym} 3000 1250 0 0 {name=p17 lab=prb}
C {clkgen_nand3.sym} 2540 1470 0 0 {name=x31 wn=1.0 wp=0.84}
C {devices/lab_pin.sym} 2480 1500 0 0 {name=l183 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2600 1460 0 1 {name=l184 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2440 1440 0 0 {name=l185 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 2440 1460 0 0 {name=l186 sig_type=std_logic lab=t1n}
C {devices/lab_pin.sym} 2440 1480 0 0 {name=l187 sig_type=std_logic lab=kp}
C {clkgen_inv.sym} 2860 1450 0 0 {name=x40 wn=0.42 wp=0.84 l=0.2}
C {devices/lab_pin.sym} 2800 1460 0 0 {name=l188 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2920 1460 0 1 {name=l189 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 3120 1450 0 0 {name=x41 wn=0.42 wp=0.84 l=0.2}
C {devices/lab_pin.sym} 3060 1460 0 0 {name=l190 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3180 1460 0 1 {name=l191 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 3380 1450 0 0 {name=x42 wn=1.0 wp=3.5 l=0.15}
C {devices/lab_pin.sym} 3320 1460 0 0 {name=l192 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3440 1460 0 1 {name=l193 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 2700 1440 0 0 {name=l194 sig_type=std_logic lab=pk_i}
C {devices/lab_wire.sym} 2960 1440 0 0 {name=l195 sig_type=std_logic lab=pk1}
C {devices/lab_wire.sym} 3220 1440 0 0 {name=l196 sig_type=std_logic lab=pk2}
C {devices/opin.sym} 3520 1440 0 0 {name=p18 lab=pk}
C {clkgen_nand3.sym} 2540 1680 0 0 {name=x52 wn=1.0 wp=1.26}
C {devices/lab_pin.sym} 2480 1710 0 0 {name=l197 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2600 1670 0 1 {name=l198 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2440 1650 0 0 {name=l199 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 2440 1670 0 0 {name=l200 sig_type=std_logic lab=dump_prevb}
C {devices/lab_pin.sym} 2440 1690 0 0 {name=l201 sig_type=std_logic lab=hr_stop}
C {clkgen_drv.sym} 2860 1670 0 0 {name=x54 wan=0.42 wap=1.68 wtn=0.9 wtp=2.7 wn=2.0 wp=7.0 wnb=0.75 wpb=2.62 wkn=0.42 wkp=0.84}
C {devices/lab_pin.sym} 2800 1670 0 0 {name=l202 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2920 1690 0 1 {name=l203 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 2700 1650 0 0 {name=l204 sig_type=std_logic lab=hr_i}
C {devices/opin.sym} 3000 1650 0 0 {name=p19 lab=hr}
C {devices/opin.sym} 3000 1670 0 0 {name=p20 lab=hrb}
C {clkgen_nand3.sym} 2540 1890 0 0 {name=x53 wn=1.0 wp=1.26}
C {devices/lab_pin.sym} 2480 1920 0 0 {name=l205 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2600 1880 0 1 {name=l206 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2440 1860 0 0 {name=l207 sig_type=std_logic lab=hs_start}
C {devices/lab_pin.sym} 2440 1880 0 0 {name=l208 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 2440 1900 0 0 {name=l209 sig_type=std_logic lab=CLK}
C {clkgen_drv.sym} 2860 1880 0 0 {name=x55 wan=0.42 wap=1.68 wtn=0.59 wtp=1.77 wn=1.3 wp=4.55 wnb=0.75 wpb=2.62 wkn=0.42 wkp=0.84}
C {devices/lab_pin.sym} 2800 1880 0 0 {name=l210 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2920 1900 0 1 {name=l211 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 2700 1860 0 0 {name=l212 sig_type=std_logic lab=hs_i}
C {devices/opin.sym} 3000 1860 0 0 {name=p21 lab=hs}
C {devices/opin.sym} 3000 1880 0 0 {name=p22 lab=hsb}
C {devices/iopin.sym} -200 -200 0 1 {name=p23 lab=VDDA}
C {devices/iopin.sym} -200 -170 0 1 {name=p24 lab=VSSA}
T {clock input, fanout of three} 2810 1955 0 0 0.2 0.2 {}
T {C1 to C15: wire-load estimates} -200 -120 0 0 0.2 0.2 {}
