v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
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
N -300 0 -40 0 {}
N 20 0 240 0 {}
N 240 0 270 0 {}
N 240 0 240 -120 {}
N 240 -120 270 -120 {}
N 330 0 360 0 {}
N 330 -120 360 -120 {}
N 360 -120 360 0 {}
N 300 0 300 320 {}
N 300 -120 300 -320 {}
N 460 60 460 320 {}
N 620 -190 620 -320 {}
N 620 190 620 320 {}
N 620 -160 730 -160 {}
N 730 -160 730 -210 {}
N 730 -210 620 -210 {}
N 620 160 730 160 {}
N 730 160 730 210 {}
N 730 210 620 210 {}
N 580 -160 560 -160 {}
N 560 -160 560 0 {}
N 560 0 560 160 {}
N 560 160 580 160 {}
N 620 -130 620 0 {}
N 620 0 620 130 {}
N 360 0 460 0 {}
N 460 0 560 0 {}
N 920 -190 920 -320 {}
N 920 190 920 320 {}
N 920 -160 1030 -160 {}
N 1030 -160 1030 -210 {}
N 1030 -210 920 -210 {}
N 920 160 1030 160 {}
N 1030 160 1030 210 {}
N 1030 210 920 210 {}
N 880 -160 860 -160 {}
N 860 -160 860 0 {}
N 860 0 860 160 {}
N 860 160 880 160 {}
N 920 -130 920 0 {}
N 920 0 920 130 {}
N 620 0 740 0 {}
N 740 0 860 0 {}
N 740 0 740 60 {}
N 920 0 1040 0 {}
N 1040 0 1140 0 {}
N 1140 0 1170 0 {}
N 1140 0 1140 -120 {}
N 1140 -120 1170 -120 {}
N 1040 0 1040 60 {}
N 1230 0 1260 0 {}
N 1260 0 1320 0 {}
N 1230 -120 1260 -120 {}
N 1260 -120 1260 0 {}
N 1200 0 1200 320 {}
N 1200 -120 1200 -320 {}
N -300 -320 20 -320 {}
N 20 -320 300 -320 {}
N 300 -320 620 -320 {}
N 620 -320 920 -320 {}
N 920 -320 1200 -320 {}
N -300 320 20 320 {}
N 20 320 300 320 {}
N 300 320 460 320 {}
N 460 320 620 320 {}
N 620 320 920 320 {}
N 920 320 1200 320 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=D}
C {sky130_fd_pr/nfet_01v8.sym} 300 -20 3 1 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 1 1 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 140 0 0 0 {name=l1 sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 300 -40 0 1 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 300 -80 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {devices/capa.sym} 460 30 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 430 0 0 0 {name=l4 sig_type=std_logic lab=m}
C {sky130_fd_pr/pfet_01v8.sym} 900 -160 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/opin.sym} 740 60 0 0 {name=p2 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -20 3 1 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 1 1 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/opin.sym} 1040 60 0 0 {name=p3 lab=QB}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l5 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1200 -40 0 1 {name=l6 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1200 -80 0 1 {name=l7 sig_type=std_logic lab=EN}
C {devices/ipin.sym} -300 -400 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -300 -370 0 0 {name=p5 lab=ENB}
C {devices/iopin.sym} -300 -320 0 1 {name=p6 lab=VDDA}
C {devices/iopin.sym} -300 320 0 1 {name=p7 lab=VSSA}
T {input inverter, isolates the kit buffer} -280 -290 0 0 0.2 0.2 {}
T {pass gate, open while p4 is high} 330 -290 0 0 0.2 0.2 {}
T {wire load} 480 60 0 0 0.2 0.2 {}
T {drives two gates} 640 -290 0 0 0.2 0.2 {}
T {feedback, also the} 860 230 0 0 0.2 0.2 {}
T {complement output} 860 250 0 0 0.2 0.2 {}
T {hold gate, minimum size} 1230 -290 0 0 0.2 0.2 {}
