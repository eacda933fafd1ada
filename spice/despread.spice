* despread: correlator core, bias, clock generator, slicer and output hold
.subckt despread VDDA VSSA VINP VINN VCM IBIAS CLK PN DUMP EN VOUTP VOUTN VHP VHN DOUT

xbias IBIAS VBP EN VDDA VSSA bias

xclock CLK PN DUMP EN p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb pk hr hrb hs hsb VDDA VSSA clkgen

xcore VINP VINN VCM VOUTP VOUTN VBP
+ p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb VDDA VSSA core

xslicer VOUTP VOUTN pk DOUT VDDA VSSA slicer

xhold VOUTP VOUTN VCM VHP VHN hs hsb hr hrb VDDA VSSA hold

xwires p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb pk hr hrb hs hsb VBP VSSA phase_wires
.ends despread

.subckt phase_wires p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb pk hr hrb hs hsb VBP VSSA
* wire-load estimates, phase lines run about 150 um across the core
cwp1 p1 VSSA 15f
cwp1b p1b VSSA 15f
cwp2 p2 VSSA 15f
cwp2b p2b VSSA 15f
cwps ps VSSA 15f
cwpsb psb VSSA 15f
cwpe pe VSSA 15f
cwpeb peb VSSA 15f
cwp3 p3 VSSA 15f
cwp3b p3b VSSA 15f
cwp4 p4 VSSA 15f
cwp4b p4b VSSA 15f
cwpr pr VSSA 15f
cwprb prb VSSA 15f
cwpk pk VSSA 10f
* hold phase lines, about 100 um from the clock generator to the hold
cwhr hr VSSA 10f
cwhrb hrb VSSA 10f
cwhs hs VSSA 10f
cwhsb hsb VSSA 10f
cwvbp VBP VSSA 20f
.ends phase_wires
