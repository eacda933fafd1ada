powerup: four bits at 25 mV from discharged outputs and a discharged VCM
.include circuit.inc
vdda vdda 0 {vdd}
vamp amp 0 0.025
.model driver d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/bench_driver.vvp" "+bits=1011"]

* every capacitor on the outputs and the reference starts empty
.ic v(voutp)=0 v(voutn)=0 v(vcm)=0 v(vhp)=0 v(vhn)=0 v(adcp)=0 v(adcn)=0

.control
set num_threads=1
* xspice devices cut trtol to 1 by default, which doubles the run time. trtol 7
* reads the outputs about 0.6% low (correlate at tt), recorded in the notes
set xtrtol=7
save vdda vcm voutp voutn dout xdut.pk xdut.p4
tran 0.5n 7985n
let vd = v(voutp) - v(voutn)
let vc = 0.5 * (v(voutp) + v(voutn))

* bit k ends at edge 1 + 127 k
let period = 15.625n
let first_edge = 7.8125n
let vhalf = mean(v(vdda)) / 2
echo "vhalf = $&vhalf"
let k = 1
while k <= 4
  let last_edge = first_edge + (1 + 127 * k) * period
  let next_edge = last_edge + period
  let t_p4 = -1
  let t_pk = -1
  meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 from=$&last_edge
  meas tran t_pk when v(xdut.pk)=$&vhalf rise=1 from=$&last_edge
  let t_read = next_edge - 0.2n
  meas tran dout_v find v(dout) at=$&t_read
  let t_out = t_p4 + 0.2n
  meas tran vout find vd at=$&t_out
  meas tran vcm_v find v(vcm) at=$&t_out
  meas tran cm_v find vc at=$&t_out
  echo "bit{$&k}_p4 = $&t_p4"
  echo "bit{$&k}_pk = $&t_pk"
  echo "bit{$&k}_end = $&next_edge"
  echo "bit{$&k}_dout = $&dout_v"
  echo "bit{$&k}_vout = $&vout"
  echo "bit{$&k}_vcm = $&vcm_v"
  echo "bit{$&k}_cm = $&cm_v"
  let k = k + 1
end
.endc
.end
