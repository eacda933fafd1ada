v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=IBIAS dir=inout}
B 5 37.5 -22.5 42.5 -17.5 {name=VBP dir=out}
B 5 -42.5 -2.5 -37.5 2.5 {name=EN dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=VDDA dir=inout}
B 5 37.5 17.5 42.5 22.5 {name=VSSA dir=inout}
