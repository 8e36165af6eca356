* function.sp    Calibration and a 1 kHz burst through the whole channel
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_logic.spice
.include benches/include/clock_pulse.spice
.param amplitude = 100u

* Five periods of 1 kHz at 100 uV: a sine that starts at 0.6 ms and a
* second one five periods later that cancels it.
Vbursta   sige   burst  SIN(0 {amplitude}  1k 0.6m)
Vburstb   burst  bath   SIN(0 {-amplitude} 1k 5.6m)

xh vdd 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain=5

* The gain is taken from the last three periods against the nominal 70 dB.
.control
set num_threads=1
op
.include benches/include/lnacheck.ngs
if $opfailed = 0
  * only what the checks and figures below read
  save v(outp) v(outn) v(sige) v(bath) v(done) v(xh.cmp) v(vdd) v(releaseat)
  tran 100n 5.7m 0 5u
  .include benches/include/searchcheck.ngs
end
if $opfailed = 0
  let vin = v(sige) - v(bath)
  let vd = v(outp) - v(outn)
  meas tran high_v max vd from=2.6m to=5.6m
  meas tran low_v min vd from=2.6m to=5.6m
  meas tran in_high_v max vin from=2.6m to=5.6m
  meas tran in_low_v min vin from=2.6m to=5.6m
  let gain_error_db = 20*log10((high_v - low_v)/((in_high_v - in_low_v)*10^(70/20)))
  echo "gain_error_db = $&gain_error_db"
end
.endc
.end
