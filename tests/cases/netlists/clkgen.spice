* clkgen, netlisted from xschem/clkgen.sch by flow/netlist.tcl

* expanding   symbol:  clkgen.sym # of pins=24
.subckt clkgen CLK PN DUMP p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb pk hr hrb hs hsb VDDA VSSA
*.ipin CLK
*.ipin PN
*.ipin DUMP
*.opin p1
*.opin p1b
*.opin p2
*.opin p2b
*.opin ps
*.opin psb
*.opin pe
*.opin peb
*.opin p3
*.opin p3b
*.opin p4
*.opin p4b
*.opin pr
*.opin prb
*.opin pk
*.iopin VDDA
*.iopin VSSA
*.opin hr
*.opin hrb
*.opin hs
*.opin hsb
x1 CLK ckn VDDA VSSA clkgen_inv wn=0.84 wp=1.68 l=0.15
x2 ckn ck VDDA VSSA clkgen_inv wn=0.84 wp=1.68 l=0.15
x3 ck g1a VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.3
x4 g1a g1b VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.3
x5 g1b t1n VDDA VSSA clkgen_inv wn=0.84 wp=1.68 l=0.15
x6 t1n g2a VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.4
x7 g2a g2b VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.4
x8 g2b t2p VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.15
x9 t2p w3a VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.5
x10 w3a w3b VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.5
x11 w3b t3n VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.15
x12 t3n g4a VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.35
x13 g4a g4b VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.35
x14 g4b t4p VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.15
x15 t1n k1 VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.9
x16 k1 k2 VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.9
x17 k2 k3 VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.9
x18 k3 k4 VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.9
x19 k4 kp VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.15
x20 kp k5 VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.4
x21 k5 k6 VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.4
x22 k6 k2n VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.15
x23 PN p4 p4b pnh pnl VDDA VSSA clkgen_latch
x24 DUMP p4 p4b dh dl VDDA VSSA clkgen_latch
x25 ckn t4p pe_i VDDA VSSA clkgen_nor2 wn=0.84 wp=3.36
x26 ck t4p p4_i VDDA VSSA clkgen_nand2 wn=0.84 wp=1.26
x27 t1n VDDA ps_i VDDA VSSA clkgen_nand2 wn=0.84 wp=1.26
x28 t1n pnh p1_i VDDA VSSA clkgen_nand2 wn=0.84 wp=1.26
x29 t1n pnl p2_i VDDA VSSA clkgen_nand2 wn=0.84 wp=1.26
x30 t2p t3n p3_i VDDA VSSA clkgen_nand2 wn=0.84 wp=1.26
x31 dh t1n kp pk_i VDDA VSSA clkgen_nand3 wn=1.0 wp=0.84
x32 dh k2n ckn pr_i VDDA VSSA clkgen_nand3 wn=1.5 wp=2.0
x33 pe_i pe peb VDDA VSSA clkgen_drv wan=1.0 wap=4.0 wtn=0.6 wtp=1.8 wn=1.4 wp=4.9 wnb=4.0 wpb=14.0 wkn=0.65 wkp=1.3
x34 p4_i p4 p4b VDDA VSSA clkgen_drv wan=0.42 wap=1.68 wtn=0.63 wtp=1.89 wn=1.4 wp=4.9 wnb=0.75 wpb=2.62 wkn=0.42 wkp=0.84
x35 ps_i ps psb VDDA VSSA clkgen_drv wan=0.42 wap=1.68 wtn=0.42 wtp=1.26 wn=0.7 wp=2.45 wnb=0.7 wpb=2.45 wkn=0.42 wkp=0.84
x36 p1_i p1 p1b VDDA VSSA clkgen_drv wan=0.42 wap=1.68 wtn=0.59 wtp=1.77 wn=1.3 wp=4.55 wnb=0.6 wpb=2.1 wkn=0.42 wkp=0.84
x37 p2_i p2 p2b VDDA VSSA clkgen_drv wan=0.42 wap=1.68 wtn=0.59 wtp=1.77 wn=1.3 wp=4.55 wnb=0.6 wpb=2.1 wkn=0.42 wkp=0.84
x38 p3_i p3 p3b VDDA VSSA clkgen_drv wan=0.42 wap=1.68 wtn=0.42 wtp=1.26 wn=0.6 wp=2.1 wnb=0.6 wpb=2.1 wkn=0.42 wkp=0.84
x39 pr_i pr prb VDDA VSSA clkgen_drv wan=0.42 wap=1.68 wtn=1.8 wtp=5.4 wn=4.0 wp=14.0 wnb=1.3 wpb=4.55 wkn=0.65 wkp=1.3
x40 pk_i pk1 VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.2
x41 pk1 pk2 VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.2
x42 pk2 pk VDDA VSSA clkgen_inv wn=1.0 wp=3.5 l=0.15
C1 ck VSSA 2f m=1
C2 ckn VSSA 2f m=1
C3 t1n VSSA 2f m=1
C4 t2p VSSA 2f m=1
C5 t3n VSSA 2f m=1
C6 t4p VSSA 2f m=1
C7 kp VSSA 2f m=1
C8 k2n VSSA 2f m=1
C9 pnh VSSA 2f m=1
C10 pnl VSSA 2f m=1
C11 dh VSSA 2f m=1
x43 dh p4b p4 dump_prev dump_prevb VDDA VSSA clkgen_latch
x44 DUMP dump_prevb first_b VDDA VSSA clkgen_nand2 wn=0.84 wp=1.26
x45 first_b h1a VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.9
x46 h1a h1b VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.9
x47 h1b h1c VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.9
x48 h1c hr_stop VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.15
x49 hr_stop h2a VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.45
x50 h2a h2b VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.45
x51 h2b hs_start VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.15
x52 DUMP dump_prevb hr_stop hr_i VDDA VSSA clkgen_nand3 wn=1.0 wp=1.26
x53 hs_start p4 CLK hs_i VDDA VSSA clkgen_nand3 wn=1.0 wp=1.26
x54 hr_i hr hrb VDDA VSSA clkgen_drv wan=0.42 wap=1.68 wtn=0.9 wtp=2.7 wn=2.0 wp=7.0 wnb=0.75 wpb=2.62 wkn=0.42 wkp=0.84
x55 hs_i hs hsb VDDA VSSA clkgen_drv wan=0.42 wap=1.68 wtn=0.59 wtp=1.77 wn=1.3 wp=4.55 wnb=0.75 wpb=2.62 wkn=0.42 wkp=0.84
C12 dump_prev VSSA 2f m=1
C13 first_b VSSA 2f m=1
C14 hr_stop VSSA 2f m=1
C15 hs_start VSSA 2f m=1
.ends


