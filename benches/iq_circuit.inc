* whole-pair fixture shared by the i/q testbenches
* a deck adds vdda, the amplitude nodes amp_i and amp_q and the driver model

.include ../spice/core.spice
.include ../spice/despread.spice
.include ../spice/despread_iq.spice

.param vin_cm=0.4 clock_duty=0.5 chip_edge=1n

* logic supply and references, vcm at its required 100 ohm and 100 pF for both channels
vddd vddd 0 {vddd}
vcms vcm_src 0 0.4
rcm vcm_src vcm 100
ccm vcm 0 100p
iib ibias 0 5u

* chip clock, 100 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 7.8125n 100p 100p {clock_duty * 15.625n - 100p} 15.625n)
rclk clk_src clk 50

* the pair's sequencer and the transmitter under icarus, each logic output through a buf_2
xbdouti dout_i 0 0 vddd vddd dout_i_buf sky130_fd_sc_hd__buf_2
xbdoutq dout_q 0 0 vddd vddd dout_q_buf sky130_fd_sc_hd__buf_2
aadc [clk dout_i_buf dout_q_buf] [dclk ddout_i ddout_q] adc_half
.model adc_half adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
adrv [dclk ddout_i ddout_q] [dpn ddump dchip drx_i drx_q dvalid dtxbit] driver
adac [dpn ddump] [pn_logic dump_logic] dac_vddd
.model dac_vddd dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p
xbpn pn_logic 0 0 vddd vddd pn sky130_fd_sc_hd__buf_2
xbdump dump_logic 0 0 vddd vddd dump sky130_fd_sc_hd__buf_2

ven en_logic 0 {vddd}
xben en_logic 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* the same chips on both channels, 1 ns edges through 500 ohm a side
adacc [dchip] [chip] dac_chip
.model dac_chip dac_bridge out_low=0 out_high=1 t_rise={chip_edge} t_fall={chip_edge}
bipi vinp_i_src 0 v = {vin_cm} + 0.5 * v(amp_i) * (2 * v(chip) - 1)
bini vinn_i_src 0 v = {vin_cm} - 0.5 * v(amp_i) * (2 * v(chip) - 1)
bipq vinp_q_src 0 v = {vin_cm} + 0.5 * v(amp_q) * (2 * v(chip) - 1)
binq vinn_q_src 0 v = {vin_cm} - 0.5 * v(amp_q) * (2 * v(chip) - 1)
ripi vinp_i_src vinp_i 500
rini vinn_i_src vinn_i 500
ripq vinp_q_src vinp_q 500
rinq vinn_q_src vinn_q 500

xdut vdda 0 vinp_i vinn_i vinp_q vinn_q vcm ibias clk pn dump en
+ voutp_i voutn_i voutp_q voutn_q vhp_i vhn_i vhp_q vhn_q dout_i dout_q despread_iq

.ic v(voutp_i)=0.4 v(voutn_i)=0.4 v(voutp_q)=0.4 v(voutn_q)=0.4
+ v(vhp_i)=0.4 v(vhn_i)=0.4 v(vhp_q)=0.4 v(vhn_q)=0.4
