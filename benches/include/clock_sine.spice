* clock_sine.spice    Calibration clock as a gated sine, for benches whose
* transient steps at most 1 us (a quarter of the clock period)
* The clock is a sine from VSS to VDD that starts at clock_on and is
* cancelled by a second sine at clock_off, a whole number of periods
* later. Before its delay each sine holds its starting value, half VDD
* below and above, so the two add to VSS while the clock is off. A
* pulse clock made four breakpoints a cycle, after each of which
* the solver restarted from short steps, for two thirds of the
* calibration bench's timepoints. The sine's crossings are seen at the
* next timepoint, at most one largest step late, and each decision still
* follows the clock edge that caused it. A digital oscillator is not used
* because the solver then stepped over whole CKC pulses once the analog
* nodes were quiet, and the search read a stale comparator decision.
Vclockon  clock_a  clock_s2 SIN(0 {vdd/2} {1/clock_period} {clock_on} 0 -90)
Vclockoff clock_s2 0        SIN(0 {-vdd/2} {1/clock_period} {clock_off} 0 -90)

