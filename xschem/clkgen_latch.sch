v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=ENB}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l2 sig_type=std_logic lab=di}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {input inverter, isolates the kit buffer} 50 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 20 130 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l9 sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 420 130 0 1 {name=l10 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 380 100 0 0 {name=l11 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 100 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {pass gate, open while p4 is high} 450 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l13 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l14 sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l15 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l18 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l19 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {drives two gates} 850 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l21 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 820 130 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 780 100 0 0 {name=l23 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 820 100 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l26 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l27 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {feedback, also the complement output} 1250 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l29 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l31 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l33 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l34 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l35 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {hold gate, min size} 1650 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l37 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l38 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l39 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {devices/capa.sym} 2000 0 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l41 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l42 sig_type=std_logic lab=VSSA}
T {wire load} 2020 -10 0 0 0.2 0.2 {}
