* thd_gain.sp    THD at 1 kHz and 1 Vpp differential output, any gain code
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_static.spice

xh vdd 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain={gain}

.control
set num_threads=1
set fourgridsize=1024
.include benches/include/recording.ngs
.include benches/include/lnacheck.ngs
.include benches/include/thd.ngs
.endc
.end
