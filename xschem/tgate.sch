v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum length, widths set per switch by wn and wp} -60 -160 0 0 0.3 0.3 {}
T {bodies at the rails, so each side leaks only into its own junction} -60 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=wn nf=1 mult=1 ad="'wn * 0.29'" pd="'2 * (wn + 0.29)'" as="'wn * 0.29'" ps="'2 * (wn + 0.29)'" nrd="'0.29 / wn'" nrs="'0.29 / wn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=wp nf=1 mult=1 ad="'wp * 0.29'" pd="'2 * (wp + 0.29)'" as="'wp * 0.29'" ps="'2 * (wp + 0.29)'" nrd="'0.29 / wp'" nrs="'0.29 / wp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -200 -40 0 0 {name=p4 lab=CKB}
C {devices/iopin.sym} -200 -20 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -200 0 0 0 {name=p6 lab=VSSA}
