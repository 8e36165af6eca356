* loop_margin.sp    Margins of two test loops by double injection
x1p n1p toy_loop
x1n n1n toy_loop
x2p n2p toy_loop_slow
x2n n2n toy_loop_slow

* fast loop, opened as the differential pair
vbp_fast x1p.x x1p.brk dc 0 ac 0
vbn_fast x1n.x x1n.brk dc 0 ac 0 180
ibp_fast 0 x1p.brk dc 0 ac 0
ibn_fast 0 x1n.brk dc 0 ac 0 180

* slow loop, opened as the common-mode pair
vbp_slow x2p.x x2p.brk dc 0 ac 0
vbn_slow x2n.x x2n.brk dc 0 ac 0
ibp_slow 0 x2p.brk dc 0 ac 0
ibn_slow 0 x2n.brk dc 0 ac 0

.control
set num_threads=1
set fstart = 1k
set fstop = 1g
set points = 40
set dm_vp = vbp_fast
set dm_vn = vbn_fast
set dm_ip = ibp_fast
set dm_in = ibn_fast
set dm_ap = x1p.x
set dm_an = x1n.x
set dm_bp = x1p.brk
set dm_bn = x1n.brk
set cm_vp = vbp_slow
set cm_vn = vbn_slow
set cm_ip = ibp_slow
set cm_in = ibn_slow
set cm_ap = x2p.x
set cm_an = x2n.x
set cm_bp = x2p.brk
set cm_bn = x2n.brk
.include benches/include/margin.ngs
echo "fast_pm_deg = $dm_pm"
echo "slow_pm_deg = $cm_pm"
.endc
.end
