* ----------------------------------------------------------------------
* annec_lna.spice    Capacitive-feedback LNA with pseudo-resistors
* ----------------------------------------------------------------------

.subckt annec_lna VDD VSS INP INN OUTP OUTN VCM VMOSR IB

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------

* mirror reference, 1 uA
XMB1   IB        IB       VDD       VDD      sky130_fd_pr__pfet_01v8_lvt w=32    l=4  ad=9.28  as=9.28  pd=64.58  ps=64.58

* 8 uA for the pair and 0.25 uA for the vcp replica, trimmed for the
* replica branch current ratio
XMTAIL tail      IB       VDD       VDD      sky130_fd_pr__pfet_01v8_lvt w=261   l=4  ad=75.69 as=75.69 pd=522.58 ps=522.58

* current sources, 0.5 uA and 0.25 uA
XMBREP rep_tail  IB       VDD       VDD      sky130_fd_pr__pfet_01v8_lvt w=16    l=4  ad=4.64  as=4.64  pd=32.58  ps=32.58
XMBCN  vcn       IB       VDD       VDD      sky130_fd_pr__pfet_01v8_lvt w=16    l=8  ad=4.64  as=4.64  pd=32.58  ps=32.58

* Nmos cascode gate. Width 0.5 um because nfet_01v8 at w=0.42 l=20 has
* no operating point in ss.
XMCN1  vcn       vcn      cn_1      VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=20 ad=0.15  as=0.15  pd=1.58   ps=1.58
XMCN2  cn_1      vcn      cn_2      VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=20 ad=0.15  as=0.15  pd=1.58   ps=1.58
XMCN3  cn_2      vcn      cn_3      VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=20 ad=0.15  as=0.15  pd=1.58   ps=1.58
XMCN4  cn_3      vcn      VSS       VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=20 ad=0.15  as=0.15  pd=1.58   ps=1.58

* The pmos cascode gate hangs from the tail, so the pair keeps about
* 0.1 V of drain margin beyond vdsat at every corner.
XMCP   vcp       vcp      tail      tail     sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4  ad=0.12  as=0.12  pd=1.42   ps=1.42
XMCPS1 vcp       vcn      cps_1     VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=20 ad=0.15  as=0.15  pd=1.58   ps=1.58
XMCPS2 cps_1     vcn      cps_2     VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=20 ad=0.15  as=0.15  pd=1.58   ps=1.58
XMCPS3 cps_2     vcn      cps_3     VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=20 ad=0.15  as=0.15  pd=1.58   ps=1.58
XMCPS4 cps_3     vcn      VSS       VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=20 ad=0.15  as=0.15  pd=1.58   ps=1.58

* pair well
* The pair's well takes its reverse bias from VDD through XMWELL, a
* sub-threshold device near zero drain-source voltage whose gate copies a
* replica of 32 pA to 51 pA, about 0.65 GOhm. With 5 pF to the tail the
* well follows the tail at signal frequencies, so supply ripple stays off
* the OTA gates (psrr 68 dB to 71 dB against 44 dB with the wells on VDD)
* and the pair's gate-to-well capacitance is bootstrapped for the common
* mode. The well sits within 4.8 mV of VDD against 11 pA of leakage at
* fast_hot, so the pair keeps its reverse body bias and the swing at
* fast_hot. The node carries only that leakage, so the recording
* operating point starts it from the reset state's value (nodesets in
* benches/include/recording.spice).
XMWB   wb_1      IB       VDD       VDD      sky130_fd_pr__pfet_01v8_lvt w=0.42  l=20 ad=0.12  as=0.12  pd=1.42   ps=1.42
XMWN1  wb_1      wb_1     VSS       VSS      sky130_fd_pr__nfet_01v8     w=1     l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN2  wg        wb_1     VSS       VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=20 ad=0.15  as=0.15  pd=1.58   ps=1.58
XMWREP wg        wg       VDD       VDD      sky130_fd_pr__pfet_01v8_lvt w=0.42  l=20 ad=0.12  as=0.12  pd=1.42   ps=1.42
XMWELL pwell     wg       VDD       VDD      sky130_fd_pr__pfet_01v8_lvt w=0.42  l=20 ad=0.12  as=0.12  pd=1.42   ps=1.42

