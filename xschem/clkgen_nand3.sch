v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=1 wp=0.84"
}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=C}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=wp nf=1 mult=1 ad="'wp * 0.29'" pd="'2 * (wp + 0.29)'" as="'wp * 0.29'" ps="'2 * (wp + 0.29)'" nrd="'0.29 / wp'" nrs="'0.29 / wp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l2 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M2 L=0.15 W=wp nf=1 mult=1 ad="'wp * 0.29'" pd="'2 * (wp + 0.29)'" as="'wp * 0.29'" ps="'2 * (wp + 0.29)'" nrd="'0.29 / wp'" nrs="'0.29 / wp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l5 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l6 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l7 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M3 L=0.15 W=wp nf=1 mult=1 ad="'wp * 0.29'" pd="'2 * (wp + 0.29)'" as="'wp * 0.29'" ps="'2 * (wp + 0.29)'" nrd="'0.29 / wp'" nrs="'0.29 / wp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l10 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l11 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M4 L=0.15 W=wn nf=1 mult=1 ad="'wn * 0.29'" pd="'2 * (wn + 0.29)'" as="'wn * 0.29'" ps="'2 * (wn + 0.29)'" nrd="'0.29 / wn'" nrs="'0.29 / wn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l13 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 130 0 1 {name=l14 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l15 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=wn nf=1 mult=1 ad="'wn * 0.29'" pd="'2 * (wn + 0.29)'" as="'wn * 0.29'" ps="'2 * (wn + 0.29)'" nrd="'0.29 / wn'" nrs="'0.29 / wn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l18 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M6 L=0.15 W=wn nf=1 mult=1 ad="'wn * 0.29'" pd="'2 * (wn + 0.29)'" as="'wn * 0.29'" ps="'2 * (wn + 0.29)'" nrd="'0.29 / wn'" nrs="'0.29 / wn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 330 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 300 0 0 {name=l23 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {sizes set per instance} -300 400 0 0 0.2 0.2 {}
