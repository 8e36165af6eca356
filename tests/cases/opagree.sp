* opagree.sp    Operating point solved twice on a test channel
.include tests/cases/opagree_cells.spice
vdd vdd 0 1.8
xh vdd outp outn toy_bench_divider

* A third op after the check must take the deck's own path again, and
* the values read after it are the first solve's.
.control
set num_threads=1
op
let first_outp = v(outp)
.include benches/include/opagree.ngs
echo "opfailed = $opfailed"
let kept_outp = v(outp)
echo "kept_outp = $&kept_outp"
op
let again_outp = v(outp)
echo "again_outp = $&again_outp"
.endc
.end