* The diodes give the well a path from VDD that does not wait for the
* replica current or the reset switch on the supply ramp, before the bias
* is up. Near VDD they conduct far less than XMWELL.
XMWDI  pwell     pwell    VDD       VDD      sky130_fd_pr__pfet_01v8     w=4     l=0.5 ad=1.16 as=1.16  pd=8.58   ps=8.58
XMWDJ  pwell     pwell    VDD       VDD      sky130_fd_pr__pfet_01v8_lvt w=0.42  l=20 ad=0.12  as=0.12  pd=1.42   ps=1.42
XCWELL pwell     tail               sky130_fd_pr__cap_mim_m3_1 w=50    l=50

* well to substrate, 56 um x 24 um around both folded input devices
XDWELL VSS       pwell    sky130_fd_pr__model__parasitic__diode_pd2nw area=1350 perim=160

* The well is switched to VDD while the chain gates are held in reset
* (rst high), so the reset state, from which the recording operating
* point is reached, holds it firmly, and it comes up with the supply
* ramp. At the release the tail falls and pulls the well 16 mV, 48 mV
* and 105 mV down through XCWELL at slow_cold, tt and fast_hot (startup
* bench), which XMWELL, carrying at most its replica current, restores
* over about 10 ms. The sources stay reverse biased by 0.5 V meanwhile
* at fast_hot. The switch is small, because the charge it leaves on the
* well as it opens, and the well's settling from VDD to its recording
* level (4.8 mV below VDD at fast_hot), reach the output as a baseline
* drift over a few ms: with a 1 um by 2 um switch the function bench read
* 0.23 dB and 0.26 dB of gain error at tt and fast_hot, with this one
* 0.17 dB and 0.20 dB (0.14 dB and -0.05 dB with the wells on VDD).
XMWIP  wsu_b     rst      VDD       VDD      sky130_fd_pr__pfet_01v8     w=1     l=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMWIN  wsu_b     rst      VSS       VSS      sky130_fd_pr__nfet_01v8     w=1     l=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMWSW  pwell     wsu_b    VDD       VDD      sky130_fd_pr__pfet_01v8     w=0.42  l=0.5 ad=0.12  as=0.12  pd=1.42   ps=1.42

* ----------------------------------------------------------------------
* CMFB replica
* ----------------------------------------------------------------------

* One eighth of a core half, with a copy of the input device, so that
* the 0.5 uA source sees the same drain voltage as the tail at every
* corner. Its well stays on VDD, 4.8 mV at most above the pair's, because
* on the pair's well it tied the CMFB bias to that node and some mismatch
* samples found no operating point.
XMRIN  vbn       VCM      rep_tail  VDD      sky130_fd_pr__pfet_01v8_lvt w=25    l=2  ad=7.25  as=7.25  pd=50.58  ps=50.58
XMRC   vbn       vcn      rep_bot   VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=1  ad=0.15  as=0.15  pd=1.58   ps=1.58
XMRL1  rep_bot   vbn      rep_l1    VSS      sky130_fd_pr__nfet_01v8     w=1.875 l=20 m=2 mult=2 ad=0.54 as=0.54 pd=4.33 ps=4.33
XMRL2  rep_l1    vbn      rep_l2    VSS      sky130_fd_pr__nfet_01v8     w=1.875 l=20 m=2 mult=2 ad=0.54 as=0.54 pd=4.33 ps=4.33
XMRL3  rep_l2    vbn      rep_sense VSS      sky130_fd_pr__nfet_01v8     w=1.875 l=20 m=2 mult=2 ad=0.54 as=0.54 pd=4.33 ps=4.33
XMRT   rep_sense VCM      VSS       VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=4 m=2 mult=2 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ----------------------------------------------------------------------
* OTA core
* ----------------------------------------------------------------------

