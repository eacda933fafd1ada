* bias, netlisted from xschem/bias.sch by flow/netlist.tcl

* expanding   symbol:  bias.sym # of pins=5
.subckt bias IBIAS VBP EN VDDA VSSA
*.ipin EN
*.iopin IBIAS
*.opin VBP
*.iopin VDDA
*.iopin VSSA
XM4 enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='0.84 * 0.29' as='0.84 * 0.29' pd='2 * (0.84 + 0.29)' ps='2 * (0.84 + 0.29)'
+ nrd='0.29 / 0.84' nrs='0.29 / 0.84' sa=0 sb=0 sd=0 mult=1 m=1
XM5 enb EN VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42 * 0.29' as='0.42 * 0.29' pd='2 * (0.42 + 0.29)' ps='2 * (0.42 + 0.29)'
+ nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0 sb=0 sd=0 mult=1 m=1
XM3 mirror EN VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad='1 * 0.29' as='1 * 0.29' pd='2 * (1 + 0.29)' ps='2 * (1 + 0.29)'
+ nrd='0.29 / 1' nrs='0.29 / 1' sa=0 sb=0 sd=0 mult=1 m=1
XM1 mirror mirror VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)'
+ nrd='0.29 / 2' nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
XM2 mirror EN IBIAS VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)'
+ nrd='0.29 / 2' nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
XM6 IBIAS enb VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='1 * 0.29' as='1 * 0.29' pd='2 * (1 + 0.29)' ps='2 * (1 + 0.29)'
+ nrd='0.29 / 1' nrs='0.29 / 1' sa=0 sb=0 sd=0 mult=1 m=1
R1 VBP mirror sky130_fd_pr__res_generic_m1 W=0.5 L=2 m=1
XC1 VBP VDDA sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
C3 VBP VSSA 5f m=1
C2 VDDA VSSA 8f m=1
.ends

