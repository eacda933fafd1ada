v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=0.42 wp=1.68"
}
V {}
S {}
E {}
N 20 -230 20 -320 {}
N 20 -200 130 -200 {}
N 130 -200 130 -250 {}
N 130 -250 20 -250 {}
N 20 -60 130 -60 {}
N 130 -60 130 -200 {}
N 20 -170 20 -90 {}
N 20 -30 20 40 {}
N 20 40 20 130 {}
N 20 40 280 40 {}
N 280 40 280 130 {}
N 280 40 520 40 {}
N 20 190 20 320 {}
N 20 160 130 160 {}
N 130 160 130 210 {}
N 130 210 20 210 {}
N 280 190 280 320 {}
N 280 160 390 160 {}
N 390 160 390 210 {}
N 390 210 280 210 {}
N -300 -200 -20 -200 {}
N -300 -60 -20 -60 {}
N -20 160 -60 160 {}
N 240 160 200 160 {}
N -300 -320 20 -320 {}
N -300 320 20 320 {}
N 20 320 280 320 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=wp nf=1 mult=1 ad="'wp * 0.29'" pd="'2 * (wp + 0.29)'" as="'wp * 0.29'" ps="'2 * (wp + 0.29)'" nrd="'0.29 / wp'" nrs="'0.29 / wp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M2 L=0.15 W=wp nf=1 mult=1 ad="'wp * 0.29'" pd="'2 * (wp + 0.29)'" as="'wp * 0.29'" ps="'2 * (wp + 0.29)'" nrd="'0.29 / wp'" nrs="'0.29 / wp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M3 L=0.15 W=wn nf=1 mult=1 ad="'wn * 0.29'" pd="'2 * (wn + 0.29)'" as="'wn * 0.29'" ps="'2 * (wn + 0.29)'" nrd="'0.29 / wn'" nrs="'0.29 / wn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 160 0 0 {name=M4 L=0.15 W=wn nf=1 mult=1 ad="'wn * 0.29'" pd="'2 * (wn + 0.29)'" as="'wn * 0.29'" ps="'2 * (wn + 0.29)'" nrd="'0.29 / wn'" nrs="'0.29 / wn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 20 -135 0 0 {name=l1 sig_type=std_logic lab=n1}
C {devices/opin.sym} 520 40 0 0 {name=p1 lab=Y}
C {devices/ipin.sym} -300 -200 0 0 {name=p2 lab=A}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=B}
C {devices/lab_pin.sym} -60 160 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 200 160 0 0 {name=l3 sig_type=std_logic lab=B}
C {devices/iopin.sym} -300 -320 0 1 {name=p4 lab=VDDA}
C {devices/iopin.sym} -300 320 0 1 {name=p5 lab=VSSA}
T {sizes set per instance} -280 260 0 0 0.2 0.2 {}
