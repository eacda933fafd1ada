v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -260 -200 20 -200 {}
N 20 -200 140 -200 {}
N 140 -200 400 -200 {}
N 400 -200 780 -200 {}
N 780 -200 780 -30 {}
N -260 200 560 200 {}
N 560 200 780 200 {}
N 780 200 780 30 {}
N 20 -200 20 -150 {}
N 20 -120 140 -120 {}
N 140 -120 140 -200 {}
N -20 -120 -80 -120 {}
N -80 -120 -80 -40 {}
N 20 -90 20 -40 {}
N -260 -40 -80 -40 {}
N -80 -40 20 -40 {}
N 20 -40 240 -40 {}
N 240 -40 240 -10 {}
N 240 50 240 80 {}
N 240 80 400 80 {}
N 400 80 560 80 {}
N 560 80 660 80 {}
N 400 -30 400 80 {}
N 400 -90 400 -200 {}
N 560 80 560 130 {}
N 560 190 560 200 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_m1.sym} 240 20 0 0 {name=R1 W=0.5 L=2 model=res_generic_m1 mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -60 2 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/capa.sym} 560 160 0 0 {name=C3 m=1 value=5f}
C {devices/capa.sym} 780 0 0 0 {name=C2 m=1 value=16f}
C {devices/iopin.sym} -260 -40 0 1 {name=p1 lab=IBIAS}
C {devices/opin.sym} 660 80 0 0 {name=p2 lab=VBP}
C {devices/iopin.sym} -260 -200 0 1 {name=p3 lab=VDDA}
C {devices/iopin.sym} -260 200 0 1 {name=p4 lab=VSSA}
T {mirror unit, 5 uA} -240 -170 0 0 0.2 0.2 {}
T {metal link, keeps} 60 110 0 0 0.2 0.2 {}
T {IBIAS and VBP apart} 60 130 0 0 0.2 0.2 {}
T {1.9 pF, bottom} 420 -10 0 0 0.2 0.2 {}
T {plate on VDDA} 420 10 0 0 0.2 0.2 {}
T {wire load, route} 420 150 0 0 0.2 0.2 {}
T {to both shifters} 420 170 0 0 0.2 0.2 {}
T {wire load,} 640 120 0 0 0.2 0.2 {}
T {MIM bottom plate} 640 140 0 0 0.2 0.2 {}
