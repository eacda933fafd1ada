* tgate, netlisted from xschem/tgate.sch by flow/netlist.tcl

* expanding   symbol:  tgate.sym # of pins=6
.subckt tgate A B CK CKB VDDA VSSA  wn=1 wp=1
*.iopin A
*.iopin B
*.ipin CK
*.ipin CKB
*.iopin VDDA
*.iopin VSSA
XM1 A CK B VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=wn nf=1 ad='wn * 0.29' as='wn * 0.29' pd='2 * (wn + 0.29)' ps='2 * (wn + 0.29)' nrd='0.29 / wn'
+ nrs='0.29 / wn' sa=0 sb=0 sd=0 mult=1 m=1
XM2 B CKB A VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=wp nf=1 ad='wp * 0.29' as='wp * 0.29' pd='2 * (wp + 0.29)' ps='2 * (wp + 0.29)' nrd='0.29 / wp'
+ nrs='0.29 / wp' sa=0 sb=0 sd=0 mult=1 m=1
.ends

