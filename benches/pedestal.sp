* pedestal.sp    Output step from the VMOSR release at a fixed trim
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_static.spice
.param vmosr_level = 0
.param vmosr_final = {vmosr_nom}
.param release_at  = 20u
.param trim_code   = 32
.param half_level  = 0
.param ckc_at      = 2u

xh vdd 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain=5

* The pedestal is complete about 140 us after the release at fast_hot,
* where the gate ramp is longest, so the output is read from 140 us to
* 170 us after it, as the calibration bench reads the trimmed offset.
.control
set num_threads=1
op
.include benches/include/lnacheck.ngs
if $opfailed = 0
  tran 50n 190u 0 500n
  set latch_at = 5u
  .include benches/include/latchcheck.ngs
end
if $opfailed = 0
  let vd = v(outp) - v(outn)
  meas tran hold_v avg vd from=12u to=20u
  meas tran after_v avg vd from=160u to=190u
  let hold_mv = 1e3*hold_v
  let pedestal_mv = 1e3*(after_v - hold_v)
  echo "hold_mv = $&hold_mv"
  echo "pedestal_mv = $&pedestal_mv"
end
.endc
.end
