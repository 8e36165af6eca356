* clock_pulse.spice    Calibration clock as a pulse source, for benches
* whose transient takes steps longer than 1 us once the search is done.
* Each edge is a breakpoint, so no edge is stepped over whatever the
* largest step; a gated sine is read at timepoints only, and a 5 us step
* against the 4 us period lost whole cycles, so that the search never
* ended. The edges are 100 ns, since the clock only reaches the bridge.
Vclock    clock_a 0     PULSE(0 {vdd} {clock_on} 100n 100n {clock_period/2 - 100n} {clock_period} {clock_cycles})
