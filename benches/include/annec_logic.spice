* ----------------------------------------------------------------------
* annec_logic.spice    Calibration logic around the channel bench
* ----------------------------------------------------------------------
* The logic runs in Verilator through d_cosim. Its clock runs only from
* clock_on to clock_off, so that the recording after the search is not
* broken into short steps. Timing below is for SETTLE = 8 and GAP = 3:
* the search takes 90 cycles at 250 kHz and is done near 372 us.
.param clock_period = 4u
.param clock_on   = 8u
.param clock_off  = 400u
.param clock_cycles = {floor((clock_off - clock_on)/clock_period + 0.5)}
.param reset_on   = 1u
.param reset_off  = 5u
.param start_at   = 10u
.param release_at = 400u
.param ckc_at     = 2u

* the release time, as a node that the control sections can read
Vreleaseat releaseat 0  {release_at}

* ----------------------------------------------------------------------
* Supply, electrode signal and VMOSR
* ----------------------------------------------------------------------
Vdd       vdd    0      {vdd}
Vrefe     vcm    refe   dc 0
Vmosr     vmosr  vmosr_dc PWL(0 0 {release_at} 0 {release_at+20u} {vmosr_nom})
Vmosrstep vmosr_dc 0    dc 0

* ----------------------------------------------------------------------
* Logic inputs
* ----------------------------------------------------------------------
* The clock comes from the bench: benches/include/clock_sine.spice for a
* transient whose largest step is 1 us or less, clock_pulse.spice for one
* with longer steps after the search.

* Verilator sees no edge at time zero, so rst_n starts high and falls
* once to reset the logic before its clock runs.
Vrstn     rstn_a 0      PWL(0 {vdd} {reset_on} {vdd} {reset_on+1n} 0 {reset_off} 0 {reset_off+1n} {vdd})
* start spans one rising clock edge
Vstart    start_a 0     PULSE(0 {vdd} {start_at} 1n 1n {1.5*clock_period} 1)
Vckcbench ckcb_a 0      PULSE(0 {vdd} {ckc_at} 1n 1n 1u 1)

* Bridges switch at mid-rail with the 1 ns of a buffer, so that a logic
* edge lands on the clock edge it belongs to.
ain       [clock_a rstn_a start_a ckcb_a cmpb] [clk_d rstn_d start_d ckcb_d cmp_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

* ----------------------------------------------------------------------
* Calibration logic: din = clk rst_n start cmp, dout = trim half ckc done
* ----------------------------------------------------------------------
acal      [clk_d rstn_d start_d cmp_d] [t5_d t4_d t3_d t2_d t1_d t0_d half_d ckcl_d done_d] annec_cal
.model annec_cal d_cosim simulation="$ROOT/build/rtl/annec_cal_cosim.so"

* the bench adds its one CKC pulse before the search to the logic's own
ackc      [ckcl_d ckcb_d] ckc_d ckc_or
.model ckc_or d_or(rise_delay=1n fall_delay=1n)

* The logic's outputs ramp in 10 ns into the buffers, which make the
* edges that the channel sees. Ramps of 1 ns cost the calibration bench
* 5 % more CPU for the same trim.
aout      [t5_d t4_d t3_d t2_d t1_d t0_d half_d ckc_d done_d] [dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc done] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10n t_fall=10n)
