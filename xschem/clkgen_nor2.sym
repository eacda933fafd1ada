v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=0.42 wp=1.68"
}
V {}
S {}
E {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=A dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=B dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDDA dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSSA dir=inout}
P 4 37 -35 25 -32.56 20.83 -30.56 16.67 -29 12.5 -27.89 8.33 -27.22 4.17 -27 0 -27.22 -4.17 -27.89 -8.33 -29 -12.5 -30.56 -16.67 -32.56 -20.83 -35 -25 -28.51 -24.83 -22.36 -24.31 -16.56 -23.44 -11.11 -22.22 -6.01 -20.66 -1.25 -18.75 3.16 -16.49 7.22 -13.89 10.94 -10.94 14.31 -7.64 17.33 -3.99 20 0 17.33 3.99 14.31 7.64 10.94 10.94 7.22 13.89 3.16 16.49 -1.25 18.75 -6.01 20.66 -11.11 22.22 -16.56 23.44 -22.36 24.31 -28.51 24.83 -35 25 {}
A 4 25 0 5 0 360 {}
L 4 -60 -10 -28.28 -10 {}
L 4 -60 10 -28.28 10 {}
L 4 30 0 60 0 {}
L 4 0 -40 0 -18.1626 {}
L 4 0 18.1626 0 40 {}
T {@name} -60 -42 0 0 0.2 0.2 {}
T {@wn / @wp} 6 18 0 0 0.15 0.15 {}
