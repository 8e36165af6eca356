* cmrr.sp    Common-mode rejection at 1 kHz, maximum gain
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_static.spice
.include benches/include/latch_hold.spice

* The double layer is opened here, so that both input pins hang on equal
* source resistors from one common-mode source (refe). The electrode run
* below restores it and ties the reference pin back to refe.
xh vdd 0 sige bath eln vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain=5 cdl=1e-18

* ----------------------------------------------------------------------
* Equal source resistors on both pins
* ----------------------------------------------------------------------
* Vdm carries the half-cell offset, so that ELP sits at the same DC level
* in both runs and the electrode run starts from a solved operating point.
Vdm       pin_p refe   dc -0.2 ac 0
Rpin_p    pin_p xh.elp 14k   noisy=0
Rpin_n    refe  eln    14k   noisy=0

.control
set num_threads=1
.include benches/include/recording.ngs
.include benches/include/opcheck.ngs
if $opfailed = 0
  * channel alone, under mismatch
  alter vdm acmag=1
  ac lin 1 1k 1k
  let differential = abs(v(outp,outn)/v(pin_p,refe))
  set differential_plot = $curplot
  alter vdm acmag=0
  alter vrefe acmag=1
  ac lin 1 1k 1k
  let common = abs(v(outp,outn)/v(refe,vcm))
  let cmrr_db = db({$differential_plot}.differential) - db(common)
  echo "cmrr_db = $&cmrr_db"
  alter vrefe acmag=0

  * bench electrode, bath moved against VCM
  alter c.xh.cdl capacitance=98p
  alter rpin_p resistance=1e15
  alter rpin_n resistance=1m
  alter vsig acmag=1
  ac lin 1 1k 1k
  let differential = abs(v(outp,outn)/v(sige,bath))
  set differential_plot = $curplot
  alter vsig acmag=0
  alter vrefe acmag=1
  ac lin 1 1k 1k
  let common = abs(v(outp,outn)/v(refe,vcm))
  let electrode_db = db({$differential_plot}.differential) - db(common)
  echo "electrode_db = $&electrode_db"
end
.endc
.end
