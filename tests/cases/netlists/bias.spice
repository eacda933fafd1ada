* bias, netlisted from xschem/bias.sch by flow/netlist.tcl

* expanding   symbol:  bias.sym # of pins=4
.subckt bias IBIAS VBP VDDA VSSA
*.iopin IBIAS
*.opin VBP
*.iopin VDDA
*.iopin VSSA
XM1 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)'
+ nrd='0.29 / 2' nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
R1 VBP IBIAS sky130_fd_pr__res_generic_m1 W=0.5 L=2 m=1
XC1 VBP VDDA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
C2 VDDA VSSA 16f m=1
C3 VBP VSSA 5f m=1
.ends

