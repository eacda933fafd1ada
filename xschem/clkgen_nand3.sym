v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=1 wp=0.84"
}
V {}
S {}
E {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=C dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDDA dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSSA dir=inout}
P 4 20 0 35 -30 35 -30 -35 0 -35 6.83 -34.33 13.39 -32.34 19.44 -29.1 24.75 -24.75 29.1 -19.44 32.34 -13.39 34.33 -6.83 35 0 34.33 6.83 32.34 13.39 29.1 19.44 24.75 24.75 19.44 29.1 13.39 32.34 6.83 34.33 0 35 {}
A 4 40 0 5 0 360 {}
L 4 -60 -20 -30 -20 {}
L 4 -60 0 -30 0 {}
L 4 -60 20 -30 20 {}
L 4 45 0 60 0 {}
L 4 0 -50 0 -35 {}
L 4 0 35 0 50 {}
T {@name} -60 -52 0 0 0.2 0.2 {}
T {@wn / @wp} 6 33 0 0 0.15 0.15 {}
