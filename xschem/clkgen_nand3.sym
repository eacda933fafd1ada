v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=1 wp=0.84"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=A dir=in}
L 4 -60 -30 -40 -30 {}
T {A} -35 -35 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=B dir=in}
L 4 -60 -10 -40 -10 {}
T {B} -35 -15 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=C dir=in}
L 4 -60 10 -40 10 {}
T {C} -35 5 0 0 0.15 0.15 {}
B 5 57.5 -32.5 62.5 -27.5 {name=Y dir=out}
L 4 40 -30 60 -30 {}
T {Y} 35 -35 0 1 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=VDDA dir=inout}
L 4 -60 30 -40 30 {}
T {VDDA} -35 25 0 0 0.15 0.15 {}
B 5 57.5 -12.5 62.5 -7.5 {name=VSSA dir=inout}
L 4 40 -10 60 -10 {}
T {VSSA} 35 -15 0 1 0.15 0.15 {}
T {@symname} -35 -70 0 0 0.2 0.2 {}
T {@name} -35 55 0 0 0.2 0.2 {}