* Input pair, 400 um2 a device. The reverse body bias from the well
* widens the source-gate voltage most at fast_hot, where the pair and
* its cascode share it. W/L of 100 keeps slow_cold 0.14 V below VDD at
* the tail.
XMINP  top_n     inp_gate tail      pwell    sky130_fd_pr__pfet_01v8_lvt w=200   l=2  ad=58    as=58    pd=400.58 ps=400.58
XMINN  top_p     inn_gate tail      pwell    sky130_fd_pr__pfet_01v8_lvt w=200   l=2  ad=58    as=58    pd=400.58 ps=400.58

* pmos cascodes
XMCPN  OUTN      vcp      top_n     tail     sky130_fd_pr__pfet_01v8_lvt w=40    l=2  ad=11.6  as=11.6  pd=80.58  ps=80.58
XMCPP  OUTP      vcp      top_p     tail     sky130_fd_pr__pfet_01v8_lvt w=40    l=2  ad=11.6  as=11.6  pd=80.58  ps=80.58

* The nmos side is built from the replica units, so that the 16:1 ratio
* holds across bins and corners.
XMCNN  OUTN      vcn      bot_n     VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=1 m=8 mult=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMCNP  OUTP      vcn      bot_p     VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=1 m=8 mult=8 ad=0.15 as=0.15 pd=1.58 ps=1.58

* loads, 60 um of gate in series for flicker
XMLN1  bot_n     vbn      load_n1   VSS      sky130_fd_pr__nfet_01v8     w=1.875 l=20 m=16 mult=16 ad=0.54 as=0.54 pd=4.33 ps=4.33
XMLN2  load_n1   vbn      load_n2   VSS      sky130_fd_pr__nfet_01v8     w=1.875 l=20 m=16 mult=16 ad=0.54 as=0.54 pd=4.33 ps=4.33
XMLN3  load_n2   vbn      sense     VSS      sky130_fd_pr__nfet_01v8     w=1.875 l=20 m=16 mult=16 ad=0.54 as=0.54 pd=4.33 ps=4.33
XMLP1  bot_p     vbn      load_p1   VSS      sky130_fd_pr__nfet_01v8     w=1.875 l=20 m=16 mult=16 ad=0.54 as=0.54 pd=4.33 ps=4.33
XMLP2  load_p1   vbn      load_p2   VSS      sky130_fd_pr__nfet_01v8     w=1.875 l=20 m=16 mult=16 ad=0.54 as=0.54 pd=4.33 ps=4.33
XMLP3  load_p2   vbn      sense     VSS      sky130_fd_pr__nfet_01v8     w=1.875 l=20 m=16 mult=16 ad=0.54 as=0.54 pd=4.33 ps=4.33

* Triode sense wide enough to sit at 30 mV, which keeps the CMFB loop
* below 100 kHz against the large load gates on the sense node.
XMTP   sense     OUTP     VSS       VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=4 m=16 mult=16 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMTN   sense     OUTN     VSS       VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=4 m=16 mult=16 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Output load, 3.3 pF a side for the band edge. The 0.86 MOhm in series
* puts a zero near 60 kHz, which holds the loop at 60 degrees or more
* while the pseudo-resistors sweep through the megohm range on the
* VMOSR ramp.
XRLP   OUTP      comp_p   VSS       sky130_fd_pr__res_high_po  w=0.35  l=860
XRLN   OUTN      comp_n   VSS       sky130_fd_pr__res_high_po  w=0.35  l=860
XCLP   comp_p    VSS                sky130_fd_pr__cap_mim_m3_1 w=40.47 l=40.47
XCLN   comp_n    VSS                sky130_fd_pr__cap_mim_m3_1 w=40.47 l=40.47

* ----------------------------------------------------------------------
* Input and feedback capacitors
* ----------------------------------------------------------------------

* Cs, 10 pF
XCSP   INP       inp_gate           sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XCSN   INN       inn_gate           sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* Cf, 90.6 fF, sized for 40.0 dB from the bench electrode source at tt,
* whose divider and the finite loop gain take about 0.9 dB
XCFN   inp_gate  OUTN               sky130_fd_pr__cap_mim_m3_1 w=6.58  l=6.58
XCFP   inn_gate  OUTP               sky130_fd_pr__cap_mim_m3_1 w=6.58  l=6.58

