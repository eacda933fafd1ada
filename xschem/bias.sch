v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -480 -260 -260 -260 {lab=VDDA}
N -260 -260 20 -260 {lab=VDDA}
N 20 -260 50 -260 {lab=VDDA}
N 50 -260 200 -260 {lab=VDDA}
N 200 -260 230 -260 {lab=VDDA}
N 230 -260 700 -260 {lab=VDDA}
N 700 -260 920 -260 {lab=VDDA}
N -480 260 -260 260 {lab=VSSA}
N -260 260 -230 260 {lab=VSSA}
N -230 260 200 260 {lab=VSSA}
N 200 260 230 260 {lab=VSSA}
N 230 260 760 260 {lab=VSSA}
N 760 260 920 260 {lab=VSSA}
N -480 -200 -300 -200 {lab=EN}
N -300 -200 -40 -200 {lab=EN}
N -300 -200 -300 -120 {lab=EN}
N -300 -120 -300 140 {lab=EN}
N -260 -150 -260 -260 {lab=VDDA}
N -260 -120 -230 -120 {lab=VDDA}
N -230 -120 -230 -150 {lab=VDDA}
N -230 -150 -260 -150 {lab=VDDA}
N -260 -90 -260 60 {lab=enb}
N -260 60 -260 110 {lab=enb}
N -260 170 -260 260 {lab=VSSA}
N -260 140 -230 140 {lab=VSSA}
N -230 140 -230 260 {lab=VSSA}
N -260 60 -180 60 {lab=enb}
N -180 60 -180 200 {lab=enb}
N -180 200 140 200 {lab=enb}
N 140 200 140 140 {lab=enb}
N 140 140 160 140 {lab=enb}
N -40 -200 -40 -160 {lab=EN}
N -40 -160 -20 -160 {lab=EN}
N -40 -160 -40 20 {lab=EN}
N -40 20 160 20 {lab=EN}
N 20 -190 20 -260 {lab=VDDA}
N 20 -160 50 -160 {lab=VDDA}
N 50 -160 50 -260 {lab=VDDA}
N 20 -130 20 -100 {lab=mirror}
N 20 -100 130 -100 {lab=mirror}
N 130 -100 200 -100 {lab=mirror}
N 200 -100 520 -100 {lab=mirror}
N 200 -190 200 -260 {lab=VDDA}
N 200 -160 230 -160 {lab=VDDA}
N 230 -160 230 -260 {lab=VDDA}
N 160 -160 130 -160 {lab=mirror}
N 130 -160 130 -100 {lab=mirror}
N 200 -130 200 -100 {lab=mirror}
N 200 -100 200 -10 {lab=mirror}
N 200 50 200 80 {lab=IBIAS}
N 200 80 200 110 {lab=IBIAS}
N -100 80 200 80 {lab=IBIAS}
N 200 20 230 20 {lab=VSSA}
N 230 20 230 140 {lab=VSSA}
N 230 140 230 260 {lab=VSSA}
N 200 140 230 140 {lab=VSSA}
N 200 170 200 260 {lab=VSSA}
N 520 -40 520 0 {lab=VBP}
N 520 0 700 0 {lab=VBP}
N 700 0 760 0 {lab=VBP}
N 760 0 840 0 {lab=VBP}
N 700 -30 700 0 {lab=VBP}
N 700 -90 700 -260 {lab=VDDA}
N 760 0 760 150 {lab=VBP}
N 760 210 760 260 {lab=VSSA}
N 920 -260 920 -30 {lab=VDDA}
N 920 30 920 260 {lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -280 -120 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84 * 0.29'" pd="'2 * (0.84 + 0.29)'" as="'0.84 * 0.29'" ps="'2 * (0.84 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -280 140 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42 * 0.29'" pd="'2 * (0.42 + 0.29)'" as="'0.42 * 0.29'" ps="'2 * (0.42 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="'1 * 0.29'" pd="'2 * (1 + 0.29)'" as="'1 * 0.29'" ps="'2 * (1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -160 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 20 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'2 * 0.29'" pd="'2 * (2 + 0.29)'" as="'2 * 0.29'" ps="'2 * (2 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 140 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'1 * 0.29'" pd="'2 * (1 + 0.29)'" as="'1 * 0.29'" ps="'2 * (1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_m1.sym} 520 -70 0 0 {name=R1 W=0.5 L=2 model=res_generic_m1 mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -60 2 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/capa.sym} 760 180 0 0 {name=C3 m=1 value=5f}
C {devices/capa.sym} 920 0 0 0 {name=C2 m=1 value=8f}
C {devices/ipin.sym} -480 -200 0 0 {name=p5 lab=EN}
C {devices/lab_wire.sym} 20 200 0 0 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_wire.sym} 80 -100 0 0 {name=l2 sig_type=std_logic lab=mirror}
C {devices/iopin.sym} -100 80 0 1 {name=p1 lab=IBIAS}
C {devices/opin.sym} 840 0 0 0 {name=p2 lab=VBP}
C {devices/iopin.sym} -480 -260 0 1 {name=p3 lab=VDDA}
C {devices/iopin.sym} -480 260 0 1 {name=p4 lab=VSSA}
T {EN inverted for the clamp} -460 -40 0 0 0.2 0.2 {}
T {pulls VBP up through} -100 -330 0 0 0.2 0.2 {}
T {the link in standby} -100 -310 0 0 0.2 0.2 {}
T {mirror unit, 5 uA} 250 -210 0 0 0.2 0.2 {}
T {cuts IBIAS in standby,} 290 10 0 0 0.2 0.2 {}
T {3 mV at ss_cold} 290 30 0 0 0.2 0.2 {}
T {holds IBIAS at VSSA} 290 120 0 0 0.2 0.2 {}
T {in standby, where the} 290 140 0 0 0.2 0.2 {}
T {sink would fall below it} 290 160 0 0 0.2 0.2 {}
T {metal link, keeps} 370 -70 0 0 0.2 0.2 {}
T {IBIAS and VBP apart} 370 -50 0 0 0.2 0.2 {}
T {0.8 pF, the most} 720 -230 0 0 0.2 0.2 {}
T {that wakes VBP in} 720 -210 0 0 0.2 0.2 {}
T {0.5 us at ss_cold} 720 -190 0 0 0.2 0.2 {}
T {wire load, route} 620 120 0 0 0.2 0.2 {}
T {to both shifters} 620 140 0 0 0.2 0.2 {}
T {wire load,} 940 40 0 0 0.2 0.2 {}
T {MIM bottom plate} 940 60 0 0 0.2 0.2 {}
