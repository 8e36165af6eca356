* noise.sp    Input-referred noise of the channel at the electrode
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_static.spice
.include benches/include/latch_hold.spice
.options sparse

xh vdd 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain={gain}

.control
set num_threads=1
.include benches/include/recording.ngs
.include benches/include/opcheck.ngs
if $opfailed = 0
  * action potential band
  noise v(outp,outn) vsig dec 40 300 10k
  let ap_uv = 1e6*inoise_total
  echo "ap_uv = $&ap_uv"
  setplot previous
  wrdata noise_ap.txt inoise_spectrum
  * local field potential band
  noise v(outp,outn) vsig dec 40 1 300
  let lfp_uv = 1e6*inoise_total
  echo "lfp_uv = $&lfp_uv"
  setplot previous
  wrdata noise_lfp.txt inoise_spectrum
end
.endc
.end
