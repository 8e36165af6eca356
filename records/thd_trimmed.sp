* thd_trimmed.sp    THD at gain codes 1 to 4 with the sample's own trim
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_logic.spice
.include benches/include/clock_sine.spice
.include benches/include/well_imbalance.spice

* ----------------------------------------------------------------------
* Modes
* ----------------------------------------------------------------------
* calibrating = 1 runs the search as calibration.sp does. With 0, TRIM
* and HALF come from static levels, VMOSR sits at vmosr_level, and the
* deck moves the logic's clock, start and release past the end of the
* run, so that the logic stays reset.
.param calibrating = 1
.param trim_code   = 32
.param gain_code   = 5
.param vmosr_level = {vmosr_nom}
.include benches/include/recording.spice

Vsig      sige   bath   dc 0 ac 0 SIN(0 0 1k 0 0)

* In the static mode VMOSR is the logic bench's source, then at VSS,
* plus vmosr_level, so that the continuation of recording.ngs sweeps it
* from VSS.
Bmosr     vmosr_pin 0   V = v(vmosr) + {(1 - calibrating)*vmosr_level}
Btrim5    trim5  0      V = {calibrating}*v(dt5) + {(1 - calibrating)*vdd*floor(trim_code/32)}
Btrim4    trim4  0      V = {calibrating}*v(dt4) + {(1 - calibrating)*vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}
Btrim3    trim3  0      V = {calibrating}*v(dt3) + {(1 - calibrating)*vdd*(floor(trim_code/8)  - 2*floor(trim_code/16))}
Btrim2    trim2  0      V = {calibrating}*v(dt2) + {(1 - calibrating)*vdd*(floor(trim_code/4)  - 2*floor(trim_code/8))}
Btrim1    trim1  0      V = {calibrating}*v(dt1) + {(1 - calibrating)*vdd*(floor(trim_code/2)  - 2*floor(trim_code/4))}
Btrim0    trim0  0      V = {calibrating}*v(dt0) + {(1 - calibrating)*vdd*(trim_code           - 2*floor(trim_code/2))}
Bhalf     half   0      V = {calibrating}*v(dhalf)

xh vdd 0 sige bath refe vmosr_pin trim5 trim4 trim3 trim2 trim1 trim0 half dckc cmpb outp outn vcm
+ annec_bench gain={gain_code}

.control
set num_threads=1
set fourgridsize=1024

* ----------------------------------------------------------------------
* Calibration, as calibration.sp runs and reads it
* ----------------------------------------------------------------------
op
.include benches/include/lnacheck.ngs
.include benches/include/well_imbalance.ngs
set well_text = $&extra_p
if $opfailed = 0
  tran 50n 590u 0 1u
  .include benches/include/searchcheck.ngs
end
if $opfailed = 0
  let vd = v(outp) - v(outn)
  meas tran raw_v avg vd from=33u to=38u
  meas tran trim_tran_v avg vd from=560u to=590u
  let raw_mv = 1e3*abs(raw_v)
  let trim_mv = 1e3*abs(trim_tran_v)
  meas tran bit5 find v(dt5) at=589u
  meas tran bit4 find v(dt4) at=589u
  meas tran bit3 find v(dt3) at=589u
  meas tran bit2 find v(dt2) at=589u
  meas tran bit1 find v(dt1) at=589u
  meas tran bit0 find v(dt0) at=589u
  let trim_found = floor((32*bit5 + 16*bit4 + 8*bit3 + 4*bit2 + 2*bit1 + bit0)/v(vdd)[0] + 0.5)
  echo "trim_code = $&trim_found"
  echo "raw_mv = $&raw_mv"
  echo "trim_mv = $&trim_mv"
end

* ----------------------------------------------------------------------
* THD at each code with that trim
* ----------------------------------------------------------------------
* alterparam and reset keep the mismatch sample. The first reset of each
* code applies its gain before the continuation's own reset.
if $opfailed = 0
  set calibrated = 1
  set trim_text = $&trim_found
  alterparam calibrating = 0
  alterparam trim_code = $trim_text
  alterparam well_extra = $well_text
  alterparam release_at = 1
  alterparam start_at = 1
  alterparam clock_on = 1
  alterparam clock_off = 1.004
else
  set calibrated = 0
  echo "thd_trimmed: the calibration gave no trim, so no THD is run"
end

* Counters are variables, because each analysis opens a plot of its own.
set thd_found = 0
set thd_worst = -1000
foreach code 1 2 3 4
  if $calibrated = 1
    echo "thd_trimmed: gain code $code"
    delete all
    alterparam gain_code = $code
    reset
    .include benches/include/recording.ngs
    .include benches/include/lnacheck.ngs
    if $opfailed = 0
      let offset_mv = 1e3*(v(outp) - v(outn))
      echo "offset_mv_$code = $&offset_mv"
    end
    .include benches/include/thd.ngs
    if $opfailed = 0
      echo "thd_db_$code = $&thd_db"
      echo "swing_vpp_$code = $&swing"
      let thd_count = $thd_found + 1
      set thd_found = $&thd_count
      if thd_db > $thd_worst
        set thd_worst = $&thd_db
      end
    else
      echo "thd_trimmed: gain code $code gives no THD"
    end
  end
end

* the worst code, only when every code gave a figure
if $thd_found = 4
  echo "thd_worst_db = $thd_worst"
end
.endc
.end
