* blanking.sp    Recovery from a stimulus artefact with VMOSR blanking
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_static.spice

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
.param artefact       = 50m
.param artefact_start = 100u
.param artefact_phase = 200u
.param artefact_end   = {artefact_start + 2*artefact_phase + 1u}
.param amplitude      = 100u
.param tone           = 1k
.param span           = 1m
.param gain_db        = 70

* VMOSR level while blanking: VSS, or the nominal value with blank = 0
.param blank = 1
Vblanklevel blanklevel 0 {(1 - blank)*vmosr_nom}

.csparam artefact_on           = {artefact_start}
.csparam recovery_end          = {artefact_end}
.csparam recovery_span         = {span}
.csparam recovery_period       = {1/tone}
.csparam recovery_gain         = {pow(10, gain_db/20)}
.csparam recovery_tolerance_db = 1
.csparam recovery_band_v       = {1u*pow(10, gain_db/20)}

* ----------------------------------------------------------------------
* Electrode signal
* ----------------------------------------------------------------------
* A biphasic artefact with 1 us edges, in series with a tone of one
* spike's amplitude and frequency that runs through the whole transient,
* and with the static source between SIGE and BATH.
Vartefact elec   a0     PWL(0 0 {artefact_start} 0 {artefact_start + 1u} {artefact}
+ {artefact_start + artefact_phase} {artefact} {artefact_start + artefact_phase + 1u} {-artefact}
+ {artefact_end - 1u} {-artefact} {artefact_end} 0)
Vtone     a0     sige   SIN(0 {amplitude} {tone} 0 0)

xh vdd 0 elec bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain=5

* ----------------------------------------------------------------------
* Method
* ----------------------------------------------------------------------
* The tone stands in for spikes at every delay: each of its periods that
* starts 0 to 1 ms (span) after the end of the artefact, in steps of
* 1 us, is read as one spike (recovery.ngs). A spike is recorded when it
* reads within 1 dB of 70 dB and the baseline moves across it by at most
* 1 uV referred to the electrode (3.2 mV at the output), a third of the
* input noise. A spike that straddles the release fails the second test,
* because the chains hold the tone's value at the moment they turn off.
* recovery_ms is the earliest delay from which every later spike is
* recorded, so it follows the chain-gate ramp, not a spike schedule.
.control
set num_threads=1
.include benches/include/recording.ngs
.include benches/include/lnacheck.ngs

* VMOSR reaches the blanking level 50 us before the artefact and is
* released 50 us after it by the same 20 us ramp as after calibration.
let nominal_v = v(vmosr)
let blank_v = v(blanklevel)
let blank_from = artefact_on - 51u
let blank_at = artefact_on - 50u
let release_at = recovery_end + 50u
let release_to = recovery_end + 70u
let stop_at = recovery_end + recovery_span + recovery_period + 10u
set nominal_text = $&nominal_v
set blank_text = $&blank_v
set blank_from_text = $&blank_from
set blank_at_text = $&blank_at
set release_at_text = $&release_at
set release_to_text = $&release_to
alter @vmosr[pwl] = [ 0 $nominal_text $blank_from_text $nominal_text $blank_at_text $blank_text $release_at_text $blank_text $release_to_text $nominal_text ]

* The transient keeps the default reltol, as thd.ngs does. At tt the
* figure read 1 us later than with the tightened one, for 6 % less CPU
* time over the whole run.
if $opfailed = 0
  save outp outn elec bath vdd xh.cmp
  option reltol=1e-3
  tran 100n $&stop_at 0 5u
  set latch_at = 5u
  .include benches/include/latchcheck.ngs
end

if $opfailed = 0
  let vd = v(outp) - v(outn)
  let vin = v(elec) - v(bath)
  .include benches/include/recovery.ngs
end
.endc
.end
