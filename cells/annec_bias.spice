* ----------------------------------------------------------------------
* annec_bias.spice    Self-cascode NMOS mirror for the block bias pins
* ----------------------------------------------------------------------

.subckt annec_bias VDD VSS IBIAS ILNA IVGA IDAC

* ----------------------------------------------------------------------
* Reference branch
* ----------------------------------------------------------------------

* Both gates of each stack sit on IBIAS. The upper device has eight times
* the W/L of the lower one, which then runs in triode at about 0.17 V and
* lets the stack act as a cascode without a second bias branch.
XMR1 IBIAS IBIAS SR   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W/L 8x the lower device, long for output resistance
XMR0 SR    IBIAS VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 32 um2 for under 1% current mismatch

* ----------------------------------------------------------------------
* Output sinks
* ----------------------------------------------------------------------

XML1 ILNA  IBIAS SL   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of XMR1
XML0 SL    IBIAS VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMR0
XMV1 IVGA  IBIAS SV   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of XMR1
XMV0 SV    IBIAS VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMR0
XMD1 IDAC  IBIAS SD   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of XMR1
XMD0 SD    IBIAS VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMR0

* ----------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------

Cw_ibias IBIAS VSS 10f
Cw_ilna  ILNA  VSS 10f
Cw_ivga  IVGA  VSS 10f
Cw_idac  IDAC  VSS 10f

.ends annec_bias
