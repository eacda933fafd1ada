v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=D dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=EN dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=ENB dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=Q dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=QB dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDDA dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSSA dir=inout}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
T {D} -35 -35 0 0 0.15 0.15 {}
L 4 -60 -10 -40 -10 {}
T {EN} -35 -15 0 0 0.15 0.15 {}
L 4 -60 10 -40 10 {}
T {ENB} -35 5 0 0 0.15 0.15 {}
L 4 40 -30 60 -30 {}
T {Q} 35 -35 0 1 0.15 0.15 {}
L 4 40 -10 60 -10 {}
T {QB} 35 -15 0 1 0.15 0.15 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
T {latch} -20 25 0 0 0.15 0.15 {}
T {@name} -60 -72 0 0 0.2 0.2 {}
