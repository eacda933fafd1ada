* clkgen, netlisted from xschem/clkgen.sch by flow/netlist.tcl

* expanding   symbol:  clkgen.sym # of pins=25
.subckt clkgen CLK PN DUMP EN p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb pk hr hrb hs hsb VDDA VSSA
*.iopin VDDA
*.ipin EN
*.ipin CLK
*.opin p4
*.opin p4b
*.opin p3b
*.opin p3
*.opin p1
*.opin p1b
*.opin p2
*.opin p2b
*.opin ps
*.opin psb
*.opin peb
*.opin pe
*.ipin PN
*.ipin DUMP
*.opin pr
*.opin prb
*.opin hs
*.opin hsb
*.opin hr
*.opin hrb
*.opin pk
*.iopin VSSA
xenm EN CLK clkb enm enmb VDDA VSSA clkgen_latch
xens enm clkb CLK enq enqb VDDA VSSA clkgen_latch
xckb CLK clkb VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.15
xgate CLK enq cn VDDA VSSA clkgen_nand2 wn=0.84 wp=1.2
xc cn c VDDA VSSA clkgen_inv wn=0.5 wp=1.0 l=0.15
xcd1 c cd1 VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.25
xcd2 cd1 cd VDDA VSSA clkgen_inv wn=0.5 wp=1.0 l=0.15
xs cd p4i s VDDA VSSA clkgen_nor2 wn=1.1 wp=3.3
xp4i p4b p4i VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.15
xd1 s d1 VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.15
xd2 d1 sa VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.85
xd3 sa d3 VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.6
xd4 d3 d4 VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.6
xd5 d4 sbn VDDA VSSA clkgen_inv wn=0.5 wp=1.0 l=0.15
xd6 sbn fbs VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.2
xi cn fbs i VDDA VSSA clkgen_nor2 wn=0.8 wp=3.2
xp4b i p4b VDDA VSSA clkgen_inv wn=1.1 wp=3 l=0.15
xp4 p4b p4 VDDA VSSA clkgen_inv wn=1.2 wp=3.6 l=0.15
xp3 sa sbn p3 VDDA VSSA clkgen_nor2 wn=0.6 wp=2.4
xp3b d1 d4 p3b VDDA VSSA clkgen_nand2 wn=0.84 wp=1.26
xp1g s pnh enq p1b VDDA VSSA clkgen_nand3 wn=2 wp=1.8
xp1 p1b p1 VDDA VSSA clkgen_inv wn=1.1 wp=3 l=0.15
xp2g s pnl enq p2b VDDA VSSA clkgen_nand3 wn=2 wp=1.8
xp2 p2b p2 VDDA VSSA clkgen_inv wn=1.1 wp=3 l=0.15
xpsg s enq psb VDDA VSSA clkgen_nand2 wn=1.7 wp=1.8
xps psb ps VDDA VSSA clkgen_inv wn=0.8 wp=2.0 l=0.15
xpeg1 clkb enq g VDDA VSSA clkgen_nand2 wn=0.5 wp=0.7
xpeg g p4b pe VDDA VSSA clkgen_nand2 wn=3.7 wp=4
xpeb pe peb VDDA VSSA clkgen_inv wn=2.5 wp=13 l=0.15
xlpn PN p4 p4b pnh pnl VDDA VSSA clkgen_latch
xldump DUMP p4 p4b dh dhb VDDA VSSA clkgen_latch
xlprev dh p4b p4 dprev dprevb VDDA VSSA clkgen_latch
xfirst DUMP dprevb enq firstb VDDA VSSA clkgen_nand3 wn=1 wp=1.26
xa0 firstb first VDDA VSSA clkgen_inv wn=0.6 wp=1.2 l=0.15
xa1 first a1 VDDA VSSA clkgen_inv wn=0.42 wp=1.26 l=0.95
xa2 a1 a2 VDDA VSSA clkgen_inv wn=0.42 wp=1.26 l=0.95
xa3 a2 xb VDDA VSSA clkgen_inv wn=0.42 wp=1.26 l=0.95
xa5 xb wa VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.3
xa6 wa wb VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.15
xprg dh cn wb prn VDDA VSSA clkgen_nand3 wn=1 wp=1.26
xpri prn enq prl VDDA VSSA clkgen_nand2 wn=0.84 wp=1.26
xprb prl prb VDDA VSSA clkgen_inv wn=1.3 wp=4.55 l=0.15
xpr prb pr VDDA VSSA clkgen_inv wn=4 wp=14 l=0.15
xa4 xb y VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.7
xhsg y CLK hsb VDDA VSSA clkgen_nand2 wn=1 wp=1.5
xhs hsb hs VDDA VSSA clkgen_inv wn=1.3 wp=4.55 l=0.15
xhrg first xb hrb VDDA VSSA clkgen_nand2 wn=1 wp=1.5
xhr hrb hr VDDA VSSA clkgen_inv wn=2 wp=7 l=0.15
xpkg first xb pkg VDDA VSSA clkgen_nor2 wn=0.42 wp=1.68
xpk1 pkg pk1 VDDA VSSA clkgen_inv wn=0.42 wp=0.84 l=0.15
xpk pk1 pk VDDA VSSA clkgen_inv wn=1 wp=3.5 l=0.15
.ends


* expanding   symbol:  clkgen_latch.sym # of pins=7
.subckt clkgen_latch D EN ENB Q QB VDDA VSSA
*.ipin D
*.opin Q
*.opin QB
*.ipin EN
*.ipin ENB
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
C1 m VSSA 1f m=1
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


* expanding   symbol:  clkgen_nand2.sym # of pins=5
.subckt clkgen_nand2 A B Y VDDA VSSA  wn=0.84 wp=0.84
*.opin Y
*.ipin A
*.ipin B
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


* expanding   symbol:  clkgen_nor2.sym # of pins=5
.subckt clkgen_nor2 A B Y VDDA VSSA  wn=0.42 wp=1.68
*.opin Y
*.ipin A
*.ipin B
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


* expanding   symbol:  clkgen_nand3.sym # of pins=6
.subckt clkgen_nand3 A B C Y VDDA VSSA  wn=1 wp=0.84
*.opin Y
*.ipin A
*.ipin B
*.ipin C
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

