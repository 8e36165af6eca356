* record_release.sp    Time from a reset release until the channel records
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_static.spice
.param vmosr_level = 0
.param release_at  = 20u
.param vmosr_final = {vmosr_nom}
.param ckc_at      = 5u

xh vdd 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain=5

* The electrode starts settled, from the reset operating point. The
* channel records once the pseudo-resistor gates are within 5 mV of the
* replica gate and the output is inside its 1 Vpp linear range.
.control
set num_threads=1
op
.include benches/include/lnacheck.ngs
if $opfailed = 0
  tran 100n 1m 0 1u
  let vd = v(outp) - v(outn)
  let gate_gap = v(xh.xdut.xlna.vgate) - v(xh.xdut.xlna.gpr)
  wrdata record_release.txt vd gate_gap
  meas tran gate_s when gate_gap=5m fall=last
  meas tran out_final_v find vd at=1m
  meas tran out_peak_v max vd from=20u to=1m
  meas tran out_floor_v min vd from=20u to=1m
  let record_us = 1e6*(gate_s - 20u)
  echo "record_us = $&record_us"
end
.endc
.end
