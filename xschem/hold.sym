v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -120 40 -120 {}
L 4 40 -120 40 120 {}
L 4 40 120 -40 120 {}
L 4 -40 120 -40 -120 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=VOUTP dir=in}
L 4 -60 -100 -40 -100 {}
T {VOUTP} -35 -105 0 0 0.15 0.15 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=VOUTN dir=in}
L 4 -60 -80 -40 -80 {}
T {VOUTN} -35 -85 0 0 0.15 0.15 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=VCM dir=in}
L 4 -60 -60 -40 -60 {}
T {VCM} -35 -65 0 0 0.15 0.15 {}
B 5 57.5 -102.5 62.5 -97.5 {name=VHP dir=out}
L 4 40 -100 60 -100 {}
T {VHP} 35 -105 0 1 0.15 0.15 {}
B 5 57.5 -82.5 62.5 -77.5 {name=VHN dir=out}
L 4 40 -80 60 -80 {}
T {VHN} 35 -85 0 1 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=hs dir=in}
L 4 -60 0 -40 0 {}
T {hs} -35 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=hsb dir=in}
L 4 -60 20 -40 20 {}
T {hsb} -35 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=hr dir=in}
L 4 -60 40 -40 40 {}
T {hr} -35 35 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=hrb dir=in}
L 4 -60 60 -40 60 {}
T {hrb} -35 55 0 0 0.15 0.15 {}
B 5 -62.5 82.5 -57.5 87.5 {name=VDDA dir=inout}
L 4 -60 85 -40 85 {}
T {VDDA} -35 80 0 0 0.15 0.15 {}
B 5 -62.5 102.5 -57.5 107.5 {name=VSSA dir=inout}
L 4 -60 105 -40 105 {}
T {VSSA} -35 100 0 0 0.15 0.15 {}
T {@symname} -35 -140 0 0 0.2 0.2 {}
T {@name} -35 125 0 0 0.2 0.2 {}
