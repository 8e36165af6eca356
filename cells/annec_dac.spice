* ----------------------------------------------------------------------
* annec_dac.spice    Six-bit current-steering offset-trim DAC
* ----------------------------------------------------------------------

.subckt annec_dac VDD VSS VCM T5 T4 T3 T2 T1 T0 HALF OUTP OUTN IB

* ----------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------
* Every source is a W/L = 1/20 device under a W/L = 1/1 self-cascode, so the 1 uA
* master of 21 units gives a 47.6 nA unit without a cascode bias branch.
XMM      DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=21 mult=21 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMC     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=21 mult=21 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------
* Unit sources
* ----------------------------------------------------------------------
* 20 um2 of gate a unit holds the carry steps near a third of a code
* Each group of units is one instance with m and mult: the kit divides
* the mismatch by sqrt(w*l*mult), so one draw of the whole group has the
* spread of its units' independent draws added up, and the simulator
* evaluates one device in place of up to 32.
* bit 5, 32 units
XMU5     D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK5     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4, 16 units
XMU4     D4    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK4     E4    IB    D4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3, 8 units
XMU3     D3    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK3     E3    IB    D3    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4 units
XMU2     D2    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK2     E2    IB    D2    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 units
XMU1     D1    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK1     E1    IB    D1    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0, 1 unit
XMU0     D0    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK0     E0    IB    D0    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58

* half-step unit
XMUH     DH    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMKH     EH    IB    DH    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------
* lvt devices stay on with the gate at VSS and the source near 1 V at 0 C
XMSP5    OUTP  T5B   E5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSN5    OUTN  T5    E5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSP4    OUTP  T4B   E4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSN4    OUTN  T4    E4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSP3    OUTP  T3B   E3    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSN3    OUTN  T3    E3    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSP2    OUTP  T2B   E2    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSN2    OUTN  T2    E2    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSP1    OUTP  T1B   E1    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSN1    OUTN  T1    E1    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSP0    OUTP  T0B   E0    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSN0    OUTN  T0    E0    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58
* half unit, dumped to VSS while HALF is low
XMSHN    OUTN  HALFB EH    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSHD    VSS   HALF  EH    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------
XI5     T5    T5B   VDD VSS annec_dac_inv
XI4     T4    T4B   VDD VSS annec_dac_inv
XI3     T3    T3B   VDD VSS annec_dac_inv
XI2     T2    T2B   VDD VSS annec_dac_inv
XI1     T1    T1B   VDD VSS annec_dac_inv
XI0     T0    T0B   VDD VSS annec_dac_inv
XIH     HALF  HALFB VDD VSS annec_dac_inv

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------
* 22.5 kOhm each, for a unit drop near 1.07 mV and a half range near five
* sigma of the untrimmed offset at tt
XRLP    OUTP  VCM   VSS  sky130_fd_pr__res_high_po w=1 l=69
XRLN    OUTN  VCM   VSS  sky130_fd_pr__res_high_po w=1 l=69

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
Cw_outp  OUTP  VSS  5f
Cw_outn  OUTN  VSS  5f
Cw_ib    IB    VSS  5f

.ends annec_dac

.subckt annec_dac_inv A Y VDD VSS
XMN      Y     A     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMP      Y     A     VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
.ends annec_dac_inv
