Annec VGA loops with the VGA alone
* ----------------------------------------------------------------------
* vga_loops.sp    Phase margins of the VGA's two loops, block alone
* ----------------------------------------------------------------------
* The loops are opened in the netlist by tools/loopbreak.py, by gate net,
* which also finds the renumbered fingers of the extracted VGA.

* ----------------------------------------------------------------------
* Supplies, references and gain code
* ----------------------------------------------------------------------
VDD     vdd   0     {vdd}
VREF    vref  0     {vcm}
RVCM    vref  vcm   1k
IIB     ib    0     {ibias}
.param bit2 = {floor(gain/4)}
.param bit1 = {floor(gain/2) - 2*floor(gain/4)}
.param bit0 = {gain - 2*floor(gain/2)}
VG2     gs2   0     {bit2*vdd}
VG1     gs1   0     {bit1*vdd}
VG0     gs0   0     {bit0*vdd}
RG2     gs2   g2    1k
RG1     gs1   g1    1k
RG0     gs0   g0    1k

* ----------------------------------------------------------------------
* VGA between the LNA's output impedance and the column's sampling caps
* ----------------------------------------------------------------------
* Port 1 sees the LNA's 3.3 pF output load and the DAC's loads sit on
* port 3, as in the channel.
RINP    vcm   inp   10k
RINN    vcm   inn   10k
CINP    inp   0     3.3p
CINN    inn   0     3.3p
RTP     trp   vcm   22.5k
RTN     trn   vcm   22.5k
xvga    vdd 0 inp inn trp trn outp outn vcm g2 g1 g0 ib annec_vga
CLP     outp  0     1.02p
CLN     outn  0     1.02p

* ----------------------------------------------------------------------
* Loop breaks
* ----------------------------------------------------------------------
* differential: port 2 gates; common mode: CMFB sense on the ladder centre
vbp_vga   xvga.fbp xvga.fbp_brk dc 0 ac 0
vbn_vga   xvga.fbn xvga.fbn_brk dc 0 ac 0 180
ibp_vga   0 xvga.fbp_brk dc 0 ac 0
ibn_vga   0 xvga.fbn_brk dc 0 ac 0 180
vbp_vgacm xvga.ctr xvga.ctr_brk dc 0 ac 0
ibp_vgacm 0 xvga.ctr_brk dc 0 ac 0

.control
set num_threads=1
set fstart = 1
set fstop = 100meg
set points = 20
set dm_vp = vbp_vga
set dm_vn = vbn_vga
set dm_ip = ibp_vga
set dm_in = ibn_vga
set dm_ap = xvga.fbp
set dm_an = xvga.fbn
set dm_bp = xvga.fbp_brk
set dm_bn = xvga.fbn_brk
set cm_vp = vbp_vgacm
set cm_vn = vbp_vgacm
set cm_ip = ibp_vgacm
set cm_in = ibp_vgacm
set cm_ap = xvga.ctr
set cm_an = xvga.ctr
set cm_bp = xvga.ctr_brk
set cm_bn = xvga.ctr_brk

* the operating point must sit in the linear range
op
let out_cm = (v(outp) + v(outn))/2
let out_error = abs(out_cm - v(vcm))
if not (out_error <= 20m)
  echo "error: VGA output common mode $&out_error V off VCM"
  quit 1
end
.include benches/include/margin.ngs
echo "vga_pm_deg = $dm_pm"
echo "vga_cmfb_pm_deg = $cm_pm"
.endc
.end