* ----------------------------------------------------------------------
* Pseudo-resistors
* ----------------------------------------------------------------------

* Four devices a side, each chain in one well on its own LNA output, so
* that the junctions inside the chain sit near zero bias and the well
* current to the substrate comes from the OTA output. Inner diffusions
* are shared and uncontacted, 0.25 um long, because at 70 C every micron
* of junction sidewall to the well conducts about 0.3 pS, as much as a
* chain device.
XMPN1  inp_gate  gpr      pr_n1     OUTN     sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1  ad=0.12  as=0.053 pd=1.42   ps=0.67
XMPN2  pr_n1     gpr      pr_n2     OUTN     sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1  ad=0.053 as=0.053 pd=0.67   ps=0.67
XMPN3  pr_n2     gpr      pr_n3     OUTN     sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1  ad=0.053 as=0.053 pd=0.67   ps=0.67
XMPN4  pr_n3     gpr      OUTN      OUTN     sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1  ad=0.053 as=0.12  pd=0.67   ps=1.42
XMPP1  inn_gate  gpr      pr_p1     OUTP     sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1  ad=0.12  as=0.053 pd=1.42   ps=0.67
XMPP2  pr_p1     gpr      pr_p2     OUTP     sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1  ad=0.053 as=0.053 pd=0.67   ps=0.67
XMPP3  pr_p2     gpr      pr_p3     OUTP     sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1  ad=0.053 as=0.053 pd=0.67   ps=0.67
XMPP4  pr_p3     gpr      OUTP      OUTP     sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1  ad=0.053 as=0.12  pd=0.67   ps=1.42

* chain wells to substrate, 2.2 um x 7 um each
XDWN   VSS       OUTN     sky130_fd_pr__model__parasitic__diode_pd2nw area=15.4 perim=18.4
XDWP   VSS       OUTP     sky130_fd_pr__model__parasitic__diode_pd2nw area=15.4 perim=18.4

* ----------------------------------------------------------------------
* Pseudo-resistor gate driver
* ----------------------------------------------------------------------

* replica current, 1 uA down to about 10 pA through unit mirrors
XMGB   gb_1      IB       VDD       VDD      sky130_fd_pr__pfet_01v8_lvt w=4     l=4  ad=1.16  as=1.16  pd=8.58   ps=8.58
XMGN1  gb_1      gb_1     VSS       VSS      sky130_fd_pr__nfet_01v8     w=1     l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN2  gb_2      gb_1     VSS       VSS      sky130_fd_pr__nfet_01v8     w=1     l=4  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMGP2  gb_2      gb_2     VDD       VDD      sky130_fd_pr__pfet_01v8_lvt w=1     l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGP3  gb_3      gb_2     VDD       VDD      sky130_fd_pr__pfet_01v8_lvt w=1     l=4  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMGN3  gb_3      gb_3     VSS       VSS      sky130_fd_pr__nfet_01v8     w=1     l=4 m=40 mult=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN4  rep_d     gb_3     VSS       VSS      sky130_fd_pr__nfet_01v8     w=1     l=4  ad=0.29  as=0.29  pd=2.58   ps=2.58

* 1024 chain units with shared diffusions, so each chain device carries
* about 10 fA, for a lower band edge near 0.08 Hz at 0 C and 0.10 Hz at
* 27 C. At 70 C the junction sidewalls take it to 0.79 Hz. Half the units
* sit on each LNA output, so the replica follows the outputs' own common
* mode and not VCM, which a sample's outputs missed by 67 mV at fast_hot.
XMREPP rep_d     vgate    rep_sp    rep_sp   sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1 m=512 mult=512 ad=0.061 as=0.061 pd=0.71 ps=0.71
XMREPN rep_d     vgate    rep_sn    rep_sn   sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1 m=512 mult=512 ad=0.061 as=0.061 pd=0.71 ps=0.71

* replica wells to substrate, 12.3 um x 24.5 um each
XDREPP VSS       rep_sp   sky130_fd_pr__model__parasitic__diode_pd2nw area=300  perim=74
XDREPN VSS       rep_sn   sky130_fd_pr__model__parasitic__diode_pd2nw area=300  perim=74

