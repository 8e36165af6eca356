* ----------------------------------------------------------------------
* recording.spice    Nodesets of the recording operating point
* ----------------------------------------------------------------------
* recording.ngs sweeps VMOSR from VSS to vmosr_level and writes the last
* point of the sweep into these parameters. Until then they hold the
* reset state's common mode, and the pair's well VDD at tt, where the
* reset switch holds it. Only the LNA's TOhm nodes, its outputs and the
* pair's well are set, because every other node has a path of a GOhm or
* less. The well has one too, but the pull-up that holds it carries only
* the well's leakage, picoamperes, so the op path starts it from the
* reset state's value.
.csparam recording_vmosr = {vmosr_level}

.param ns_inp_gate = 0.9
.param ns_inn_gate = 0.9
.param ns_pr_n1    = 0.9
.param ns_pr_n2    = 0.9
.param ns_pr_n3    = 0.9
.param ns_pr_p1    = 0.9
.param ns_pr_p2    = 0.9
.param ns_pr_p3    = 0.9
.param ns_lnap     = 0.9
.param ns_lnan     = 0.9
.param ns_pwell    = 1.8

.nodeset v(xh.xdut.xlna.inp_gate)={ns_inp_gate} v(xh.xdut.xlna.inn_gate)={ns_inn_gate}
.nodeset v(xh.xdut.xlna.pr_n1)={ns_pr_n1} v(xh.xdut.xlna.pr_n2)={ns_pr_n2} v(xh.xdut.xlna.pr_n3)={ns_pr_n3}
.nodeset v(xh.xdut.xlna.pr_p1)={ns_pr_p1} v(xh.xdut.xlna.pr_p2)={ns_pr_p2} v(xh.xdut.xlna.pr_p3)={ns_pr_p3}
.nodeset v(xh.xdut.lnap)={ns_lnap} v(xh.xdut.lnan)={ns_lnan}
.nodeset v(xh.xdut.xlna.pwell)={ns_pwell}
