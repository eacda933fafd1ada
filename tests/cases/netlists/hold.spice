* hold, netlisted from xschem/hold.sch by flow/netlist.tcl

* expanding   symbol:  hold.sym # of pins=11
.subckt hold VOUTP VOUTN VCM VHP VHN hs hsb hr hrb VDDA VSSA
*.ipin VOUTP
*.opin VHP
*.ipin VOUTN
*.opin VHN
*.ipin VCM
*.iopin VDDA
*.iopin VSSA
*.ipin hs
*.ipin hsb
*.ipin hr
*.ipin hrb
XM1 VHP hs VOUTP VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
+ mult=1 m=1
XM2 VHP hsb VOUTP VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XM3 VCM hr VHP VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0
+ sd=0 mult=1 m=1
XM4 VCM hrb VHP VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XC1 VHP VSSA sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
C2 VHP VSSA 5f m=1
XM5 VHN hs VOUTN VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
+ mult=1 m=1
XM6 VHN hsb VOUTN VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XM7 VCM hr VHN VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0
+ sd=0 mult=1 m=1
XM8 VCM hrb VHN VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XC3 VHN VSSA sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
C4 VHN VSSA 5f m=1
.ends

