pair driver: its ports as the pair testbenches connect them, I decides 1 and Q 0
.model driver d_cosim simulation="ivlng" sim_args=["./driver.vvp" "+bits=01"]

vclk clk 0 pulse(0 1.8 7.8125n 100p 100p 7.7125n 15.625n)
vdouti dout_i 0 1.8
vdoutq dout_q 0 0
aadc [clk dout_i dout_q] [dclk ddout_i ddout_q] adc_half
.model adc_half adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

adrv [dclk ddout_i ddout_q] [dpn ddump dchip drx_i drx_q dvalid dtxbit] driver

adac [dpn ddump dchip drx_i drx_q dvalid dtxbit] [pn dump chip rx_i rx_q valid txbit] dac_logic
.model dac_logic dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

.control
set num_threads=1
tran 0.1n 4.5u

* the second dump and bit_valid after reset, then the outputs in the first and second bit
let dump_rise = -1
let valid_rise = -1
meas tran dump_rise when v(dump)=0.5 rise=1 from=100n
meas tran valid_rise when v(valid)=0.5 rise=1 from=100n
let dump_ns = 1e9 * dump_rise
let valid_ns = 1e9 * valid_rise
echo "dump_ns = $&dump_ns"
echo "valid_ns = $&valid_ns"
foreach node pn dump chip rx_i rx_q valid txbit
  let level = -1
  meas tran level find v($node) at=1.5u
  echo "first_$node = $&level"
  let level = -1
  meas tran level find v($node) at=3.5u
  echo "second_$node = $&level"
end

* chips against the code 10 ns into each period, where chip = pn xnor tx_bit, over both bits
let expected = v(pn) * v(txbit) + (1 - v(pn)) * (1 - v(txbit))
let mismatch = abs(v(chip) - expected)
let differ = 0
let checked = 0
let k = 12
while k < 280
  let at = 7.8125n + k * 15.625n + 10n
  let level = -1
  meas tran level find mismatch at=$&at
  let differ = differ + (level gt 0.5) + (level lt -0.5)
  let checked = checked + 1
  let k = k + 1
end
echo "chips_checked = $&checked"
echo "chip_code_mismatch = $&differ"
.endc
.end
