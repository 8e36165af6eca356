* calibration.sp    Offset before and after the trim search, maximum gain
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_logic.spice

Vsig      sige   bath   dc 0
xh vdd 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain=5

* Long-term offset: the release moves the LNA inputs from a turned-on
* pseudo-resistor to leakage alone, which settles over R Cf (about a
* second at tt), far beyond this transient. Two operating points with
* the reset code, at VSS and at the nominal VMOSR, give that drift. The P-side wells
* leak a tenth more than the N-side ones, so the drift includes unequal
* well leakage.
Vnominal  nominal 0     {vmosr_nom}
.include benches/include/well_imbalance.spice

.control
set num_threads=1
op
.include benches/include/lnacheck.ngs
let reset_vss_v = v(outp) - v(outn)
let vmosr_nominal = v(nominal)
set vmosr_nominal_v = $&vmosr_nominal
alter vmosrstep dc=$vmosr_nominal_v
op
.include benches/include/well_imbalance.ngs
op
let reset_nominal_v = v(outp) - v(outn)
alter vmosrstep dc=0
let drift_v = reset_nominal_v - op1.reset_vss_v
set drift_text = $&drift_v

if $opfailed = 0
  tran 50n 400u 0 500n
  .include benches/include/searchcheck.ngs
  if $opfailed = 0
    let vd = v(outp) - v(outn)
    meas tran raw_v avg vd from=33u to=38u
    meas tran trim_hold_v avg vd from=320u to=328u
    meas tran trim_tran_v avg vd from=380u to=400u
    let drift_v = $drift_text
    let trim_dc_v = trim_tran_v + drift_v
    let trim_mv = 1e3*abs(trim_tran_v)
    if abs(trim_dc_v) > abs(trim_tran_v)
      let trim_mv = 1e3*abs(trim_dc_v)
    end
    let raw_mv = 1e3*abs(raw_v)
    let drift_mv = 1e3*drift_v
    let trim_tran_mv = 1e3*trim_tran_v
    let trim_hold_mv = 1e3*trim_hold_v
    meas tran bit5 find v(dt5) at=399u
    meas tran bit4 find v(dt4) at=399u
    meas tran bit3 find v(dt3) at=399u
    meas tran bit2 find v(dt2) at=399u
    meas tran bit1 find v(dt1) at=399u
    meas tran bit0 find v(dt0) at=399u
    let trim_code = (32*bit5 + 16*bit4 + 8*bit3 + 4*bit2 + 2*bit1 + bit0)/v(vdd)[0]
    echo "trim_code = $&trim_code"
    echo "trim_hold_mv = $&trim_hold_mv"
    echo "trim_tran_mv = $&trim_tran_mv"
    echo "drift_mv = $&drift_mv"
    echo "raw_mv = $&raw_mv"
    echo "trim_mv = $&trim_mv"
  end
end
.endc
.end
