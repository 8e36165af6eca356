* ----------------------------------------------------------------------
* annec_comparator.spice    StrongARM comparator with NAND set-reset latch
* ----------------------------------------------------------------------

.subckt annec_comparator VDD VSS INP INN CLK OUT

* ----------------------------------------------------------------------
* StrongARM core
* ----------------------------------------------------------------------

* Clocked tail
XM0  TAIL CLK  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ sets the evaluation current and kickback

* Input pair
XM1  DP   INP  TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ 8 um2 a device for 1.7 mV sigma
XM2  DN   INN  TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ 8 um2 a device for 1.7 mV sigma

* Cross-coupled latch
XM3  LN   LP   DP   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 0.5 um2, mismatch reaches the input divided by the pair gain
XM4  LP   LN   DN   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 0.5 um2, mismatch reaches the input divided by the pair gain
XM5  LN   LP   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 0.5 um2, mismatch reaches the input divided by the pair gain
XM6  LP   LN   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 0.5 um2, mismatch reaches the input divided by the pair gain

* Reset to VDD while CLK is low
XM7  DP   CLK  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, resets well within 500 ns
XM8  DN   CLK  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, resets well within 500 ns
XM9  LN   CLK  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, resets well within 500 ns
XM10 LP   CLK  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, resets well within 500 ns

* ----------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------

* Inverter pairs keep the state-dependent NAND input load off LN and LP,
* which otherwise gave 4 mV of offset toward the held decision.
XB1  LNB  LN   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on LN
XB2  LNB  LN   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on LN
XB3  SB   LNB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XB4  SB   LNB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XB5  LPB  LP   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on LP
XB6  LPB  LP   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on LP
XB7  RB   LPB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XB8  RB   LPB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* ----------------------------------------------------------------------
* Set-reset latch
* ----------------------------------------------------------------------

* SB falls when INP wins and sets OUT
XN1  OUT  SB   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives one buf_2 input
XN2  OUT  OUTB VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives one buf_2 input
XN3  OUT  SB   S1   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
XN4  S1   OUTB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series

* RB falls when INN wins and clears OUT
XN5  OUTB RB   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as the OUT side
XN6  OUTB OUT  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as the OUT side
XN7  OUTB RB   S2   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as the OUT side
XN8  S2   OUT  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as the OUT side

* ----------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------

Cw_dp   DP   VSS 2f
Cw_dn   DN   VSS 2f
Cw_ln   LN   VSS 3f
Cw_lp   LP   VSS 3f
Cw_out  OUT  VSS 3f

.ends annec_comparator
