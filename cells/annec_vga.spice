* ----------------------------------------------------------------------
* annec_vga.spice    Two-stage DDA with switched resistor-ladder feedback
* ----------------------------------------------------------------------

.subckt annec_vga VDD VSS INP INN TRP TRN OUTP OUTN VCM G2 G1 G0 IB

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
XMB0_1     IB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58  $ 1 uA master, lvt holds IB near 1 V or above
XMB0_2     IB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB1_1     VBN   IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58  $ 1 uA
XMB1_2     VBN   IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB2_1     VBN   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58  $ tail master, 1 uA in two of the tails' fingers
XMB2_2     VBN   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB3     VBNC  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58    $ 0.5 uA
XMB4     VBNC  VBNC  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=8     ad=0.145  as=0.145  pd=1.58   ps=1.58    $ long diode, sink Vds 0.18 V at every corner
XMB5     VBPC  VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58    $ 0.5 uA, one tail finger
XMB6     VBPC  VBPC  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=8     ad=0.29   as=0.29   pd=2.58   ps=2.58    $ long diode, source Vsd 0.24 V to 0.30 V

* ----------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------
* Tails of 2, 2 and 1.5 uA in fingers of 0.5 uA, wide for 0.1 V of Vds at
* 0 C. Ports 1 and 2 have one tail a side, joined by the degeneration
* below. At codes 0 and 1 most of a tail's noise current leaves as a
* differential one and is referred through the degenerated port, so each
* side's tail is two 2/4 fingers, 16 um2, for its flicker noise.
XMT1A_1    S1A   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMT1A_2    S1A   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMT1B_1    S1B   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMT1B_2    S1B   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMT2A_1    S2A   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMT2A_2    S2A   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMT2B_1    S2B   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMT2B_2    S2B   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMT3_1     S3    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMT3_2     S3    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMT3_3     S3    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58

* port 1, 16 um2 a device for offset
XM1A     FA    INP   S1A   VSS  sky130_fd_pr__nfet_01v8     w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58
XM1B     FB    INN   S1B   VSS  sky130_fd_pr__nfet_01v8     w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58

* port 2, a copy of port 1
XM2A     FA    FBN   S2A   VSS  sky130_fd_pr__nfet_01v8     w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2B     FB    FBP   S2B   VSS  sky130_fd_pr__nfet_01v8     w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58

* port degeneration
* The switches short the split sources at codes 2 to 7. At code 0 a chain of
* four triode devices joins them, at code 1 the outer two are shorted, for the
* input ranges of the two lowest gains. Ports 1 and 2 are switched alike so
* their distortion still cancels. A longer chain lifts the input range but
* swings the sources lower, and at 0 C the tails then leave saturation, so
* 7 um devices are the THD optimum at slow_cold. The chains stay on at
* every code, so that no inner node of theirs is held by leakage alone,
* and at codes 2 to 7 the switches short them, which leaves the pairs'
* transconductance within 0.3 % of a joined tail.
XMK1     S1A   SHORT S1B   VSS  sky130_fd_pr__nfet_01v8     w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ 0.2 kOhm on, 0.3 % of the pair's gm
XMK2     S2A   SHORT S2B   VSS  sky130_fd_pr__nfet_01v8     w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMR1_1   S1A   VDD   D1A   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=7     ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ 90 to 99 kOhm over the corners, gm divided by 5 at code 0
XMR1_2   D1A   VDD   D1M   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=7     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMR1_3   D1M   VDD   D1B   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=7     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMR1_4   D1B   VDD   S1B   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=7     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMR2_1   S2A   VDD   D2A   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=7     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMR2_2   D2A   VDD   D2M   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=7     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMR2_3   D2M   VDD   D2B   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=7     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMR2_4   D2B   VDD   S2B   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=7     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMH1_1   S1A   SEL1  D1A   VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 1 kOhm on, gm divided by 3 at code 1
XMH1_2   D1B   SEL1  S1B   VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMH2_1   S2A   SEL1  D2A   VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMH2_2   D2B   SEL1  S2B   VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* port 3 at gm/Id near 9 keeps the full DAC swing linear
XM3A     FA    TRP   S3    VSS  sky130_fd_pr__nfet_01v8     w=1.2   l=8     ad=0.348  as=0.348  pd=2.98   ps=2.98
XM3B     FB    TRN   S3    VSS  sky130_fd_pr__nfet_01v8     w=1.2   l=8     ad=0.348  as=0.348  pd=2.98   ps=2.98

