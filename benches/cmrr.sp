* cmrr.sp    Common-mode rejection at 1 kHz, maximum gain
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_static.spice
.include benches/include/latch_hold.spice

xh vdd 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain=5

* The common-mode source moves both electrodes against the chip's VCM.
.control
set num_threads=1
op
.include benches/include/opcheck.ngs
.include benches/include/opagree.ngs
if $opfailed = 0
  alter vsig acmag=1
  ac lin 1 1k 1k
  let differential = abs(v(outp,outn)/v(sige,bath))
  alter vsig acmag=0
  alter vrefe acmag=1
  ac lin 1 1k 1k
  let common = abs(v(outp,outn)/v(refe,vcm))
  let cmrr_db = db(ac1.differential) - db(common)
  echo "cmrr_db = $&cmrr_db"
end
.endc
.end
