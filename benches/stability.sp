* stability.sp    Phase margins of the four feedback loops
.include cells/annec_channel.spice
.include benches/include/annec_bench.spice
.include benches/include/annec_static.spice
.include benches/include/latch_hold.spice
.param vmosr_level = 0

xh vdd 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain={gain}

* ----------------------------------------------------------------------
* Loop breaks, opened in the netlist by tools/loopbreak.py
* ----------------------------------------------------------------------
* Each break puts a voltage source between the net that closes the loop
* (first node) and the gates that were moved off it (second node), with
* a current source into the gates. The n side carries 180 degrees for a
* differential loop and 0 for a common-mode loop.

* LNA differential: OTA input gates
vbp_lna   xh.xdut.xlna.inp_gate xh.xdut.xlna.inp_gate_brk dc 0 ac 0
vbn_lna   xh.xdut.xlna.inn_gate xh.xdut.xlna.inn_gate_brk dc 0 ac 0 180
ibp_lna   0 xh.xdut.xlna.inp_gate_brk dc 0 ac 0
ibn_lna   0 xh.xdut.xlna.inn_gate_brk dc 0 ac 0 180

* LNA common mode: triode CMFB sense gates
vbp_lnacm xh.xdut.lnap xh.xdut.xlna.outp_sense_brk dc 0 ac 0
vbn_lnacm xh.xdut.lnan xh.xdut.xlna.outn_sense_brk dc 0 ac 0
ibp_lnacm 0 xh.xdut.xlna.outp_sense_brk dc 0 ac 0
ibn_lnacm 0 xh.xdut.xlna.outn_sense_brk dc 0 ac 0

* VGA differential: port 2 gates
vbp_vga   xh.xdut.xvga.fbp xh.xdut.xvga.fbp_brk dc 0 ac 0
vbn_vga   xh.xdut.xvga.fbn xh.xdut.xvga.fbn_brk dc 0 ac 0 180
ibp_vga   0 xh.xdut.xvga.fbp_brk dc 0 ac 0
ibn_vga   0 xh.xdut.xvga.fbn_brk dc 0 ac 0 180

* VGA common mode: CMFB sense gate on the ladder centre, one-sided
vbp_vgacm xh.xdut.xvga.ctr xh.xdut.xvga.ctr_brk dc 0 ac 0
ibp_vgacm 0 xh.xdut.xvga.ctr_brk dc 0 ac 0
Vnominal  nominal 0 {vmosr_nom}

* ----------------------------------------------------------------------
* Release states
* ----------------------------------------------------------------------
* VMOSR only selects the state of the gate driver, which then ramps the
* chain gates from VSS to the replica gate. The states along that ramp are
* reached by holding the chain gates at fractions of the replica gate
* voltage from this source, which outweighs the driver's 5 nA.
Vgpr      xh.xdut.xlna.gpr 0 dc 0

.control
set num_threads=1
set fstart = 1
set fstop = 100meg
set points = 20

* The LNA loops are taken at VMOSR = VSS (reset and calibration), along
* the release ramp and at the nominal value, and the worst margin counts.
set dm_vp = vbp_lna
set dm_vn = vbn_lna
set dm_ip = ibp_lna
set dm_in = ibn_lna
set dm_ap = xh.xdut.xlna.inp_gate
set dm_an = xh.xdut.xlna.inn_gate
set dm_bp = xh.xdut.xlna.inp_gate_brk
set dm_bn = xh.xdut.xlna.inn_gate_brk
set cm_vp = vbp_lnacm
set cm_vn = vbn_lnacm
set cm_ip = ibp_lnacm
set cm_in = ibn_lnacm
set cm_ap = xh.xdut.lnap
set cm_an = xh.xdut.lnan
set cm_bp = xh.xdut.xlna.outp_sense_brk
set cm_bn = xh.xdut.xlna.outn_sense_brk

op
.include benches/include/opcheck.ngs
let nominal_v = v(nominal)
set nominal_text = $&nominal_v
let replica_v = v(xh.xdut.xlna.vgate)
set replica_text = $&replica_v

* With the chains off at the top of the ramp, an op from the TOhm nodes'
* nodesets alone does not converge, so the reset state is handed to the
* held set first.
.include benches/include/recording_held.ngs
reset
set lna_worst = 180
set lnacm_worst = 180
foreach fraction 0 0.25 0.4 0.55 0.7 0.85 1
  let level = $fraction*$replica_text
  set level_text = $&level
  alter vgpr dc=$level_text
  if $fraction = 0
    alter vmosrstep dc=0
  else
    alter vmosrstep dc=$nominal_text
  end
  .include benches/include/margin.ngs
  echo "chain gates at $level_text V: LNA differential $dm_pm deg, common mode $cm_pm deg"
  if $dm_pm < $lna_worst
    set lna_worst = $dm_pm
  end
  if $cm_pm < $lnacm_worst
    set lnacm_worst = $cm_pm
  end
end

* VGA loops at the nominal VMOSR, whose operating point is solved twice
op
.include benches/include/opagree.ngs
set dm_vp = vbp_vga
set dm_vn = vbn_vga
set dm_ip = ibp_vga
set dm_in = ibn_vga
set dm_ap = xh.xdut.xvga.fbp
set dm_an = xh.xdut.xvga.fbn
set dm_bp = xh.xdut.xvga.fbp_brk
set dm_bn = xh.xdut.xvga.fbn_brk
set cm_vp = vbp_vgacm
set cm_vn = vbp_vgacm
set cm_ip = ibp_vgacm
set cm_in = ibp_vgacm
set cm_ap = xh.xdut.xvga.ctr
set cm_an = xh.xdut.xvga.ctr
set cm_bp = xh.xdut.xvga.ctr_brk
set cm_bn = xh.xdut.xvga.ctr_brk
.include benches/include/margin.ngs

if $opfailed = 0
  echo "lna_pm_deg = $lna_worst"
  echo "lna_cmfb_pm_deg = $lnacm_worst"
  echo "vga_pm_deg = $dm_pm"
  echo "vga_cmfb_pm_deg = $cm_pm"
end
.endc
.end
