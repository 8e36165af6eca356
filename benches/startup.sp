* startup.sp    Start-up from a supply ramp and VMOSR release
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_static.spice
.param vdd_start   = 0
.param vdd_ramp    = 20u
.param vmosr_level = 0
.param release_at  = 60u
.param vmosr_final = {vmosr_nom}
.param ckc_at      = 40u

xh vdd 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain=5

.control
set num_threads=1
tran 100n 260u 0 200n
set latch_at = 50u
set opfailed = 0
.include benches/include/latchcheck.ngs
if $opfailed = 0
  let lna_error = abs((v(xh.xdut.lnap) + v(xh.xdut.lnan))/2 - v(vcm))
  let vga_error = abs((v(outp) + v(outn))/2 - v(vcm))
  let cm_error = (lna_error + vga_error + abs(lna_error - vga_error))/2
  let last_out_s = 0
  meas tran last_out_s when cm_error=20m cross=last
  meas tran final_error find cm_error at=255u
  let settle_us = 1e6*(last_out_s - 60u)
  if settle_us < 0
    let settle_us = 0
  end
  if final_error > 20m
    echo "startup: common mode still $&final_error V off VCM at the end"
  else
    echo "settle_us = $&settle_us"
  end
end
.endc
.end
