#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cpu_reference.py    Writes the ring oscillator that times the machine
# ----------------------------------------------------------------------
import pathlib
import sys

STAGES = 101

HEADER = """\
Ring oscillator of level-1 inverters, the CPU time reference
* ----------------------------------------------------------------------
* cpu_reference.sp    Fixed deck whose CPU time is the budget's unit
* ----------------------------------------------------------------------
* Written by tools/cpu_reference.py. The deck never changes, because the
* sign-off run's CPU time is counted in multiples of this one.

.model nmos_ref nmos level=1 vto=0.5 kp=200u lambda=0.05 cgso=0.3n cgdo=0.3n
.model pmos_ref pmos level=1 vto=-0.5 kp=80u lambda=0.05 cgso=0.3n cgdo=0.3n

.subckt ring_stage in out vdd
mn out in 0   0   nmos_ref w=1u l=0.15u
mp out in vdd vdd pmos_ref w=2u l=0.15u
cl out 0 5f
.ends ring_stage

vdd vdd 0 1.8
"""

FOOTER = """\
.ic v(n0)=0

.control
set num_threads=1
tran 1p 40n uic
.endc
.end
"""


def deck():
    stages = [f"x{i} n{i} n{(i + 1) % STAGES} vdd ring_stage" for i in range(STAGES)]
    return HEADER + "\n".join(stages) + "\n" + FOOTER


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "tools/cpu_reference.sp")
    target.write_text(deck())
