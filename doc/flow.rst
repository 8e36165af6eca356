================================================================
annec_cal in the stock flow
================================================================

1. Design
================================================================

annec_cal is the binary search that sets the trim DAC of the Annec
channel from the comparator's decisions. It is taken from
rtl/annec_cal.sv to a routed GDS on the sky130hd standard cells by the
stock OpenROAD-flow-scripts, started by flow/run.sh (``make flow``).
Yosys reads the SystemVerilog source through its built-in slang front
end (SYNTH_HDL_FRONTEND = slang). The installed version of the flow also
accepts the .sv file through its default front end, ``read_verilog -sv``,
but slang parses the whole language and was kept.

The routed block is 66.4 um square. It holds 24 flip-flops, 99 gates and
inverters, 18 repair buffers and 4 clock-tree cells, which fill 37% of
the core.

2. Constraints
================================================================

The clock has a period of 1000 ns and 0.1 ns of uncertainty. Inputs
arrive between the clock edge and 200 ns after it from a buf_2 driver,
and outputs are required 200 ns before the next edge with 20 fF of load.
Every delay is derated by 5%, early paths by 0.95 and late paths by
1.05, at both corners. Hold is repaired to a margin of 0.1 ns, and the
final report times the wires extracted by OpenRCX from the routed
layout.

The flow times the two corners below. The kit has no Liberty views at
1.71 V or 1.89 V, so the nearest views beyond the channel's supply and
temperature range on the slow and the fast side are used.

======  =================================  ===============
Corner  Liberty view                       Binding check
======  =================================  ===============
slow    sky130_fd_sc_hd__ss_100C_1v60      setup
fast    sky130_fd_sc_hd__ff_n40C_1v95      hold
======  =================================  ===============

3. Results
================================================================

The figures below come from ``signoff sim signoff/annec.toml flow`` at
commit b327d79 on 2026-12-21, which ran the whole flow once in 138 s
on two threads. Each slack is the worst over both corners and every path
group, the recovery and removal checks of rst_n included.

=================  ==========  ==========  ======
Row                Limit       Figure      Corner
=================  ==========  ==========  ======
Setup slack        >= 0 ns     796.19 ns   slow
Hold slack         >= 0 ns     0.18 ns     fast
Violations         0           0           both
=================  ==========  ==========  ======

The worst hold path is the removal check from rst_n to the trim[4]
register. The violation count adds the routing DRC violations left by
the detailed router, the items of the flow's KLayout DRC of the final
GDS, the nets that break the antenna rule after routing, and the five
counts of the final report (maximum slew, fanout and capacitance, setup
and hold endpoints).

The worst slack of each corner is listed below.

======  ==============  =============
Corner  Setup slack     Hold slack
======  ==============  =============
slow    796.19 ns       0.50 ns
fast    798.81 ns       0.18 ns
======  ==============  =============

One OpenROAD session that loaded 6_final.odb with its SDC, its SPEF and
both Liberty corners gave the same worst slacks with report_checks. With
the derate removed in that session, they were 796.40 ns and 0.22 ns.

The flow's LVS was not run, because it fails as installed. The KLayout
DRC runs the flow's own sky130hd deck, not the kit's.

4. Layout
================================================================

The routed block is shown below, drawn by KLayout from 6_final.gds.

.. image:: plots/annec_cal_layout.png
