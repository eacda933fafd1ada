v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -160 40 -160 {}
L 4 40 -160 40 240 {}
L 4 40 240 -40 240 {}
L 4 -40 240 -40 -160 {}
B 5 -62.5 -142.5 -57.5 -137.5 {name=CLK dir=in}
L 4 -60 -140 -40 -140 {}
T {CLK} -35 -145 0 0 0.15 0.15 {}
B 5 -62.5 -122.5 -57.5 -117.5 {name=PN dir=in}
L 4 -60 -120 -40 -120 {}
T {PN} -35 -125 0 0 0.15 0.15 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=DUMP dir=in}
L 4 -60 -100 -40 -100 {}
T {DUMP} -35 -105 0 0 0.15 0.15 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=EN dir=in}
L 4 -60 -80 -40 -80 {}
T {EN} -35 -85 0 0 0.15 0.15 {}
B 5 57.5 -142.5 62.5 -137.5 {name=p1 dir=out}
L 4 40 -140 60 -140 {}
T {p1} 35 -145 0 1 0.15 0.15 {}
B 5 57.5 -122.5 62.5 -117.5 {name=p1b dir=out}
L 4 40 -120 60 -120 {}
T {p1b} 35 -125 0 1 0.15 0.15 {}
B 5 57.5 -102.5 62.5 -97.5 {name=p2 dir=out}
L 4 40 -100 60 -100 {}
T {p2} 35 -105 0 1 0.15 0.15 {}
B 5 57.5 -82.5 62.5 -77.5 {name=p2b dir=out}
L 4 40 -80 60 -80 {}
T {p2b} 35 -85 0 1 0.15 0.15 {}
B 5 57.5 -62.5 62.5 -57.5 {name=ps dir=out}
L 4 40 -60 60 -60 {}
T {ps} 35 -65 0 1 0.15 0.15 {}
B 5 57.5 -42.5 62.5 -37.5 {name=psb dir=out}
L 4 40 -40 60 -40 {}
T {psb} 35 -45 0 1 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=pe dir=out}
L 4 40 -20 60 -20 {}
T {pe} 35 -25 0 1 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=peb dir=out}
L 4 40 0 60 0 {}
T {peb} 35 -5 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=p3 dir=out}
L 4 40 20 60 20 {}
T {p3} 35 15 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=p3b dir=out}
L 4 40 40 60 40 {}
T {p3b} 35 35 0 1 0.15 0.15 {}
B 5 57.5 57.5 62.5 62.5 {name=p4 dir=out}
L 4 40 60 60 60 {}
T {p4} 35 55 0 1 0.15 0.15 {}
B 5 57.5 77.5 62.5 82.5 {name=p4b dir=out}
L 4 40 80 60 80 {}
T {p4b} 35 75 0 1 0.15 0.15 {}
B 5 57.5 97.5 62.5 102.5 {name=pr dir=out}
L 4 40 100 60 100 {}
T {pr} 35 95 0 1 0.15 0.15 {}
B 5 57.5 117.5 62.5 122.5 {name=prb dir=out}
L 4 40 120 60 120 {}
T {prb} 35 115 0 1 0.15 0.15 {}
B 5 57.5 137.5 62.5 142.5 {name=pk dir=out}
L 4 40 140 60 140 {}
T {pk} 35 135 0 1 0.15 0.15 {}
B 5 57.5 157.5 62.5 162.5 {name=hr dir=out}
L 4 40 160 60 160 {}
T {hr} 35 155 0 1 0.15 0.15 {}
B 5 57.5 177.5 62.5 182.5 {name=hrb dir=out}
L 4 40 180 60 180 {}
T {hrb} 35 175 0 1 0.15 0.15 {}
B 5 57.5 197.5 62.5 202.5 {name=hs dir=out}
L 4 40 200 60 200 {}
T {hs} 35 195 0 1 0.15 0.15 {}
B 5 57.5 217.5 62.5 222.5 {name=hsb dir=out}
L 4 40 220 60 220 {}
T {hsb} 35 215 0 1 0.15 0.15 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=VDDA dir=inout}
L 4 -60 -60 -40 -60 {}
T {VDDA} -35 -65 0 0 0.15 0.15 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=VSSA dir=inout}
L 4 -60 -40 -40 -40 {}
T {VSSA} -35 -45 0 0 0.15 0.15 {}
T {@symname} -35 -180 0 0 0.2 0.2 {}
T {@name} -35 245 0 0 0.2 0.2 {}
