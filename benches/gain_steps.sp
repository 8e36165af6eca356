* Annec VGA gain steps at 1 kHz
* ----------------------------------------------------------------------
* gain_steps.sp    VGA gain at every code, step to step
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------
VDD     VDD   0     {vdd}
VREF    VREF  0     {vcm}
RVCM    VREF  VCM   1k
VHIGH   VHIGH 0     {vdd}
VLOW    VLOW  0     0

* ----------------------------------------------------------------------
* Port 1 drive
* ----------------------------------------------------------------------
VINP    INP   VREF  dc 0 ac 0.5
VINN    INN   VREF  dc 0 ac -0.5

* ----------------------------------------------------------------------
* One VGA at each gain code
* ----------------------------------------------------------------------
* code 0
X0      VDD 0 INP INN TRP0 TRN0 OUTP0 OUTN0 VCM G2_0 G1_0 G0_0 IB0 annec_vga
RG2_0    G2_0    VLOW  1k
RG1_0    G1_0    VLOW  1k
RG0_0    G0_0    VLOW  1k
RTP0    TRP0  VCM   20k
RTN0    TRN0  VCM   20k
IIB0    IB0   0     {ibias}
CLP0    OUTP0 0     1p
CLN0    OUTN0 0     1p

* code 1
X1      VDD 0 INP INN TRP1 TRN1 OUTP1 OUTN1 VCM G2_1 G1_1 G0_1 IB1 annec_vga
RG2_1    G2_1    VLOW  1k
RG1_1    G1_1    VLOW  1k
RG0_1    G0_1    VHIGH 1k
RTP1    TRP1  VCM   20k
RTN1    TRN1  VCM   20k
IIB1    IB1   0     {ibias}
CLP1    OUTP1 0     1p
CLN1    OUTN1 0     1p

* code 2
X2      VDD 0 INP INN TRP2 TRN2 OUTP2 OUTN2 VCM G2_2 G1_2 G0_2 IB2 annec_vga
RG2_2    G2_2    VLOW  1k
RG1_2    G1_2    VHIGH 1k
RG0_2    G0_2    VLOW  1k
RTP2    TRP2  VCM   20k
RTN2    TRN2  VCM   20k
IIB2    IB2   0     {ibias}
CLP2    OUTP2 0     1p
CLN2    OUTN2 0     1p

* code 3
X3      VDD 0 INP INN TRP3 TRN3 OUTP3 OUTN3 VCM G2_3 G1_3 G0_3 IB3 annec_vga
RG2_3    G2_3    VLOW  1k
RG1_3    G1_3    VHIGH 1k
RG0_3    G0_3    VHIGH 1k
RTP3    TRP3  VCM   20k
RTN3    TRN3  VCM   20k
IIB3    IB3   0     {ibias}
CLP3    OUTP3 0     1p
CLN3    OUTN3 0     1p

* code 4
X4      VDD 0 INP INN TRP4 TRN4 OUTP4 OUTN4 VCM G2_4 G1_4 G0_4 IB4 annec_vga
RG2_4    G2_4    VHIGH 1k
RG1_4    G1_4    VLOW  1k
RG0_4    G0_4    VLOW  1k
RTP4    TRP4  VCM   20k
RTN4    TRN4  VCM   20k
IIB4    IB4   0     {ibias}
CLP4    OUTP4 0     1p
CLN4    OUTN4 0     1p

* code 5
X5      VDD 0 INP INN TRP5 TRN5 OUTP5 OUTN5 VCM G2_5 G1_5 G0_5 IB5 annec_vga
RG2_5    G2_5    VHIGH 1k
RG1_5    G1_5    VLOW  1k
RG0_5    G0_5    VHIGH 1k
RTP5    TRP5  VCM   20k
RTN5    TRN5  VCM   20k
IIB5    IB5   0     {ibias}
CLP5    OUTP5 0     1p
CLN5    OUTN5 0     1p

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
.control
set num_threads=1
ac lin 3 900 1.1k

* A failed meas keeps the preset value, which the range check then rejects.
let gain0 = -999
let response0 = db(v(outp0) - v(outn0))
meas ac gain0 find response0 at=1k
let gain1 = -999
let response1 = db(v(outp1) - v(outn1))
meas ac gain1 find response1 at=1k
let gain2 = -999
let response2 = db(v(outp2) - v(outn2))
meas ac gain2 find response2 at=1k
let gain3 = -999
let response3 = db(v(outp3) - v(outn3))
meas ac gain3 find response3 at=1k
let gain4 = -999
let response4 = db(v(outp4) - v(outn4))
meas ac gain4 find response4 at=1k
let gain5 = -999
let response5 = db(v(outp5) - v(outn5))
meas ac gain5 find response5 at=1k

let ok = 1
if gain0 < -3 or gain0 > 3
  let ok = 0
end
if gain1 < 3 or gain1 > 9
  let ok = 0
end
if gain2 < 9 or gain2 > 15
  let ok = 0
end
if gain3 < 15 or gain3 > 21
  let ok = 0
end
if gain4 < 21 or gain4 > 27
  let ok = 0
end
if gain5 < 27 or gain5 > 33
  let ok = 0
end
if ok = 0
  echo "error: gain out of range or not measured"
  quit 1
end

let step1 = gain1 - gain0
echo "step1_db = $&step1"
let step2 = gain2 - gain1
echo "step2_db = $&step2"
let step3 = gain3 - gain2
echo "step3_db = $&step3"
let step4 = gain4 - gain3
echo "step4_db = $&step4"
let step5 = gain5 - gain4
echo "step5_db = $&step5"

* worst step against 6 dB
let step_error = abs(step1 - 6)
if abs(step2 - 6) > step_error
  let step_error = abs(step2 - 6)
end
if abs(step3 - 6) > step_error
  let step_error = abs(step3 - 6)
end
if abs(step4 - 6) > step_error
  let step_error = abs(step4 - 6)
end
if abs(step5 - 6) > step_error
  let step_error = abs(step5 - 6)
end
echo "step_error_db = $&step_error"
.endc

.end
