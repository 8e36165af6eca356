* ----------------------------------------------------------------------
* annec_static.spice    Recording-mode sources for small-signal decks
* ----------------------------------------------------------------------
* The deck instantiates annec_bench as xh on these nodes with its gain.
* Defaults below are the recording mode; a deck overrides them with its
* own .param lines after this include.
.param vmosr_level = {vmosr_nom}
.param trim_code   = 32
.param half_level  = 0
.param ckc_at      = 2u
.param vdd_start   = {vdd}
.param vdd_ramp    = 10u
.param release_at  = 1
.param vmosr_final = {vmosr_level}
.include benches/include/recording.spice

Vdd       vdd   0      PWL(0 {vdd_start} {vdd_ramp} {vdd})
Vmosr     vmosr vmosr_dc PWL(0 {vmosr_level} {release_at} {vmosr_level} {release_at+20u} {vmosr_final})
Vmosrstep vmosr_dc 0   dc 0
Vsig      sige  bath   dc 0 ac 0 SIN(0 0 1k 0 0)
Vrefe     vcm   refe   dc 0 ac 0

Vdt5      dt5   0      {vdd*floor(trim_code/32)}
Vdt4      dt4   0      {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}
Vdt3      dt3   0      {vdd*(floor(trim_code/8)  - 2*floor(trim_code/16))}
Vdt2      dt2   0      {vdd*(floor(trim_code/4)  - 2*floor(trim_code/8))}
Vdt1      dt1   0      {vdd*(floor(trim_code/2)  - 2*floor(trim_code/4))}
Vdt0      dt0   0      {vdd*(trim_code           - 2*floor(trim_code/2))}
Vdhalf    dhalf 0      {vdd*half_level}
* one CKC pulse for transient decks, after which the latch is checked
Vdckc     dckc  0      PULSE(0 {vdd} {ckc_at} 1n 1n 1u 1)
