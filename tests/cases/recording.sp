* recording.sp    Recording operating point on a test channel
.include tests/cases/recording_cells.spice
.param vmosr_level = 1.1
.include benches/include/recording.spice
* The held set names nodes of the real channel that the test channels
* lack, so each of those makes a floating pair of nodes once linked; a
* shunt of 1 POhm on every node keeps the matrix regular.
.options rshunt=1e15

vdd       vdd      0  1.8
vmosr     vmosr    vmosr_dc dc {vmosr_level}
vmosrstep vmosr_dc 0  dc 0
xh vdd vmosr outp outn toy_bench_divider

* The values read after the include are the op path's.
.control
set num_threads=1
.include benches/include/recording.ngs
echo "opfailed = $opfailed"
let kept_outp = v(outp)
let kept_vmosr = v(vmosr)
echo "kept_outp = $&kept_outp"
echo "kept_vmosr = $&kept_vmosr"
.endc
.end
