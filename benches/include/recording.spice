* ----------------------------------------------------------------------
* recording.spice    Nodesets of the recording operating point
* ----------------------------------------------------------------------
* recording.ngs and recording_held.ngs write the reset state into these
* parameters. Until then the TOhm nodes hold the common mode and the
* held set is not linked.
.csparam recording_vmosr = {vmosr_level}

* ----------------------------------------------------------------------
* TOhm nodes
* ----------------------------------------------------------------------
.param ns_inp_gate = 0.9
.param ns_inn_gate = 0.9
.param ns_pr_n1    = 0.9
.param ns_pr_n2    = 0.9
.param ns_pr_n3    = 0.9
.param ns_pr_p1    = 0.9
.param ns_pr_p2    = 0.9
.param ns_pr_p3    = 0.9

.nodeset v(xh.xdut.xlna.inp_gate)={ns_inp_gate} v(xh.xdut.xlna.inn_gate)={ns_inn_gate}
.nodeset v(xh.xdut.xlna.pr_n1)={ns_pr_n1} v(xh.xdut.xlna.pr_n2)={ns_pr_n2} v(xh.xdut.xlna.pr_n3)={ns_pr_n3}
.nodeset v(xh.xdut.xlna.pr_p1)={ns_pr_p1} v(xh.xdut.xlna.pr_p2)={ns_pr_p2} v(xh.xdut.xlna.pr_p3)={ns_pr_p3}

* ----------------------------------------------------------------------
* Held set
* ----------------------------------------------------------------------
* Every node of the channel outside the VGA core, and the VGA core's
* named nets, whose other nodes are named by its extraction. The chain
* gates take the replica gate of the reset state, which they follow
* while recording.
* bench nets
.param ns_ibias         = 0
.param ns_elp           = 0
.param ns_outp          = 0
.param ns_gain0         = 0
.param ns_outn          = 0
.param ns_gain1         = 0
.param ns_gain2         = 0
.param ns_trim5         = 0
.param ns_trim4         = 0
.param ns_trim3         = 0
.param ns_trim2         = 0
.param ns_trim1         = 0
.param ns_trim0         = 0
.param ns_half          = 0
.param ns_ckc           = 0
.param ns_cmp           = 0
.param ns_cmpb          = 0

* channel nets
.param ns_lnap          = 0
.param ns_lnan          = 0
.param ns_ilna          = 0
.param ns_ivga          = 0
.param ns_idac          = 0
.param ns_trn           = 0
.param ns_trp           = 0

* bias
.param ns_bias_sr       = 0
.param ns_bias_sl       = 0
.param ns_bias_sv       = 0
.param ns_bias_sd       = 0

* LNA
.param ns_lna_tail      = 0
.param ns_lna_rep_tail  = 0
.param ns_lna_vcn       = 0
.param ns_lna_cn_1      = 0
.param ns_lna_cn_2      = 0
.param ns_lna_cn_3      = 0
.param ns_lna_vcp       = 0
.param ns_lna_cps_1     = 0
.param ns_lna_cps_2     = 0
.param ns_lna_cps_3     = 0
.param ns_lna_vbn       = 0
.param ns_lna_rep_bot   = 0
.param ns_lna_rep_l1    = 0
.param ns_lna_rep_l2    = 0
.param ns_lna_rep_sense = 0
.param ns_lna_top_n     = 0
.param ns_lna_top_p     = 0
.param ns_lna_bot_n     = 0
.param ns_lna_bot_p     = 0
.param ns_lna_load_n1   = 0
.param ns_lna_load_n2   = 0
.param ns_lna_sense     = 0
.param ns_lna_load_p1   = 0
.param ns_lna_load_p2   = 0
.param ns_lna_xrlp_rb   = 0
.param ns_lna_comp_p    = 0
.param ns_lna_xrln_rb   = 0
.param ns_lna_comp_n    = 0
.param ns_lna_gb_1      = 0
.param ns_lna_gb_2      = 0
.param ns_lna_gb_3      = 0
.param ns_lna_rep_d     = 0
.param ns_lna_rep_sp    = 0
.param ns_lna_rep_sn    = 0
.param ns_lna_xrrepp_rb = 0
.param ns_lna_xrrepn_rb = 0
.param ns_lna_vgate     = 0
.param ns_lna_gpr       = 0
.param ns_lna_gamp      = 0
.param ns_lna_xrg_rb    = 0
.param ns_lna_ramp_b    = 0
.param ns_lna_wb_1      = 0
.param ns_lna_wg        = 0
.param ns_lna_pwell     = 0

* VGA
.param ns_vga_n1        = 0
.param ns_vga_n2        = 0
.param ns_vga_n4        = 0
.param ns_vga_n8        = 0
.param ns_vga_n16       = 0
.param ns_vga_p1        = 0
.param ns_vga_p2        = 0
.param ns_vga_p4        = 0
.param ns_vga_p8        = 0
.param ns_vga_p16       = 0
.param ns_vga_sel0      = 0
.param ns_vga_sel1      = 0
.param ns_vga_sel2      = 0
.param ns_vga_sel3      = 0
.param ns_vga_sel4      = 0
.param ns_vga_sel5      = 0
.param ns_vga_selb0     = 0
.param ns_vga_selb1     = 0
.param ns_vga_selb2     = 0
.param ns_vga_selb3     = 0
.param ns_vga_selb4     = 0
.param ns_vga_selb5     = 0
.param ns_vga_g0b       = 0
.param ns_vga_g1b       = 0
.param ns_vga_g2b       = 0
.param ns_vga_short     = 0
.param ns_vga_deg       = 0
.param ns_vga_vbn       = 0
.param ns_vga_vbnc      = 0
.param ns_vga_vbpc      = 0
.param ns_vga_s1a       = 0
.param ns_vga_s1b       = 0
.param ns_vga_d1a       = 0
.param ns_vga_d1b       = 0
.param ns_vga_d1m       = 0
.param ns_vga_fa        = 0
.param ns_vga_fb        = 0
.param ns_vga_ka        = 0
.param ns_vga_kb        = 0
.param ns_vga_o1a       = 0
.param ns_vga_o1b       = 0
.param ns_vga_fbp       = 0
.param ns_vga_fbn       = 0
.param ns_vga_ct        = 0
.param ns_vga_ctr       = 0
.param ns_vga_cmc       = 0
.param ns_vga_cmd       = 0
.param ns_vga_s2a       = 0
.param ns_vga_s2b       = 0
.param ns_vga_s3        = 0
.param ns_vga_d2a       = 0
.param ns_vga_d2b       = 0
.param ns_vga_d2m       = 0
.param ns_vga_za        = 0
.param ns_vga_zb        = 0

