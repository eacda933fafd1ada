v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -510 0 -560 {}
N 0 -480 110 -480 {}
N 110 -480 110 -530 {}
N 110 -530 0 -530 {}
N -40 -480 -80 -480 {}
N 0 -450 0 -410 {}
N -180 -410 0 -410 {}
N 0 -410 180 -410 {}
N -180 -410 -180 -370 {}
N 180 -410 180 -370 {}
N -180 -340 -70 -340 {}
N 180 -340 70 -340 {}
N -880 -340 -220 -340 {}
N 220 -340 300 -340 {}
N -180 -310 -180 -270 {}
N -180 -270 -180 -230 {}
N 180 -310 180 -270 {}
N 180 -270 180 -230 {}
N -180 -170 -180 -130 {}
N -180 -130 -180 -120 {}
N -180 -120 -180 -90 {}
N 180 -170 180 -140 {}
N 180 -140 180 -130 {}
N 180 -130 180 -90 {}
N -180 -200 -290 -200 {}
N 180 -200 290 -200 {}
N -180 -30 -180 300 {}
N 180 -30 180 300 {}
N -180 -60 -290 -60 {}
N -290 -60 -290 -10 {}
N -290 -10 -180 -10 {}
N 180 -60 290 -60 {}
N 290 -60 290 -10 {}
N 290 -10 180 -10 {}
N -140 -200 -120 -200 {}
N -120 -200 -120 -140 {}
N -120 -140 -120 -60 {}
N -120 -60 -140 -60 {}
N 140 -200 120 -200 {}
N 120 -200 120 -120 {}
N 120 -120 120 -60 {}
N 120 -60 140 -60 {}
N -120 -140 180 -140 {}
N -180 -120 120 -120 {}
N -740 -270 -420 -270 {}
N -420 -270 -180 -270 {}
N 740 -270 420 -270 {}
N 420 -270 180 -270 {}
N -560 -130 -360 -130 {}
N -360 -130 -180 -130 {}
N 560 -130 360 -130 {}
N 360 -130 180 -130 {}
N -740 -210 -740 300 {}
N -740 -240 -630 -240 {}
N -630 -240 -630 -190 {}
N -630 -190 -740 -190 {}
N -780 -240 -820 -240 {}
N -560 -70 -560 300 {}
N -560 -100 -450 -100 {}
N -450 -100 -450 -50 {}
N -450 -50 -560 -50 {}
N -600 -100 -640 -100 {}
N 740 -210 740 300 {}
N 740 -240 630 -240 {}
N 630 -240 630 -190 {}
N 630 -190 740 -190 {}
N 780 -240 820 -240 {}
N 560 -70 560 300 {}
N 560 -100 450 -100 {}
N 450 -100 450 -50 {}
N 450 -50 560 -50 {}
N 600 -100 640 -100 {}
N 0 -330 0 -410 {}
N 0 -270 0 -250 {}
N -420 -210 -420 -190 {}
N 420 -210 420 -190 {}
N -360 -70 -360 -50 {}
N 360 -70 360 -50 {}
N -1100 -450 -1100 -560 {}
N -1100 -90 -1100 300 {}
N -1100 -420 -990 -420 {}
N -990 -420 -990 -470 {}
N -990 -470 -1100 -470 {}
N -1100 -120 -990 -120 {}
N -990 -120 -990 -70 {}
N -990 -70 -1100 -70 {}
N -1140 -420 -1160 -420 {}
N -1160 -420 -1160 -270 {}
N -1160 -270 -1160 -120 {}
N -1160 -120 -1140 -120 {}
N -1260 -270 -1160 -270 {}
N -1100 -390 -1100 -270 {}
N -1100 -270 -1100 -150 {}
N -1100 -270 -1020 -270 {}
N -1020 -270 -980 -270 {}
N -1020 -210 -1020 300 {}
N 1020 -450 1020 -560 {}
N 1020 -90 1020 300 {}
N 1020 -420 1130 -420 {}
N 1130 -420 1130 -470 {}
N 1130 -470 1020 -470 {}
N 1020 -120 1130 -120 {}
N 1130 -120 1130 -70 {}
N 1130 -70 1020 -70 {}
N 980 -420 960 -420 {}
N 960 -420 960 -270 {}
N 960 -270 960 -120 {}
N 960 -120 980 -120 {}
N 920 -270 960 -270 {}
N 1020 -390 1020 -270 {}
N 1020 -270 1020 -150 {}
N 1020 -270 1260 -270 {}
N 1320 -450 1320 -560 {}
N 1320 -420 1430 -420 {}
N 1430 -420 1430 -470 {}
N 1430 -470 1320 -470 {}
N 1580 -450 1580 -560 {}
N 1580 -420 1690 -420 {}
N 1690 -420 1690 -470 {}
N 1690 -470 1580 -470 {}
N 1320 -70 1320 300 {}
N 1320 -100 1430 -100 {}
N 1430 -100 1430 -50 {}
N 1430 -50 1320 -50 {}
N 1320 -240 1430 -240 {}
N 1430 -240 1430 -100 {}
N 1320 -390 1320 -340 {}
N 1320 -340 1320 -270 {}
N 1580 -390 1580 -340 {}
N 1320 -340 1580 -340 {}
N 1320 -210 1320 -130 {}
N 1280 -420 1260 -420 {}
N 1260 -420 1260 -270 {}
N 1260 -270 1260 -240 {}
N 1260 -240 1280 -240 {}
N 1540 -420 1500 -420 {}
N 1280 -100 1240 -100 {}
N 1580 -340 1660 -340 {}
N 1880 -450 1880 -560 {}
N 1880 -90 1880 300 {}
N 1880 -420 1990 -420 {}
N 1990 -420 1990 -470 {}
N 1990 -470 1880 -470 {}
N 1880 -120 1990 -120 {}
N 1990 -120 1990 -70 {}
N 1990 -70 1880 -70 {}
N 1840 -420 1820 -420 {}
N 1820 -420 1820 -270 {}
N 1820 -270 1820 -120 {}
N 1820 -120 1840 -120 {}
N 1780 -270 1820 -270 {}
N 1880 -390 1880 -270 {}
N 1880 -270 1880 -150 {}
N 1880 -270 2120 -270 {}
N 2180 -450 2180 -560 {}
N 2180 -420 2290 -420 {}
N 2290 -420 2290 -470 {}
N 2290 -470 2180 -470 {}
N 2440 -450 2440 -560 {}
N 2440 -420 2550 -420 {}
N 2550 -420 2550 -470 {}
N 2550 -470 2440 -470 {}
N 2180 -70 2180 300 {}
N 2180 -100 2290 -100 {}
N 2290 -100 2290 -50 {}
N 2290 -50 2180 -50 {}
N 2180 -240 2290 -240 {}
N 2290 -240 2290 -100 {}
N 2180 -390 2180 -340 {}
N 2180 -340 2180 -270 {}
N 2440 -390 2440 -340 {}
N 2180 -340 2440 -340 {}
N 2180 -210 2180 -130 {}
N 2140 -420 2120 -420 {}
N 2120 -420 2120 -270 {}
N 2120 -270 2120 -240 {}
N 2120 -240 2140 -240 {}
N 2400 -420 2360 -420 {}
N 2140 -100 2100 -100 {}
N 2440 -340 2520 -340 {}
N -1260 -560 -1100 -560 {}
N -1100 -560 0 -560 {}
N 0 -560 1020 -560 {}
N 1020 -560 1320 -560 {}
N 1320 -560 1580 -560 {}
N 1580 -560 1880 -560 {}
N 1880 -560 2180 -560 {}
N 2180 -560 2440 -560 {}
N -1260 300 -1100 300 {}
N -1100 300 -1020 300 {}
N -1020 300 -740 300 {}
N -740 300 -560 300 {}
N -560 300 -180 300 {}
N -180 300 180 300 {}
N 180 300 560 300 {}
N 560 300 740 300 {}
N 740 300 1020 300 {}
N 1020 300 1320 300 {}
N 1320 300 1880 300 {}
N 1880 300 2180 300 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -480 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1 ad="'8 * 0.29'" pd="'2 * (8 + 0.29)'" as="'8 * 0.29'" ps="'2 * (8 + 0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -480 0 0 {name=l1 sig_type=std_logic lab=CKB}
C {devices/lab_wire.sym} -100 -410 0 0 {name=l2 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -340 0 0 {name=M1 L=0.5 W=60 nf=1 mult=1 ad="'60 * 0.29'" pd="'2 * (60 + 0.29)'" as="'60 * 0.29'" ps="'2 * (60 + 0.29)'" nrd="'0.29 / 60'" nrs="'0.29 / 60'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -340 0 1 {name=M2 L=0.5 W=60 nf=1 mult=1 ad="'60 * 0.29'" pd="'2 * (60 + 0.29)'" as="'60 * 0.29'" ps="'2 * (60 + 0.29)'" nrd="'0.29 / 60'" nrs="'0.29 / 60'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -70 -340 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 70 -340 0 0 {name=l4 sig_type=std_logic lab=VDDA}
C {devices/ipin.sym} -880 -340 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 300 -340 0 1 {name=p2 lab=INN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 -200 0 1 {name=M5 L=0.35 W=8 nf=1 mult=1 ad="'8 * 0.29'" pd="'2 * (8 + 0.29)'" as="'8 * 0.29'" ps="'2 * (8 + 0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -200 0 0 {name=M4 L=0.35 W=8 nf=1 mult=1 ad="'8 * 0.29'" pd="'2 * (8 + 0.29)'" as="'8 * 0.29'" ps="'2 * (8 + 0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -160 -60 0 1 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 -60 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -290 -200 0 0 {name=l5 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 290 -200 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -760 -240 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5 * 0.29'" pd="'2 * (0.5 + 0.29)'" as="'0.5 * 0.29'" ps="'2 * (0.5 + 0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -580 -100 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5 * 0.29'" pd="'2 * (0.5 + 0.29)'" as="'0.5 * 0.29'" ps="'2 * (0.5 + 0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 -240 0 1 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5 * 0.29'" pd="'2 * (0.5 + 0.29)'" as="'0.5 * 0.29'" ps="'2 * (0.5 + 0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 -100 0 1 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5 * 0.29'" pd="'2 * (0.5 + 0.29)'" as="'0.5 * 0.29'" ps="'2 * (0.5 + 0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -820 -240 0 0 {name=l7 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} -640 -100 0 0 {name=l8 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l9 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 640 -100 0 1 {name=l10 sig_type=std_logic lab=CKB}
C {devices/lab_wire.sym} -260 -270 0 0 {name=l11 sig_type=std_logic lab=FN}
C {devices/lab_wire.sym} 260 -270 0 1 {name=l12 sig_type=std_logic lab=FP}
C {devices/lab_wire.sym} -260 -130 0 0 {name=l13 sig_type=std_logic lab=ON}
C {devices/lab_wire.sym} 260 -130 0 1 {name=l14 sig_type=std_logic lab=OP}
C {devices/capa.sym} 0 -300 0 0 {name=C1 m=1 value=2f}
C {devices/lab_pin.sym} 0 -250 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} -420 -240 0 1 {name=C3 m=1 value=2f}
C {devices/capa.sym} 420 -240 0 0 {name=C2 m=1 value=2f}
C {devices/capa.sym} -360 -100 0 1 {name=C5 m=1 value=3f}
C {devices/capa.sym} 360 -100 0 0 {name=C4 m=1 value=3f}
C {devices/lab_pin.sym} -420 -190 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l17 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -360 -50 0 1 {name=l18 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -1120 -420 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 ad="'4 * 0.29'" pd="'2 * (4 + 0.29)'" as="'4 * 0.29'" ps="'2 * (4 + 0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1120 -120 0 0 {name=M13 L=0.15 W=3 nf=1 mult=1 ad="'3 * 0.29'" pd="'2 * (3 + 0.29)'" as="'3 * 0.29'" ps="'2 * (3 + 0.29)'" nrd="'0.29 / 3'" nrs="'0.29 / 3'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/ipin.sym} -1260 -270 0 0 {name=p3 lab=CK}
C {devices/lab_pin.sym} -980 -270 0 1 {name=l20 sig_type=std_logic lab=CKB}
C {devices/capa.sym} -1020 -240 0 0 {name=C6 m=1 value=3f}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -420 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -120 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5 * 0.29'" pd="'2 * (0.5 + 0.29)'" as="'0.5 * 0.29'" ps="'2 * (0.5 + 0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l21 sig_type=std_logic lab=OP}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -420 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -420 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -240 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -420 0 0 {name=l22 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=l23 sig_type=std_logic lab=QB}
C {devices/lab_wire.sym} 1200 -270 0 0 {name=l24 sig_type=std_logic lab=SB}
C {devices/lab_wire.sym} 1320 -175 0 0 {name=l25 sig_type=std_logic lab=S1}
C {devices/opin.sym} 1660 -340 0 0 {name=p4 lab=DOUT}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -420 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -120 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5 * 0.29'" pd="'2 * (0.5 + 0.29)'" as="'0.5 * 0.29'" ps="'2 * (0.5 + 0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -270 0 0 {name=l26 sig_type=std_logic lab=ON}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -420 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'1 * 0.29'" pd="'2 * (1 + 0.29)'" as="'1 * 0.29'" ps="'2 * (1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -420 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'1 * 0.29'" pd="'2 * (1 + 0.29)'" as="'1 * 0.29'" ps="'2 * (1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -240 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'1 * 0.29'" pd="'2 * (1 + 0.29)'" as="'1 * 0.29'" ps="'2 * (1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -100 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'1 * 0.29'" pd="'2 * (1 + 0.29)'" as="'1 * 0.29'" ps="'2 * (1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -420 0 0 {name=l27 sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 2100 -100 0 0 {name=l28 sig_type=std_logic lab=DOUT}
C {devices/lab_wire.sym} 2060 -270 0 0 {name=l29 sig_type=std_logic lab=RB}
C {devices/lab_wire.sym} 2180 -175 0 0 {name=l30 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 2520 -340 0 1 {name=l31 sig_type=std_logic lab=QB}
C {devices/iopin.sym} -1260 -560 0 1 {name=p5 lab=VDDA}
C {devices/iopin.sym} -1260 300 0 1 {name=p6 lab=VSSA}
T {tail, narrow so the pair runs} 120 -540 0 0 0.2 0.2 {}
T {at a lower overdrive} 120 -520 0 0 0.2 0.2 {}
T {M1, M2: input pair, lvt to conduct at 0.55 V} -540 40 0 0 0.2 0.2 {}
T {at ss, area for 2 mV threshold sigma} -540 60 0 0 0.2 0.2 {}
T {M4, M5: latch pmos, lvt for speed at ss} -160 40 0 0 0.2 0.2 {}
T {M6, M7: latch nmos, regular threshold} -160 60 0 0 0.2 0.2 {}
T {so that it joins late} -160 80 0 0 0.2 0.2 {}
T {C1 to C6: wire-load estimates} -160 120 0 0 0.2 0.2 {}
T {M8 to M11: resets, small} 200 40 0 0 0.2 0.2 {}
T {to limit the clock kick} 200 60 0 0 0.2 0.2 {}
T {CK inverter, M12 resets fast,} -1000 40 0 0 0.2 0.2 {}
T {M13 turns the tail on} -1000 60 0 0 0.2 0.2 {}
T {buffers, strong pmos for a} 1040 40 0 0 0.2 0.2 {}
T {high threshold, weak nmos so} 1040 60 0 0 0.2 0.2 {}
T {that both sides rising do not set} 1040 80 0 0 0.2 0.2 {}
T {NAND, drives a buf_2 and 10 fF} 1340 40 0 0 0.2 0.2 {}
T {NAND, light load} 2200 40 0 0 0.2 0.2 {}
