* recovery.sp    Spike gain and baseline on a test channel
Vtone     in   0    SIN(0 100u 1k 0 0)
Bchannel  out  0    V = 3162.2777*v(in)
Rout      out  0    1k

.control
set num_threads=1
let recovery_end = 501u
let recovery_span = 1m
let recovery_period = 1m
let recovery_gain = 10^(70/20)
let recovery_tolerance_db = 1
let recovery_band_v = 1u*recovery_gain
tran 100n 2.52m 0 250n
let vd = v(out)
let vin = v(in)
.include benches/include/recovery.ngs
.endc
.end