* DAC
.param ns_dac_dm        = 0
.param ns_dac_d5        = 0
.param ns_dac_e5        = 0
.param ns_dac_d4        = 0
.param ns_dac_e4        = 0
.param ns_dac_d3        = 0
.param ns_dac_e3        = 0
.param ns_dac_d2        = 0
.param ns_dac_e2        = 0
.param ns_dac_d1        = 0
.param ns_dac_e1        = 0
.param ns_dac_d0        = 0
.param ns_dac_e0        = 0
.param ns_dac_dh        = 0
.param ns_dac_eh        = 0
.param ns_dac_t5b       = 0
.param ns_dac_t4b       = 0
.param ns_dac_t3b       = 0
.param ns_dac_t2b       = 0
.param ns_dac_t1b       = 0
.param ns_dac_t0b       = 0
.param ns_dac_halfb     = 0
.param ns_dac_xrlp_rb   = 0
.param ns_dac_xrln_rb   = 0

* comparator
.param ns_cmp_outb      = 0
.param ns_cmp_tail      = 0
.param ns_cmp_dp        = 0
.param ns_cmp_dn        = 0
.param ns_cmp_ln        = 0
.param ns_cmp_lp        = 0
.param ns_cmp_lnb       = 0
.param ns_cmp_sb        = 0
.param ns_cmp_lpb       = 0
.param ns_cmp_rb        = 0
.param ns_cmp_s1        = 0
.param ns_cmp_s2        = 0

* Each nodeset sits on a node of its own, tied to ground until
* recording.ngs links it to its channel node through 1 Ohm (recording_link
* and recording_rest). Nodesets on the channel nodes themselves, even at
* 0 V, make the reset state fail in some samples, and ngspice gives no
* way to add them after the first solve. A linked node carries no current
* once the nodesets are released.
.param recording_link = 1e30
.param recording_rest = 1

* bench nets
Rheld_ibias_link         xh.ibias                 held_ibias         {recording_link} noisy=0
Rheld_ibias_rest         held_ibias               0                  {recording_rest} noisy=0
.nodeset v(held_ibias)={ns_ibias}
Rheld_elp_link           xh.elp                   held_elp           {recording_link} noisy=0
Rheld_elp_rest           held_elp                 0                  {recording_rest} noisy=0
.nodeset v(held_elp)={ns_elp}
Rheld_outp_link          outp                     held_outp          {recording_link} noisy=0
Rheld_outp_rest          held_outp                0                  {recording_rest} noisy=0
.nodeset v(held_outp)={ns_outp}
Rheld_gain0_link         xh.gain0                 held_gain0         {recording_link} noisy=0
Rheld_gain0_rest         held_gain0               0                  {recording_rest} noisy=0
.nodeset v(held_gain0)={ns_gain0}
Rheld_outn_link          outn                     held_outn          {recording_link} noisy=0
Rheld_outn_rest          held_outn                0                  {recording_rest} noisy=0
.nodeset v(held_outn)={ns_outn}
Rheld_gain1_link         xh.gain1                 held_gain1         {recording_link} noisy=0
Rheld_gain1_rest         held_gain1               0                  {recording_rest} noisy=0
.nodeset v(held_gain1)={ns_gain1}
Rheld_gain2_link         xh.gain2                 held_gain2         {recording_link} noisy=0
Rheld_gain2_rest         held_gain2               0                  {recording_rest} noisy=0
.nodeset v(held_gain2)={ns_gain2}
Rheld_trim5_link         xh.trim5                 held_trim5         {recording_link} noisy=0
Rheld_trim5_rest         held_trim5               0                  {recording_rest} noisy=0
.nodeset v(held_trim5)={ns_trim5}
Rheld_trim4_link         xh.trim4                 held_trim4         {recording_link} noisy=0
Rheld_trim4_rest         held_trim4               0                  {recording_rest} noisy=0
.nodeset v(held_trim4)={ns_trim4}
Rheld_trim3_link         xh.trim3                 held_trim3         {recording_link} noisy=0
Rheld_trim3_rest         held_trim3               0                  {recording_rest} noisy=0
.nodeset v(held_trim3)={ns_trim3}
Rheld_trim2_link         xh.trim2                 held_trim2         {recording_link} noisy=0
Rheld_trim2_rest         held_trim2               0                  {recording_rest} noisy=0
.nodeset v(held_trim2)={ns_trim2}
Rheld_trim1_link         xh.trim1                 held_trim1         {recording_link} noisy=0
Rheld_trim1_rest         held_trim1               0                  {recording_rest} noisy=0
.nodeset v(held_trim1)={ns_trim1}
Rheld_trim0_link         xh.trim0                 held_trim0         {recording_link} noisy=0
Rheld_trim0_rest         held_trim0               0                  {recording_rest} noisy=0
.nodeset v(held_trim0)={ns_trim0}
Rheld_half_link          xh.half                  held_half          {recording_link} noisy=0
Rheld_half_rest          held_half                0                  {recording_rest} noisy=0
.nodeset v(held_half)={ns_half}
Rheld_ckc_link           xh.ckc                   held_ckc           {recording_link} noisy=0
Rheld_ckc_rest           held_ckc                 0                  {recording_rest} noisy=0
.nodeset v(held_ckc)={ns_ckc}
Rheld_cmp_link           xh.cmp                   held_cmp           {recording_link} noisy=0
Rheld_cmp_rest           held_cmp                 0                  {recording_rest} noisy=0
.nodeset v(held_cmp)={ns_cmp}
Rheld_cmpb_link          cmpb                     held_cmpb          {recording_link} noisy=0
Rheld_cmpb_rest          held_cmpb                0                  {recording_rest} noisy=0
.nodeset v(held_cmpb)={ns_cmpb}

* channel nets
Rheld_lnap_link          xh.xdut.lnap             held_lnap          {recording_link} noisy=0
Rheld_lnap_rest          held_lnap                0                  {recording_rest} noisy=0
.nodeset v(held_lnap)={ns_lnap}
Rheld_lnan_link          xh.xdut.lnan             held_lnan          {recording_link} noisy=0
Rheld_lnan_rest          held_lnan                0                  {recording_rest} noisy=0
.nodeset v(held_lnan)={ns_lnan}
Rheld_ilna_link          xh.xdut.ilna             held_ilna          {recording_link} noisy=0
Rheld_ilna_rest          held_ilna                0                  {recording_rest} noisy=0
.nodeset v(held_ilna)={ns_ilna}
Rheld_ivga_link          xh.xdut.ivga             held_ivga          {recording_link} noisy=0
Rheld_ivga_rest          held_ivga                0                  {recording_rest} noisy=0
.nodeset v(held_ivga)={ns_ivga}
Rheld_idac_link          xh.xdut.idac             held_idac          {recording_link} noisy=0
Rheld_idac_rest          held_idac                0                  {recording_rest} noisy=0
.nodeset v(held_idac)={ns_idac}
Rheld_trn_link           xh.xdut.trn              held_trn           {recording_link} noisy=0
Rheld_trn_rest           held_trn                 0                  {recording_rest} noisy=0
.nodeset v(held_trn)={ns_trn}
Rheld_trp_link           xh.xdut.trp              held_trp           {recording_link} noisy=0
Rheld_trp_rest           held_trp                 0                  {recording_rest} noisy=0
.nodeset v(held_trp)={ns_trp}

