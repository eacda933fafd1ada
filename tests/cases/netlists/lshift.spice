* lshift, netlisted from xschem/lshift.sch by flow/netlist.tcl

* expanding   symbol:  lshift.sym # of pins=5
.subckt lshift IN OUT VBP VDDA VSSA
*.ipin IN
*.opin OUT
*.ipin VBP
*.iopin VDDA
*.iopin VSSA
XM1 VSSA IN OUT OUT sky130_fd_pr__pfet_01v8_lvt L=0.55 W=45 nf=1 ad='45 * 0.29' as='45 * 0.29' pd='2 * (45 + 0.29)' ps='2 * (45 + 0.29)'
+ nrd='0.29 / 45' nrs='0.29 / 45' sa=0 sb=0 sd=0 mult=1 m=1
XM2 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)' nrd='0.29 / 2'
+ nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
XM3 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)' nrd='0.29 / 2'
+ nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
XM4 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)' nrd='0.29 / 2'
+ nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
XM5 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)' nrd='0.29 / 2'
+ nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
XM6 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)' nrd='0.29 / 2'
+ nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
XM7 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)' nrd='0.29 / 2'
+ nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
XM8 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)' nrd='0.29 / 2'
+ nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
XM9 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)' nrd='0.29 / 2'
+ nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
XM10 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)' nrd='0.29 / 2'
+ nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
.ends

