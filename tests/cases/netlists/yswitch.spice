* yswitch, netlisted from xschem/yswitch.sch by flow/netlist.tcl

* expanding   symbol:  yswitch.sym # of pins=5
.subckt yswitch A B CK CKB VSSA
*.iopin A
*.iopin B
*.ipin CK
*.ipin CKB
*.iopin VSSA
XM1 A CKB B B sky130_fd_pr__pfet_01v8_lvt L=0.35 W=48 nf=1 ad='48 * 0.29' as='48 * 0.29' pd='2 * (48 + 0.29)' ps='2 * (48 + 0.29)'
+ nrd='0.29 / 48' nrs='0.29 / 48' sa=0 sb=0 sd=0 mult=1 m=1
XM2 B CK A VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='4 * 0.29' as='4 * 0.29' pd='2 * (4 + 0.29)' ps='2 * (4 + 0.29)' nrd='0.29 / 4'
+ nrs='0.29 / 4' sa=0 sb=0 sd=0 mult=1 m=1
.ends

