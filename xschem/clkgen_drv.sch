v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wan=@wan wap=@wap wtn=@wtn wtp=@wtp wn=@wn wp=@wp wnb=@wnb wpb=@wpb wkn=@wkn wkp=@wkp"
template="name=x1 wan=0.42 wap=0.84 wtn=0.42 wtp=0.84 wn=1 wp=3.5 wnb=1 wpb=3.5 wkn=0.42 wkp=0.84"
}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=INB}
C {devices/opin.sym} -400 -380 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=OUTB}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=wap nf=1 mult=1 ad="'wap * 0.29'" pd="'2 * (wap + 0.29)'" as="'wap * 0.29'" ps="'2 * (wap + 0.29)'" nrd="'0.29 / wap'" nrs="'0.29 / wap'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=wan nf=1 mult=1 ad="'wan * 0.29'" pd="'2 * (wan + 0.29)'" as="'wan * 0.29'" ps="'2 * (wan + 0.29)'" nrd="'0.29 / wan'" nrs="'0.29 / wan'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 130 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {the pass gate matches the inverter delay} -300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M3 L=0.15 W=wtn nf=1 mult=1 ad="'wtn * 0.29'" pd="'2 * (wtn + 0.29)'" as="'wtn * 0.29'" ps="'2 * (wtn + 0.29)'" nrd="'0.29 / wtn'" nrs="'0.29 / wtn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l9 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 420 130 0 1 {name=l10 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 380 100 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 420 100 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {pass gate held on} 450 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M4 L=0.15 W=wtp nf=1 mult=1 ad="'wtp * 0.29'" pd="'2 * (wtp + 0.29)'" as="'wtp * 0.29'" ps="'2 * (wtp + 0.29)'" nrd="'0.29 / wtp'" nrs="'0.29 / wtp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l13 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l14 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l15 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M5 L=0.15 W=wkp nf=1 mult=1 ad="'wkp * 0.29'" pd="'2 * (wkp + 0.29)'" as="'wkp * 0.29'" ps="'2 * (wkp + 0.29)'" nrd="'0.29 / wkp'" nrs="'0.29 / wkp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l18 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l19 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {cross pair on the outputs aligns their crossings} 850 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M6 L=0.15 W=wkn nf=1 mult=1 ad="'wkn * 0.29'" pd="'2 * (wkn + 0.29)'" as="'wkn * 0.29'" ps="'2 * (wkn + 0.29)'" nrd="'0.29 / wkn'" nrs="'0.29 / wkn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l21 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 820 130 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 780 100 0 0 {name=l23 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 820 100 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M7 L=0.15 W=wkp nf=1 mult=1 ad="'wkp * 0.29'" pd="'2 * (wkp + 0.29)'" as="'wkp * 0.29'" ps="'2 * (wkp + 0.29)'" nrd="'0.29 / wkp'" nrs="'0.29 / wkp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l26 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l27 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M8 L=0.15 W=wkn nf=1 mult=1 ad="'wkn * 0.29'" pd="'2 * (wkn + 0.29)'" as="'wkn * 0.29'" ps="'2 * (wkn + 0.29)'" nrd="'0.29 / wkn'" nrs="'0.29 / wkn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l29 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l31 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M9 L=0.15 W=wp nf=1 mult=1 ad="'wp * 0.29'" pd="'2 * (wp + 0.29)'" as="'wp * 0.29'" ps="'2 * (wp + 0.29)'" nrd="'0.29 / wp'" nrs="'0.29 / wp'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l34 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l35 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M10 L=0.15 W=wn nf=1 mult=1 ad="'wn * 0.29'" pd="'2 * (wn + 0.29)'" as="'wn * 0.29'" ps="'2 * (wn + 0.29)'" nrd="'0.29 / wn'" nrs="'0.29 / wn'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l37 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l38 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l39 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l40 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=M11 L=0.15 W=wpb nf=1 mult=1 ad="'wpb * 0.29'" pd="'2 * (wpb + 0.29)'" as="'wpb * 0.29'" ps="'2 * (wpb + 0.29)'" nrd="'0.29 / wpb'" nrs="'0.29 / wpb'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l42 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l43 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=M12 L=0.15 W=wnb nf=1 mult=1 ad="'wnb * 0.29'" pd="'2 * (wnb + 0.29)'" as="'wnb * 0.29'" ps="'2 * (wnb + 0.29)'" nrd="'0.29 / wnb'" nrs="'0.29 / wnb'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l45 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l47 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l48 sig_type=std_logic lab=VSSA}
T {output stages sized per instance for their loads} -300 240 0 0 0.2 0.2 {}
