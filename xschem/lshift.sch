v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -260 20 -190 {}
N 20 -160 110 -160 {}
N 110 -160 110 -260 {}
N 20 -130 20 -40 {}
N -20 -160 -40 -160 {}
N -40 -160 -40 -90 {}
N 200 -260 200 -190 {}
N 200 -160 290 -160 {}
N 290 -160 290 -260 {}
N 200 -130 200 -40 {}
N 160 -160 140 -160 {}
N 140 -160 140 -90 {}
N 380 -260 380 -190 {}
N 380 -160 470 -160 {}
N 470 -160 470 -260 {}
N 380 -130 380 -40 {}
N 340 -160 320 -160 {}
N 320 -160 320 -90 {}
N 560 -260 560 -190 {}
N 560 -160 650 -160 {}
N 650 -160 650 -260 {}
N 560 -130 560 -40 {}
N 520 -160 500 -160 {}
N 500 -160 500 -90 {}
N 740 -260 740 -190 {}
N 740 -160 830 -160 {}
N 830 -160 830 -260 {}
N 740 -130 740 -40 {}
N 700 -160 680 -160 {}
N 680 -160 680 -90 {}
N 920 -260 920 -190 {}
N 920 -160 1010 -160 {}
N 1010 -160 1010 -260 {}
N 920 -130 920 -40 {}
N 880 -160 860 -160 {}
N 860 -160 860 -90 {}
N 1100 -260 1100 -190 {}
N 1100 -160 1190 -160 {}
N 1190 -160 1190 -260 {}
N 1100 -130 1100 -40 {}
N 1060 -160 1040 -160 {}
N 1040 -160 1040 -90 {}
N 1280 -260 1280 -190 {}
N 1280 -160 1370 -160 {}
N 1370 -160 1370 -260 {}
N 1280 -130 1280 -40 {}
N 1240 -160 1220 -160 {}
N 1220 -160 1220 -90 {}
N 1460 -260 1460 -190 {}
N 1460 -160 1550 -160 {}
N 1550 -160 1550 -260 {}
N 1460 -130 1460 -40 {}
N 1420 -160 1400 -160 {}
N 1400 -160 1400 -90 {}
N -300 -260 20 -260 {}
N 20 -260 200 -260 {}
N 200 -260 380 -260 {}
N 380 -260 560 -260 {}
N 560 -260 740 -260 {}
N 740 -260 920 -260 {}
N 920 -260 1100 -260 {}
N 1100 -260 1280 -260 {}
N 1280 -260 1460 -260 {}
N 1460 -260 1550 -260 {}
N -300 -90 -40 -90 {}
N -40 -90 140 -90 {}
N 140 -90 320 -90 {}
N 320 -90 500 -90 {}
N 500 -90 680 -90 {}
N 680 -90 860 -90 {}
N 860 -90 1040 -90 {}
N 1040 -90 1220 -90 {}
N 1220 -90 1400 -90 {}
N 20 -40 200 -40 {}
N 200 -40 380 -40 {}
N 380 -40 560 -40 {}
N 560 -40 740 -40 {}
N 740 -40 920 -40 {}
N 920 -40 1100 -40 {}
N 1100 -40 1280 -40 {}
N 1280 -40 1460 -40 {}
N 1460 -40 1620 -40 {}
N 740 70 740 -40 {}
N 740 100 830 100 {}
N 830 100 830 -40 {}
N -300 100 700 100 {}
N 740 130 740 200 {}
N -300 200 740 200 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -160 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 -160 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 540 -160 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -160 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -160 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -160 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -160 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -160 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 100 0 0 {name=M1 L=0.55 W=45 nf=1 mult=1 ad="'45 * 0.29'" pd="'2 * (45 + 0.29)'" as="'45 * 0.29'" ps="'2 * (45 + 0.29)'" nrd="'0.29 / 45'" nrs="'0.29 / 45'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/ipin.sym} -300 100 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -300 -90 0 0 {name=p2 lab=VBP}
C {devices/opin.sym} 1620 -40 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -300 -260 0 1 {name=p4 lab=VDDA}
C {devices/iopin.sym} -300 200 0 1 {name=p5 lab=VSSA}
T {current source, nine units of the bias diode for 45 uA,} 0 0 0 0 0.2 0.2 {}
T {settles the Y switch load in p4 at ff_hot, short for low Cgd} 0 20 0 0 0.2 0.2 {}
T {source follower, wide for gm and speed,} 860 50 0 0 0.2 0.2 {}
T {L 0.55 for gain} 860 70 0 0 0.2 0.2 {}
