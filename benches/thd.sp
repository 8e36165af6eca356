* thd.sp    THD at 1 kHz, maximum gain, 1 Vpp differential output
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_static.spice

xh vdd 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain=5

.control
set num_threads=1
set fourgridsize=1024
op
.include benches/include/lnacheck.ngs
.include benches/include/opagree.ngs
if $opfailed = 0
  * input level for 1 Vpp at the output, from the small-signal gain
  alter vsig acmag=1
  ac lin 1 1k 1k
  let amplitude = 0.5/abs(v(outp,outn)/v(sige,bath))
  alter vsig acmag=0
  alter @vsig[sin] = [ 0 $&amplitude 1k 0 0 ]
  tran 1u 5m 0 1u
  set latch_at = 5u
  .include benches/include/latchcheck.ngs
  if $opfailed = 0
    let vd = v(outp) - v(outn)
    fourier 1k vd
    let thd_db = 20*log10(thd11/100)
    let swing = vecmax(vd) - vecmin(vd)
    echo "swing_vpp = $&swing"
    echo "thd_db = $&thd_db"
  end
end
.endc
.end
