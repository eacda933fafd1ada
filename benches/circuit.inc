* whole-circuit fixture shared by the correlator testbenches
* a deck adds vdda, the amplitude node amp and the driver model

.include ../spice/core.spice
.include ../spice/despread.spice

* operating conditions, swept outside ci by make conditions
.param vin_cm=0.4 clock_duty=0.5 chip_edge=1n

* logic supply and references
vddd vddd 0 {vddd}
vcms vcm_src 0 0.4
rcm vcm_src vcm 100
ccm vcm 0 100p
iib ibias 0 5u

* chip clock, 100 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 7.8125n 100p 100p {clock_duty * 15.625n - 100p} 15.625n)
rclk clk_src clk 50

* sequencer and transmitter under icarus, each logic output through a buf_2
xbdout dout 0 0 vddd vddd dout_buf sky130_fd_sc_hd__buf_2
aadc [clk dout_buf] [dclk ddout] adc_half
.model adc_half adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
adrv [dclk ddout] [dpn ddump dchip drxbit dvalid dtxbit] driver
adac [dpn ddump] [pn_logic dump_logic] dac_vddd
.model dac_vddd dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p
xbpn pn_logic 0 0 vddd vddd pn sky130_fd_sc_hd__buf_2
xbdump dump_logic 0 0 vddd vddd dump sky130_fd_sc_hd__buf_2

* running, standby is its own testbench
ven en_logic 0 {vddd}
xben en_logic 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* input chips, 1 ns edges through 500 ohm a side
adacc [dchip] [chip] dac_chip
.model dac_chip dac_bridge out_low=0 out_high=1 t_rise={chip_edge} t_fall={chip_edge}
bip vinp_src 0 v = {vin_cm} + 0.5 * v(amp) * (2 * v(chip) - 1)
bin vinn_src 0 v = {vin_cm} - 0.5 * v(amp) * (2 * v(chip) - 1)
rip vinp_src vinp 500
rin vinn_src vinn 500

xdut vdda 0 vinp vinn vcm ibias clk pn dump en voutp voutn vhp vhn dout despread

* slow adc, 100 fF a side, reset to vcm and then joined to the held output in the middle of each bit
vadcr adc_reset 0 pulse(0 {vdd} 1000n 1n 1n 20n 1984.375n)
vadcj adc_join 0 pulse(0 {vdd} 1024n 1n 1n 40n 1984.375n)
xadcrp adcp adc_reset vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xadcrn adcn adc_reset vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xadcjp adcp adc_join vhp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xadcjn adcn adc_join vhn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cadcp adcp 0 100f
cadcn adcn 0 100f

.ic v(voutp)=0.4 v(voutn)=0.4 v(vhp)=0.4 v(vhn)=0.4 v(adcp)=0.4 v(adcn)=0.4