* Folded branches, sources of 4.2 uA to 4.4 uA and cascodes of 1.6 uA to
* 1.7 uA over the corners. The sources sit 72 mV above saturation at
* slow_cold, 77 mV at tt.
* The lvt current per width falls with width, so every source on IB, its master
* included, is built from the same W/L = 2/4 finger. The sources set most of the VGA
* offset (218 mV sigma at the output at 30 dB with 1/2 fingers), hence 8 um2 a finger.
XMPA1    FA    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPA2    FA    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPA3    FA    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPA4    FA    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPA5    FA    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPA6    FA    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPA7    FA    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPA8    FA    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPA9    FA    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPB1    FB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPB2    FB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPB3    FB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPB4    FB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPB5    FB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPB6    FB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPB7    FB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPB8    FB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPB9    FB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMCA     O1A   VBPC  FA    VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMCB     O1B   VBPC  FB    VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMNA     O1A   VBNC  KA    VSS  sky130_fd_pr__nfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMNB     O1B   VBNC  KB    VSS  sky130_fd_pr__nfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
* Each sink carries more than a port 2 device, so a cut-off port 2 at start-up cannot latch the stage.
* At codes 0 and 1 the sinks' noise is referred through the degenerated ports,
* so they are 4 um long for their flicker noise; their gate area sets the pole
* at CMC, which the common-mode feedback's doubled current keeps high.
XMSA1    KA    CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSA2    KA    CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSA3    KA    CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSA4    KA    CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSA5    KA    CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSA6    KA    CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSA7    KA    CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSB1    KB    CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSB2    KB    CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSB3    KB    CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSB4    KB    CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSB5    KB    CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSB6    KB    CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSB7    KB    CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------
* The sense side feeds the sink master, so the loop closes through both stages.
XMCT_1     CT    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58  $ 2 uA, for the diodes' transconductance at CMC
XMCT_2     CT    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMCT_3     CT    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMCT_4     CT    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMC1     CMC   CTR   CT    VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58    $ low Vsg leaves the tail saturated at 1.71 V and 0 C
XMC2     CMD   VCM   CT    VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMCM_1     CMC   CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58    $ sinks at 1.75 times
XMCM_2     CMC   CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMCM_3     CMC   CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMCM_4     CMC   CMC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMCD_1     CMD   CMD   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMCD_2     CMD   CMD   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMCD_3     CMD   CMD   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMCD_4     CMD   CMD   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------
XM6A     OUTP  O1A   VSS   VSS  sky130_fd_pr__nfet_01v8     w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58   $ 5 uA, gm near 100 uS
XM6B     OUTN  O1B   VSS   VSS  sky130_fd_pr__nfet_01v8     w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58
XM7A_1     OUTP  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58  $ fixed 5 uA load
XM7A_2     OUTP  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM7A_3     OUTP  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM7A_4     OUTP  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM7A_5     OUTP  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM7A_6     OUTP  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM7A_7     OUTP  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM7A_8     OUTP  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM7A_9     OUTP  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM7A_10     OUTP  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM7B_1     OUTN  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM7B_2     OUTN  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM7B_3     OUTN  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM7B_4     OUTN  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM7B_5     OUTN  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM7B_6     OUTN  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM7B_7     OUTN  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM7B_8     OUTN  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM7B_9     OUTN  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM7B_10     OUTN  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58

* Miller compensation, 2.2 pF for 1.5 MHz at 0 dB
XRZA    O1A   ZA    VSS  sky130_fd_pr__res_high_po w=1 l=45  $ near (1 + CL/Cc)/gm6
XRZB    O1B   ZB    VSS  sky130_fd_pr__res_high_po w=1 l=45
XCCA    ZA    OUTP       sky130_fd_pr__cap_mim_m3_1 w=33 l=33
XCCB    ZB    OUTN       sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* ----------------------------------------------------------------------
* Feedback ladder
* ----------------------------------------------------------------------
* 64 units of 10 kOhm, tap Pk or Nk is k units from the centre CTR
XRP32   OUTP  P31   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP31   P31   P30   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP30   P30   P29   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP29   P29   P28   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP28   P28   P27   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP27   P27   P26   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP26   P26   P25   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP25   P25   P24   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP24   P24   P23   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP23   P23   P22   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP22   P22   P21   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP21   P21   P20   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP20   P20   P19   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP19   P19   P18   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP18   P18   P17   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP17   P17   P16   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP16   P16   P15   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP15   P15   P14   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP14   P14   P13   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP13   P13   P12   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP12   P12   P11   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP11   P11   P10   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP10   P10   P9    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP9    P9    P8    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP8    P8    P7    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP7    P7    P6    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP6    P6    P5    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP5    P5    P4    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP4    P4    P3    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP3    P3    P2    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP2    P2    P1    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP1    P1    CTR   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN1    CTR   N1    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN2    N1    N2    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN3    N2    N3    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN4    N3    N4    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN5    N4    N5    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN6    N5    N6    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN7    N6    N7    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN8    N7    N8    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN9    N8    N9    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN10   N9    N10   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN11   N10   N11   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN12   N11   N12   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN13   N12   N13   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN14   N13   N14   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN15   N14   N15   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN16   N15   N16   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN17   N16   N17   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN18   N17   N18   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN19   N18   N19   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN20   N19   N20   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN21   N20   N21   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN22   N21   N22   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN23   N22   N23   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN24   N23   N24   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN25   N24   N25   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN26   N25   N26   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN27   N26   N27   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN28   N27   N28   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN29   N28   N29   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN30   N29   N30   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN31   N30   N31   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN32   N31   OUTN  VSS  sky130_fd_pr__res_high_po w=1 l=30

