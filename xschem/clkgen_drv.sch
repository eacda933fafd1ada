v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wan=@wan wap=@wap wtn=@wtn wtp=@wtp wn=@wn wp=@wp wnb=@wnb wpb=@wpb wkn=@wkn wkp=@wkp"
template="name=x1 wan=0.42 wap=0.84 wtn=0.42 wtp=0.84 wn=1 wp=3.5 wnb=1 wpb=3.5 wkn=0.42 wkp=0.84"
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
N 320 -190 320 -320 {}
N 320 190 320 320 {}
N 320 -160 430 -160 {}
N 430 -160 430 -210 {}
N 430 -210 320 -210 {}
N 320 160 430 160 {}
N 430 160 430 210 {}
N 430 210 320 210 {}
N 280 -160 260 -160 {}
N 260 -160 260 0 {}
N 260 0 260 160 {}
N 260 160 280 160 {}
N 320 -130 320 0 {}
N 320 0 320 130 {}
N 20 0 260 0 {}
N 320 0 460 0 {}
N 700 -180 700 -320 {}
N 700 180 700 320 {}
N 700 -140 700 -30 {}
N 700 140 700 30 {}
N 670 -140 640 -140 {}
N 640 -140 640 0 {}
N 640 0 640 140 {}
N 640 140 670 140 {}
N 600 0 640 0 {}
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
N 730 -140 760 -140 {}
N 760 -140 760 0 {}
N 760 0 760 140 {}
N 760 140 730 140 {}
N 760 0 860 0 {}
N 920 0 1060 0 {}
N 1320 -190 1320 -320 {}
N 1320 190 1320 320 {}
N 1320 -160 1430 -160 {}
N 1430 -160 1430 -210 {}
N 1430 -210 1320 -210 {}
N 1320 160 1430 160 {}
N 1430 160 1430 210 {}
N 1430 210 1320 210 {}
N 1280 -160 1260 -160 {}
N 1260 -160 1260 0 {}
N 1260 0 1260 160 {}
N 1260 160 1280 160 {}
N 1320 -130 1320 0 {}
N 1320 0 1320 130 {}
N 1200 0 1260 0 {}
N 1620 -190 1620 -320 {}
N 1620 190 1620 320 {}
N 1620 -160 1730 -160 {}
N 1730 -160 1730 -210 {}
N 1730 -210 1620 -210 {}
N 1620 160 1730 160 {}
N 1730 160 1730 210 {}
N 1730 210 1620 210 {}
N 1580 -160 1560 -160 {}
N 1560 -160 1560 0 {}
N 1560 0 1560 160 {}
N 1560 160 1580 160 {}
N 1620 -130 1620 0 {}
N 1620 0 1620 130 {}
N 1320 0 1560 0 {}
N 1620 0 1720 0 {}
N -300 -320 20 -320 {}
N 20 -320 320 -320 {}
N 320 -320 700 -320 {}
N 700 -320 920 -320 {}
N 920 -320 1320 -320 {}
N 1320 -320 1620 -320 {}
N -300 320 20 320 {}
N 20 320 320 320 {}
N 320 320 700 320 {}
N 700 320 920 320 {}
N 920 320 1320 320 {}
N 1320 320 1620 320 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M1 L=0.15 W=wap nf=1 mult=1 ad="'wap * 0.29'" pd="'2 * (wap + 0.29)'" as="'wap * 0.29'" ps="'2 * (wap + 0.29)'" nrd="'0.29 / wap'" nrs="'0.29 / wap'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M2 L=0.15 W=wan nf=1 mult=1 ad="'wan * 0.29'" pd="'2 * (wan + 0.29)'" as="'wan * 0.29'" ps="'2 * (wan + 0.29)'" nrd="'0.29 / wan'" nrs="'0.29 / wan'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=INB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 0 {name=M11 L=0.15 W=wpb nf=1 mult=1 ad="'wpb * 0.29'" pd="'2 * (wpb + 0.29)'" as="'wpb * 0.29'" ps="'2 * (wpb + 0.29)'" nrd="'0.29 / wpb'" nrs="'0.29 / wpb'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=M12 L=0.15 W=wnb nf=1 mult=1 ad="'wnb * 0.29'" pd="'2 * (wnb + 0.29)'" as="'wnb * 0.29'" ps="'2 * (wnb + 0.29)'" nrd="'0.29 / wnb'" nrs="'0.29 / wnb'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 140 0 0 0 {name=l1 sig_type=std_logic lab=a}
C {devices/opin.sym} 460 0 0 0 {name=p2 lab=OUTB}
C {sky130_fd_pr/nfet_01v8.sym} 700 -160 3 1 {name=M3 L=0.15 W=wtn nf=1 mult=1 ad="'wtn * 0.29'" pd="'2 * (wtn + 0.29)'" as="'wtn * 0.29'" ps="'2 * (wtn + 0.29)'" nrd="'0.29 / wtn'" nrs="'0.29 / wtn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 1 1 {name=M4 L=0.15 W=wtp nf=1 mult=1 ad="'wtp * 0.29'" pd="'2 * (wtp + 0.29)'" as="'wtp * 0.29'" ps="'2 * (wtp + 0.29)'" nrd="'0.29 / wtp'" nrs="'0.29 / wtp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 700 30 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 600 0 0 0 {name=l4 sig_type=std_logic lab=INB}
C {sky130_fd_pr/pfet_01v8.sym} 900 -160 0 0 {name=M9 L=0.15 W=wp nf=1 mult=1 ad="'wp * 0.29'" pd="'2 * (wp + 0.29)'" as="'wp * 0.29'" ps="'2 * (wp + 0.29)'" nrd="'0.29 / wp'" nrs="'0.29 / wp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=M10 L=0.15 W=wn nf=1 mult=1 ad="'wn * 0.29'" pd="'2 * (wn + 0.29)'" as="'wn * 0.29'" ps="'2 * (wn + 0.29)'" nrd="'0.29 / wn'" nrs="'0.29 / wn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 830 0 0 0 {name=l5 sig_type=std_logic lab=b}
C {devices/opin.sym} 1060 0 0 0 {name=p3 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -160 0 0 {name=M5 L=0.15 W=wkp nf=1 mult=1 ad="'wkp * 0.29'" pd="'2 * (wkp + 0.29)'" as="'wkp * 0.29'" ps="'2 * (wkp + 0.29)'" nrd="'0.29 / wkp'" nrs="'0.29 / wkp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=M6 L=0.15 W=wkn nf=1 mult=1 ad="'wkn * 0.29'" pd="'2 * (wkn + 0.29)'" as="'wkn * 0.29'" ps="'2 * (wkn + 0.29)'" nrd="'0.29 / wkn'" nrs="'0.29 / wkn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l6 sig_type=std_logic lab=OUTB}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -160 0 0 {name=M7 L=0.15 W=wkp nf=1 mult=1 ad="'wkp * 0.29'" pd="'2 * (wkp + 0.29)'" as="'wkp * 0.29'" ps="'2 * (wkp + 0.29)'" nrd="'0.29 / wkp'" nrs="'0.29 / wkp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 160 0 0 {name=M8 L=0.15 W=wkn nf=1 mult=1 ad="'wkn * 0.29'" pd="'2 * (wkn + 0.29)'" as="'wkn * 0.29'" ps="'2 * (wkn + 0.29)'" nrd="'0.29 / wkn'" nrs="'0.29 / wkn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1500 0 0 0 {name=l7 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l8 sig_type=std_logic lab=OUTB}
C {devices/iopin.sym} -300 -320 0 1 {name=p4 lab=VDDA}
C {devices/iopin.sym} -300 320 0 1 {name=p5 lab=VSSA}
T {output stages sized per} -280 230 0 0 0.2 0.2 {}
T {instance for their loads} -280 250 0 0 0.2 0.2 {}
T {pass gate held on,} 540 210 0 0 0.2 0.2 {}
T {matches the} 540 230 0 0 0.2 0.2 {}
T {inverter delay} 540 250 0 0 0.2 0.2 {}
T {cross pair on the outputs} 1180 230 0 0 0.2 0.2 {}
T {aligns their crossings} 1180 250 0 0 0.2 0.2 {}
