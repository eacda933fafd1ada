v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp l=@l"
template="name=x1 wn=0.42 wp=0.84 l=0.15"
}
V {}
S {}
E {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDDA dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSSA dir=inout}
P 4 4 -30 -25 20 0 -30 25 -30 -25 {}
A 4 25 0 5 0 360 {}
L 4 -60 0 -30 0 {}
L 4 30 0 60 0 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
T {@name} -60 -42 0 0 0.2 0.2 {}
T {@wn / @wp  l=@l} 6 18 0 0 0.15 0.15 {}
