* ----------------------------------------------------------------------
* annec_dac.spice    Six-bit current-steering offset-trim DAC
* ----------------------------------------------------------------------

.subckt annec_dac VDD VSS VCM T5 T4 T3 T2 T1 T0 HALF OUTP OUTN IB

* ----------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------
* Every source is a W/L = 1/20 device under a W/L = 1/1 self-cascode, so the 1 uA
* master of 21 units gives a 47.6 nA unit without a cascode bias branch.
XMM1     DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM2     DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM3     DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM4     DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM5     DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM6     DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM7     DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM8     DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM9     DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM10    DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM11    DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM12    DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM13    DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM14    DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM15    DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM16    DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM17    DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM18    DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM19    DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM20    DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMM21    DM    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_1     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_2     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_3     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_4     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_5     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_6     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_7     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_8     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_9     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_10     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_11     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_12     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_13     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_14     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_15     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_16     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_17     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_18     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_19     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_20     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMC_21     IB    IB    DM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------
* Unit sources
* ----------------------------------------------------------------------
* 20 um2 of gate a unit holds the carry steps near a third of a code
* bit 5, 32 units
XMU5_1   D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_2   D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_3   D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_4   D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_5   D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_6   D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_7   D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_8   D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_9   D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_10  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_11  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_12  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_13  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_14  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_15  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_16  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_17  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_18  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_19  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_20  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_21  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_22  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_23  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_24  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_25  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_26  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_27  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_28  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_29  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_30  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_31  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5_32  D5    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_1     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_2     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_3     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_4     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_5     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_6     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_7     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_8     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_9     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_10     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_11     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_12     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_13     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_14     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_15     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_16     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_17     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_18     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_19     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_20     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_21     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_22     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_23     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_24     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_25     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_26     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_27     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_28     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_29     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_30     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_31     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5_32     E5    IB    D5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58

* bit 4, 16 units
XMU4_1   D4    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU4_2   D4    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU4_3   D4    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU4_4   D4    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU4_5   D4    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU4_6   D4    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU4_7   D4    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU4_8   D4    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU4_9   D4    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU4_10  D4    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU4_11  D4    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU4_12  D4    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU4_13  D4    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU4_14  D4    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU4_15  D4    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU4_16  D4    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK4_1     E4    IB    D4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK4_2     E4    IB    D4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK4_3     E4    IB    D4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK4_4     E4    IB    D4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK4_5     E4    IB    D4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK4_6     E4    IB    D4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK4_7     E4    IB    D4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK4_8     E4    IB    D4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK4_9     E4    IB    D4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK4_10     E4    IB    D4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK4_11     E4    IB    D4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK4_12     E4    IB    D4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK4_13     E4    IB    D4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK4_14     E4    IB    D4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK4_15     E4    IB    D4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK4_16     E4    IB    D4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58

* bit 3, 8 units
XMU3_1   D3    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU3_2   D3    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU3_3   D3    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU3_4   D3    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU3_5   D3    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU3_6   D3    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU3_7   D3    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU3_8   D3    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK3_1     E3    IB    D3    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK3_2     E3    IB    D3    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK3_3     E3    IB    D3    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK3_4     E3    IB    D3    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK3_5     E3    IB    D3    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK3_6     E3    IB    D3    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK3_7     E3    IB    D3    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK3_8     E3    IB    D3    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58

* bit 2, 4 units
XMU2_1   D2    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU2_2   D2    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU2_3   D2    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU2_4   D2    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK2_1     E2    IB    D2    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK2_2     E2    IB    D2    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK2_3     E2    IB    D2    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK2_4     E2    IB    D2    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58

* bit 1, 2 units
XMU1_1   D1    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU1_2   D1    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK1_1     E1    IB    D1    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK1_2     E1    IB    D1    VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58

* bit 0, 1 unit
XMU0_1   D0    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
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