* expanding   symbol:  clkgen_inv.sym # of pins=4
.subckt clkgen_inv A Y VDDA VSSA  wn=0.42 wp=0.84 l=0.15
*.ipin A
*.opin Y
*.iopin VDDA
*.iopin VSSA
XM1 Y A VDDA VDDA sky130_fd_pr__pfet_01v8 L=l W=wp nf=1 ad='wp * 0.29' as='wp * 0.29' pd='2 * (wp + 0.29)' ps='2 * (wp + 0.29)' nrd='0.29 / wp'
+ nrs='0.29 / wp' sa=0 sb=0 sd=0 mult=1 m=1
XM2 Y A VSSA VSSA sky130_fd_pr__nfet_01v8 L=l W=wn nf=1 ad='wn * 0.29' as='wn * 0.29' pd='2 * (wn + 0.29)' ps='2 * (wn + 0.29)' nrd='0.29 / wn'
+ nrs='0.29 / wn' sa=0 sb=0 sd=0 mult=1 m=1
.ends


* expanding   symbol:  clkgen_latch.sym # of pins=7
.subckt clkgen_latch D EN ENB Q QB VDDA VSSA
*.ipin D
*.ipin EN
*.ipin ENB
*.opin Q
*.opin QB
*.iopin VDDA
*.iopin VSSA
XM1 di D VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0
+ sd=0 mult=1 m=1
XM2 di D VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0
+ sd=0 mult=1 m=1
XM3 di EN m VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0
+ sd=0 mult=1 m=1
XM4 di ENB m VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0
+ sd=0 mult=1 m=1
XM5 Q m VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0
+ sd=0 mult=1 m=1
XM6 Q m VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0
+ sd=0 mult=1 m=1
XM7 QB Q VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0
+ sd=0 mult=1 m=1
XM8 QB Q VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0
+ sd=0 mult=1 m=1
XM9 QB ENB m VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0
+ sd=0 mult=1 m=1
XM10 QB EN m VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0
+ sd=0 mult=1 m=1
C1 m VSSA 1f m=1
.ends


