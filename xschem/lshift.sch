v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.55 W=45 nf=1 mult=1 ad="'45 * 0.29'" pd="'2 * (45 + 0.29)'" as="'45 * 0.29'" ps="'2 * (45 + 0.29)'" nrd="'0.29 / 45'" nrs="'0.29 / 45'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=OUT}
T {wide for gm and speed, l 0.55 for gain} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -200 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -230 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 180 -170 0 1 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l12 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l13 sig_type=std_logic lab=VDDA}
T {bias diode unit, 9 for 45 ua, settles the y switch load in p4 at ff_hot, short for low cgd} 120 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l16 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 440 -200 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -230 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 460 -170 0 1 {name=l19 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l20 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 580 -200 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l23 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l24 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 600 -200 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 740 -170 0 1 {name=l27 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l28 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 860 -200 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -230 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 880 -170 0 1 {name=l31 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l32 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 880 -200 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l35 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l36 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -200 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -230 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1160 -170 0 1 {name=l39 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l40 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1160 -200 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -200 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l43 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l44 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 -80 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=VBP}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -400 -20 0 0 {name=p5 lab=VSSA}
