v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 -80 220 -80 {lab=B}
N 20 -80 20 -30 {lab=B}
N 220 -80 220 -30 {lab=B}
N 20 0 60 0 {lab=B}
N 60 0 60 -80 {lab=B}
N -120 80 220 80 {lab=A}
N 20 30 20 80 {lab=A}
N 220 30 220 80 {lab=A}
N -120 0 -20 0 {lab=CKB}
N 140 0 180 0 {lab=CK}
N 220 0 260 0 {lab=VSSA}
N 260 0 260 160 {lab=VSSA}
N -120 160 260 160 {lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=48 nf=1 mult=1 ad="'48 * 0.29'" pd="'2 * (48 + 0.29)'" as="'48 * 0.29'" ps="'2 * (48 + 0.29)'" nrd="'0.29 / 48'" nrs="'0.29 / 48'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low threshold, well on the shifter side, so it conducts with Y near 0.95 V at ss_cold} -100 -160 0 0 0.2 0.2 {}
T {48 / 0.35 settles Y within p4 and keeps its well junction off Y} -100 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'4 * 0.29'" pd="'2 * (4 + 0.29)'" as="'4 * 0.29'" ps="'2 * (4 + 0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 um carries Y near 0.7 V at ff_hot} 160 40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -120 80 0 1 {name=p1 lab=A}
C {devices/iopin.sym} -120 -80 0 1 {name=p2 lab=B}
C {devices/ipin.sym} 140 0 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -120 0 0 0 {name=p4 lab=CKB}
C {devices/iopin.sym} -120 160 0 1 {name=p5 lab=VSSA}
