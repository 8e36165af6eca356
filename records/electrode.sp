* electrode.sp    Input capacitance and gain against the double layer
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_static.spice
.include benches/include/latch_hold.spice
.param cdl = 98p

xh vdd 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain=5 cdl={cdl}

* The electrode current flows through the half-cell source into the
* electrode node, whose 0.5 pF of routing is taken off the input
* capacitance.
.control
set num_threads=1
op
.include benches/include/opcheck.ngs
if $opfailed = 0
  * LNA supply current, as the sum of its devices on VDD, for the noise
  * efficiency factor
  set lvt = msky130_fd_pr__pfet_01v8_lvt
  let lna_a = 0
  let lna_a = lna_a + abs(@m.xh.xdut.xlna.xmb1.{$lvt}[id])
  let lna_a = lna_a + abs(@m.xh.xdut.xlna.xmtail.{$lvt}[id])
  let lna_a = lna_a + abs(@m.xh.xdut.xlna.xmbrep.{$lvt}[id])
  let lna_a = lna_a + abs(@m.xh.xdut.xlna.xmbcn.{$lvt}[id])
  let lna_a = lna_a + abs(@m.xh.xdut.xlna.xmgb.{$lvt}[id])
  let lna_a = lna_a + abs(@m.xh.xdut.xlna.xmgp2.{$lvt}[id])
  let lna_a = lna_a + abs(@m.xh.xdut.xlna.xmgp3.{$lvt}[id])
  let lna_a = lna_a + abs(@m.xh.xdut.xlna.xmgpd.{$lvt}[id])
  let lna_a = lna_a + abs(@m.xh.xdut.xlna.xmgpo.{$lvt}[id])
  let lna_a = lna_a + abs(@m.xh.xdut.xlna.xmrsu.{$lvt}[id])
  let lna_ua = 1e6*lna_a
  echo "lna_ua = $&lna_ua"
  alter vsig acmag=1
  ac dec 10 100 10k
  let gain_db = db(v(outp,outn)/v(sige,bath))
  let input_pf = 1e12*imag(i(v.xh.vhalf)/v(xh.elp))/(2*pi*frequency) - 0.5
  meas ac mid_db find gain_db at=1k
  meas ac cin_pf find input_pf at=1k
  let gain_loss_db = 70 - mid_db
  echo "gain_loss_db = $&gain_loss_db"
end
.endc
.end
