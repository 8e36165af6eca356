* blanking.sp    Recovery from a stimulus artefact with VMOSR blanking
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_static.spice
.param amplitude = 100u
.param artefact  = 50m

* VMOSR level while blanking: VSS, or the nominal value with blank = 0
.param blank = 1
Vblanklevel blanklevel 0 {(1 - blank)*vmosr_nom}

* ----------------------------------------------------------------------
* Electrode signal
* ----------------------------------------------------------------------
* A biphasic artefact from 100 us to 500 us, then five spikes, each one
* 1 kHz period, starting 0.2 ms after the artefact and 1.2 ms apart. All
* are in series with the static source between SIGE and BATH.
Vartefact elec   a0     PWL(0 0 100u 0 101u {artefact} 300u {artefact} 301u {-artefact} 500u {-artefact} 501u 0)
Vspike1a  a0     s1a    SIN(0 {amplitude}  1k 0.7m)
Vspike1b  s1a    s1b    SIN(0 {-amplitude} 1k 1.7m)
Vspike2a  s1b    s2a    SIN(0 {amplitude}  1k 1.9m)
Vspike2b  s2a    s2b    SIN(0 {-amplitude} 1k 2.9m)
Vspike3a  s2b    s3a    SIN(0 {amplitude}  1k 3.1m)
Vspike3b  s3a    s3b    SIN(0 {-amplitude} 1k 4.1m)
Vspike4a  s3b    s4a    SIN(0 {amplitude}  1k 4.3m)
Vspike4b  s4a    s4b    SIN(0 {-amplitude} 1k 5.3m)
Vspike5a  s4b    s5a    SIN(0 {amplitude}  1k 5.5m)
Vspike5b  s5a    sige   SIN(0 {-amplitude} 1k 6.5m)

xh vdd 0 elec bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain=5

.control
set num_threads=1
.include benches/include/recording.ngs
.include benches/include/lnacheck.ngs

* VMOSR reaches the blanking level 50 us before the artefact and is
* released 50 us after it by the same 20 us ramp as after calibration.
let nominal_v = v(vmosr)
let blank_v = v(blanklevel)
set nominal_text = $&nominal_v
set blank_text = $&blank_v
alter @vmosr[pwl] = [ 0 $nominal_text 49u $nominal_text 50u $blank_text 551u $blank_text 571u $nominal_text ]

if $opfailed = 0
  tran 100n 6.6m 0 5u
  set latch_at = 5u
  .include benches/include/latchcheck.ngs
end

* Each spike's gain against the nominal 70 dB, from its peak-to-peak
* output after the straight line between its ends is taken off, because
* the output still moves after the release.
if $opfailed = 0
  let vin = v(elec) - v(bath)
  let vd = v(outp) - v(outn)
  let nominal = 10^(70/20)
  let artefact_end = 501u
  let recovery_ms = -1
  let spike = 0
  while spike < 5
    let begin_s = 0.7m + spike*1.2m
    let end_s = begin_s + 1m
    meas tran begin_v find vd at=$&begin_s
    meas tran end_v find vd at=$&end_s
    let line_v = begin_v + (end_v - begin_v)*(time - begin_s)/(end_s - begin_s)
    let spike_v = vd - line_v
    meas tran high_v max spike_v from=$&begin_s to=$&end_s
    meas tran low_v min spike_v from=$&begin_s to=$&end_s
    meas tran in_high_v max vin from=$&begin_s to=$&end_s
    meas tran in_low_v min vin from=$&begin_s to=$&end_s
    let error_db = 20*log10((high_v - low_v)/((in_high_v - in_low_v)*nominal))
    echo "spike $&spike at $&begin_s s: $&error_db dB"
    if abs(error_db) <= 1
      if recovery_ms < 0
        let recovery_ms = 1e3*(begin_s - artefact_end)
      end
    else
      let recovery_ms = -1
    end
    let spike = spike + 1
  end
  if recovery_ms < 0
    echo "blanking: the last spike is not within 1 dB of 70 dB"
  else
    echo "recovery_ms = $&recovery_ms"
  end
end
.endc
.end
