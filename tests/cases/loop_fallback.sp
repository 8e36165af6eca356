* loop_fallback.sp    A deck whose operating point needs the transient fallback
x1 n1 toy_loop
c1 x1.brk mid 1p
c2 mid 0 1p
vbrk x1.x x1.brk dc 0

.control
set num_threads=1
op
let mid_v = v(mid)
echo "mid_v = $&mid_v"
.endc
.end
