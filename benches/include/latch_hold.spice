* ----------------------------------------------------------------------
* latch_hold.spice    Comparator latch state for small-signal decks
* ----------------------------------------------------------------------
* A small-signal run can't take a CKC pulse, and gmin stepping drops any
* nodeset, so the operating point would leave the output latch at its
* symmetric point. OUTB is held at VDD instead, the state that a pulse
* with CMP low leaves, in which this source carries no current.
Vlatch    xh.xdut.xcmp.outb 0 {vdd}
