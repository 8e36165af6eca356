Annec comparator input offset
* ----------------------------------------------------------------------
* comparator.sp    Input offset of one mismatch sample
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------

VDD   vdd    0  {vdd}
VSS   vss    0  0
VCM   cm     0  {vcm}
VCLK  clk_in 0  PULSE(0 {vdd} 0.5u 2n 2n 0.5u 1u)
XCLK  clk_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Differential input through the source impedance
* ----------------------------------------------------------------------

* The first clock pulse sets the latch at zero input, then each side
* steps by half the test voltage before the second pulse. The search
* alters the step levels between transients, so every run carries the
* same mismatch sample.
VP    src_p  cm PULSE(0 0 1.1u 20n 20n 10u 20u)
VN    src_n  cm PULSE(0 0 1.1u 20n 20n 10u 20u)
RP    src_p  inp  10k
RN    src_n  inn  10k
CP    inp    vss  1p
CN    inn    vss  1p

* ----------------------------------------------------------------------
* Comparator and its load
* ----------------------------------------------------------------------

XDUT  vdd vss inp inn clk out annec_comparator
XLOAD out vss vss vdd vdd load sky130_fd_sc_hd__buf_2

* Each transient may step up to 20 ns between the clock edges, which are
* breakpoints, and the regeneration, which the truncation error keeps
* short: with 2 ns steps throughout the sigma at tt was the same 1.582 mV
* for 2.6 times the CPU.
.control
set num_threads=1
save v(out)

* Search window and decision thresholds in volts
let low       = -16m
let high      = 16m
let out_low   = 0.4
let out_high  = 1.3
let valid     = 1

* Window ends
let step_p = low/2
let step_n = -low/2
alter @vp[pulse] = [ 0 $&step_p 1.1u 20n 20n 10u 20u ]
alter @vn[pulse] = [ 0 $&step_n 1.1u 20n 20n 10u 20u ]
tran 2n 1.95u 0 20n
let out_last = v(out)[length(v(out)) - 1]
set out_text = "$&out_last"
destroy all
if $out_text > out_low
  let valid = 0
end

let step_p = high/2
let step_n = -high/2
alter @vp[pulse] = [ 0 $&step_p 1.1u 20n 20n 10u 20u ]
alter @vn[pulse] = [ 0 $&step_n 1.1u 20n 20n 10u 20u ]
tran 2n 1.95u 0 20n
let out_last = v(out)[length(v(out)) - 1]
set out_text = "$&out_last"
destroy all
if $out_text < out_high
  let valid = 0
end

* Bisection to 62.5 uV
if valid
  repeat 9
    let test = (low + high)/2
    let step_p = test/2
    let step_n = -test/2
    alter @vp[pulse] = [ 0 $&step_p 1.1u 20n 20n 10u 20u ]
    alter @vn[pulse] = [ 0 $&step_n 1.1u 20n 20n 10u 20u ]
    tran 2n 1.95u 0 20n
    let out_last = v(out)[length(v(out)) - 1]
    set out_text = "$&out_last"
    destroy all
    if $out_text > out_high
      let high = test
    else
      if $out_text < out_low
        let low = test
      else
        let valid = 0
      end
    end
  end
end

* A failed check prints nothing, so the run fails
if valid
  let offset_mv = 1e3*(low + high)/2
  echo "offset_mv = $&offset_mv"
end
.endc
.end
