* spikes.sp    Spike train through the calibrated channel
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_logic.spice
.include benches/include/clock_pulse.spice
.param amplitude = 100u

* ----------------------------------------------------------------------
* Six biphasic spikes, 1 ms long, 2 ms apart
* ----------------------------------------------------------------------
* Each spike is one 1 kHz period: a sine that starts at its time and a
* second one a period later that cancels it, in series at the electrode.
Vspike1a  sige   s1a    SIN(0 {amplitude}  1k 0.6m)
Vspike1b  s1a    s1b    SIN(0 {-amplitude} 1k 1.6m)
Vspike2a  s1b    s2a    SIN(0 {amplitude}  1k 2.6m)
Vspike2b  s2a    s2b    SIN(0 {-amplitude} 1k 3.6m)
Vspike3a  s2b    s3a    SIN(0 {amplitude}  1k 4.6m)
Vspike3b  s3a    s3b    SIN(0 {-amplitude} 1k 5.6m)
Vspike4a  s3b    s4a    SIN(0 {amplitude}  1k 6.6m)
Vspike4b  s4a    s4b    SIN(0 {-amplitude} 1k 7.6m)
Vspike5a  s4b    s5a    SIN(0 {amplitude}  1k 8.6m)
Vspike5b  s5a    s5b    SIN(0 {-amplitude} 1k 9.6m)
Vspike6a  s5b    s6a    SIN(0 {amplitude}  1k 10.6m)
Vspike6b  s6a    bath   SIN(0 {-amplitude} 1k 11.6m)

xh vdd 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain=5

* The gain is taken from peak to peak at the output against 200 uV at the
* electrode and the nominal 70 dB.
.control
set num_threads=1
op
.include benches/include/lnacheck.ngs
if $opfailed = 0
  * only what the checks, figures and the plot below read
  save v(outp) v(outn) v(sige) v(bath) v(done) v(xh.cmp) v(vdd) v(releaseat)
  tran 100n 12m 0 5u
  .include benches/include/searchcheck.ngs
end
if $opfailed = 0
  let vin = v(sige) - v(bath)
  let vd = v(outp) - v(outn)
  let nominal = 10^(70/20)
  let worst_db = 0
  let spike = 0
  while spike < 6
    let begin_s = 0.6m + spike*2m
    let end_s = begin_s + 1.2m
    meas tran high_v max vd from=$&begin_s to=$&end_s
    meas tran low_v min vd from=$&begin_s to=$&end_s
    meas tran in_high_v max vin from=$&begin_s to=$&end_s
    meas tran in_low_v min vin from=$&begin_s to=$&end_s
    let error_db = 20*log10((high_v - low_v)/((in_high_v - in_low_v)*nominal))
    echo "spike $&spike: $&error_db dB"
    if abs(error_db) > abs(worst_db)
      let worst_db = error_db
    end
    let spike = spike + 1
  end
  echo "gain_error_db = $&worst_db"
  set wr_singlescale
  wrdata spikes.txt vin vd
end
.endc
.end
