v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {mirror unit, 5 ua} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 100 0 0 0 {name=R1 W=0.5 L=2 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 100 30 0 0 {name=l6 sig_type=std_logic lab=VBP}
T {metal link, keeps ibias and vbp apart} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 200 30 0 0 {name=l11 sig_type=std_logic lab=VDDA}
T {1.9 pf to vdda, bottom plate on vdda} 160 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 0 0 0 {name=C2 m=1 value=16f}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 360 30 0 0 {name=l21 sig_type=std_logic lab=VSSA}
T {wire load, mim bottom plate} 320 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 0 0 0 {name=C3 m=1 value=5f}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 520 30 0 0 {name=l31 sig_type=std_logic lab=VSSA}
T {wire load, route to both shifters} 480 50 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -400 -80 0 0 {name=p2 lab=VBP}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=VDDA}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=VSSA}
