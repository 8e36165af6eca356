* psrr.sp    Supply rejection at the electrode, maximum gain
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_static.spice
.include benches/include/latch_hold.spice

* The ripple source sits between the bench supply and the channel, so the
* whole channel, its bias input and the logic buffers see it.
xh vddr 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain=5
Vripple   vddr  vdd    dc 0 ac 0

* Small-signal run: the 10 mV of ripple is linear at every node, so the
* ratio of the signal gain to the ripple gain is the rejection referred
* to the electrode.
.control
set num_threads=1
.include benches/include/recording.ngs
.include benches/include/opcheck.ngs

* pair well below VDD, which costs the pair its reverse body bias
let well_drop_mv = 1e3*(v(vdd) - v(xh.xdut.xlna.pwell))
echo "well_drop_mv = $&well_drop_mv"
if $opfailed = 0
  alter vsig acmag=1
  ac lin 10 100 1k
  let signal = abs(v(outp,outn)/v(sige,bath))
  set signal_plot = $curplot
  alter vsig acmag=0
  alter vripple acmag=10m
  ac lin 10 100 1k
  let ripple = abs(v(outp,outn))/10m
  let ripple_uv = 1e6*10m*ripple/{$signal_plot}.signal
  let rejection_db = db({$signal_plot}.signal) - db(ripple)
  let psrr_100hz_db = rejection_db[0]
  let psrr_db = rejection_db[9]
  let input_uv = ripple_uv[9]
  echo "ripple_input_uv = $&input_uv"
  echo "psrr_100hz_db = $&psrr_100hz_db"
  echo "psrr_db = $&psrr_db"
end
.endc
.end
