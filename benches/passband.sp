* passband.sp    Pass band of the channel at the nominal VMOSR
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_static.spice
.include benches/include/latch_hold.spice

xh vdd 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain={gain}

.control
set num_threads=1
.include benches/include/recording.ngs
.include benches/include/opcheck.ngs

* N-side chain resistance from its devices' operating points, as the sum
* of 1/gds, which leaves out the junction conductance to the well
set chain_pfet = msky130_fd_pr__pfet_01v8_lvt
let chain_ohm = 1/@m.xh.xdut.xlna.xmpn1.{$chain_pfet}[gds] + 1/@m.xh.xdut.xlna.xmpn2.{$chain_pfet}[gds] + 1/@m.xh.xdut.xlna.xmpn3.{$chain_pfet}[gds] + 1/@m.xh.xdut.xlna.xmpn4.{$chain_pfet}[gds]
let chain_tohm = chain_ohm/1e12
echo "chain_tohm = $&chain_tohm"

if $opfailed = 0
  alter vsig acmag=1
  ac dec 20 10m 1meg
  let gain_db = db(v(outp,outn)/v(sige,bath))
  wrdata passband.txt gain_db
  meas ac mid_db find gain_db at=1k
  let edge_db = mid_db - 3
  let low_hz = 0
  let high_hz = 0
  meas ac low_hz when gain_db=$&edge_db rise=1
  meas ac high_hz when gain_db=$&edge_db fall=last
  if low_hz > 0 & high_hz > 0
    echo "mid_db = $&mid_db"
    echo "low_hz = $&low_hz"
    echo "high_hz = $&high_hz"
  else
    echo "passband: a band edge was not found"
  end
end
.endc
.end