* Source and well take 4 MOhm from each output. Without a resistor the
* solver drags the outputs through the replica while the replica gate is
* far from its solution, and the reset state fails at tt. The resistor
* also keeps half the replica gate's capacitance off each output at the
* LNA loop's crossover: pm_lna at fast_hot read 58 degrees with the
* wells on the outputs, 62 through 1 MOhm and 67 through 4 MOhm.
XRREPP OUTP      rep_sp   VSS       sky130_fd_pr__res_high_po  w=0.35  l=4000
XRREPN OUTN      rep_sn   VSS       sky130_fd_pr__res_high_po  w=0.35  l=4000

* 1 pF holds the replica loop's crossover well below the pole of the
* 2 MOhm gate resistor and the replica gate. With the replica gate on
* the outputs that pole rises and the gain comes back near 200 kHz, so
* 6 pF more sits on vgate. The loop then crosses at 0.7 kHz to 1 kHz
* with 75 degrees or more and at least 12 dB of gain margin.
XCREP  rep_d     VSS                sky130_fd_pr__cap_mim_m3_1 w=22.4  l=22.4
XCGATE vgate     VSS                sky130_fd_pr__cap_mim_m3_1 w=54.8  l=54.8

* The replica needs its gate up to 0.46 V above its source (fast_hot), so it
* can't be diode-connected. Its drain drives a transconductor whose
* current, mirrored into a resistor, sets the gate.
XMGA   gamp      rep_d    VSS       VSS      sky130_fd_pr__nfet_01v8     w=4     l=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
XMGPD  gamp      gamp     VDD       VDD      sky130_fd_pr__pfet_01v8_lvt w=2     l=2  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMGPO  vgate     gamp     VDD       VDD      sky130_fd_pr__pfet_01v8_lvt w=2     l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRG    vgate     VSS      VSS       sky130_fd_pr__res_high_po  w=0.35  l=2000

* state switches, chain gates at VSS while VMOSR is low
XMRSU  rst       IB       VDD       VDD      sky130_fd_pr__pfet_01v8_lvt w=1     l=8  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMRSD  rst       VMOSR    VSS       VSS      sky130_fd_pr__nfet_01v8     w=1     l=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMSD   gpr       rst      VSS       VSS      sky130_fd_pr__nfet_01v8     w=1     l=0.5 ad=0.29 as=0.29  pd=2.58   ps=2.58

* The chain gates rise from VSS to the replica gate at 5 nA into 0.58 pF,
* about 140 us, because the channel charge that the chains still hold as
* they turn off is left on Cf, and its unequal part grows with the slope.
* At tt a step here moved the trimmed output by up to 126 mV and a
* 20 us ramp by up to 17 mV; 0.29 pF left 5.2 mV sigma over ten samples
* and 0.58 pF leaves 3.9 mV.
XMGN5  ramp_b    gb_1     VSS       VSS      sky130_fd_pr__nfet_01v8     w=1     l=4  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMRPD  ramp_b    ramp_b   vgate     VDD      sky130_fd_pr__pfet_01v8_lvt w=1     l=4  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMRPS  gpr       ramp_b   vgate     VDD      sky130_fd_pr__pfet_01v8_lvt w=1     l=4  ad=0.29  as=0.29  pd=2.58   ps=2.58
XCGPR  gpr       VSS                sky130_fd_pr__cap_mim_m3_1 w=17    l=17

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

Cw_outp     OUTP      VSS  5f
Cw_outn     OUTN      VSS  5f
Cw_inp_gate inp_gate  VSS  3f
Cw_inn_gate inn_gate  VSS  3f
Cw_tail     tail      VSS  3f
Cw_pwell    pwell     VSS  3f
Cw_wg       wg        VSS  2f
Cw_sense    sense     VSS  2f
Cw_vbn      vbn       VSS  2f
Cw_vcn      vcn       VSS  2f
Cw_vcp      vcp       VSS  2f
Cw_gpr      gpr       VSS  5f
Cw_vgate    vgate     VSS  3f
Cw_rst      rst       VSS  2f

.ends annec_lna
