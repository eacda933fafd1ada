* despread_iq: I and Q channels on one clock generator, bias and sequencer
.subckt despread_iq VDDA VSSA VINP_I VINN_I VINP_Q VINN_Q VCM IBIAS CLK PN DUMP EN
+ VOUTP_I VOUTN_I VOUTP_Q VOUTN_Q VHP_I VHN_I VHP_Q VHN_Q DOUT_I DOUT_Q

xbias IBIAS VBP EN VDDA VSSA bias
xvbp_i VBP VBP_I VSSA vbp_branch
xvbp_q VBP VBP_Q VSSA vbp_branch

* clkpair is clkgen at twice the width: both cores hang on each driver's one output node, so
* only their branches can set their edges apart
xclock CLK PN DUMP EN p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb pk hr hrb hs hsb VDDA VSSA
+ clkpair

* the generator stands between the cores and its output column is not yet placed, so it is
* taken 10 um towards I, which makes every Q branch 20 um longer
xbranch_i p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb pk hr hrb hs hsb
+ p1_i p1b_i p2_i p2b_i ps_i psb_i pe_i peb_i p3_i p3b_i
+ p4_i p4b_i pr_i prb_i pk_i hr_i hrb_i hs_i hsb_i
+ VSSA phase_branch length=140 hold_length=90
xbranch_q p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb pk hr hrb hs hsb
+ p1_q p1b_q p2_q p2b_q ps_q psb_q pe_q peb_q p3_q p3b_q
+ p4_q p4b_q pr_q prb_q pk_q hr_q hrb_q hs_q hsb_q
+ VSSA phase_branch length=160 hold_length=110

* channel i
xcore_i VINP_I VINN_I VCM VOUTP_I VOUTN_I VBP_I
+ p1_i p1b_i p2_i p2b_i ps_i psb_i pe_i peb_i p3_i p3b_i p4_i p4b_i pr_i prb_i VDDA VSSA core
xslicer_i VOUTP_I VOUTN_I pk_i DOUT_I VDDA VSSA slicer
xhold_i VOUTP_I VOUTN_I VCM VHP_I VHN_I hs_i hsb_i hr_i hrb_i VDDA VSSA hold

* channel q
xcore_q VINP_Q VINN_Q VCM VOUTP_Q VOUTN_Q VBP_Q
+ p1_q p1b_q p2_q p2b_q ps_q psb_q pe_q peb_q p3_q p3b_q p4_q p4b_q pr_q prb_q VDDA VSSA core
xslicer_q VOUTP_Q VOUTN_Q pk_q DOUT_Q VDDA VSSA slicer
xhold_q VOUTP_Q VOUTN_Q VCM VHP_Q VHN_Q hs_q hsb_q hr_q hrb_q VDDA VSSA hold
.ends despread_iq

* one core's phase lines from the generator, lengths in um. Metal2 of 0.3 um at 0.125 ohm per
* square gives 0.42 ohm/um, and 0.1 fF/um between neighbours gives the single channel's 15 fF for
* a 150 um route. Each line is one pi section
.subckt phase_branch p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb pk hr hrb hs hsb
+ p1_c p1b_c p2_c p2b_c ps_c psb_c pe_c peb_c p3_c p3b_c p4_c p4b_c pr_c prb_c pk_c hr_c hrb_c
+ hs_c hsb_c VSSA length=150 hold_length=100
xp1 p1 p1_c VSSA phase_line length={length}
xp1b p1b p1b_c VSSA phase_line length={length}
xp2 p2 p2_c VSSA phase_line length={length}
xp2b p2b p2b_c VSSA phase_line length={length}
xps ps ps_c VSSA phase_line length={length}
xpsb psb psb_c VSSA phase_line length={length}
xpe pe pe_c VSSA phase_line length={length}
xpeb peb peb_c VSSA phase_line length={length}
xp3 p3 p3_c VSSA phase_line length={length}
xp3b p3b p3b_c VSSA phase_line length={length}
xp4 p4 p4_c VSSA phase_line length={length}
xp4b p4b p4b_c VSSA phase_line length={length}
xpr pr pr_c VSSA phase_line length={length}
xprb prb prb_c VSSA phase_line length={length}

* strobe and hold lines, to the slicer and the hold beside the core
xpk pk pk_c VSSA phase_line length={hold_length}
xhr hr hr_c VSSA phase_line length={hold_length}
xhrb hrb hrb_c VSSA phase_line length={hold_length}
xhs hs hs_c VSSA phase_line length={hold_length}
xhsb hsb hsb_c VSSA phase_line length={hold_length}
.ends phase_branch

.subckt phase_line near far VSSA length=150
rw near far {0.42 * length}
cnear near VSSA {0.05e-15 * length}
cfar far VSSA {0.05e-15 * length}
.ends phase_line

* VBP from the bias beside the generator to one core's shifter sources, 200 um of metal2 between
* two VSSA tracks and away from the phase channels. Its capacitance is taken to VSSA alone, at
* 0.12 fF/um with the shields, because no phase line runs beside it or crosses it on this route.
* The core's own couplings onto VBP are in its extraction
.subckt vbp_branch near far VSSA length=200
rw near far {0.42 * length}
cnear near VSSA {0.06e-15 * length}
cfar far VSSA {0.06e-15 * length}
.ends vbp_branch
