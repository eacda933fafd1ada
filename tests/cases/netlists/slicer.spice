* slicer, netlisted from xschem/slicer.sch by flow/netlist.tcl

* expanding   symbol:  slicer.sym # of pins=6
.subckt slicer INP INN CK DOUT VDDA VSSA
*.ipin INP
*.ipin INN
*.ipin CK
*.opin DOUT
*.iopin VDDA
*.iopin VSSA
XM1 FN INP TAIL VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=1 ad='60 * 0.29' as='60 * 0.29' pd='2 * (60 + 0.29)' ps='2 * (60 + 0.29)'
+ nrd='0.29 / 60' nrs='0.29 / 60' sa=0 sb=0 sd=0 mult=1 m=1
XM2 FP INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=1 ad='60 * 0.29' as='60 * 0.29' pd='2 * (60 + 0.29)' ps='2 * (60 + 0.29)'
+ nrd='0.29 / 60' nrs='0.29 / 60' sa=0 sb=0 sd=0 mult=1 m=1
XM3 TAIL CKB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad='8 * 0.29' as='8 * 0.29' pd='2 * (8 + 0.29)' ps='2 * (8 + 0.29)'
+ nrd='0.29 / 8' nrs='0.29 / 8' sa=0 sb=0 sd=0 mult=1 m=1
XM4 OP ON FP VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad='8 * 0.29' as='8 * 0.29' pd='2 * (8 + 0.29)' ps='2 * (8 + 0.29)' nrd='0.29 / 8'
+ nrs='0.29 / 8' sa=0 sb=0 sd=0 mult=1 m=1
XM5 ON OP FN VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad='8 * 0.29' as='8 * 0.29' pd='2 * (8 + 0.29)' ps='2 * (8 + 0.29)' nrd='0.29 / 8'
+ nrs='0.29 / 8' sa=0 sb=0 sd=0 mult=1 m=1
XM6 OP ON VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)' nrd='0.29 / 2'
+ nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
XM7 ON OP VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)' nrd='0.29 / 2'
+ nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
XM8 FP CKB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='0.5 * 0.29' as='0.5 * 0.29' pd='2 * (0.5 + 0.29)' ps='2 * (0.5 + 0.29)'
+ nrd='0.29 / 0.5' nrs='0.29 / 0.5' sa=0 sb=0 sd=0 mult=1 m=1
XM9 FN CKB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='0.5 * 0.29' as='0.5 * 0.29' pd='2 * (0.5 + 0.29)' ps='2 * (0.5 + 0.29)'
+ nrd='0.29 / 0.5' nrs='0.29 / 0.5' sa=0 sb=0 sd=0 mult=1 m=1
XM10 OP CKB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='0.5 * 0.29' as='0.5 * 0.29' pd='2 * (0.5 + 0.29)' ps='2 * (0.5 + 0.29)'
+ nrd='0.29 / 0.5' nrs='0.29 / 0.5' sa=0 sb=0 sd=0 mult=1 m=1
XM11 ON CKB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='0.5 * 0.29' as='0.5 * 0.29' pd='2 * (0.5 + 0.29)' ps='2 * (0.5 + 0.29)'
+ nrd='0.29 / 0.5' nrs='0.29 / 0.5' sa=0 sb=0 sd=0 mult=1 m=1
XM12 CKB CK VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='4 * 0.29' as='4 * 0.29' pd='2 * (4 + 0.29)' ps='2 * (4 + 0.29)' nrd='0.29 / 4'
+ nrs='0.29 / 4' sa=0 sb=0 sd=0 mult=1 m=1
XM13 CKB CK VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad='3 * 0.29' as='3 * 0.29' pd='2 * (3 + 0.29)' ps='2 * (3 + 0.29)' nrd='0.29 / 3'
+ nrs='0.29 / 3' sa=0 sb=0 sd=0 mult=1 m=1
XM14 SB OP VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)' nrd='0.29 / 2'
+ nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
XM15 SB OP VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='0.5 * 0.29' as='0.5 * 0.29' pd='2 * (0.5 + 0.29)' ps='2 * (0.5 + 0.29)'
+ nrd='0.29 / 0.5' nrs='0.29 / 0.5' sa=0 sb=0 sd=0 mult=1 m=1
XM16 RB ON VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)' nrd='0.29 / 2'
+ nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
XM17 RB ON VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='0.5 * 0.29' as='0.5 * 0.29' pd='2 * (0.5 + 0.29)' ps='2 * (0.5 + 0.29)'
+ nrd='0.29 / 0.5' nrs='0.29 / 0.5' sa=0 sb=0 sd=0 mult=1 m=1
XM18 DOUT SB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)'
+ nrd='0.29 / 2' nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
XM19 DOUT QB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)'
+ nrd='0.29 / 2' nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
XM20 DOUT SB S1 VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)' nrd='0.29 / 2'
+ nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
XM21 S1 QB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='2 * 0.29' as='2 * 0.29' pd='2 * (2 + 0.29)' ps='2 * (2 + 0.29)' nrd='0.29 / 2'
+ nrs='0.29 / 2' sa=0 sb=0 sd=0 mult=1 m=1
XM22 QB RB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='1 * 0.29' as='1 * 0.29' pd='2 * (1 + 0.29)' ps='2 * (1 + 0.29)' nrd='0.29 / 1'
+ nrs='0.29 / 1' sa=0 sb=0 sd=0 mult=1 m=1
XM23 QB DOUT VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='1 * 0.29' as='1 * 0.29' pd='2 * (1 + 0.29)' ps='2 * (1 + 0.29)'
+ nrd='0.29 / 1' nrs='0.29 / 1' sa=0 sb=0 sd=0 mult=1 m=1
XM24 QB RB R1 VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='1 * 0.29' as='1 * 0.29' pd='2 * (1 + 0.29)' ps='2 * (1 + 0.29)' nrd='0.29 / 1'
+ nrs='0.29 / 1' sa=0 sb=0 sd=0 mult=1 m=1
XM25 R1 DOUT VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='1 * 0.29' as='1 * 0.29' pd='2 * (1 + 0.29)' ps='2 * (1 + 0.29)'
+ nrd='0.29 / 1' nrs='0.29 / 1' sa=0 sb=0 sd=0 mult=1 m=1
C1 TAIL VSSA 2f m=1
C2 FP VSSA 2f m=1
C3 FN VSSA 2f m=1
C4 OP VSSA 3f m=1
C5 ON VSSA 3f m=1
C6 CKB VSSA 3f m=1
.ends

