* dac_range.sp    Untrimmed offset against the trim DAC half range
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_static.spice
.include benches/include/latch_hold.spice
.param vmosr_level = 0
.param half_level  = 1

xh vdd 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain=5

* Calibration conditions: VMOSR at VSS and maximum gain. Code 32 with
* HALF puts no differential signal on port 3, so it gives the raw offset.
* Codes 0 and 63 without HALF give the full range. Both are taken at the
* output, so the port 1 gain cancels in their ratio.
.control
set num_threads=1
op
.include benches/include/opcheck.ngs
if $opfailed = 0
  let raw_v = v(outp) - v(outn)
  let supply = v(vdd)
  set supply_v = $&supply
  * The two codes below start from this operating point's solution as
  * nodesets (the held set). Their ops still need gmin stepping, but
  * shorter: ten tt samples took 135 to 150 CPU s against 146 to 182 s
  * without the nodesets, with the same figures.
  .include benches/include/recording_held.ngs
  reset
  alter vdhalf dc=0
  alter vdt5 dc=0
  op
  let low_v = v(outp) - v(outn)
  alter vdt5 dc=$supply_v
  alter vdt4 dc=$supply_v
  alter vdt3 dc=$supply_v
  alter vdt2 dc=$supply_v
  alter vdt1 dc=$supply_v
  alter vdt0 dc=$supply_v
  op
  let high_v = v(outp) - v(outn)
  let half_range_v = (high_v - op2.low_v)/2
  let raw_to_range = op1.raw_v/half_range_v
  let raw_out_mv = 1e3*op1.raw_v
  let half_range_out_mv = 1e3*half_range_v
  echo "raw_out_mv = $&raw_out_mv"
  echo "half_range_out_mv = $&half_range_out_mv"
  echo "raw_to_range = $&raw_to_range"
end
.endc
.end