* expanding   symbol:  clkgen_nor2.sym # of pins=5
.subckt clkgen_nor2 A B Y VDDA VSSA  wn=0.42 wp=1.68
*.ipin A
*.ipin B
*.opin Y
*.iopin VDDA
*.iopin VSSA
XM1 n1 A VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=wp nf=1 ad='wp * 0.29' as='wp * 0.29' pd='2 * (wp + 0.29)' ps='2 * (wp + 0.29)'
+ nrd='0.29 / wp' nrs='0.29 / wp' sa=0 sb=0 sd=0 mult=1 m=1
XM2 Y B n1 VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=wp nf=1 ad='wp * 0.29' as='wp * 0.29' pd='2 * (wp + 0.29)' ps='2 * (wp + 0.29)' nrd='0.29 / wp'
+ nrs='0.29 / wp' sa=0 sb=0 sd=0 mult=1 m=1
XM3 Y A VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=wn nf=1 ad='wn * 0.29' as='wn * 0.29' pd='2 * (wn + 0.29)' ps='2 * (wn + 0.29)'
+ nrd='0.29 / wn' nrs='0.29 / wn' sa=0 sb=0 sd=0 mult=1 m=1
XM4 Y B VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=wn nf=1 ad='wn * 0.29' as='wn * 0.29' pd='2 * (wn + 0.29)' ps='2 * (wn + 0.29)'
+ nrd='0.29 / wn' nrs='0.29 / wn' sa=0 sb=0 sd=0 mult=1 m=1
.ends


* expanding   symbol:  clkgen_nand2.sym # of pins=5
.subckt clkgen_nand2 A B Y VDDA VSSA  wn=0.84 wp=0.84
*.ipin A
*.ipin B
*.opin Y
*.iopin VDDA
*.iopin VSSA
XM1 Y A VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=wp nf=1 ad='wp * 0.29' as='wp * 0.29' pd='2 * (wp + 0.29)' ps='2 * (wp + 0.29)'
+ nrd='0.29 / wp' nrs='0.29 / wp' sa=0 sb=0 sd=0 mult=1 m=1
XM2 Y B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=wp nf=1 ad='wp * 0.29' as='wp * 0.29' pd='2 * (wp + 0.29)' ps='2 * (wp + 0.29)'
+ nrd='0.29 / wp' nrs='0.29 / wp' sa=0 sb=0 sd=0 mult=1 m=1
XM3 Y A n1 VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=wn nf=1 ad='wn * 0.29' as='wn * 0.29' pd='2 * (wn + 0.29)' ps='2 * (wn + 0.29)' nrd='0.29 / wn'
+ nrs='0.29 / wn' sa=0 sb=0 sd=0 mult=1 m=1
XM4 n1 B VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=wn nf=1 ad='wn * 0.29' as='wn * 0.29' pd='2 * (wn + 0.29)' ps='2 * (wn + 0.29)'
+ nrd='0.29 / wn' nrs='0.29 / wn' sa=0 sb=0 sd=0 mult=1 m=1
.ends


* expanding   symbol:  clkgen_nand3.sym # of pins=6
.subckt clkgen_nand3 A B C Y VDDA VSSA  wn=1 wp=0.84
*.ipin A
*.ipin B
*.ipin C
*.opin Y
*.iopin VDDA
*.iopin VSSA
XM1 Y A VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=wp nf=1 ad='wp * 0.29' as='wp * 0.29' pd='2 * (wp + 0.29)' ps='2 * (wp + 0.29)'
+ nrd='0.29 / wp' nrs='0.29 / wp' sa=0 sb=0 sd=0 mult=1 m=1
XM2 Y B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=wp nf=1 ad='wp * 0.29' as='wp * 0.29' pd='2 * (wp + 0.29)' ps='2 * (wp + 0.29)'
+ nrd='0.29 / wp' nrs='0.29 / wp' sa=0 sb=0 sd=0 mult=1 m=1
XM3 Y C VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=wp nf=1 ad='wp * 0.29' as='wp * 0.29' pd='2 * (wp + 0.29)' ps='2 * (wp + 0.29)'
+ nrd='0.29 / wp' nrs='0.29 / wp' sa=0 sb=0 sd=0 mult=1 m=1
XM4 Y A n1 VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=wn nf=1 ad='wn * 0.29' as='wn * 0.29' pd='2 * (wn + 0.29)' ps='2 * (wn + 0.29)' nrd='0.29 / wn'
+ nrs='0.29 / wn' sa=0 sb=0 sd=0 mult=1 m=1
XM5 n1 B n2 VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=wn nf=1 ad='wn * 0.29' as='wn * 0.29' pd='2 * (wn + 0.29)' ps='2 * (wn + 0.29)' nrd='0.29 / wn'
+ nrs='0.29 / wn' sa=0 sb=0 sd=0 mult=1 m=1
XM6 n2 C VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=wn nf=1 ad='wn * 0.29' as='wn * 0.29' pd='2 * (wn + 0.29)' ps='2 * (wn + 0.29)'
+ nrd='0.29 / wn' nrs='0.29 / wn' sa=0 sb=0 sd=0 mult=1 m=1
.ends


