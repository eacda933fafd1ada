v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp l=@l"
template="name=x1 wn=0.42 wp=0.84 l=0.15"
}
V {}
S {}
E {}
N 20 -190 20 -320 {}
N 20 190 20 320 {}
N 20 -160 130 -160 {}
N 130 -160 130 -210 {}
N 130 -210 20 -210 {}
N 20 160 130 160 {}
N 130 160 130 210 {}
N 130 210 20 210 {}
N -20 -160 -40 -160 {}
N -40 -160 -40 0 {}
N -40 0 -40 160 {}
N -40 160 -20 160 {}
N 20 -130 20 0 {}
N 20 0 20 130 {}
N -240 0 -40 0 {}
N 20 0 200 0 {}
N -240 -320 20 -320 {}
N -240 320 20 320 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M1 L=l W=wp nf=1 mult=1 ad="'wp * 0.29'" pd="'2 * (wp + 0.29)'" as="'wp * 0.29'" ps="'2 * (wp + 0.29)'" nrd="'0.29 / wp'" nrs="'0.29 / wp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M2 L=l W=wn nf=1 mult=1 ad="'wn * 0.29'" pd="'2 * (wn + 0.29)'" as="'wn * 0.29'" ps="'2 * (wn + 0.29)'" nrd="'0.29 / wn'" nrs="'0.29 / wn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/ipin.sym} -240 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 200 0 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -240 -320 0 1 {name=p3 lab=VDDA}
C {devices/iopin.sym} -240 320 0 1 {name=p4 lab=VSSA}
T {sizes and length} -220 200 0 0 0.2 0.2 {}
T {set per instance} -220 220 0 0 0.2 0.2 {}
