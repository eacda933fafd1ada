v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=0.84 wp=0.84"
}
V {}
S {}
E {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=A dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=B dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDDA dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSSA dir=inout}
P 4 20 0 25 -30 25 -30 -25 0 -25 4.88 -24.52 9.57 -23.1 13.89 -20.79 17.68 -17.68 20.79 -13.89 23.1 -9.57 24.52 -4.88 25 0 24.52 4.88 23.1 9.57 20.79 13.89 17.68 17.68 13.89 20.79 9.57 23.1 4.88 24.52 0 25 {}
A 4 30 0 5 0 360 {}
L 4 -60 -10 -30 -10 {}
L 4 -60 10 -30 10 {}
L 4 35 0 60 0 {}
L 4 0 -40 0 -25 {}
L 4 0 25 0 40 {}
T {@name} -60 -42 0 0 0.2 0.2 {}
T {@wn / @wp} 6 23 0 0 0.15 0.15 {}
