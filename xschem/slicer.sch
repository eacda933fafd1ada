v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=60 nf=1 mult=1 ad="'60 * 0.29'" pd="'2 * (60 + 0.29)'" as="'60 * 0.29'" ps="'2 * (60 + 0.29)'" nrd="'0.29 / 60'" nrs="'0.29 / 60'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {input pair, lvt to conduct at 0.55 v at ss, area for 2 mv sigma} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=0.5 W=60 nf=1 mult=1 ad="'60 * 0.29'" pd="'2 * (60 + 0.29)'" as="'60 * 0.29'" ps="'2 * (60 + 0.29)'" nrd="'0.29 / 60'" nrs="'0.29 / 60'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {input pair, matches m1} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1 ad="'8 * 0.29'" pd="'2 * (8 + 0.29)'" as="'8 * 0.29'" ps="'2 * (8 + 0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 820 30 0 1 {name=l10 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {tail, narrow so the pair runs at lower overdrive} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 L=0.35 W=8 nf=1 mult=1 ad="'8 * 0.29'" pd="'2 * (8 + 0.29)'" as="'8 * 0.29'" ps="'2 * (8 + 0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l14 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {latch pmos, lvt for speed at ss} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M5 L=0.35 W=8 nf=1 mult=1 ad="'8 * 0.29'" pd="'2 * (8 + 0.29)'" as="'8 * 0.29'" ps="'2 * (8 + 0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l18 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {latch pmos, matches m4} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l23 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {latch nmos, regular vt so it joins late} 1960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l25 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 20 280 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 250 0 0 {name=l27 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 20 250 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {latch nmos, matches m6} -40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5 * 0.29'" pd="'2 * (0.5 + 0.29)'" as="'0.5 * 0.29'" ps="'2 * (0.5 + 0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l29 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 420 280 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 380 250 0 0 {name=l31 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 420 250 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {reset, small to limit clock kick} 360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5 * 0.29'" pd="'2 * (0.5 + 0.29)'" as="'0.5 * 0.29'" ps="'2 * (0.5 + 0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 1 {name=l33 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 820 280 0 1 {name=l34 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 780 250 0 0 {name=l35 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 820 250 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {reset, small to limit clock kick} 760 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5 * 0.29'" pd="'2 * (0.5 + 0.29)'" as="'0.5 * 0.29'" ps="'2 * (0.5 + 0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l37 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l38 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l39 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {reset, small to limit clock kick} 1160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5 * 0.29'" pd="'2 * (0.5 + 0.29)'" as="'0.5 * 0.29'" ps="'2 * (0.5 + 0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l41 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l42 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l43 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l44 sig_type=std_logic lab=VSSA}
T {reset, small to limit clock kick} 1560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 250 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 ad="'4 * 0.29'" pd="'2 * (4 + 0.29)'" as="'4 * 0.29'" ps="'2 * (4 + 0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l46 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l47 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {ck inverter, resets fast} 1960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M13 L=0.15 W=3 nf=1 mult=1 ad="'3 * 0.29'" pd="'2 * (3 + 0.29)'" as="'3 * 0.29'" ps="'2 * (3 + 0.29)'" nrd="'0.29 / 3'" nrs="'0.29 / 3'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l49 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 20 530 0 1 {name=l50 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 500 0 0 {name=l51 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 500 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {ck inverter, turns the tail on} -40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l53 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 420 530 0 1 {name=l54 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 380 500 0 0 {name=l55 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 420 500 0 1 {name=l56 sig_type=std_logic lab=VDDA}
T {buffer, high threshold} 360 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5 * 0.29'" pd="'2 * (0.5 + 0.29)'" as="'0.5 * 0.29'" ps="'2 * (0.5 + 0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l57 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 820 530 0 1 {name=l58 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 780 500 0 0 {name=l59 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 820 500 0 1 {name=l60 sig_type=std_logic lab=VSSA}
T {buffer, weak so both sides rising do not set} 760 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l62 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l63 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l64 sig_type=std_logic lab=VDDA}
T {buffer, same as m14} 1160 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'0.5 * 0.29'" pd="'2 * (0.5 + 0.29)'" as="'0.5 * 0.29'" ps="'2 * (0.5 + 0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l65 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l66 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l67 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l68 sig_type=std_logic lab=VSSA}
T {buffer, same as m15} 1560 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l69 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l70 sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l71 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l72 sig_type=std_logic lab=VDDA}
T {nand, drives buf_2 plus 10 ff} 1960 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l73 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 780 0 1 {name=l74 sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} -20 750 0 0 {name=l75 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 750 0 1 {name=l76 sig_type=std_logic lab=VDDA}
T {nand} -40 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 1 {name=l77 sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 420 780 0 1 {name=l78 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 380 750 0 0 {name=l79 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 420 750 0 1 {name=l80 sig_type=std_logic lab=VSSA}
T {nand stack} 360 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 720 0 1 {name=l81 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 820 780 0 1 {name=l82 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 780 750 0 0 {name=l83 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 820 750 0 1 {name=l84 sig_type=std_logic lab=VSSA}
T {nand stack} 760 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'1 * 0.29'" pd="'2 * (1 + 0.29)'" as="'1 * 0.29'" ps="'2 * (1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l85 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l86 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l87 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l88 sig_type=std_logic lab=VDDA}
T {nand, light load} 1160 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 750 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'1 * 0.29'" pd="'2 * (1 + 0.29)'" as="'1 * 0.29'" ps="'2 * (1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l89 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l90 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l91 sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l92 sig_type=std_logic lab=VDDA}
T {nand} 1560 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 750 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'1 * 0.29'" pd="'2 * (1 + 0.29)'" as="'1 * 0.29'" ps="'2 * (1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 720 0 1 {name=l93 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l94 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l95 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l96 sig_type=std_logic lab=VSSA}
T {nand stack} 1960 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'1 * 0.29'" pd="'2 * (1 + 0.29)'" as="'1 * 0.29'" ps="'2 * (1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l97 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l98 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l99 sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l100 sig_type=std_logic lab=VSSA}
T {nand stack} -40 1050 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1200 0 0 {name=C1 m=1 value=2f}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l101 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l102 sig_type=std_logic lab=VSSA}
T {wire load estimate} -40 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1200 0 0 {name=C2 m=1 value=2f}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l103 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l104 sig_type=std_logic lab=VSSA}
T {wire load estimate} 360 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1200 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l105 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l106 sig_type=std_logic lab=VSSA}
T {wire load estimate} 760 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1200 0 0 {name=C4 m=1 value=3f}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l107 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l108 sig_type=std_logic lab=VSSA}
T {wire load estimate} 1160 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1200 0 0 {name=C5 m=1 value=3f}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=l109 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=l110 sig_type=std_logic lab=VSSA}
T {wire load estimate} 1560 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1200 0 0 {name=C6 m=1 value=3f}
C {devices/lab_pin.sym} 2000 1170 0 1 {name=l111 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 2000 1230 0 1 {name=l112 sig_type=std_logic lab=VSSA}
T {wire load estimate} 1960 1250 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 20 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -300 40 0 0 {name=p3 lab=CK}
C {devices/opin.sym} -300 60 0 0 {name=p4 lab=DOUT}
C {devices/iopin.sym} -300 80 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=VSSA}
