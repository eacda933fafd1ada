v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
N 0 100 440 100 {}
N 560 100 740 100 {}
N 560 120 590 120 {}
N 860 120 890 120 {}
N 0 260 1000 260 {}
N 1000 260 1000 80 {}
N 1000 80 1040 80 {}
N 100 260 100 320 {}
N 100 320 140 320 {}
N 260 320 700 320 {}
N 700 320 700 120 {}
N 700 120 740 120 {}
N 400 260 400 120 {}
N 400 120 440 120 {}
N 420 320 420 140 {}
N 420 140 440 140 {}
N 720 260 720 140 {}
N 720 140 740 140 {}
N 860 100 1040 100 {}
N 1160 90 1240 90 {}
N 80 600 140 600 {}
N 260 600 340 600 {}
N 460 600 540 600 {}
N 660 600 740 600 {}
N 480 780 540 780 {}
N 660 780 700 780 {}
N 700 780 700 620 {}
N 700 620 740 620 {}
N 860 610 940 610 {}
N 1060 610 1140 610 {}
N 1260 610 1340 610 {}
N 1460 610 1540 610 {}
N 1660 610 1740 610 {}
N 1860 610 1940 610 {}
N 2060 610 2140 610 {}
N 2140 610 2140 640 {}
N 2140 640 2240 640 {}
N 2200 620 2240 620 {}
N 2360 630 2400 630 {}
N 2400 630 2400 800 {}
N 2400 800 2440 800 {}
N 2560 800 2640 800 {}
N 2600 800 2600 880 {}
N 2600 880 2900 880 {}
N 2760 800 2900 800 {}
N 1300 610 1300 1000 {}
N 1300 1000 2440 1000 {}
N 1900 610 1900 1020 {}
N 1900 1020 2440 1020 {}
N 2560 1010 2600 1010 {}
N 2620 1000 2640 1000 {}
N 2620 1020 2640 1020 {}
N 2600 1010 2600 1090 {}
N 2600 1090 2900 1090 {}
N 2760 1010 2900 1010 {}
N 2400 1200 2440 1200 {}
N 2400 1220 2440 1220 {}
N 2400 1240 2440 1240 {}
N 2560 1220 2640 1220 {}
N 2600 1220 2600 1300 {}
N 2600 1300 2900 1300 {}
N 2760 1220 2900 1220 {}
N 2400 1400 2440 1400 {}
N 2400 1420 2440 1420 {}
N 2400 1440 2440 1440 {}
N 2560 1420 2640 1420 {}
N 2600 1420 2600 1500 {}
N 2600 1500 2900 1500 {}
N 2760 1420 2900 1420 {}
N 2400 1610 2440 1610 {}
N 2400 1630 2440 1630 {}
N 2560 1620 2640 1620 {}
N 2600 1620 2600 1700 {}
N 2600 1700 2900 1700 {}
N 2760 1620 2900 1620 {}
N 2200 1800 2240 1800 {}
N 2200 1820 2240 1820 {}
N 2360 1810 2440 1810 {}
N 2420 1830 2440 1830 {}
N 2560 1820 2640 1820 {}
N 2600 1820 2600 1900 {}
N 2600 1900 2900 1900 {}
N 2760 1820 2900 1820 {}
N 0 1490 440 1490 {}
N 400 1510 440 1510 {}
N 400 1530 440 1530 {}
N 560 1490 590 1490 {}
N 560 1510 590 1510 {}
N 0 1360 1600 1360 {}
N 1600 1360 1600 1490 {}
N 1600 1490 1640 1490 {}
N 900 1360 900 1490 {}
N 900 1490 940 1490 {}
N 900 1510 940 1510 {}
N 900 1530 940 1530 {}
N 1060 1490 1240 1490 {}
N 1060 1510 1090 1510 {}
N 1200 1510 1240 1510 {}
N 1200 1530 1240 1530 {}
N 1360 1490 1390 1490 {}
N 1360 1510 1640 1510 {}
N 1600 1530 1640 1530 {}
N 1760 1510 1840 1510 {}
N 1960 1510 2000 1510 {}
N 80 2100 140 2100 {}
N 260 2100 340 2100 {}
N 460 2100 540 2100 {}
N 660 2100 740 2100 {}
N 860 2100 940 2100 {}
N 1060 2100 2040 2100 {}
N 2000 2060 2040 2060 {}
N 2000 2080 2040 2080 {}
N 2160 2080 2200 2080 {}
N 2200 2080 2240 2080 {}
N 2220 2100 2240 2100 {}
N 2360 2090 2440 2090 {}
N 2560 2090 2640 2090 {}
N 2600 2090 2600 2170 {}
N 2600 2170 2900 2170 {}
N 2760 2090 2900 2090 {}
N 720 2100 720 2300 {}
N 720 2300 840 2300 {}
N 960 2300 2440 2300 {}
N 2400 2320 2440 2320 {}
N 2560 2310 2640 2310 {}
N 2600 2310 2600 2390 {}
N 2600 2390 2900 2390 {}
N 2760 2310 2900 2310 {}
N 2400 2510 2440 2510 {}
N 2400 2530 2440 2530 {}
N 2560 2520 2640 2520 {}
N 2600 2520 2600 2600 {}
N 2600 2600 2900 2600 {}
N 2760 2520 2900 2520 {}
N 2200 2710 2240 2710 {}
N 2200 2730 2240 2730 {}
N 2360 2720 2440 2720 {}
N 2560 2720 2640 2720 {}
N 2760 2720 2900 2720 {}
C {devices/iopin.sym} 0 -60 0 1 {name=p1 lab=VDDA}
C {devices/ipin.sym} 0 100 0 0 {name=p2 lab=EN}
C {clkgen_latch.sym} 500 130 0 0 {name=xenm}
C {devices/vdd.sym} 500 60 0 0 {name=l1 lab=VDDA global=false}
C {devices/gnd.sym} 500 200 0 0 {name=l2 lab=VSSA global=false}
C {clkgen_latch.sym} 800 130 0 0 {name=xens}
C {devices/vdd.sym} 800 60 0 0 {name=l3 lab=VDDA global=false}
C {devices/gnd.sym} 800 200 0 0 {name=l4 lab=VSSA global=false}
C {clkgen_inv.sym} 200 320 0 0 {name=xckb wn=0.84 wp=1.68 l=0.15}
C {devices/vdd.sym} 200 280 0 0 {name=l5 lab=VDDA global=false}
C {devices/gnd.sym} 200 360 0 0 {name=l6 lab=VSSA global=false}
C {clkgen_nand2.sym} 1100 90 0 0 {name=xgate wn=1.68 wp=2.4}
C {devices/vdd.sym} 1100 50 0 0 {name=l7 lab=VDDA global=false}
C {devices/gnd.sym} 1100 130 0 0 {name=l8 lab=VSSA global=false}
C {devices/ipin.sym} 0 260 0 0 {name=p3 lab=CLK}
C {devices/lab_wire.sym} 650 100 0 0 {name=l9 sig_type=std_logic lab=enm}
C {devices/lab_pin.sym} 590 120 0 1 {name=l10 sig_type=std_logic lab=enmb}
C {devices/lab_pin.sym} 890 120 0 1 {name=l11 sig_type=std_logic lab=enqb}
C {devices/lab_wire.sym} 320 320 0 0 {name=l12 sig_type=std_logic lab=clkb}
C {devices/lab_wire.sym} 920 100 0 0 {name=l13 sig_type=std_logic lab=enq}
C {devices/lab_pin.sym} 1240 90 0 1 {name=l14 sig_type=std_logic lab=cn}
C {clkgen_inv.sym} 200 600 0 0 {name=xc wn=1 wp=2 l=0.15}
C {devices/vdd.sym} 200 560 0 0 {name=l15 lab=VDDA global=false}
C {devices/gnd.sym} 200 640 0 0 {name=l16 lab=VSSA global=false}
C {clkgen_inv.sym} 400 600 0 0 {name=xcd1 wn=0.84 wp=1.68 l=0.25}
C {devices/vdd.sym} 400 560 0 0 {name=l17 lab=VDDA global=false}
C {devices/gnd.sym} 400 640 0 0 {name=l18 lab=VSSA global=false}
C {clkgen_inv.sym} 600 600 0 0 {name=xcd2 wn=1 wp=2 l=0.15}
C {devices/vdd.sym} 600 560 0 0 {name=l19 lab=VDDA global=false}
C {devices/gnd.sym} 600 640 0 0 {name=l20 lab=VSSA global=false}
C {clkgen_nor2.sym} 800 610 0 0 {name=xs wn=2.2 wp=6.6}
C {devices/vdd.sym} 800 570 0 0 {name=l21 lab=VDDA global=false}
C {devices/gnd.sym} 800 650 0 0 {name=l22 lab=VSSA global=false}
C {clkgen_inv.sym} 600 780 0 0 {name=xp4i wn=0.84 wp=1.68 l=0.15}
C {devices/vdd.sym} 600 740 0 0 {name=l23 lab=VDDA global=false}
C {devices/gnd.sym} 600 820 0 0 {name=l24 lab=VSSA global=false}
C {devices/lab_pin.sym} 80 600 0 0 {name=l25 sig_type=std_logic lab=cn}
C {devices/lab_wire.sym} 300 600 0 0 {name=l26 sig_type=std_logic lab=c}
C {devices/lab_wire.sym} 500 600 0 0 {name=l27 sig_type=std_logic lab=cd1}
C {devices/lab_wire.sym} 700 600 0 0 {name=l28 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 480 780 0 0 {name=l29 sig_type=std_logic lab=p4b}
C {devices/lab_wire.sym} 680 780 0 0 {name=l30 sig_type=std_logic lab=p4i}
C {clkgen_inv.sym} 1000 610 0 0 {name=xd1 wn=0.84 wp=1.68 l=0.15}
C {devices/vdd.sym} 1000 570 0 0 {name=l31 lab=VDDA global=false}
C {devices/gnd.sym} 1000 650 0 0 {name=l32 lab=VSSA global=false}
C {clkgen_inv.sym} 1200 610 0 0 {name=xd2 wn=0.84 wp=1.68 l=0.85}
C {devices/vdd.sym} 1200 570 0 0 {name=l33 lab=VDDA global=false}
C {devices/gnd.sym} 1200 650 0 0 {name=l34 lab=VSSA global=false}
C {clkgen_inv.sym} 1400 610 0 0 {name=xd3 wn=0.84 wp=1.68 l=0.6}
C {devices/vdd.sym} 1400 570 0 0 {name=l35 lab=VDDA global=false}
C {devices/gnd.sym} 1400 650 0 0 {name=l36 lab=VSSA global=false}
C {clkgen_inv.sym} 1600 610 0 0 {name=xd4 wn=0.84 wp=1.68 l=0.6}
C {devices/vdd.sym} 1600 570 0 0 {name=l37 lab=VDDA global=false}
C {devices/gnd.sym} 1600 650 0 0 {name=l38 lab=VSSA global=false}
C {clkgen_inv.sym} 1800 610 0 0 {name=xd5 wn=1 wp=2 l=0.15}
C {devices/vdd.sym} 1800 570 0 0 {name=l39 lab=VDDA global=false}
C {devices/gnd.sym} 1800 650 0 0 {name=l40 lab=VSSA global=false}
C {clkgen_inv.sym} 2000 610 0 0 {name=xd6 wn=0.84 wp=1.68 l=0.2}
C {devices/vdd.sym} 2000 570 0 0 {name=l41 lab=VDDA global=false}
C {devices/gnd.sym} 2000 650 0 0 {name=l42 lab=VSSA global=false}
C {devices/lab_wire.sym} 900 610 0 0 {name=l43 sig_type=std_logic lab=s}
C {devices/lab_wire.sym} 1100 610 0 0 {name=l44 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 1300 610 0 0 {name=l45 sig_type=std_logic lab=sa}
C {devices/lab_wire.sym} 1500 610 0 0 {name=l46 sig_type=std_logic lab=d3}
C {devices/lab_wire.sym} 1700 610 0 0 {name=l47 sig_type=std_logic lab=d4}
C {devices/lab_wire.sym} 1900 610 0 0 {name=l48 sig_type=std_logic lab=sbn}
C {clkgen_nor2.sym} 2300 630 0 0 {name=xi wn=1.6 wp=6.4}
C {devices/vdd.sym} 2300 590 0 0 {name=l49 lab=VDDA global=false}
C {devices/gnd.sym} 2300 670 0 0 {name=l50 lab=VSSA global=false}
C {devices/lab_wire.sym} 2100 610 0 0 {name=l51 sig_type=std_logic lab=fbs}
C {devices/lab_pin.sym} 2200 620 0 0 {name=l52 sig_type=std_logic lab=cn}
C {clkgen_inv.sym} 2500 800 0 0 {name=xp4b wn=2.2 wp=6 l=0.15}
C {devices/vdd.sym} 2500 760 0 0 {name=l53 lab=VDDA global=false}
C {devices/gnd.sym} 2500 840 0 0 {name=l54 lab=VSSA global=false}
C {clkgen_inv.sym} 2700 800 0 0 {name=xp4 wn=2.4 wp=7.2 l=0.15}
C {devices/vdd.sym} 2700 760 0 0 {name=l55 lab=VDDA global=false}
C {devices/gnd.sym} 2700 840 0 0 {name=l56 lab=VSSA global=false}
C {devices/lab_wire.sym} 2390 630 0 0 {name=l57 sig_type=std_logic lab=i}
C {devices/opin.sym} 2900 800 0 0 {name=p4 lab=p4}
C {devices/opin.sym} 2900 880 0 0 {name=p5 lab=p4b}
C {clkgen_nor2.sym} 2500 1010 0 0 {name=xp3 wn=1.2 wp=4.8}
C {devices/vdd.sym} 2500 970 0 0 {name=l58 lab=VDDA global=false}
C {devices/gnd.sym} 2500 1050 0 0 {name=l59 lab=VSSA global=false}
C {clkgen_nand2.sym} 2700 1010 0 0 {name=xp3b wn=1.68 wp=2.52}
C {devices/lab_pin.sym} 2620 1000 0 0 {name=l170 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2620 1020 0 0 {name=l171 sig_type=std_logic lab=d4}
C {devices/vdd.sym} 2700 970 0 0 {name=l60 lab=VDDA global=false}
C {devices/gnd.sym} 2700 1050 0 0 {name=l61 lab=VSSA global=false}
C {devices/opin.sym} 2900 1010 0 0 {name=p6 lab=p3b}
C {devices/opin.sym} 2900 1090 0 0 {name=p7 lab=p3}
C {clkgen_nand3.sym} 2500 1220 0 0 {name=xp1g wn=4 wp=3.6}
C {devices/vdd.sym} 2500 1170 0 0 {name=l62 lab=VDDA global=false}
C {devices/gnd.sym} 2500 1270 0 0 {name=l63 lab=VSSA global=false}
C {clkgen_inv.sym} 2700 1220 0 0 {name=xp1 wn=2.2 wp=6 l=0.15}
C {devices/vdd.sym} 2700 1180 0 0 {name=l64 lab=VDDA global=false}
C {devices/gnd.sym} 2700 1260 0 0 {name=l65 lab=VSSA global=false}
C {devices/lab_pin.sym} 2400 1200 0 0 {name=l66 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2400 1220 0 0 {name=l67 sig_type=std_logic lab=pnh}
C {devices/lab_pin.sym} 2400 1240 0 0 {name=l68 sig_type=std_logic lab=enq}
C {devices/opin.sym} 2900 1220 0 0 {name=p8 lab=p1}
C {devices/opin.sym} 2900 1300 0 0 {name=p9 lab=p1b}
C {clkgen_nand3.sym} 2500 1420 0 0 {name=xp2g wn=4 wp=3.6}
C {devices/vdd.sym} 2500 1370 0 0 {name=l69 lab=VDDA global=false}
C {devices/gnd.sym} 2500 1470 0 0 {name=l70 lab=VSSA global=false}
C {clkgen_inv.sym} 2700 1420 0 0 {name=xp2 wn=2.2 wp=6 l=0.15}
C {devices/vdd.sym} 2700 1380 0 0 {name=l71 lab=VDDA global=false}
C {devices/gnd.sym} 2700 1460 0 0 {name=l72 lab=VSSA global=false}
C {devices/lab_pin.sym} 2400 1400 0 0 {name=l73 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2400 1420 0 0 {name=l74 sig_type=std_logic lab=pnl}
C {devices/lab_pin.sym} 2400 1440 0 0 {name=l75 sig_type=std_logic lab=enq}
C {devices/opin.sym} 2900 1420 0 0 {name=p10 lab=p2}
C {devices/opin.sym} 2900 1500 0 0 {name=p11 lab=p2b}
C {clkgen_nand2.sym} 2500 1620 0 0 {name=xpsg wn=3.4 wp=3.6}
C {devices/vdd.sym} 2500 1580 0 0 {name=l76 lab=VDDA global=false}
C {devices/gnd.sym} 2500 1660 0 0 {name=l77 lab=VSSA global=false}
C {clkgen_inv.sym} 2700 1620 0 0 {name=xps wn=1.6 wp=4 l=0.15}
C {devices/vdd.sym} 2700 1580 0 0 {name=l78 lab=VDDA global=false}
C {devices/gnd.sym} 2700 1660 0 0 {name=l79 lab=VSSA global=false}
C {devices/lab_pin.sym} 2400 1610 0 0 {name=l80 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2400 1630 0 0 {name=l81 sig_type=std_logic lab=enq}
C {devices/opin.sym} 2900 1620 0 0 {name=p12 lab=ps}
C {devices/opin.sym} 2900 1700 0 0 {name=p13 lab=psb}
C {clkgen_nand2.sym} 2300 1810 0 0 {name=xpeg1 wn=1 wp=1.4}
C {devices/vdd.sym} 2300 1770 0 0 {name=l82 lab=VDDA global=false}
C {devices/gnd.sym} 2300 1850 0 0 {name=l83 lab=VSSA global=false}
C {clkgen_nand2.sym} 2500 1820 0 0 {name=xpeg wn=7.4 wp=8}
C {devices/vdd.sym} 2500 1780 0 0 {name=l84 lab=VDDA global=false}
C {devices/gnd.sym} 2500 1860 0 0 {name=l85 lab=VSSA global=false}
C {clkgen_inv.sym} 2700 1820 0 0 {name=xpeb wn=5 wp=26 l=0.15}
C {devices/vdd.sym} 2700 1780 0 0 {name=l86 lab=VDDA global=false}
C {devices/gnd.sym} 2700 1860 0 0 {name=l87 lab=VSSA global=false}
C {devices/lab_pin.sym} 2200 1800 0 0 {name=l88 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 2200 1820 0 0 {name=l89 sig_type=std_logic lab=enq}
C {devices/lab_wire.sym} 2400 1810 0 0 {name=l90 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2420 1830 0 0 {name=l91 sig_type=std_logic lab=p4b}
C {devices/opin.sym} 2900 1820 0 0 {name=p14 lab=peb}
C {devices/opin.sym} 2900 1900 0 0 {name=p15 lab=pe}
C {devices/ipin.sym} 0 1490 0 0 {name=p16 lab=PN}
C {devices/ipin.sym} 0 1360 0 0 {name=p17 lab=DUMP}
C {clkgen_latch.sym} 500 1520 0 0 {name=xlpn}
C {devices/vdd.sym} 500 1450 0 0 {name=l92 lab=VDDA global=false}
C {devices/gnd.sym} 500 1590 0 0 {name=l93 lab=VSSA global=false}
C {clkgen_latch.sym} 1000 1520 0 0 {name=xldump}
C {devices/vdd.sym} 1000 1450 0 0 {name=l94 lab=VDDA global=false}
C {devices/gnd.sym} 1000 1590 0 0 {name=l95 lab=VSSA global=false}
C {clkgen_latch.sym} 1300 1520 0 0 {name=xlprev}
C {devices/vdd.sym} 1300 1450 0 0 {name=l96 lab=VDDA global=false}
C {devices/gnd.sym} 1300 1590 0 0 {name=l97 lab=VSSA global=false}
C {clkgen_nand3.sym} 1700 1510 0 0 {name=xfirst wn=2 wp=2.52}
C {devices/vdd.sym} 1700 1460 0 0 {name=l98 lab=VDDA global=false}
C {devices/gnd.sym} 1700 1560 0 0 {name=l99 lab=VSSA global=false}
C {clkgen_inv.sym} 1900 1510 0 0 {name=xa0 wn=1.2 wp=2.4 l=0.15}
C {devices/vdd.sym} 1900 1470 0 0 {name=l100 lab=VDDA global=false}
C {devices/gnd.sym} 1900 1550 0 0 {name=l101 lab=VSSA global=false}
C {devices/lab_pin.sym} 400 1510 0 0 {name=l102 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l103 sig_type=std_logic lab=p4b}
C {devices/lab_pin.sym} 590 1490 0 1 {name=l104 sig_type=std_logic lab=pnh}
C {devices/lab_pin.sym} 590 1510 0 1 {name=l105 sig_type=std_logic lab=pnl}
C {devices/lab_pin.sym} 900 1510 0 0 {name=l106 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l107 sig_type=std_logic lab=p4b}
C {devices/lab_wire.sym} 1150 1490 0 0 {name=l108 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 1090 1510 0 1 {name=l109 sig_type=std_logic lab=dhb}
C {devices/lab_pin.sym} 1200 1510 0 0 {name=l110 sig_type=std_logic lab=p4b}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l111 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 1390 1490 0 1 {name=l112 sig_type=std_logic lab=dprev}
C {devices/lab_wire.sym} 1560 1510 0 0 {name=l113 sig_type=std_logic lab=dprevb}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l114 sig_type=std_logic lab=enq}
C {devices/lab_wire.sym} 1800 1510 0 0 {name=l115 sig_type=std_logic lab=firstb}
C {devices/lab_pin.sym} 2000 1510 0 1 {name=l116 sig_type=std_logic lab=first}
C {clkgen_inv.sym} 200 2100 0 0 {name=xa1 wn=0.84 wp=2.52 l=0.95}
C {devices/vdd.sym} 200 2060 0 0 {name=l117 lab=VDDA global=false}
C {devices/gnd.sym} 200 2140 0 0 {name=l118 lab=VSSA global=false}
C {clkgen_inv.sym} 400 2100 0 0 {name=xa2 wn=0.84 wp=2.52 l=0.95}
C {devices/vdd.sym} 400 2060 0 0 {name=l119 lab=VDDA global=false}
C {devices/gnd.sym} 400 2140 0 0 {name=l120 lab=VSSA global=false}
C {clkgen_inv.sym} 600 2100 0 0 {name=xa3 wn=0.84 wp=2.52 l=0.95}
C {devices/vdd.sym} 600 2060 0 0 {name=l121 lab=VDDA global=false}
C {devices/gnd.sym} 600 2140 0 0 {name=l122 lab=VSSA global=false}
C {clkgen_inv.sym} 800 2100 0 0 {name=xa5 wn=0.84 wp=1.68 l=0.3}
C {devices/vdd.sym} 800 2060 0 0 {name=l123 lab=VDDA global=false}
C {devices/gnd.sym} 800 2140 0 0 {name=l124 lab=VSSA global=false}
C {clkgen_inv.sym} 1000 2100 0 0 {name=xa6 wn=0.84 wp=1.68 l=0.15}
C {devices/vdd.sym} 1000 2060 0 0 {name=l125 lab=VDDA global=false}
C {devices/gnd.sym} 1000 2140 0 0 {name=l126 lab=VSSA global=false}
C {devices/lab_pin.sym} 80 2100 0 0 {name=l127 sig_type=std_logic lab=first}
C {devices/lab_wire.sym} 300 2100 0 0 {name=l128 sig_type=std_logic lab=a1}
C {devices/lab_wire.sym} 500 2100 0 0 {name=l129 sig_type=std_logic lab=a2}
C {devices/lab_wire.sym} 700 2100 0 0 {name=l130 sig_type=std_logic lab=xb}
C {devices/lab_wire.sym} 900 2100 0 0 {name=l131 sig_type=std_logic lab=wa}
C {clkgen_nand3.sym} 2100 2080 0 0 {name=xprg wn=2 wp=2.52}
C {devices/vdd.sym} 2100 2030 0 0 {name=l132 lab=VDDA global=false}
C {devices/gnd.sym} 2100 2130 0 0 {name=l133 lab=VSSA global=false}
C {clkgen_nand2.sym} 2300 2090 0 0 {name=xpri wn=1.68 wp=2.52}
C {devices/vdd.sym} 2300 2050 0 0 {name=l134 lab=VDDA global=false}
C {devices/gnd.sym} 2300 2130 0 0 {name=l135 lab=VSSA global=false}
C {clkgen_inv.sym} 2500 2090 0 0 {name=xprb wn=2.6 wp=9.1 l=0.15}
C {devices/vdd.sym} 2500 2050 0 0 {name=l136 lab=VDDA global=false}
C {devices/gnd.sym} 2500 2130 0 0 {name=l137 lab=VSSA global=false}
C {clkgen_inv.sym} 2700 2090 0 0 {name=xpr wn=8 wp=28 l=0.15}
C {devices/vdd.sym} 2700 2050 0 0 {name=l138 lab=VDDA global=false}
C {devices/gnd.sym} 2700 2130 0 0 {name=l139 lab=VSSA global=false}
C {devices/lab_wire.sym} 1200 2100 0 0 {name=l140 sig_type=std_logic lab=wb}
C {devices/lab_pin.sym} 2000 2060 0 0 {name=l141 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 2000 2080 0 0 {name=l142 sig_type=std_logic lab=cn}
C {devices/lab_wire.sym} 2200 2080 0 0 {name=l143 sig_type=std_logic lab=prn}
C {devices/lab_pin.sym} 2220 2100 0 0 {name=l144 sig_type=std_logic lab=enq}
C {devices/lab_wire.sym} 2400 2090 0 0 {name=l145 sig_type=std_logic lab=prl}
C {devices/opin.sym} 2900 2090 0 0 {name=p18 lab=pr}
C {devices/opin.sym} 2900 2170 0 0 {name=p19 lab=prb}
C {clkgen_inv.sym} 900 2300 0 0 {name=xa4 wn=0.84 wp=1.68 l=0.7}
C {devices/vdd.sym} 900 2260 0 0 {name=l146 lab=VDDA global=false}
C {devices/gnd.sym} 900 2340 0 0 {name=l147 lab=VSSA global=false}
C {clkgen_nand2.sym} 2500 2310 0 0 {name=xhsg wn=2 wp=3}
C {devices/vdd.sym} 2500 2270 0 0 {name=l148 lab=VDDA global=false}
C {devices/gnd.sym} 2500 2350 0 0 {name=l149 lab=VSSA global=false}
C {clkgen_inv.sym} 2700 2310 0 0 {name=xhs wn=2.6 wp=9.1 l=0.15}
C {devices/vdd.sym} 2700 2270 0 0 {name=l150 lab=VDDA global=false}
C {devices/gnd.sym} 2700 2350 0 0 {name=l151 lab=VSSA global=false}
C {devices/lab_wire.sym} 1100 2300 0 0 {name=l152 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2400 2320 0 0 {name=l153 sig_type=std_logic lab=CLK}
C {devices/opin.sym} 2900 2310 0 0 {name=p20 lab=hs}
C {devices/opin.sym} 2900 2390 0 0 {name=p21 lab=hsb}
C {clkgen_nand2.sym} 2500 2520 0 0 {name=xhrg wn=2 wp=3}
C {devices/vdd.sym} 2500 2480 0 0 {name=l154 lab=VDDA global=false}
C {devices/gnd.sym} 2500 2560 0 0 {name=l155 lab=VSSA global=false}
C {clkgen_inv.sym} 2700 2520 0 0 {name=xhr wn=4 wp=14 l=0.15}
C {devices/vdd.sym} 2700 2480 0 0 {name=l156 lab=VDDA global=false}
C {devices/gnd.sym} 2700 2560 0 0 {name=l157 lab=VSSA global=false}
C {devices/lab_pin.sym} 2400 2510 0 0 {name=l158 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 2400 2530 0 0 {name=l159 sig_type=std_logic lab=xb}
C {devices/opin.sym} 2900 2520 0 0 {name=p22 lab=hr}
C {devices/opin.sym} 2900 2600 0 0 {name=p23 lab=hrb}
C {clkgen_nor2.sym} 2300 2720 0 0 {name=xpkg wn=0.84 wp=3.36}
C {devices/vdd.sym} 2300 2680 0 0 {name=l160 lab=VDDA global=false}
C {devices/gnd.sym} 2300 2760 0 0 {name=l161 lab=VSSA global=false}
C {clkgen_inv.sym} 2500 2720 0 0 {name=xpk1 wn=0.84 wp=1.68 l=0.15}
C {devices/vdd.sym} 2500 2680 0 0 {name=l162 lab=VDDA global=false}
C {devices/gnd.sym} 2500 2760 0 0 {name=l163 lab=VSSA global=false}
C {clkgen_inv.sym} 2700 2720 0 0 {name=xpk wn=2 wp=7 l=0.15}
C {devices/vdd.sym} 2700 2680 0 0 {name=l164 lab=VDDA global=false}
C {devices/gnd.sym} 2700 2760 0 0 {name=l165 lab=VSSA global=false}
C {devices/lab_pin.sym} 2200 2710 0 0 {name=l166 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 2200 2730 0 0 {name=l167 sig_type=std_logic lab=xb}
C {devices/lab_wire.sym} 2400 2720 0 0 {name=l168 sig_type=std_logic lab=pkg}
C {devices/lab_wire.sym} 2600 2720 0 0 {name=l169 sig_type=std_logic lab=pk1}
C {devices/opin.sym} 2900 2720 0 0 {name=p24 lab=pk}
C {devices/iopin.sym} 0 2820 0 1 {name=p25 lab=VSSA}
T {clock and enable} 0 -120 0 0 0.4 0.4 {}
T {every gate at twice the width of clkgen, so each node keeps its ratio of drive to load} 1400 -40 0 0 0.2 0.2 {}
T {with both cores of the pair on the phase lines. the latches drive only gates and keep their size} 1400 -31 0 0 0.2 0.2 {}
T {EN is retimed on the falling CLK edge, so a mode change} 240 -40 0 0 0.2 0.2 {}
T {begins as p4 opens and never cuts a phase short} 240 -31 0 0 0.2 0.2 {}
T {the first gate: CLK gated by the retimed EN} 1060 170 0 0 0.2 0.2 {}
T {non-overlap core} 0 430 0 0 0.4 0.4 {}
T {xc to xcd2 delay the end of s behind the} 140 690 0 0 0.2 0.2 {}
T {fall of pe, for the gap from pe to p1/p2} 140 699 0 0 0.2 0.2 {}
T {s is low while p4 is high,} 760 690 0 0 0.2 0.2 {}
T {so the phases never overlap} 760 699 0 0 0.2 0.2 {}
T {a small tap of p4b, so the slow fall of the loaded} 160 840 0 0 0.2 0.2 {}
T {p4 line does not add to the gap from p4 to p1/p2 at ss_cold} 160 849 0 0 0.2 0.2 {}
T {delay line of s, long channels for delay at low power} 1340 690 0 0 0.2 0.2 {}
T {sa sets the gap from p1/p2 closing to p3, sbn ends p3 and fbs starts p4} 1340 699 0 0 0.2 0.2 {}
T {i is high while CLK is high} 2180 510 0 0 0.2 0.2 {}
T {and the delayed s (fbs) is low} 2180 519 0 0 0.2 0.2 {}
T {phases} 2000 730 0 0 0.4 0.4 {}
T {p3b from the taps before sa and sbn, so its pmos} 2020 1070 0 0 0.2 0.2 {}
T {turns off while p3's nmos still shorts X+ and X-} 2020 1079 0 0 0.2 0.2 {}
T {xpeg1 is small: it sets the fall of pe behind the} 2020 1880 0 0 0.2 0.2 {}
T {CLK rise, and so the longest gap from pe to p1/p2} 2020 1889 0 0 0.2 0.2 {}
T {xpeb drives the four 48 um PMOS gates of the bottom-plate} 2620 1930 0 0 0.2 0.2 {}
T {switches of both cores, wide p so peb opens them well before p1/p2} 2620 1939 0 0 0.2 0.2 {}
T {and its 5 um n closes them early in p4, for the gain at 45% duty} 2620 1948 0 0 0.2 0.2 {}
T {xpeg's wide n brings pe, and peb behind it, ahead of p1/p2} 2020 1898 0 0 0.2 0.2 {}
T {p1, p2 and ps gates at twice the least widths for one core's gaps: their} 2020 1160 0 0 0.2 0.2 {}
T {pfet sets the close of the sampling switches} 2020 1169 0 0 0.2 0.2 {}
T {code and dump latches} 0 1310 0 0 0.4 0.4 {}
T {xlpn holds PN through the sampling phase} 200 1630 0 0 0.2 0.2 {}
T {DUMP and its previous value are held, so that} 900 1630 0 0 0.2 0.2 {}
T {only the first chip of a dump starts the chain} 900 1639 0 0 0.2 0.2 {}
T {dump pulses} 0 1990 0 0 0.4 0.4 {}
T {xa1 to xa3 set the width of hr, xa4 starts hs} 200 2180 0 0 0.2 0.2 {}
T {and xa5 and xa6 delay pr behind pk} 200 2189 0 0 0.2 0.2 {}
T {pr is forced high in standby (EN low),} 2240 2190 0 0 0.2 0.2 {}
T {so the outputs stay at VCM} 2240 2199 0 0 0.2 0.2 {}