* bias
Rheld_bias_sr_link       xh.xdut.xbias.sr         held_bias_sr       {recording_link} noisy=0
Rheld_bias_sr_rest       held_bias_sr             0                  {recording_rest} noisy=0
.nodeset v(held_bias_sr)={ns_bias_sr}
Rheld_bias_sl_link       xh.xdut.xbias.sl         held_bias_sl       {recording_link} noisy=0
Rheld_bias_sl_rest       held_bias_sl             0                  {recording_rest} noisy=0
.nodeset v(held_bias_sl)={ns_bias_sl}
Rheld_bias_sv_link       xh.xdut.xbias.sv         held_bias_sv       {recording_link} noisy=0
Rheld_bias_sv_rest       held_bias_sv             0                  {recording_rest} noisy=0
.nodeset v(held_bias_sv)={ns_bias_sv}
Rheld_bias_sd_link       xh.xdut.xbias.sd         held_bias_sd       {recording_link} noisy=0
Rheld_bias_sd_rest       held_bias_sd             0                  {recording_rest} noisy=0
.nodeset v(held_bias_sd)={ns_bias_sd}

* LNA
Rheld_lna_tail_link      xh.xdut.xlna.tail        held_lna_tail      {recording_link} noisy=0
Rheld_lna_tail_rest      held_lna_tail            0                  {recording_rest} noisy=0
.nodeset v(held_lna_tail)={ns_lna_tail}
Rheld_lna_rep_tail_link  xh.xdut.xlna.rep_tail    held_lna_rep_tail  {recording_link} noisy=0
Rheld_lna_rep_tail_rest  held_lna_rep_tail        0                  {recording_rest} noisy=0
.nodeset v(held_lna_rep_tail)={ns_lna_rep_tail}
Rheld_lna_vcn_link       xh.xdut.xlna.vcn         held_lna_vcn       {recording_link} noisy=0
Rheld_lna_vcn_rest       held_lna_vcn             0                  {recording_rest} noisy=0
.nodeset v(held_lna_vcn)={ns_lna_vcn}
Rheld_lna_cn_1_link      xh.xdut.xlna.cn_1        held_lna_cn_1      {recording_link} noisy=0
Rheld_lna_cn_1_rest      held_lna_cn_1            0                  {recording_rest} noisy=0
.nodeset v(held_lna_cn_1)={ns_lna_cn_1}
Rheld_lna_cn_2_link      xh.xdut.xlna.cn_2        held_lna_cn_2      {recording_link} noisy=0
Rheld_lna_cn_2_rest      held_lna_cn_2            0                  {recording_rest} noisy=0
.nodeset v(held_lna_cn_2)={ns_lna_cn_2}
Rheld_lna_cn_3_link      xh.xdut.xlna.cn_3        held_lna_cn_3      {recording_link} noisy=0
Rheld_lna_cn_3_rest      held_lna_cn_3            0                  {recording_rest} noisy=0
.nodeset v(held_lna_cn_3)={ns_lna_cn_3}
Rheld_lna_vcp_link       xh.xdut.xlna.vcp         held_lna_vcp       {recording_link} noisy=0
Rheld_lna_vcp_rest       held_lna_vcp             0                  {recording_rest} noisy=0
.nodeset v(held_lna_vcp)={ns_lna_vcp}
Rheld_lna_cps_1_link     xh.xdut.xlna.cps_1       held_lna_cps_1     {recording_link} noisy=0
Rheld_lna_cps_1_rest     held_lna_cps_1           0                  {recording_rest} noisy=0
.nodeset v(held_lna_cps_1)={ns_lna_cps_1}
Rheld_lna_cps_2_link     xh.xdut.xlna.cps_2       held_lna_cps_2     {recording_link} noisy=0
Rheld_lna_cps_2_rest     held_lna_cps_2           0                  {recording_rest} noisy=0
.nodeset v(held_lna_cps_2)={ns_lna_cps_2}
Rheld_lna_cps_3_link     xh.xdut.xlna.cps_3       held_lna_cps_3     {recording_link} noisy=0
Rheld_lna_cps_3_rest     held_lna_cps_3           0                  {recording_rest} noisy=0
.nodeset v(held_lna_cps_3)={ns_lna_cps_3}
Rheld_lna_vbn_link       xh.xdut.xlna.vbn         held_lna_vbn       {recording_link} noisy=0
Rheld_lna_vbn_rest       held_lna_vbn             0                  {recording_rest} noisy=0
.nodeset v(held_lna_vbn)={ns_lna_vbn}
Rheld_lna_rep_bot_link   xh.xdut.xlna.rep_bot     held_lna_rep_bot   {recording_link} noisy=0
Rheld_lna_rep_bot_rest   held_lna_rep_bot         0                  {recording_rest} noisy=0
.nodeset v(held_lna_rep_bot)={ns_lna_rep_bot}
Rheld_lna_rep_l1_link    xh.xdut.xlna.rep_l1      held_lna_rep_l1    {recording_link} noisy=0
Rheld_lna_rep_l1_rest    held_lna_rep_l1          0                  {recording_rest} noisy=0
.nodeset v(held_lna_rep_l1)={ns_lna_rep_l1}
Rheld_lna_rep_l2_link    xh.xdut.xlna.rep_l2      held_lna_rep_l2    {recording_link} noisy=0
Rheld_lna_rep_l2_rest    held_lna_rep_l2          0                  {recording_rest} noisy=0
.nodeset v(held_lna_rep_l2)={ns_lna_rep_l2}
Rheld_lna_rep_sense_link xh.xdut.xlna.rep_sense   held_lna_rep_sense {recording_link} noisy=0
Rheld_lna_rep_sense_rest held_lna_rep_sense       0                  {recording_rest} noisy=0
.nodeset v(held_lna_rep_sense)={ns_lna_rep_sense}
Rheld_lna_top_n_link     xh.xdut.xlna.top_n       held_lna_top_n     {recording_link} noisy=0
Rheld_lna_top_n_rest     held_lna_top_n           0                  {recording_rest} noisy=0
.nodeset v(held_lna_top_n)={ns_lna_top_n}
Rheld_lna_top_p_link     xh.xdut.xlna.top_p       held_lna_top_p     {recording_link} noisy=0
Rheld_lna_top_p_rest     held_lna_top_p           0                  {recording_rest} noisy=0
.nodeset v(held_lna_top_p)={ns_lna_top_p}
Rheld_lna_bot_n_link     xh.xdut.xlna.bot_n       held_lna_bot_n     {recording_link} noisy=0
Rheld_lna_bot_n_rest     held_lna_bot_n           0                  {recording_rest} noisy=0
.nodeset v(held_lna_bot_n)={ns_lna_bot_n}
Rheld_lna_bot_p_link     xh.xdut.xlna.bot_p       held_lna_bot_p     {recording_link} noisy=0
Rheld_lna_bot_p_rest     held_lna_bot_p           0                  {recording_rest} noisy=0
.nodeset v(held_lna_bot_p)={ns_lna_bot_p}
Rheld_lna_load_n1_link   xh.xdut.xlna.load_n1     held_lna_load_n1   {recording_link} noisy=0
Rheld_lna_load_n1_rest   held_lna_load_n1         0                  {recording_rest} noisy=0
.nodeset v(held_lna_load_n1)={ns_lna_load_n1}
Rheld_lna_load_n2_link   xh.xdut.xlna.load_n2     held_lna_load_n2   {recording_link} noisy=0
Rheld_lna_load_n2_rest   held_lna_load_n2         0                  {recording_rest} noisy=0
.nodeset v(held_lna_load_n2)={ns_lna_load_n2}
Rheld_lna_sense_link     xh.xdut.xlna.sense       held_lna_sense     {recording_link} noisy=0
Rheld_lna_sense_rest     held_lna_sense           0                  {recording_rest} noisy=0
.nodeset v(held_lna_sense)={ns_lna_sense}
Rheld_lna_load_p1_link   xh.xdut.xlna.load_p1     held_lna_load_p1   {recording_link} noisy=0
Rheld_lna_load_p1_rest   held_lna_load_p1         0                  {recording_rest} noisy=0
.nodeset v(held_lna_load_p1)={ns_lna_load_p1}
Rheld_lna_load_p2_link   xh.xdut.xlna.load_p2     held_lna_load_p2   {recording_link} noisy=0
Rheld_lna_load_p2_rest   held_lna_load_p2         0                  {recording_rest} noisy=0
.nodeset v(held_lna_load_p2)={ns_lna_load_p2}
Rheld_lna_xrlp_rb_link   xh.xdut.xlna.xrlp.rb     held_lna_xrlp_rb   {recording_link} noisy=0
Rheld_lna_xrlp_rb_rest   held_lna_xrlp_rb         0                  {recording_rest} noisy=0
.nodeset v(held_lna_xrlp_rb)={ns_lna_xrlp_rb}
Rheld_lna_comp_p_link    xh.xdut.xlna.comp_p      held_lna_comp_p    {recording_link} noisy=0
Rheld_lna_comp_p_rest    held_lna_comp_p          0                  {recording_rest} noisy=0
.nodeset v(held_lna_comp_p)={ns_lna_comp_p}
Rheld_lna_xrln_rb_link   xh.xdut.xlna.xrln.rb     held_lna_xrln_rb   {recording_link} noisy=0
Rheld_lna_xrln_rb_rest   held_lna_xrln_rb         0                  {recording_rest} noisy=0
.nodeset v(held_lna_xrln_rb)={ns_lna_xrln_rb}
Rheld_lna_comp_n_link    xh.xdut.xlna.comp_n      held_lna_comp_n    {recording_link} noisy=0
Rheld_lna_comp_n_rest    held_lna_comp_n          0                  {recording_rest} noisy=0
.nodeset v(held_lna_comp_n)={ns_lna_comp_n}
Rheld_lna_gb_1_link      xh.xdut.xlna.gb_1        held_lna_gb_1      {recording_link} noisy=0
Rheld_lna_gb_1_rest      held_lna_gb_1            0                  {recording_rest} noisy=0
.nodeset v(held_lna_gb_1)={ns_lna_gb_1}
Rheld_lna_gb_2_link      xh.xdut.xlna.gb_2        held_lna_gb_2      {recording_link} noisy=0
Rheld_lna_gb_2_rest      held_lna_gb_2            0                  {recording_rest} noisy=0
.nodeset v(held_lna_gb_2)={ns_lna_gb_2}
Rheld_lna_gb_3_link      xh.xdut.xlna.gb_3        held_lna_gb_3      {recording_link} noisy=0
Rheld_lna_gb_3_rest      held_lna_gb_3            0                  {recording_rest} noisy=0
.nodeset v(held_lna_gb_3)={ns_lna_gb_3}
Rheld_lna_rep_d_link     xh.xdut.xlna.rep_d       held_lna_rep_d     {recording_link} noisy=0
Rheld_lna_rep_d_rest     held_lna_rep_d           0                  {recording_rest} noisy=0
.nodeset v(held_lna_rep_d)={ns_lna_rep_d}
Rheld_lna_rep_sp_link    xh.xdut.xlna.rep_sp      held_lna_rep_sp    {recording_link} noisy=0
Rheld_lna_rep_sp_rest    held_lna_rep_sp          0                  {recording_rest} noisy=0
.nodeset v(held_lna_rep_sp)={ns_lna_rep_sp}
Rheld_lna_rep_sn_link    xh.xdut.xlna.rep_sn      held_lna_rep_sn    {recording_link} noisy=0
Rheld_lna_rep_sn_rest    held_lna_rep_sn          0                  {recording_rest} noisy=0
.nodeset v(held_lna_rep_sn)={ns_lna_rep_sn}
Rheld_lna_xrrepp_rb_link xh.xdut.xlna.xrrepp.rb   held_lna_xrrepp_rb {recording_link} noisy=0
Rheld_lna_xrrepp_rb_rest held_lna_xrrepp_rb       0                  {recording_rest} noisy=0
.nodeset v(held_lna_xrrepp_rb)={ns_lna_xrrepp_rb}
Rheld_lna_xrrepn_rb_link xh.xdut.xlna.xrrepn.rb   held_lna_xrrepn_rb {recording_link} noisy=0
Rheld_lna_xrrepn_rb_rest held_lna_xrrepn_rb       0                  {recording_rest} noisy=0
.nodeset v(held_lna_xrrepn_rb)={ns_lna_xrrepn_rb}
Rheld_lna_vgate_link     xh.xdut.xlna.vgate       held_lna_vgate     {recording_link} noisy=0
Rheld_lna_vgate_rest     held_lna_vgate           0                  {recording_rest} noisy=0
.nodeset v(held_lna_vgate)={ns_lna_vgate}
Rheld_lna_gpr_link       xh.xdut.xlna.gpr         held_lna_gpr       {recording_link} noisy=0
Rheld_lna_gpr_rest       held_lna_gpr             0                  {recording_rest} noisy=0
.nodeset v(held_lna_gpr)={ns_lna_gpr}
Rheld_lna_gamp_link      xh.xdut.xlna.gamp        held_lna_gamp      {recording_link} noisy=0
Rheld_lna_gamp_rest      held_lna_gamp            0                  {recording_rest} noisy=0
.nodeset v(held_lna_gamp)={ns_lna_gamp}
Rheld_lna_xrg_rb_link    xh.xdut.xlna.xrg.rb      held_lna_xrg_rb    {recording_link} noisy=0
Rheld_lna_xrg_rb_rest    held_lna_xrg_rb          0                  {recording_rest} noisy=0
.nodeset v(held_lna_xrg_rb)={ns_lna_xrg_rb}
Rheld_lna_ramp_b_link    xh.xdut.xlna.ramp_b      held_lna_ramp_b    {recording_link} noisy=0
Rheld_lna_ramp_b_rest    held_lna_ramp_b          0                  {recording_rest} noisy=0
.nodeset v(held_lna_ramp_b)={ns_lna_ramp_b}
Rheld_lna_wb_1_link    xh.xdut.xlna.wb_1      held_lna_wb_1    {recording_link} noisy=0
Rheld_lna_wb_1_rest    held_lna_wb_1          0                  {recording_rest} noisy=0
.nodeset v(held_lna_wb_1)={ns_lna_wb_1}
Rheld_lna_wg_link    xh.xdut.xlna.wg      held_lna_wg    {recording_link} noisy=0
Rheld_lna_wg_rest    held_lna_wg          0                  {recording_rest} noisy=0
.nodeset v(held_lna_wg)={ns_lna_wg}
Rheld_lna_pwell_link    xh.xdut.xlna.pwell      held_lna_pwell    {recording_link} noisy=0
Rheld_lna_pwell_rest    held_lna_pwell          0                  {recording_rest} noisy=0
.nodeset v(held_lna_pwell)={ns_lna_pwell}

