v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp l=@l"
template="name=x1 wn=0.42 wp=0.84 l=0.15"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=A dir=in}
L 4 -60 -10 -40 -10 {}
T {A} -35 -15 0 0 0.15 0.15 {}
B 5 57.5 -12.5 62.5 -7.5 {name=Y dir=out}
L 4 40 -10 60 -10 {}
T {Y} 35 -15 0 1 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=VDDA dir=inout}
L 4 -60 10 -40 10 {}
T {VDDA} -35 5 0 0 0.15 0.15 {}
B 5 57.5 7.5 62.5 12.5 {name=VSSA dir=inout}
L 4 40 10 60 10 {}
T {VSSA} 35 5 0 1 0.15 0.15 {}
T {@symname} -35 -50 0 0 0.2 0.2 {}
T {@name} -35 35 0 0 0.2 0.2 {}