* expanding   symbol:  clkgen_drv.sym # of pins=5
.subckt clkgen_drv INB OUT OUTB VDDA VSSA  wan=0.42 wap=0.84 wtn=0.42 wtp=0.84 wn=1 wp=3.5 wnb=1 wpb=3.5 wkn=0.42 wkp=0.84
*.ipin INB
*.opin OUT
*.opin OUTB
*.iopin VDDA
*.iopin VSSA
XM1 a INB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=wap nf=1 ad='wap * 0.29' as='wap * 0.29' pd='2 * (wap + 0.29)' ps='2 * (wap + 0.29)'
+ nrd='0.29 / wap' nrs='0.29 / wap' sa=0 sb=0 sd=0 mult=1 m=1
XM2 a INB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=wan nf=1 ad='wan * 0.29' as='wan * 0.29' pd='2 * (wan + 0.29)' ps='2 * (wan + 0.29)'
+ nrd='0.29 / wan' nrs='0.29 / wan' sa=0 sb=0 sd=0 mult=1 m=1
XM3 INB VDDA b VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=wtn nf=1 ad='wtn * 0.29' as='wtn * 0.29' pd='2 * (wtn + 0.29)' ps='2 * (wtn + 0.29)'
+ nrd='0.29 / wtn' nrs='0.29 / wtn' sa=0 sb=0 sd=0 mult=1 m=1
XM4 INB VSSA b VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=wtp nf=1 ad='wtp * 0.29' as='wtp * 0.29' pd='2 * (wtp + 0.29)' ps='2 * (wtp + 0.29)'
+ nrd='0.29 / wtp' nrs='0.29 / wtp' sa=0 sb=0 sd=0 mult=1 m=1
XM5 OUT OUTB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=wkp nf=1 ad='wkp * 0.29' as='wkp * 0.29' pd='2 * (wkp + 0.29)' ps='2 * (wkp + 0.29)'
+ nrd='0.29 / wkp' nrs='0.29 / wkp' sa=0 sb=0 sd=0 mult=1 m=1
XM6 OUT OUTB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=wkn nf=1 ad='wkn * 0.29' as='wkn * 0.29' pd='2 * (wkn + 0.29)' ps='2 * (wkn + 0.29)'
+ nrd='0.29 / wkn' nrs='0.29 / wkn' sa=0 sb=0 sd=0 mult=1 m=1
XM7 OUTB OUT VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=wkp nf=1 ad='wkp * 0.29' as='wkp * 0.29' pd='2 * (wkp + 0.29)' ps='2 * (wkp + 0.29)'
+ nrd='0.29 / wkp' nrs='0.29 / wkp' sa=0 sb=0 sd=0 mult=1 m=1
XM8 OUTB OUT VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=wkn nf=1 ad='wkn * 0.29' as='wkn * 0.29' pd='2 * (wkn + 0.29)' ps='2 * (wkn + 0.29)'
+ nrd='0.29 / wkn' nrs='0.29 / wkn' sa=0 sb=0 sd=0 mult=1 m=1
XM9 OUT b VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=wp nf=1 ad='wp * 0.29' as='wp * 0.29' pd='2 * (wp + 0.29)' ps='2 * (wp + 0.29)'
+ nrd='0.29 / wp' nrs='0.29 / wp' sa=0 sb=0 sd=0 mult=1 m=1
XM10 OUT b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=wn nf=1 ad='wn * 0.29' as='wn * 0.29' pd='2 * (wn + 0.29)' ps='2 * (wn + 0.29)'
+ nrd='0.29 / wn' nrs='0.29 / wn' sa=0 sb=0 sd=0 mult=1 m=1
XM11 OUTB a VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=wpb nf=1 ad='wpb * 0.29' as='wpb * 0.29' pd='2 * (wpb + 0.29)' ps='2 * (wpb + 0.29)'
+ nrd='0.29 / wpb' nrs='0.29 / wpb' sa=0 sb=0 sd=0 mult=1 m=1
XM12 OUTB a VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=wnb nf=1 ad='wnb * 0.29' as='wnb * 0.29' pd='2 * (wnb + 0.29)' ps='2 * (wnb + 0.29)'
+ nrd='0.29 / wnb' nrs='0.29 / wnb' sa=0 sb=0 sd=0 mult=1 m=1
.ends

