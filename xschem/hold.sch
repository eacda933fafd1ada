v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -700 -260 -500 -260 {lab=VDDA}
N -500 -260 -250 -260 {lab=VDDA}
N -250 -260 250 -260 {lab=VDDA}
N 250 -260 500 -260 {lab=VDDA}
N 500 -260 700 -260 {lab=VDDA}
N -700 260 -500 260 {lab=VSSA}
N -500 260 -400 260 {lab=VSSA}
N -400 260 -335 260 {lab=VSSA}
N -335 260 -250 260 {lab=VSSA}
N -250 260 250 260 {lab=VSSA}
N 250 260 335 260 {lab=VSSA}
N 335 260 400 260 {lab=VSSA}
N 400 260 500 260 {lab=VSSA}
N 500 260 700 260 {lab=VSSA}
N -700 0 -560 0 {lab=VOUTP}
N -560 0 -530 0 {lab=VOUTP}
N -470 0 -440 0 {lab=VHP}
N -440 0 -400 0 {lab=VHP}
N -400 0 -335 0 {lab=VHP}
N -335 0 -310 0 {lab=VHP}
N -310 0 -280 0 {lab=VHP}
N -220 0 -190 0 {lab=VCM}
N -190 0 0 0 {lab=VCM}
N -560 -120 -560 0 {lab=VOUTP}
N -440 -120 -440 0 {lab=VHP}
N -310 -120 -310 0 {lab=VHP}
N -190 -120 -190 0 {lab=VCM}
N -560 -120 -530 -120 {lab=VOUTP}
N -470 -120 -440 -120 {lab=VHP}
N -310 -120 -280 -120 {lab=VHP}
N -220 -120 -190 -120 {lab=VCM}
N -500 0 -500 260 {lab=VSSA}
N -500 -120 -500 -260 {lab=VDDA}
N -250 0 -250 260 {lab=VSSA}
N -250 -120 -250 -260 {lab=VDDA}
N -400 0 -400 70 {lab=VHP}
N -400 130 -400 260 {lab=VSSA}
N -335 0 -335 160 {lab=VHP}
N -335 220 -335 260 {lab=VSSA}
N -335 0 -335 -60 {lab=VHP}
C {sky130_fd_pr/nfet_01v8.sym} -500 -20 1 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -500 -100 3 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -250 -20 1 0 {name=M3 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -250 -100 3 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 100 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/capa.sym} -335 190 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -500 -40 0 1 {name=l1 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} -500 -80 0 1 {name=l2 sig_type=std_logic lab=hsb}
C {devices/lab_pin.sym} -250 -40 0 1 {name=l3 sig_type=std_logic lab=hr}
C {devices/lab_pin.sym} -250 -80 0 1 {name=l4 sig_type=std_logic lab=hrb}
C {devices/ipin.sym} -700 0 0 0 {name=p1 lab=VOUTP}
C {devices/opin.sym} -335 -60 0 0 {name=p2 lab=VHP}
N 700 0 560 0 {lab=VOUTN}
N 560 0 530 0 {lab=VOUTN}
N 470 0 440 0 {lab=VHN}
N 440 0 400 0 {lab=VHN}
N 400 0 335 0 {lab=VHN}
N 335 0 310 0 {lab=VHN}
N 310 0 280 0 {lab=VHN}
N 220 0 190 0 {lab=VCM}
N 190 0 0 0 {lab=VCM}
N 560 -120 560 0 {lab=VOUTN}
N 440 -120 440 0 {lab=VHN}
N 310 -120 310 0 {lab=VHN}
N 190 -120 190 0 {lab=VCM}
N 560 -120 530 -120 {lab=VOUTN}
N 470 -120 440 -120 {lab=VHN}
N 310 -120 280 -120 {lab=VHN}
N 220 -120 190 -120 {lab=VCM}
N 500 0 500 260 {lab=VSSA}
N 500 -120 500 -260 {lab=VDDA}
N 250 0 250 260 {lab=VSSA}
N 250 -120 250 -260 {lab=VDDA}
N 400 0 400 70 {lab=VHN}
N 400 130 400 260 {lab=VSSA}
N 335 0 335 160 {lab=VHN}
N 335 220 335 260 {lab=VSSA}
N 335 0 335 -60 {lab=VHN}
C {sky130_fd_pr/nfet_01v8.sym} 500 -20 3 1 {name=M5 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 1 1 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 250 -20 3 1 {name=M7 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 250 -100 1 1 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 1 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/capa.sym} 335 190 0 1 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l5 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l6 sig_type=std_logic lab=hsb}
C {devices/lab_pin.sym} 250 -40 0 0 {name=l7 sig_type=std_logic lab=hr}
C {devices/lab_pin.sym} 250 -80 0 0 {name=l8 sig_type=std_logic lab=hrb}
C {devices/ipin.sym} 700 0 0 1 {name=p3 lab=VOUTN}
C {devices/opin.sym} 335 -60 0 1 {name=p4 lab=VHN}
C {devices/ipin.sym} 0 0 1 0 {name=p5 lab=VCM}
C {devices/iopin.sym} -700 -260 0 1 {name=p6 lab=VDDA}
C {devices/iopin.sym} -700 260 0 1 {name=p7 lab=VSSA}
C {devices/ipin.sym} -700 -380 0 0 {name=p8 lab=hs}
C {devices/ipin.sym} -700 -360 0 0 {name=p9 lab=hsb}
C {devices/ipin.sym} -700 -340 0 0 {name=p10 lab=hr}
C {devices/ipin.sym} -700 -320 0 0 {name=p11 lab=hrb}
T {hs: nmos 4 um, tau 0.4 ns with CH at ss} -620 -220 0 0 0.2 0.2 {}
T {pmos minimum, off near 0.4 V} -620 -195 0 0 0.2 0.2 {}
T {hr: nmos 8 um, resets CH} -360 -220 0 0 0.2 0.2 {}
T {with tau 0.25 ns at ss} -360 -195 0 0 0.2 0.2 {}
T {CH 22 um square, 1 pF} -560 140 0 0 0.2 0.2 {}
T {kT/C 64 uV, 9% to the ADC} -560 165 0 0 0.2 0.2 {}
T {bottom plate on VSSA} -560 190 0 0 0.2 0.2 {}
T {wire load to the ADC} -320 232 0 0 0.2 0.2 {}
T {n half mirrors the p half} 380 -220 0 0 0.2 0.2 {}
