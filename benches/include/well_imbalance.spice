* ----------------------------------------------------------------------
* well_imbalance.spice    Unequal pseudo-resistor well leakage
* ----------------------------------------------------------------------
* One P-side pseudo-resistor well of the LNA gets a tenth more junction
* area than its N-side twin, as the same kit diode in parallel. Its extra
* leakage flows only while VMOSR holds the devices off.
Xwell_extra 0 xh.xdut.xlna.pr_p1 sky130_fd_pr__model__parasitic__diode_pd2nw area=0.286 perim=0.7
