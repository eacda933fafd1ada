v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -240 0 -60 0 {}
N -60 0 -30 0 {}
N -60 -120 -60 0 {}
N -60 -120 -30 -120 {}
N 30 0 60 0 {}
N 60 0 240 0 {}
N 60 -120 60 0 {}
N 30 -120 60 -120 {}
N -240 -200 0 -200 {}
N 0 -200 0 -120 {}
N -240 100 0 100 {}
N 0 100 0 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 3 1 {name=M1 L=0.15 W=wn nf=1 mult=1 ad="'wn * 0.29'" pd="'2 * (wn + 0.29)'" as="'wn * 0.29'" ps="'2 * (wn + 0.29)'" nrd="'0.29 / wn'" nrs="'0.29 / wn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 3 0 {name=M2 L=0.15 W=wp nf=1 mult=1 ad="'wp * 0.29'" pd="'2 * (wp + 0.29)'" as="'wp * 0.29'" ps="'2 * (wp + 0.29)'" nrd="'0.29 / wp'" nrs="'0.29 / wp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -40 0 1 {name=l1 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l2 sig_type=std_logic lab=CKB}
C {devices/iopin.sym} -240 0 0 1 {name=p1 lab=A}
C {devices/iopin.sym} 240 0 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -240 -200 0 1 {name=p3 lab=VDDA}
C {devices/iopin.sym} -240 100 0 1 {name=p4 lab=VSSA}
C {devices/ipin.sym} -240 -280 0 0 {name=p5 lab=CK}
C {devices/ipin.sym} -240 -250 0 0 {name=p6 lab=CKB}
T {minimum length, widths} 90 -180 0 0 0.2 0.2 {}
T {set per switch by wn and wp} 90 -160 0 0 0.2 0.2 {}
T {bodies at the rails, so each} 90 30 0 0 0.2 0.2 {}
T {side leaks only into its} 90 50 0 0 0.2 0.2 {}
T {own junction} 90 70 0 0 0.2 0.2 {}
