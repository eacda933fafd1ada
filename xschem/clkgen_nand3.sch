v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=1 wp=0.84"
}
V {}
S {}
E {}
N 20 -210 20 -320 {}
N 20 -180 130 -180 {}
N 130 -180 130 -230 {}
N 130 -230 20 -230 {}
N 20 -150 20 -100 {}
N 280 -210 280 -320 {}
N 280 -180 390 -180 {}
N 390 -180 390 -230 {}
N 390 -230 280 -230 {}
N 280 -150 280 -100 {}
N 540 -210 540 -320 {}
N 540 -180 650 -180 {}
N 650 -180 650 -230 {}
N 650 -230 540 -230 {}
N 540 -150 540 -100 {}
N 20 -10 20 -100 {}
N 20 -100 280 -100 {}
N 280 -100 540 -100 {}
N 540 -100 780 -100 {}
N 20 50 20 130 {}
N 20 190 20 270 {}
N 20 330 20 420 {}
N 20 300 130 300 {}
N 130 300 130 350 {}
N 130 350 20 350 {}
N 20 20 130 20 {}
N 130 20 130 300 {}
N 20 160 130 160 {}
N 130 160 130 300 {}
N -20 -180 -40 -180 {}
N -40 -180 -40 20 {}
N -40 20 -20 20 {}
N -300 -40 -40 -40 {}
N -300 160 -20 160 {}
N 240 -180 200 -180 {}
N -300 300 -20 300 {}
N 500 -180 460 -180 {}
N -300 -320 20 -320 {}
N 20 -320 280 -320 {}
N 280 -320 540 -320 {}
N -300 420 20 420 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=M1 L=0.15 W=wp nf=1 mult=1 ad="'wp * 0.29'" pd="'2 * (wp + 0.29)'" as="'wp * 0.29'" ps="'2 * (wp + 0.29)'" nrd="'0.29 / wp'" nrs="'0.29 / wp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 260 -180 0 0 {name=M2 L=0.15 W=wp nf=1 mult=1 ad="'wp * 0.29'" pd="'2 * (wp + 0.29)'" as="'wp * 0.29'" ps="'2 * (wp + 0.29)'" nrd="'0.29 / wp'" nrs="'0.29 / wp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -180 0 0 {name=M3 L=0.15 W=wp nf=1 mult=1 ad="'wp * 0.29'" pd="'2 * (wp + 0.29)'" as="'wp * 0.29'" ps="'2 * (wp + 0.29)'" nrd="'0.29 / wp'" nrs="'0.29 / wp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=M4 L=0.15 W=wn nf=1 mult=1 ad="'wn * 0.29'" pd="'2 * (wn + 0.29)'" as="'wn * 0.29'" ps="'2 * (wn + 0.29)'" nrd="'0.29 / wn'" nrs="'0.29 / wn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M5 L=0.15 W=wn nf=1 mult=1 ad="'wn * 0.29'" pd="'2 * (wn + 0.29)'" as="'wn * 0.29'" ps="'2 * (wn + 0.29)'" nrd="'0.29 / wn'" nrs="'0.29 / wn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M6 L=0.15 W=wn nf=1 mult=1 ad="'wn * 0.29'" pd="'2 * (wn + 0.29)'" as="'wn * 0.29'" ps="'2 * (wn + 0.29)'" nrd="'0.29 / wn'" nrs="'0.29 / wn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/opin.sym} 780 -100 0 0 {name=p1 lab=Y}
C {devices/ipin.sym} -300 -40 0 0 {name=p2 lab=A}
C {devices/ipin.sym} -300 160 0 0 {name=p3 lab=B}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l1 sig_type=std_logic lab=B}
C {devices/ipin.sym} -300 300 0 0 {name=p4 lab=C}
C {devices/lab_pin.sym} 460 -180 0 0 {name=l2 sig_type=std_logic lab=C}
C {devices/lab_wire.sym} 20 85 0 0 {name=l3 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 20 225 0 0 {name=l4 sig_type=std_logic lab=n2}
C {devices/iopin.sym} -300 -320 0 1 {name=p5 lab=VDDA}
C {devices/iopin.sym} -300 420 0 1 {name=p6 lab=VSSA}
T {sizes set per instance} -280 360 0 0 0.2 0.2 {}
