v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=A dir=inout}
B 5 37.5 -22.5 42.5 -17.5 {name=B dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=CK dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=CKB dir=in}
B 5 37.5 17.5 42.5 22.5 {name=VSSA dir=inout}
