* ----------------------------------------------------------------------
* opagree_cells.spice    Test channels for the second operating point
* ----------------------------------------------------------------------
* Each bench has the channel's node names: OUTP and OUTN at the top and
* the LNA outputs as xh.xdut.lnap and xh.xdut.lnan.

* well-posed divider with diodes
.subckt toy_divider vdd outp outn
r1 vdd lnap 10k
d1 lnap 0 toy_diode
r2 vdd lnan 20k
d2 lnan 0 toy_diode
e1 outp 0 lnap 0 2
e2 outn 0 lnan 0 2
.ends toy_divider

* Neither LNA output has a DC path, so the transient fallback leaves each
* at its capacitive divider (0.9 V with 1 pF below) and source stepping
* at 0 V.
.subckt toy_float vdd outp outn cp=1p cn=1p gain=1
c1 vdd lnap 1p
c2 lnap 0 {cp}
c3 vdd lnan 1p
c4 lnan 0 {cn}
e1 outp 0 lnap 0 {gain}
e2 outn 0 lnan 0 {gain}
.ends toy_float

* LNAP has no solution below 1 mA of I1, so source stepping cannot
* start while the direct iteration at the full source converges
.subckt toy_stuck vdd outp outn
i1 0 lnap dc 2m
b1 lnap 0 i = 1m*(1 + exp(v(lnap)))
r3 vdd lnan 1k
r4 lnan 0 1k
e1 outp 0 lnap 0 1
e2 outn 0 lnan 0 1
.ends toy_stuck

.model toy_diode d is=1e-14

.subckt toy_bench_divider vdd outp outn
xdut vdd outp outn toy_divider
.ends toy_bench_divider

.subckt toy_bench_float vdd outp outn cp=1p cn=1p gain=1
xdut vdd outp outn toy_float cp={cp} cn={cn} gain={gain}
.ends toy_bench_float

.subckt toy_bench_stuck vdd outp outn
xdut vdd outp outn toy_stuck
.ends toy_bench_stuck
