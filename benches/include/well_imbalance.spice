* ----------------------------------------------------------------------
* well_imbalance.spice    Unequal pseudo-resistor well leakage
* ----------------------------------------------------------------------
* Each P-side pseudo-resistor well of the LNA leaks a tenth more than its
* N-side twin. The extra current is set by well_imbalance.ngs from the
* kit junctions' own leakage. A second diode instance would not do,
* because gmin across it alone is far larger than that tenth.
Iwell_p1  xh.xdut.xlna.pr_p1 0 dc 0
Iwell_p2  xh.xdut.xlna.pr_p2 0 dc 0
Iwell_p3  xh.xdut.xlna.pr_p3 0 dc 0
