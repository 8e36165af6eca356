* ----------------------------------------------------------------------
* recording_cells.spice    Test channels for the recording operating point
* ----------------------------------------------------------------------
* Each bench has the channel's node names: OUTP and OUTN at the top, the
* LNA outputs as xh.xdut.lnap and xh.xdut.lnan and the chain nodes under
* xh.xdut.xlna. VMOSR above 0.5 V opens the reset switches.

.model toy_reset_pull sw vt=0.5 vh=0.01 ron=1e15 roff=100k
.model toy_diode d is=1e-14
.model toy_reset_short sw vt=0.5 vh=0.01 ron=1e15 roff=1

* well-posed channel with diodes, whose state is the same in reset, and
* a pair well held by a GOhm from VDD
.subckt toy_lna_divider vdd vmosr lnap lnan
rwell vdd pwell 1G
cwell pwell 0 5p
r1 vdd lnap 10k
d1 lnap 0 toy_diode
r2 vdd lnan 20k
d2 lnan 0 toy_diode
rgp lnap inp_gate 1G
rgn lnan inn_gate 1G
rn1 inp_gate pr_n1 1G
rn2 pr_n1 pr_n2 1G
rn3 pr_n2 pr_n3 1G
rp1 inn_gate pr_p1 1G
rp2 pr_p1 pr_p2 1G
rp3 pr_p2 pr_p3 1G
.ends toy_lna_divider


.subckt toy_channel_divider vdd vmosr outp outn
xlna vdd vmosr lnap lnan toy_lna_divider
e1 outp 0 lnap 0 2
e2 outn 0 lnan 0 2
.ends toy_channel_divider

* The OTA gate node, a TOhm node of the recording paths, has a solution
* every 0.2 V from 0.1 V up (a current of 1 uA times a sine of its
* voltage), so it stays near where a solve starts it. The reset switch
* pulls it near 0.1 V. The op path starts it from the reset state and
* keeps it there, the check path starts it at 0.9 V and keeps that.
.subckt toy_lna_latch vdd vmosr lnap lnan
rwell vdd pwell 1G
r1 vdd lnap 10k
r2 lnap 0 10k
bq 0 inp_gate i = 1u*sin(2*3.14159265*(v(inp_gate) - 0.9)/0.4)
sq inp_gate 0 vmosr 0 toy_reset_pull
* LNAN follows through a transconductor into 10 kOhm, like the OTA's
* output, so a nodeset on LNAN does not pin the gate node
g1 0 lnan inp_gate 0 1e-4
rl lnan 0 10k
rn1 inp_gate pr_n1 1G
rn2 pr_n1 pr_n2 1G
rn3 pr_n2 pr_n3 1G
rgn lnan inn_gate 1G
rp1 inn_gate pr_p1 1G
rp2 pr_p1 pr_p2 1G
rp3 pr_p2 pr_p3 1G
.ends toy_lna_latch

.subckt toy_channel_latch vdd vmosr outp outn
xlna vdd vmosr lnap lnan toy_lna_latch
g1 0 outp lnan 0 1e-4
r1 outp 0 10k
g2 0 outn lnap 0 1e-4
r2 outn 0 10k
.ends toy_channel_latch

* no solution in the recording state: the current source overwhelms a
* diode-like element once the reset switch opens
.subckt toy_channel_stuck vdd vmosr outp outn
xlna vdd vmosr lnap lnan toy_lna_divider
i1 0 x dc 2m
s1 x 0 vmosr 0 toy_reset_short
b1 x 0 i = 3m*(1 + exp(v(x)))
e1 outp 0 x 0 1
e2 outn 0 lnan 0 1
.ends toy_channel_stuck

.subckt toy_bench_divider vdd vmosr outp outn
xdut vdd vmosr outp outn toy_channel_divider
.ends toy_bench_divider

.subckt toy_bench_latch vdd vmosr outp outn
xdut vdd vmosr outp outn toy_channel_latch
.ends toy_bench_latch

.subckt toy_bench_stuck vdd vmosr outp outn
xdut vdd vmosr outp outn toy_channel_stuck
.ends toy_bench_stuck

* LNAN has no real value while VMOSR is below 1 V, so no path can
* leave the reset state
.subckt toy_channel_unsolved vdd vmosr outp outn
xlna vdd vmosr lnap lnan toy_lna_unsolved
e1 outp 0 lnap 0 1
e2 outn 0 lnan 0 1
.ends toy_channel_unsolved

.subckt toy_lna_unsolved vdd vmosr lnap lnan
r1 vdd lnap 10k
r2 lnap 0 10k
rwell vdd pwell 1G
bn lnan 0 v = 0.9 + 0.1*sqrt(v(vmosr) - 1)
rgp lnap inp_gate 1G
rgn lnan inn_gate 1G
rn1 inp_gate pr_n1 1G
rn2 pr_n1 pr_n2 1G
rn3 pr_n2 pr_n3 1G
rp1 inn_gate pr_p1 1G
rp2 pr_p1 pr_p2 1G
rp3 pr_p2 pr_p3 1G
.ends toy_lna_unsolved

.subckt toy_bench_unsolved vdd vmosr outp outn
xdut vdd vmosr outp outn toy_channel_unsolved
.ends toy_bench_unsolved