* VGA
Rheld_vga_n1_link        xh.xdut.xvga.n1          held_vga_n1        {recording_link} noisy=0
Rheld_vga_n1_rest        held_vga_n1              0                  {recording_rest} noisy=0
.nodeset v(held_vga_n1)={ns_vga_n1}
Rheld_vga_n2_link        xh.xdut.xvga.n2          held_vga_n2        {recording_link} noisy=0
Rheld_vga_n2_rest        held_vga_n2              0                  {recording_rest} noisy=0
.nodeset v(held_vga_n2)={ns_vga_n2}
Rheld_vga_n4_link        xh.xdut.xvga.n4          held_vga_n4        {recording_link} noisy=0
Rheld_vga_n4_rest        held_vga_n4              0                  {recording_rest} noisy=0
.nodeset v(held_vga_n4)={ns_vga_n4}
Rheld_vga_n8_link        xh.xdut.xvga.n8          held_vga_n8        {recording_link} noisy=0
Rheld_vga_n8_rest        held_vga_n8              0                  {recording_rest} noisy=0
.nodeset v(held_vga_n8)={ns_vga_n8}
Rheld_vga_n16_link       xh.xdut.xvga.n16         held_vga_n16       {recording_link} noisy=0
Rheld_vga_n16_rest       held_vga_n16             0                  {recording_rest} noisy=0
.nodeset v(held_vga_n16)={ns_vga_n16}
Rheld_vga_p1_link        xh.xdut.xvga.p1          held_vga_p1        {recording_link} noisy=0
Rheld_vga_p1_rest        held_vga_p1              0                  {recording_rest} noisy=0
.nodeset v(held_vga_p1)={ns_vga_p1}
Rheld_vga_p2_link        xh.xdut.xvga.p2          held_vga_p2        {recording_link} noisy=0
Rheld_vga_p2_rest        held_vga_p2              0                  {recording_rest} noisy=0
.nodeset v(held_vga_p2)={ns_vga_p2}
Rheld_vga_p4_link        xh.xdut.xvga.p4          held_vga_p4        {recording_link} noisy=0
Rheld_vga_p4_rest        held_vga_p4              0                  {recording_rest} noisy=0
.nodeset v(held_vga_p4)={ns_vga_p4}
Rheld_vga_p8_link        xh.xdut.xvga.p8          held_vga_p8        {recording_link} noisy=0
Rheld_vga_p8_rest        held_vga_p8              0                  {recording_rest} noisy=0
.nodeset v(held_vga_p8)={ns_vga_p8}
Rheld_vga_p16_link       xh.xdut.xvga.p16         held_vga_p16       {recording_link} noisy=0
Rheld_vga_p16_rest       held_vga_p16             0                  {recording_rest} noisy=0
.nodeset v(held_vga_p16)={ns_vga_p16}
Rheld_vga_sel0_link      xh.xdut.xvga.sel0        held_vga_sel0      {recording_link} noisy=0
Rheld_vga_sel0_rest      held_vga_sel0            0                  {recording_rest} noisy=0
.nodeset v(held_vga_sel0)={ns_vga_sel0}
Rheld_vga_sel1_link      xh.xdut.xvga.sel1        held_vga_sel1      {recording_link} noisy=0
Rheld_vga_sel1_rest      held_vga_sel1            0                  {recording_rest} noisy=0
.nodeset v(held_vga_sel1)={ns_vga_sel1}
Rheld_vga_sel2_link      xh.xdut.xvga.sel2        held_vga_sel2      {recording_link} noisy=0
Rheld_vga_sel2_rest      held_vga_sel2            0                  {recording_rest} noisy=0
.nodeset v(held_vga_sel2)={ns_vga_sel2}
Rheld_vga_sel3_link      xh.xdut.xvga.sel3        held_vga_sel3      {recording_link} noisy=0
Rheld_vga_sel3_rest      held_vga_sel3            0                  {recording_rest} noisy=0
.nodeset v(held_vga_sel3)={ns_vga_sel3}
Rheld_vga_sel4_link      xh.xdut.xvga.sel4        held_vga_sel4      {recording_link} noisy=0
Rheld_vga_sel4_rest      held_vga_sel4            0                  {recording_rest} noisy=0
.nodeset v(held_vga_sel4)={ns_vga_sel4}
Rheld_vga_sel5_link      xh.xdut.xvga.sel5        held_vga_sel5      {recording_link} noisy=0
Rheld_vga_sel5_rest      held_vga_sel5            0                  {recording_rest} noisy=0
.nodeset v(held_vga_sel5)={ns_vga_sel5}
Rheld_vga_selb0_link     xh.xdut.xvga.selb0       held_vga_selb0     {recording_link} noisy=0
Rheld_vga_selb0_rest     held_vga_selb0           0                  {recording_rest} noisy=0
.nodeset v(held_vga_selb0)={ns_vga_selb0}
Rheld_vga_selb1_link     xh.xdut.xvga.selb1       held_vga_selb1     {recording_link} noisy=0
Rheld_vga_selb1_rest     held_vga_selb1           0                  {recording_rest} noisy=0
.nodeset v(held_vga_selb1)={ns_vga_selb1}
Rheld_vga_selb2_link     xh.xdut.xvga.selb2       held_vga_selb2     {recording_link} noisy=0
Rheld_vga_selb2_rest     held_vga_selb2           0                  {recording_rest} noisy=0
.nodeset v(held_vga_selb2)={ns_vga_selb2}
Rheld_vga_selb3_link     xh.xdut.xvga.selb3       held_vga_selb3     {recording_link} noisy=0
Rheld_vga_selb3_rest     held_vga_selb3           0                  {recording_rest} noisy=0
.nodeset v(held_vga_selb3)={ns_vga_selb3}
Rheld_vga_selb4_link     xh.xdut.xvga.selb4       held_vga_selb4     {recording_link} noisy=0
Rheld_vga_selb4_rest     held_vga_selb4           0                  {recording_rest} noisy=0
.nodeset v(held_vga_selb4)={ns_vga_selb4}
Rheld_vga_selb5_link     xh.xdut.xvga.selb5       held_vga_selb5     {recording_link} noisy=0
Rheld_vga_selb5_rest     held_vga_selb5           0                  {recording_rest} noisy=0
.nodeset v(held_vga_selb5)={ns_vga_selb5}
Rheld_vga_g0b_link       xh.xdut.xvga.g0b         held_vga_g0b       {recording_link} noisy=0
Rheld_vga_g0b_rest       held_vga_g0b             0                  {recording_rest} noisy=0
.nodeset v(held_vga_g0b)={ns_vga_g0b}
Rheld_vga_g1b_link       xh.xdut.xvga.g1b         held_vga_g1b       {recording_link} noisy=0
Rheld_vga_g1b_rest       held_vga_g1b             0                  {recording_rest} noisy=0
.nodeset v(held_vga_g1b)={ns_vga_g1b}
Rheld_vga_g2b_link       xh.xdut.xvga.g2b         held_vga_g2b       {recording_link} noisy=0
Rheld_vga_g2b_rest       held_vga_g2b             0                  {recording_rest} noisy=0
.nodeset v(held_vga_g2b)={ns_vga_g2b}
Rheld_vga_short_link     xh.xdut.xvga.short       held_vga_short     {recording_link} noisy=0
Rheld_vga_short_rest     held_vga_short           0                  {recording_rest} noisy=0
.nodeset v(held_vga_short)={ns_vga_short}
Rheld_vga_deg_link       xh.xdut.xvga.deg         held_vga_deg       {recording_link} noisy=0
Rheld_vga_deg_rest       held_vga_deg             0                  {recording_rest} noisy=0
.nodeset v(held_vga_deg)={ns_vga_deg}
Rheld_vga_vbn_link       xh.xdut.xvga.vbn         held_vga_vbn       {recording_link} noisy=0
Rheld_vga_vbn_rest       held_vga_vbn             0                  {recording_rest} noisy=0
.nodeset v(held_vga_vbn)={ns_vga_vbn}
Rheld_vga_vbnc_link      xh.xdut.xvga.vbnc        held_vga_vbnc      {recording_link} noisy=0
Rheld_vga_vbnc_rest      held_vga_vbnc            0                  {recording_rest} noisy=0
.nodeset v(held_vga_vbnc)={ns_vga_vbnc}
Rheld_vga_vbpc_link      xh.xdut.xvga.vbpc        held_vga_vbpc      {recording_link} noisy=0
Rheld_vga_vbpc_rest      held_vga_vbpc            0                  {recording_rest} noisy=0
.nodeset v(held_vga_vbpc)={ns_vga_vbpc}
Rheld_vga_s1a_link       xh.xdut.xvga.s1a         held_vga_s1a       {recording_link} noisy=0
Rheld_vga_s1a_rest       held_vga_s1a             0                  {recording_rest} noisy=0
.nodeset v(held_vga_s1a)={ns_vga_s1a}
Rheld_vga_s1b_link       xh.xdut.xvga.s1b         held_vga_s1b       {recording_link} noisy=0
Rheld_vga_s1b_rest       held_vga_s1b             0                  {recording_rest} noisy=0
.nodeset v(held_vga_s1b)={ns_vga_s1b}
Rheld_vga_d1a_link       xh.xdut.xvga.d1a         held_vga_d1a       {recording_link} noisy=0
Rheld_vga_d1a_rest       held_vga_d1a             0                  {recording_rest} noisy=0
.nodeset v(held_vga_d1a)={ns_vga_d1a}
Rheld_vga_d1b_link       xh.xdut.xvga.d1b         held_vga_d1b       {recording_link} noisy=0
Rheld_vga_d1b_rest       held_vga_d1b             0                  {recording_rest} noisy=0
.nodeset v(held_vga_d1b)={ns_vga_d1b}
Rheld_vga_d1m_link       xh.xdut.xvga.d1m         held_vga_d1m       {recording_link} noisy=0
Rheld_vga_d1m_rest       held_vga_d1m             0                  {recording_rest} noisy=0
.nodeset v(held_vga_d1m)={ns_vga_d1m}
Rheld_vga_fa_link        xh.xdut.xvga.fa          held_vga_fa        {recording_link} noisy=0
Rheld_vga_fa_rest        held_vga_fa              0                  {recording_rest} noisy=0
.nodeset v(held_vga_fa)={ns_vga_fa}
Rheld_vga_fb_link        xh.xdut.xvga.fb          held_vga_fb        {recording_link} noisy=0
Rheld_vga_fb_rest        held_vga_fb              0                  {recording_rest} noisy=0
.nodeset v(held_vga_fb)={ns_vga_fb}
Rheld_vga_ka_link        xh.xdut.xvga.ka          held_vga_ka        {recording_link} noisy=0
Rheld_vga_ka_rest        held_vga_ka              0                  {recording_rest} noisy=0
.nodeset v(held_vga_ka)={ns_vga_ka}
Rheld_vga_kb_link        xh.xdut.xvga.kb          held_vga_kb        {recording_link} noisy=0
Rheld_vga_kb_rest        held_vga_kb              0                  {recording_rest} noisy=0
.nodeset v(held_vga_kb)={ns_vga_kb}
Rheld_vga_o1a_link       xh.xdut.xvga.o1a         held_vga_o1a       {recording_link} noisy=0
Rheld_vga_o1a_rest       held_vga_o1a             0                  {recording_rest} noisy=0
.nodeset v(held_vga_o1a)={ns_vga_o1a}
Rheld_vga_o1b_link       xh.xdut.xvga.o1b         held_vga_o1b       {recording_link} noisy=0
Rheld_vga_o1b_rest       held_vga_o1b             0                  {recording_rest} noisy=0
.nodeset v(held_vga_o1b)={ns_vga_o1b}
Rheld_vga_fbp_link       xh.xdut.xvga.fbp         held_vga_fbp       {recording_link} noisy=0
Rheld_vga_fbp_rest       held_vga_fbp             0                  {recording_rest} noisy=0
.nodeset v(held_vga_fbp)={ns_vga_fbp}
Rheld_vga_fbn_link       xh.xdut.xvga.fbn         held_vga_fbn       {recording_link} noisy=0
Rheld_vga_fbn_rest       held_vga_fbn             0                  {recording_rest} noisy=0
.nodeset v(held_vga_fbn)={ns_vga_fbn}
Rheld_vga_ct_link        xh.xdut.xvga.ct          held_vga_ct        {recording_link} noisy=0
Rheld_vga_ct_rest        held_vga_ct              0                  {recording_rest} noisy=0
.nodeset v(held_vga_ct)={ns_vga_ct}
Rheld_vga_ctr_link       xh.xdut.xvga.ctr         held_vga_ctr       {recording_link} noisy=0
Rheld_vga_ctr_rest       held_vga_ctr             0                  {recording_rest} noisy=0
.nodeset v(held_vga_ctr)={ns_vga_ctr}
Rheld_vga_cmc_link       xh.xdut.xvga.cmc         held_vga_cmc       {recording_link} noisy=0
Rheld_vga_cmc_rest       held_vga_cmc             0                  {recording_rest} noisy=0
.nodeset v(held_vga_cmc)={ns_vga_cmc}
Rheld_vga_cmd_link       xh.xdut.xvga.cmd         held_vga_cmd       {recording_link} noisy=0
Rheld_vga_cmd_rest       held_vga_cmd             0                  {recording_rest} noisy=0
.nodeset v(held_vga_cmd)={ns_vga_cmd}
Rheld_vga_s2a_link       xh.xdut.xvga.s2a         held_vga_s2a       {recording_link} noisy=0
Rheld_vga_s2a_rest       held_vga_s2a             0                  {recording_rest} noisy=0
.nodeset v(held_vga_s2a)={ns_vga_s2a}
Rheld_vga_s2b_link       xh.xdut.xvga.s2b         held_vga_s2b       {recording_link} noisy=0
Rheld_vga_s2b_rest       held_vga_s2b             0                  {recording_rest} noisy=0
.nodeset v(held_vga_s2b)={ns_vga_s2b}
Rheld_vga_s3_link        xh.xdut.xvga.s3          held_vga_s3        {recording_link} noisy=0
Rheld_vga_s3_rest        held_vga_s3              0                  {recording_rest} noisy=0
.nodeset v(held_vga_s3)={ns_vga_s3}
Rheld_vga_d2a_link       xh.xdut.xvga.d2a         held_vga_d2a       {recording_link} noisy=0
Rheld_vga_d2a_rest       held_vga_d2a             0                  {recording_rest} noisy=0
.nodeset v(held_vga_d2a)={ns_vga_d2a}
Rheld_vga_d2b_link       xh.xdut.xvga.d2b         held_vga_d2b       {recording_link} noisy=0
Rheld_vga_d2b_rest       held_vga_d2b             0                  {recording_rest} noisy=0
.nodeset v(held_vga_d2b)={ns_vga_d2b}
Rheld_vga_d2m_link       xh.xdut.xvga.d2m         held_vga_d2m       {recording_link} noisy=0
Rheld_vga_d2m_rest       held_vga_d2m             0                  {recording_rest} noisy=0
.nodeset v(held_vga_d2m)={ns_vga_d2m}
Rheld_vga_za_link        xh.xdut.xvga.za          held_vga_za        {recording_link} noisy=0
Rheld_vga_za_rest        held_vga_za              0                  {recording_rest} noisy=0
.nodeset v(held_vga_za)={ns_vga_za}
Rheld_vga_zb_link        xh.xdut.xvga.zb          held_vga_zb        {recording_link} noisy=0
Rheld_vga_zb_rest        held_vga_zb              0                  {recording_rest} noisy=0
.nodeset v(held_vga_zb)={ns_vga_zb}

