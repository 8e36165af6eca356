* ----------------------------------------------------------------------
* well_imbalance.spice    Unequal pseudo-resistor well leakage
* ----------------------------------------------------------------------
* The P-side pseudo-resistor well of the LNA leaks a tenth more than its
* N-side twin. The chain wells sit on the LNA outputs, so the extra
* current is drawn from LNAP. Its value is set by well_imbalance.ngs
* from the kit junction's own leakage. A second diode instance would not
* do, because gmin across it alone is far larger than that tenth. A deck
* that resets keeps the value by alterparam well_extra, because reset
* drops the alter.
.param well_extra = 0
Iwell_p   xh.xdut.lnap 0 dc {well_extra}
