* calibration.sp    Offset before and after the trim search, maximum gain
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_logic.spice
.include benches/include/clock_sine.spice

Vsig      sige   bath   dc 0
xh vdd 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain=5

* The P-side chain well leaks a tenth more than the N-side one, from the
* reset operating point onwards.
.include benches/include/well_imbalance.spice

.control
set num_threads=1
op
.include benches/include/lnacheck.ngs
.include benches/include/well_imbalance.ngs

* The search is done near 372 us and HALF then falls, so the held offset
* is read just before the release at 400 us. The chain gates reach the
* replica gate about 140 us after the release, so the trimmed offset is
* read from 560 us.
if $opfailed = 0
  * Only what the checks and figures below read is kept, which saves
  * about 7 % of the CPU (tt sample 1: 36.5 s against 39.4 s idle).
  save v(outp) v(outn) v(done) v(xh.cmp) v(vdd) v(releaseat) v(dt5) v(dt4) v(dt3) v(dt2) v(dt1) v(dt0)
  tran 50n 590u 0 1u
  .include benches/include/searchcheck.ngs
  if $opfailed = 0
    let vd = v(outp) - v(outn)
    meas tran raw_v avg vd from=33u to=38u
    meas tran trim_hold_v avg vd from=390u to=398u
    meas tran trim_tran_v avg vd from=560u to=590u
    let trim_mv = 1e3*abs(trim_tran_v)
    let raw_mv = 1e3*abs(raw_v)
    let pedestal_mv = 1e3*(trim_tran_v - trim_hold_v)
    let trim_hold_mv = 1e3*trim_hold_v
    meas tran bit5 find v(dt5) at=589u
    meas tran bit4 find v(dt4) at=589u
    meas tran bit3 find v(dt3) at=589u
    meas tran bit2 find v(dt2) at=589u
    meas tran bit1 find v(dt1) at=589u
    meas tran bit0 find v(dt0) at=589u
    let trim_code = (32*bit5 + 16*bit4 + 8*bit3 + 4*bit2 + 2*bit1 + bit0)/v(vdd)[0]
    echo "trim_code = $&trim_code"
    echo "trim_hold_mv = $&trim_hold_mv"
    echo "pedestal_mv = $&pedestal_mv"
    echo "raw_mv = $&raw_mv"
    echo "trim_mv = $&trim_mv"
  end
end
.endc
.end
