* thd_level.sp    THD at 1 kHz at gain code 0 and a stepped output level
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_static.spice

* differential output level in Vpp, stepped by signoff sim --at
.param level_vpp = 1
.csparam thd_level_vpp = {level_vpp}

xh vdd 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain=0

.control
set num_threads=1
set fourgridsize=1024
let thd_half = thd_level_vpp/2
set thd_half_vpp = $&thd_half
.include benches/include/recording.ngs
.include benches/include/lnacheck.ngs
.include benches/include/thd.ngs
.endc
.end
