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
* 0.17 V to 0.2 V of drain margin while its source-gate voltage moves
* by 0.3 V over the corners.
XMCP   vcp       vcp      tail      tail     sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4  ad=0.12  as=0.12  pd=1.42   ps=1.42
XMCPS1 vcp       vcn      cps_1     VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=20 ad=0.15  as=0.15  pd=1.58   ps=1.58
XMCPS2 cps_1     vcn      cps_2     VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=20 ad=0.15  as=0.15  pd=1.58   ps=1.58
XMCPS3 cps_2     vcn      cps_3     VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=20 ad=0.15  as=0.15  pd=1.58   ps=1.58
XMCPS4 cps_3     vcn      VSS       VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=20 ad=0.15  as=0.15  pd=1.58   ps=1.58

* ----------------------------------------------------------------------
* CMFB replica
* ----------------------------------------------------------------------

* One eighth of a core half, with a copy of the input device so that the
* 0.5 uA source sees the same drain voltage as the tail at every corner.
XMRIN  vbn       VCM      rep_tail  rep_tail sky130_fd_pr__pfet_01v8_lvt w=12.5  l=4  ad=3.63  as=3.63  pd=25.58  ps=25.58
XMRC   vbn       vcn      rep_bot   VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=1  ad=0.15  as=0.15  pd=1.58   ps=1.58
XMRL1  rep_bot   vbn      rep_l1    VSS      sky130_fd_pr__nfet_01v8     w=1.875 l=20 m=2  ad=0.54 as=0.54 pd=4.33 ps=4.33
XMRL2  rep_l1    vbn      rep_l2    VSS      sky130_fd_pr__nfet_01v8     w=1.875 l=20 m=2  ad=0.54 as=0.54 pd=4.33 ps=4.33
XMRL3  rep_l2    vbn      rep_sense VSS      sky130_fd_pr__nfet_01v8     w=1.875 l=20 m=2  ad=0.54 as=0.54 pd=4.33 ps=4.33
XMRT   rep_sense VCM      VSS       VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=4  m=2  ad=0.15 as=0.15 pd=1.58 ps=1.58

* ----------------------------------------------------------------------
* OTA core
* ----------------------------------------------------------------------

* input pair, 400 um2 a device
XMINP  top_n     inp_gate tail      tail     sky130_fd_pr__pfet_01v8_lvt w=100   l=4  ad=29    as=29    pd=200.58 ps=200.58
XMINN  top_p     inn_gate tail      tail     sky130_fd_pr__pfet_01v8_lvt w=100   l=4  ad=29    as=29    pd=200.58 ps=200.58

* pmos cascodes
XMCPN  OUTN      vcp      top_n     tail     sky130_fd_pr__pfet_01v8_lvt w=40    l=2  ad=11.6  as=11.6  pd=80.58  ps=80.58
XMCPP  OUTP      vcp      top_p     tail     sky130_fd_pr__pfet_01v8_lvt w=40    l=2  ad=11.6  as=11.6  pd=80.58  ps=80.58

* The nmos side is built from the replica units, so that the 16:1 ratio
* holds across bins and corners.
XMCNN  OUTN      vcn      bot_n     VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=1  m=8  ad=0.15 as=0.15 pd=1.58 ps=1.58
XMCNP  OUTP      vcn      bot_p     VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=1  m=8  ad=0.15 as=0.15 pd=1.58 ps=1.58

* loads, 60 um of gate in series for flicker
XMLN1  bot_n     vbn      load_n1   VSS      sky130_fd_pr__nfet_01v8     w=1.875 l=20 m=16 ad=0.54 as=0.54 pd=4.33 ps=4.33
XMLN2  load_n1   vbn      load_n2   VSS      sky130_fd_pr__nfet_01v8     w=1.875 l=20 m=16 ad=0.54 as=0.54 pd=4.33 ps=4.33
XMLN3  load_n2   vbn      sense     VSS      sky130_fd_pr__nfet_01v8     w=1.875 l=20 m=16 ad=0.54 as=0.54 pd=4.33 ps=4.33
XMLP1  bot_p     vbn      load_p1   VSS      sky130_fd_pr__nfet_01v8     w=1.875 l=20 m=16 ad=0.54 as=0.54 pd=4.33 ps=4.33
XMLP2  load_p1   vbn      load_p2   VSS      sky130_fd_pr__nfet_01v8     w=1.875 l=20 m=16 ad=0.54 as=0.54 pd=4.33 ps=4.33
XMLP3  load_p2   vbn      sense     VSS      sky130_fd_pr__nfet_01v8     w=1.875 l=20 m=16 ad=0.54 as=0.54 pd=4.33 ps=4.33

