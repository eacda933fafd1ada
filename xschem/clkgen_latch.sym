v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=D dir=in}
L 4 -60 -30 -40 -30 {}
T {D} -35 -35 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=EN dir=in}
L 4 -60 -10 -40 -10 {}
T {EN} -35 -15 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=ENB dir=in}
L 4 -60 10 -40 10 {}
T {ENB} -35 5 0 0 0.15 0.15 {}
B 5 57.5 -32.5 62.5 -27.5 {name=Q dir=out}
L 4 40 -30 60 -30 {}
T {Q} 35 -35 0 1 0.15 0.15 {}
B 5 57.5 -12.5 62.5 -7.5 {name=QB dir=out}
L 4 40 -10 60 -10 {}
T {QB} 35 -15 0 1 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=VDDA dir=inout}
L 4 -60 30 -40 30 {}
T {VDDA} -35 25 0 0 0.15 0.15 {}
B 5 57.5 7.5 62.5 12.5 {name=VSSA dir=inout}
L 4 40 10 60 10 {}
T {VSSA} 35 5 0 1 0.15 0.15 {}
T {@symname} -35 -70 0 0 0.2 0.2 {}
T {@name} -35 55 0 0 0.2 0.2 {}
