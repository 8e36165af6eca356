* ----------------------------------------------------------------------
* annec_bench.spice    Electrode, sources and loads around the channel
* ----------------------------------------------------------------------
* The recording electrode's signal is applied between SIGE and BATH by
* the deck. The electrode resistors are silent, so that noise figures
* exclude the electrode's own noise.
* nominal pseudo-resistor gate voltage while recording, every corner
.param vmosr_nom = 1.1

.subckt annec_bench VDD VSS SIGE BATH REFE VMOSR DTRIM5 DTRIM4 DTRIM3 DTRIM2 DTRIM1 DTRIM0
+ DHALF DCKC CMPB OUTP OUTN VCM gain=5 cdl=98p

* ----------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------
xdut VDD VSS ELP REFE OUTP OUTN VCM IBIAS VMOSR GAIN2 GAIN1 GAIN0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF CKC CMP annec_channel

* ----------------------------------------------------------------------
* Recording electrode, 25 um Pt disc in saline
* ----------------------------------------------------------------------
Rspread   SIGE  ESURF  14k    noisy=0
Cdl       ESURF EHALF  {cdl}
Rct       ESURF EHALF  10G    noisy=0
Vhalf     EHALF ELP    0.2
Cpelp     ELP   VSS    0.5p

* reference electrode on REFE, which the deck joins to VCM, so that the
* bath is held at VCM through it
Rref      REFE  BATH   1k     noisy=0
Cpeln     REFE  VSS    0.5p

* ----------------------------------------------------------------------
* Bench sources with their source impedance
* ----------------------------------------------------------------------
Vvcm      VCMS  VSS    {vcm}
Rvcm      VCMS  VCM    1k

Ibias     VDD   IBIAS  {ibias}
Ribias    IBIAS VSS    100Meg
Cibias    IBIAS VSS    1p

.param bit2 = {floor(gain/4)}
.param bit1 = {floor(gain/2) - 2*floor(gain/4)}
.param bit0 = {gain - 2*floor(gain/2)}
Vgain2    GS2   VSS    {bit2*vdd}
Vgain1    GS1   VSS    {bit1*vdd}
Vgain0    GS0   VSS    {bit0*vdd}
Rgain2    GS2   GAIN2  1k
Rgain1    GS1   GAIN1  1k
Rgain0    GS0   GAIN0  1k

* ----------------------------------------------------------------------
* Logic drivers and receiver, as the placed calibration logic has them
* ----------------------------------------------------------------------
xbt5 DTRIM5 VSS VSS VDD VDD TRIM5 sky130_fd_sc_hd__buf_2
xbt4 DTRIM4 VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_2
xbt3 DTRIM3 VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_2
xbt2 DTRIM2 VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_2
xbt1 DTRIM1 VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_2
xbt0 DTRIM0 VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_2
xbhf DHALF  VSS VSS VDD VDD HALF  sky130_fd_sc_hd__buf_2
xbck DCKC   VSS VSS VDD VDD CKC   sky130_fd_sc_hd__buf_2
xbcm CMP    VSS VSS VDD VDD CMPB  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Column ADC sampling capacitors
* ----------------------------------------------------------------------
Cadcp     OUTP  VSS    1p
Cadcn     OUTN  VSS    1p
.ends annec_bench
