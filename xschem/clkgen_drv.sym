v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wan=@wan wap=@wap wtn=@wtn wtp=@wtp wn=@wn wp=@wp wnb=@wnb wpb=@wpb wkn=@wkn wkp=@wkp"
template="name=x1 wan=0.42 wap=0.84 wtn=0.42 wtp=0.84 wn=1 wp=3.5 wnb=1 wpb=3.5 wkn=0.42 wkp=0.84"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=INB dir=in}
L 4 -60 -20 -40 -20 {}
T {INB} -35 -25 0 0 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=OUT dir=out}
L 4 40 -20 60 -20 {}
T {OUT} 35 -25 0 1 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=OUTB dir=out}
L 4 40 0 60 0 {}
T {OUTB} 35 -5 0 1 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDDA dir=inout}
L 4 -60 0 -40 0 {}
T {VDDA} -35 -5 0 0 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=VSSA dir=inout}
L 4 40 20 60 20 {}
T {VSSA} 35 15 0 1 0.15 0.15 {}
T {@symname} -35 -60 0 0 0.2 0.2 {}
T {@name} -35 45 0 0 0.2 0.2 {}
