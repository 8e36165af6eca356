* ----------------------------------------------------------------------
* loop_cells.spice    Two-pole test loops with a known margin
* ----------------------------------------------------------------------
.subckt toy_stage in out gm=1m r=1Meg c=1p
G1 out 0 in 0 {gm}
R1 out 0 {r}
C1 out 0 {c}
.ends toy_stage

.subckt toy_loop in
xa1 in x toy_stage gm=1m r=20k c=10p
xa2 x out toy_stage gm=-1m r=10k c=0.2p
Rf1 out in 10k
Rf2 in 0 10k
Cb in 0 0.1p
.ends toy_loop

.subckt toy_loop_slow in
xa1 in x toy_stage gm=1m r=20k c=10p
xa2 x out toy_stage gm=-1m r=10k c=2p
Rf1 out in 10k
Rf2 in 0 10k
Cb in 0 0.1p
.ends toy_loop_slow
