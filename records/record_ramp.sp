* record_ramp.sp    Time from a supply ramp until the channel records
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_static.spice
.param vdd_start   = 0
.param vdd_ramp    = 20u
.param vmosr_level = 0
.param release_at  = 500u
.param vmosr_final = {vmosr_nom}
.param ckc_at      = 40u

* The channel records from the last time that the differential output
* leaves its 1 Vpp linear range.
xh vdd 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain=5

.control
set num_threads=1
tran 1u 10 0 5m
let vd = v(outp) - v(outn)
let vin_lna = v(xh.xdut.lnap) - v(xh.xdut.lnan)
wrdata record_ramp.txt vd vin_lna v(xh.elp)
let outside = abs(vd) gt 0.5
let outside_s = time*outside
let record_s = vecmax(outside_s)
let end_v = vd[length(vd) - 1]
if abs(end_v) < 0.5
  echo "record_s = $&record_s"
else
  echo "record_ramp: the output is still outside 1 Vpp at 10 s"
end
.endc
.end