* Triode sense wide enough to sit at 30 mV, which keeps the CMFB loop
* below 100 kHz against the large load gates on the sense node.
XMTP   sense     OUTP     VSS       VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=4  m=16 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMTN   sense     OUTN     VSS       VSS      sky130_fd_pr__nfet_01v8     w=0.5   l=4  m=16 ad=0.15 as=0.15 pd=1.58 ps=1.58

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

* Well leakage reaches each well from the output through forward drain
* junctions, so every drain faces the output. The first device is turned
* round to keep wells off the OTA gate.
XMPN1  inp_gate  VMOSR    pr_n1     pr_n1    sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1  ad=0.12  as=0.12  pd=1.42   ps=1.42
XMPN2  pr_n2     VMOSR    pr_n1     pr_n1    sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1  ad=0.12  as=0.12  pd=1.42   ps=1.42
XMPN3  pr_n3     VMOSR    pr_n2     pr_n2    sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1  ad=0.12  as=0.12  pd=1.42   ps=1.42
XMPN4  OUTN      VMOSR    pr_n3     pr_n3    sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1  ad=0.12  as=0.12  pd=1.42   ps=1.42
XMPP1  inn_gate  VMOSR    pr_p1     pr_p1    sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1  ad=0.12  as=0.12  pd=1.42   ps=1.42
XMPP2  pr_p2     VMOSR    pr_p1     pr_p1    sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1  ad=0.12  as=0.12  pd=1.42   ps=1.42
XMPP3  pr_p3     VMOSR    pr_p2     pr_p2    sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1  ad=0.12  as=0.12  pd=1.42   ps=1.42
XMPP4  OUTP      VMOSR    pr_p3     pr_p3    sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1  ad=0.12  as=0.12  pd=1.42   ps=1.42

* Well to substrate, 1.3 um x 2.2 um a well. The kit's parasitic pd2nw
* model is its n-well against p-well junction (nwdiode parameters). The
* ps2dn model is deep n-well, which these wells lack, and it leaks about
* 100 times more at 70 C.
XDWN1  VSS       pr_n1    sky130_fd_pr__model__parasitic__diode_pd2nw area=2.86 perim=7
XDWN2  VSS       pr_n1    sky130_fd_pr__model__parasitic__diode_pd2nw area=2.86 perim=7
XDWN3  VSS       pr_n2    sky130_fd_pr__model__parasitic__diode_pd2nw area=2.86 perim=7
XDWN4  VSS       pr_n3    sky130_fd_pr__model__parasitic__diode_pd2nw area=2.86 perim=7
XDWP1  VSS       pr_p1    sky130_fd_pr__model__parasitic__diode_pd2nw area=2.86 perim=7
XDWP2  VSS       pr_p1    sky130_fd_pr__model__parasitic__diode_pd2nw area=2.86 perim=7
XDWP3  VSS       pr_p2    sky130_fd_pr__model__parasitic__diode_pd2nw area=2.86 perim=7
XDWP4  VSS       pr_p3    sky130_fd_pr__model__parasitic__diode_pd2nw area=2.86 perim=7

* One off pfet drain in the VDD well per pseudo-resistor well returns the
* well leakage, and the gmin of its junction cancels that of the well
* diode. Without it the OTA gates fall by 0.6 V at slow_cold.
XMKN1  pr_n1     VDD      OUTN      VDD      sky130_fd_pr__pfet_01v8_lvt w=0.6   l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMKN2  pr_n1     VDD      OUTN      VDD      sky130_fd_pr__pfet_01v8_lvt w=0.6   l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMKN3  pr_n2     VDD      OUTN      VDD      sky130_fd_pr__pfet_01v8_lvt w=0.6   l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMKN4  pr_n3     VDD      OUTN      VDD      sky130_fd_pr__pfet_01v8_lvt w=0.6   l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMKP1  pr_p1     VDD      OUTP      VDD      sky130_fd_pr__pfet_01v8_lvt w=0.6   l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMKP2  pr_p1     VDD      OUTP      VDD      sky130_fd_pr__pfet_01v8_lvt w=0.6   l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMKP3  pr_p2     VDD      OUTP      VDD      sky130_fd_pr__pfet_01v8_lvt w=0.6   l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMKP4  pr_p3     VDD      OUTP      VDD      sky130_fd_pr__pfet_01v8_lvt w=0.6   l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

Cw_outp     OUTP      VSS  5f
Cw_outn     OUTN      VSS  5f
Cw_inp_gate inp_gate  VSS  3f
Cw_inn_gate inn_gate  VSS  3f
Cw_tail     tail      VSS  3f
Cw_sense    sense     VSS  2f
Cw_vbn      vbn       VSS  2f
Cw_vcn      vcn       VSS  2f
Cw_vcp      vcp       VSS  2f

.ends annec_lna
