* power.sp    Channel power while recording, from a transient
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_static.spice

xh vdd 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain=5

* The supply also feeds the bias current and the logic buffers, so the
* figure is the whole channel seen from VDD.
.control
set num_threads=1
.include benches/include/recording.ngs
.include benches/include/lnacheck.ngs
if $opfailed = 0
  option reltol=1e-3
  tran 100n 60u 0 200n
  set latch_at = 5u
  .include benches/include/latchcheck.ngs
  if $opfailed = 0
    meas tran supply_a avg i(vdd) from=20u to=60u
    let power_uw = -1e6*supply_a*v(vdd)[0]
    echo "power_uw = $&power_uw"
  end
end
.endc
.end
