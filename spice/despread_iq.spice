* despread_iq: I and Q channels on one clock generator, bias and sequencer
.subckt despread_iq VDDA VSSA VINP_I VINN_I VINP_Q VINN_Q VCM IBIAS CLK PN DUMP EN
+ VOUTP_I VOUTN_I VOUTP_Q VOUTN_Q VHP_I VHN_I VHP_Q VHN_Q DOUT_I DOUT_Q

xbias IBIAS VBP EN VDDA VSSA bias

xclock CLK PN DUMP EN p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb pk hr hrb hs hsb VDDA VSSA clkgen

* channel i
xcore_i VINP_I VINN_I VCM VOUTP_I VOUTN_I VBP
+ p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb VDDA VSSA core
xslicer_i VOUTP_I VOUTN_I pk DOUT_I VDDA VSSA slicer
xhold_i VOUTP_I VOUTN_I VCM VHP_I VHN_I hs hsb hr hrb VDDA VSSA hold
xwires_i p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb pk hr hrb hs hsb VBP VSSA phase_wires

* channel q
xcore_q VINP_Q VINN_Q VCM VOUTP_Q VOUTN_Q VBP
+ p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb VDDA VSSA core
xslicer_q VOUTP_Q VOUTN_Q pk DOUT_Q VDDA VSSA slicer
xhold_q VOUTP_Q VOUTN_Q VCM VHP_Q VHN_Q hs hsb hr hrb VDDA VSSA hold
xwires_q p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb pk hr hrb hs hsb VBP VSSA phase_wires
.ends despread_iq
