Annec VGA distortion with the VGA alone
* ----------------------------------------------------------------------
* vga_thd.sp    THD at 1 Vpp differential output, VGA alone, any code
* ----------------------------------------------------------------------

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
* Port 1 drive from the LNA's output impedance, loads as in the channel
* ----------------------------------------------------------------------
VSP     sp    vref  dc 0 ac 0.5  SIN(0 0 1k 0 0)
ESN     sn    vref  sp vref -1
RINP    sp    inp   10k
RINN    sn    inn   10k
CINP    inp   0     3.3p
CINN    inn   0     3.3p
RTP     trp   vcm   22.5k
RTN     trn   vcm   22.5k
xvga    vdd 0 inp inn trp trn outp outn vcm g2 g1 g0 ib annec_vga
CLP     outp  0     1.02p
CLN     outn  0     1.02p

* Two periods in steps of 2 us, as the channel's THD decks run.
.control
set num_threads=1
set fourgridsize=1024
op
let out_error = abs((v(outp) + v(outn))/2 - v(vcm))
if not (out_error <= 20m)
  echo "vga_thd: output common mode $&out_error V off VCM"
  quit 1
end

* input level for 1 Vpp at the output, from the small-signal gain
ac lin 1 1k 1k
* each side carries half the differential input
let amplitude = 0.25/abs(v(outp,outn)/(v(sp) - v(sn)))
alter @vsp[sin] = [ 0 $&amplitude 1k 0 0 ]
save outp outn
tran 2u 2m 0 2u
let vd = v(outp) - v(outn)
fourier 1k vd
let thd_db = 20*log10(thd11/100)
let swing = vecmax(vd) - vecmin(vd)
echo "swing_vpp = $&swing"
echo "thd_db = $&thd_db"
.endc
.end