* DAC
Rheld_dac_dm_link        xh.xdut.xdac.dm          held_dac_dm        {recording_link} noisy=0
Rheld_dac_dm_rest        held_dac_dm              0                  {recording_rest} noisy=0
.nodeset v(held_dac_dm)={ns_dac_dm}
Rheld_dac_d5_link        xh.xdut.xdac.d5          held_dac_d5        {recording_link} noisy=0
Rheld_dac_d5_rest        held_dac_d5              0                  {recording_rest} noisy=0
.nodeset v(held_dac_d5)={ns_dac_d5}
Rheld_dac_e5_link        xh.xdut.xdac.e5          held_dac_e5        {recording_link} noisy=0
Rheld_dac_e5_rest        held_dac_e5              0                  {recording_rest} noisy=0
.nodeset v(held_dac_e5)={ns_dac_e5}
Rheld_dac_d4_link        xh.xdut.xdac.d4          held_dac_d4        {recording_link} noisy=0
Rheld_dac_d4_rest        held_dac_d4              0                  {recording_rest} noisy=0
.nodeset v(held_dac_d4)={ns_dac_d4}
Rheld_dac_e4_link        xh.xdut.xdac.e4          held_dac_e4        {recording_link} noisy=0
Rheld_dac_e4_rest        held_dac_e4              0                  {recording_rest} noisy=0
.nodeset v(held_dac_e4)={ns_dac_e4}
Rheld_dac_d3_link        xh.xdut.xdac.d3          held_dac_d3        {recording_link} noisy=0
Rheld_dac_d3_rest        held_dac_d3              0                  {recording_rest} noisy=0
.nodeset v(held_dac_d3)={ns_dac_d3}
Rheld_dac_e3_link        xh.xdut.xdac.e3          held_dac_e3        {recording_link} noisy=0
Rheld_dac_e3_rest        held_dac_e3              0                  {recording_rest} noisy=0
.nodeset v(held_dac_e3)={ns_dac_e3}
Rheld_dac_d2_link        xh.xdut.xdac.d2          held_dac_d2        {recording_link} noisy=0
Rheld_dac_d2_rest        held_dac_d2              0                  {recording_rest} noisy=0
.nodeset v(held_dac_d2)={ns_dac_d2}
Rheld_dac_e2_link        xh.xdut.xdac.e2          held_dac_e2        {recording_link} noisy=0
Rheld_dac_e2_rest        held_dac_e2              0                  {recording_rest} noisy=0
.nodeset v(held_dac_e2)={ns_dac_e2}
Rheld_dac_d1_link        xh.xdut.xdac.d1          held_dac_d1        {recording_link} noisy=0
Rheld_dac_d1_rest        held_dac_d1              0                  {recording_rest} noisy=0
.nodeset v(held_dac_d1)={ns_dac_d1}
Rheld_dac_e1_link        xh.xdut.xdac.e1          held_dac_e1        {recording_link} noisy=0
Rheld_dac_e1_rest        held_dac_e1              0                  {recording_rest} noisy=0
.nodeset v(held_dac_e1)={ns_dac_e1}
Rheld_dac_d0_link        xh.xdut.xdac.d0          held_dac_d0        {recording_link} noisy=0
Rheld_dac_d0_rest        held_dac_d0              0                  {recording_rest} noisy=0
.nodeset v(held_dac_d0)={ns_dac_d0}
Rheld_dac_e0_link        xh.xdut.xdac.e0          held_dac_e0        {recording_link} noisy=0
Rheld_dac_e0_rest        held_dac_e0              0                  {recording_rest} noisy=0
.nodeset v(held_dac_e0)={ns_dac_e0}
Rheld_dac_dh_link        xh.xdut.xdac.dh          held_dac_dh        {recording_link} noisy=0
Rheld_dac_dh_rest        held_dac_dh              0                  {recording_rest} noisy=0
.nodeset v(held_dac_dh)={ns_dac_dh}
Rheld_dac_eh_link        xh.xdut.xdac.eh          held_dac_eh        {recording_link} noisy=0
Rheld_dac_eh_rest        held_dac_eh              0                  {recording_rest} noisy=0
.nodeset v(held_dac_eh)={ns_dac_eh}
Rheld_dac_t5b_link       xh.xdut.xdac.t5b         held_dac_t5b       {recording_link} noisy=0
Rheld_dac_t5b_rest       held_dac_t5b             0                  {recording_rest} noisy=0
.nodeset v(held_dac_t5b)={ns_dac_t5b}
Rheld_dac_t4b_link       xh.xdut.xdac.t4b         held_dac_t4b       {recording_link} noisy=0
Rheld_dac_t4b_rest       held_dac_t4b             0                  {recording_rest} noisy=0
.nodeset v(held_dac_t4b)={ns_dac_t4b}
Rheld_dac_t3b_link       xh.xdut.xdac.t3b         held_dac_t3b       {recording_link} noisy=0
Rheld_dac_t3b_rest       held_dac_t3b             0                  {recording_rest} noisy=0
.nodeset v(held_dac_t3b)={ns_dac_t3b}
Rheld_dac_t2b_link       xh.xdut.xdac.t2b         held_dac_t2b       {recording_link} noisy=0
Rheld_dac_t2b_rest       held_dac_t2b             0                  {recording_rest} noisy=0
.nodeset v(held_dac_t2b)={ns_dac_t2b}
Rheld_dac_t1b_link       xh.xdut.xdac.t1b         held_dac_t1b       {recording_link} noisy=0
Rheld_dac_t1b_rest       held_dac_t1b             0                  {recording_rest} noisy=0
.nodeset v(held_dac_t1b)={ns_dac_t1b}
Rheld_dac_t0b_link       xh.xdut.xdac.t0b         held_dac_t0b       {recording_link} noisy=0
Rheld_dac_t0b_rest       held_dac_t0b             0                  {recording_rest} noisy=0
.nodeset v(held_dac_t0b)={ns_dac_t0b}
Rheld_dac_halfb_link     xh.xdut.xdac.halfb       held_dac_halfb     {recording_link} noisy=0
Rheld_dac_halfb_rest     held_dac_halfb           0                  {recording_rest} noisy=0
.nodeset v(held_dac_halfb)={ns_dac_halfb}
Rheld_dac_xrlp_rb_link   xh.xdut.xdac.xrlp.rb     held_dac_xrlp_rb   {recording_link} noisy=0
Rheld_dac_xrlp_rb_rest   held_dac_xrlp_rb         0                  {recording_rest} noisy=0
.nodeset v(held_dac_xrlp_rb)={ns_dac_xrlp_rb}
Rheld_dac_xrln_rb_link   xh.xdut.xdac.xrln.rb     held_dac_xrln_rb   {recording_link} noisy=0
Rheld_dac_xrln_rb_rest   held_dac_xrln_rb         0                  {recording_rest} noisy=0
.nodeset v(held_dac_xrln_rb)={ns_dac_xrln_rb}

