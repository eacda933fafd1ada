v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=0.84 wp=0.84"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
L 4 -60 -20 -40 -20 {}
T {A} -35 -25 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=in}
L 4 -60 0 -40 0 {}
T {B} -35 -5 0 0 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=Y dir=out}
L 4 40 -20 60 -20 {}
T {Y} 35 -25 0 1 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VDDA dir=inout}
L 4 -60 20 -40 20 {}
T {VDDA} -35 15 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=VSSA dir=inout}
L 4 40 0 60 0 {}
T {VSSA} 35 -5 0 1 0.15 0.15 {}
T {@symname} -35 -60 0 0 0.2 0.2 {}
T {@name} -35 45 0 0 0.2 0.2 {}