* The centre is bypassed to both outputs to avoid a common-mode pole from the tap
* loads. The ends of each half are fixed, so the differential tap ratios stay exact.
XCSP    OUTP  CTR        sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5  $ about 0.5 pF
XCSN    OUTN  CTR        sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* tap switches
XTP0    OUTP  FBP   SEL0 SELB0 VDD VSS annec_vga_tgate
XTN0    OUTN  FBN   SEL0 SELB0 VDD VSS annec_vga_tgate
XTP1    P16   FBP   SEL1 SELB1 VDD VSS annec_vga_tgate
XTN1    N16   FBN   SEL1 SELB1 VDD VSS annec_vga_tgate
XTP2    P8    FBP   SEL2 SELB2 VDD VSS annec_vga_tgate
XTN2    N8    FBN   SEL2 SELB2 VDD VSS annec_vga_tgate
XTP3    P4    FBP   SEL3 SELB3 VDD VSS annec_vga_tgate
XTN3    N4    FBN   SEL3 SELB3 VDD VSS annec_vga_tgate
XTP4    P2    FBP   SEL4 SELB4 VDD VSS annec_vga_tgate
XTN4    N2    FBN   SEL4 SELB4 VDD VSS annec_vga_tgate
XTP5    P1    FBP   SEL5 SELB5 VDD VSS annec_vga_tgate
XTN5    N1    FBN   SEL5 SELB5 VDD VSS annec_vga_tgate

* ----------------------------------------------------------------------
* Gain decoder
* ----------------------------------------------------------------------
XI2     G2    G2B   VDD VSS annec_vga_inv
XI1     G1    G1B   VDD VSS annec_vga_inv
XI0     G0    G0B   VDD VSS annec_vga_inv
XD0     G2B   G1B   G0B   SELB0 VDD VSS annec_vga_nand3
XD1     G2B   G1B   G0    SELB1 VDD VSS annec_vga_nand3
XD2     G2B   G1    G0B   SELB2 VDD VSS annec_vga_nand3
XD3     G2B   G1    G0    SELB3 VDD VSS annec_vga_nand3
XD4     G2    G1B   G0B   SELB4 VDD VSS annec_vga_nand3
* codes 6 and 7 also select the 30 dB tap
XD5     G1    G0    G2    SELB5 VDD VSS annec_vga_oai21
* degeneration at codes 0 and 1
XDG     G2    G1    DEG   VDD VSS annec_vga_nor2
XSG     DEG   SHORT VDD VSS annec_vga_inv
XS0     SELB0 SEL0  VDD VSS annec_vga_inv
XS1     SELB1 SEL1  VDD VSS annec_vga_inv
XS2     SELB2 SEL2  VDD VSS annec_vga_inv
XS3     SELB3 SEL3  VDD VSS annec_vga_inv
XS4     SELB4 SEL4  VDD VSS annec_vga_inv
XS5     SELB5 SEL5  VDD VSS annec_vga_inv

.ends annec_vga

* ----------------------------------------------------------------------
* Helpers
* ----------------------------------------------------------------------
.subckt annec_vga_tgate A B S SB VDD VSS
XMN      A     S     B     VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ no current flows, size sets only the tap pole
XMP      A     SB    B     VDD  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ lvt stays on at mid-rail at ss and 0 C
.ends annec_vga_tgate

* minimum-size logic
.subckt annec_vga_inv A Y VDD VSS
XMN      Y     A     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMP      Y     A     VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
.ends annec_vga_inv

.subckt annec_vga_nand3 A B C Y VDD VSS
XMN1     Y     A     X1    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMN2     X1    B     X2    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMN3     X2    C     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMP1     Y     A     VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMP2     Y     B     VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMP3     Y     C     VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
.ends annec_vga_nand3

.subckt annec_vga_nor2 A B Y VDD VSS
XMN1     Y     A     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMN2     Y     B     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMP1     Y     A     X1    VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94   ps=3.94
XMP2     X1    B     VDD   VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94   ps=3.94
.ends annec_vga_nor2

* Y = not(C and (A or B))
.subckt annec_vga_oai21 A B C Y VDD VSS
XMN1     Y     C     X1    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMN2     X1    A     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMN3     X1    B     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMP1     Y     C     VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMP2     Y     A     X2    VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94   ps=3.94
XMP3     X2    B     VDD   VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94   ps=3.94
.ends annec_vga_oai21