* comparator
Rheld_cmp_outb_link      xh.xdut.xcmp.outb        held_cmp_outb      {recording_link} noisy=0
Rheld_cmp_outb_rest      held_cmp_outb            0                  {recording_rest} noisy=0
.nodeset v(held_cmp_outb)={ns_cmp_outb}
Rheld_cmp_tail_link      xh.xdut.xcmp.tail        held_cmp_tail      {recording_link} noisy=0
Rheld_cmp_tail_rest      held_cmp_tail            0                  {recording_rest} noisy=0
.nodeset v(held_cmp_tail)={ns_cmp_tail}
Rheld_cmp_dp_link        xh.xdut.xcmp.dp          held_cmp_dp        {recording_link} noisy=0
Rheld_cmp_dp_rest        held_cmp_dp              0                  {recording_rest} noisy=0
.nodeset v(held_cmp_dp)={ns_cmp_dp}
Rheld_cmp_dn_link        xh.xdut.xcmp.dn          held_cmp_dn        {recording_link} noisy=0
Rheld_cmp_dn_rest        held_cmp_dn              0                  {recording_rest} noisy=0
.nodeset v(held_cmp_dn)={ns_cmp_dn}
Rheld_cmp_ln_link        xh.xdut.xcmp.ln          held_cmp_ln        {recording_link} noisy=0
Rheld_cmp_ln_rest        held_cmp_ln              0                  {recording_rest} noisy=0
.nodeset v(held_cmp_ln)={ns_cmp_ln}
Rheld_cmp_lp_link        xh.xdut.xcmp.lp          held_cmp_lp        {recording_link} noisy=0
Rheld_cmp_lp_rest        held_cmp_lp              0                  {recording_rest} noisy=0
.nodeset v(held_cmp_lp)={ns_cmp_lp}
Rheld_cmp_lnb_link       xh.xdut.xcmp.lnb         held_cmp_lnb       {recording_link} noisy=0
Rheld_cmp_lnb_rest       held_cmp_lnb             0                  {recording_rest} noisy=0
.nodeset v(held_cmp_lnb)={ns_cmp_lnb}
Rheld_cmp_sb_link        xh.xdut.xcmp.sb          held_cmp_sb        {recording_link} noisy=0
Rheld_cmp_sb_rest        held_cmp_sb              0                  {recording_rest} noisy=0
.nodeset v(held_cmp_sb)={ns_cmp_sb}
Rheld_cmp_lpb_link       xh.xdut.xcmp.lpb         held_cmp_lpb       {recording_link} noisy=0
Rheld_cmp_lpb_rest       held_cmp_lpb             0                  {recording_rest} noisy=0
.nodeset v(held_cmp_lpb)={ns_cmp_lpb}
Rheld_cmp_rb_link        xh.xdut.xcmp.rb          held_cmp_rb        {recording_link} noisy=0
Rheld_cmp_rb_rest        held_cmp_rb              0                  {recording_rest} noisy=0
.nodeset v(held_cmp_rb)={ns_cmp_rb}
Rheld_cmp_s1_link        xh.xdut.xcmp.s1          held_cmp_s1        {recording_link} noisy=0
Rheld_cmp_s1_rest        held_cmp_s1              0                  {recording_rest} noisy=0
.nodeset v(held_cmp_s1)={ns_cmp_s1}
Rheld_cmp_s2_link        xh.xdut.xcmp.s2          held_cmp_s2        {recording_link} noisy=0
Rheld_cmp_s2_rest        held_cmp_s2              0                  {recording_rest} noisy=0
.nodeset v(held_cmp_s2)={ns_cmp_s2}
