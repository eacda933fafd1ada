v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=INP dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=INN dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=CK dir=in}
B 5 37.5 -22.5 42.5 -17.5 {name=DOUT dir=out}
B 5 37.5 -2.5 42.5 2.5 {name=VDDA dir=inout}
B 5 37.5 17.5 42.5 22.5 {name=VSSA dir=inout}
T {INP} -35 -26 0 0 0.2 0.2 {}
T {INN} -35 -6 0 0 0.2 0.2 {}
T {CK} -35 14 0 0 0.2 0.2 {}
T {DOUT} 35 -26 0 1 0.2 0.2 {}
T {VDDA} 35 -6 0 1 0.2 0.2 {}
T {VSSA} 35 14 0 1 0.2 0.2 {}
T {@symname} -30 -60 0 0 0.25 0.25 {}
T {@name} -30 45 0 0 0.25 0.25 {}
