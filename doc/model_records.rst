================================================================
Annec channel model and its records
================================================================

1. Model
================================================================

The real-number model annec_channel in model/annec_channel.sv follows
the channel's equations with a fixed time step (100 ns unless the
STEP_NS parameter says otherwise) and runs in Icarus Verilog. Its
parameters are read at time 0 from a text file of "name value" lines in
SI units, named by the plusarg +annec_params. The model bench writes one
such file at each corner from block runs of that corner (section 2).

The LNA mid-band gain is the design equation::

    A_LNA = (Cs / Cf) x |T / (1 + T)| x Cdl / (Cdl + Cp + Cin)

where Cs and Cf are constants of the model and the other terms come from
the block runs. Cs is 10.004 pF, the kit's MIM model at tt for the drawn
70.56 um square (2.00 fF/um2 and 0.19 fF/um of perimeter, with the 25 nm
edge shrink of metal 3). Cf is 90.6 fF, the value the schematic was sized
with. Cdl is the 98 pF double layer of the bench electrode and Cp its
0.5 pF of routing. T is the differential LNA loop gain at 1 kHz, opened
at the OTA gates by the same netlist breaks as the stability bench, and
Cin is the LNA input capacitance at 1 kHz from the current into the
electrode node. Because Cs and Cf are fixed, a drawn capacitor that
differs from the design moves the model's gain against the transistors.

The other blocks are modelled as follows:

- The LNA passes its signal through a high-pass whose pole is the lower
  band edge and whose decay rate grows with the chain's cubic term as
  each side swings, then a low-pass at the upper band edge. In reset it
  passes no signal. Its DC offset passes at unity gain.
- The VGA adds its port 1 offset and the DAC voltage to the LNA output
  and applies its own DC transfer at the gain code, fitted as
  G (x + a2 x^2 + a3 x^3 + a5 x^5), then a low-pass at its band edge.
- The DAC voltage at port 1 is dac_step x (set units - all units / 2 -
  HALF x dac_half), where bit b holds 2^b units.
- The comparator decides on the rising edge of ckc. CMP is 1 when the
  output plus the comparator noise exceeds the comparator offset, as on
  the transistors, where a higher TRIM raises the output and annec_cal
  clears the bit under test when two of three decisions are 1.
- Channel noise is a first-order Gaussian process of the state's own rms
  and corner frequency, drawn by $dist_normal from a seed.

The offsets and DAC units of an instance are drawn once from SEED, or
from +annec_seed where given, with the spreads in the parameter file.
The model bench writes spreads of zero, and the calibration record adds
those of its mismatch runs.

The interface of annec_channel is listed below.

==========================  =========  ==================================================
Port or task                Direction  Function
==========================  =========  ==================================================
vin                         input      differential electrode signal, V
vmosr                       input      1 records at the nominal V_MOSR, 0 holds the LNA in reset
gain[2:0]                   input      codes 0 to 5 give 0 dB to 30 dB, 6 and 7 give 30 dB
trim[5:0]                   input      DAC code, offset binary
half                        input      half a DAC step toward a negative output
ckc                         input      comparator clock, decision on the rising edge
vout                        output     differential output, V
cmp                         output     1 when the output is above the comparator offset
set_offset(volts)           task       one offset at the VGA port 1 input in place of the drawn ones
set_noise(cmp, channel)     task       rms at the comparator input, 0 switches a source off
right_code()                function   code whose residual at maximum gain, HALF low, is nearest zero
residual(code)              function   output offset at maximum gain, HALF low, with that code
==========================  =========  ==================================================

2. Agreement with the transistors
================================================================

The bench model of signoff/annec.toml (model/model_bench.py) runs the
block decks below at each corner on the sign-off netlist, with the
extracted VGA, writes the parameter file and runs the model at 1 kHz.
It also takes the transistor channel's gain at 1 kHz and maximum gain
from the bench electrode, as the passband bench does, and prints the
magnitude of the difference as gain_error_db.

==============  ====================================================================
Deck            What it gives
==============  ====================================================================
channel         channel and LNA response, LNA input capacitance, recording noise
reset           LNA offset and output noise with VMOSR at VSS, code 32 with HALF
loop            LNA loop gain at 1 kHz by double injection at the OTA gates
chain           chain voltage at 2 fA and 4 fA of either sign, for its cubic term
vga             gain, band edge and DC transfer of the VGA at every code, DAC step and HALF
comparator      comparator noise estimate
==============  ====================================================================

The table below gives the figures of `make model-calibration`, whose
first step is `signoff sim signoff/annec.toml model -j 3`, on commit
3a0c26e (2026-12-21), the same as on b4daeb3. The transistor figures come from the schematic
with the extracted VGA, and the model figures from the model at the
parameters of the same corner. Each corner takes about 85 CPU seconds.

========================  ==========  ==========  ==========
Figure                    tt          slow_cold   fast_hot
========================  ==========  ==========  ==========
Model gain, dB            70.156      70.167      69.780
Transistor gain, dB       70.137      69.942      69.944
gain_error_db             0.020       0.225       0.163
LNA equation, dB          40.088      40.100      39.708
LNA on transistors, dB    40.044      39.841      39.871
Loop gain T at 1 kHz      19.6        20.8        10.6
Phase of T, deg           -50.4       -59.5       -23.7
LNA input capacitance     5.18 pF     5.83 pF     4.41 pF
DAC step at port 1        0.855 mV    0.913 mV    0.795 mV
Recording noise, output   15.1 mVrms  13.8 mVrms  16.2 mVrms
Reset noise, output       2.71 mVrms  2.72 mVrms  2.80 mVrms
========================  ==========  ==========  ==========

The row is met at every corner, the largest error being 0.225 dB at
slow_cold, where the kit's MIM capacitance per area and per perimeter
both rise and move the drawn Cs/Cf ratio by about 0.12 dB from the
design values.

The planted fault with both LNA feedback capacitors at twice their area
was run once on a patched copy at tt (`signoff sim signoff/annec.toml
model --corner tt`). The model read 70.29 dB against 64.37 dB on the
transistors, a gain error of 5.92 dB, so the row fails as it must.

The comparator noise is an estimate, because ngspice has no periodic
noise analysis and its devices are silent in transient. The deck
comparator takes the white noise density of a copy of the comparator's
input pair and tail, with the drains held near VDD as at the start of
integration, from .noise at 100 MHz, and the integration time T of the
comparator itself from a transient, from the clock edge until the
drains' common mode has fallen by a quarter of VDD, where the latch
devices take over. The estimate is that density over the noise
bandwidth 1/(2 T) of an integrator. A first estimate took .noise at
the comparator's balance point with CKC high, where the pair has almost
no gain, and read 30 mV rms at slow_cold (design failures, section 5).

3. THD record
================================================================

The THD record runs the model at tt, with its noise off, from 1 Hz to
5 kHz at every gain code (`python3 model/records.py thd`, the last step
of `make model-thd`, here on the tt parameters of the run of section 2,
commit b4daeb3, 2026-12-21). The level at each gain is the linear
output range that the datasheet states: the largest output, up to
1 Vpp and rounded down to 50 mV, at which the extracted VGA's own DC
transfer at that code keeps THD at or below -40 dB. The LNA's chain
nonlinearity enters through the cubic term of its in-place I-V at 2 fA
and 4 fA.

The table below gives THD in dB, from the model.

====  ===========  ======  ======  ======  ======  ======  ======
Code  Level, Vpp   1 Hz    10 Hz   100 Hz  1 kHz   2 kHz   5 kHz
====  ===========  ======  ======  ======  ======  ======  ======
0     0.15         -40.5   -40.4   -40.4   -40.4   -40.5   -40.7
1     0.20         -40.9   -40.8   -40.8   -40.8   -40.8   -41.0
2     1.00         -46.3   -46.4   -46.4   -46.4   -46.5   -46.7
3     1.00         -57.7   -57.7   -57.7   -57.8   -57.8   -58.0
4     1.00         -63.5   -63.4   -63.5   -63.5   -63.5   -63.8
5     1.00         -64.0   -63.8   -63.9   -63.9   -64.0   -64.3
====  ===========  ======  ======  ======  ======  ======  ======

Every point holds -40 dB at its stated level. The channel is linear at
1 Vpp from 12 dB upward on the extracted VGA, and the stated levels at
0 dB and 6 dB are 0.15 Vpp and 0.20 Vpp. These are set by an even-order
term of the extracted VGA's transfer at those codes (at code 0 the
output reads +0.649 V at +0.6 V of input and -0.478 V at -0.6 V), whose
cause was not studied in this run. The chain adds at most 0.1 dB at
1 Hz. The full table, with all twelve frequencies, is in
doc/records/model_thd.txt.

.. image:: plots/model_thd.png
   :width: 70%

4. Calibration record
================================================================

The calibration record runs annec_cal (rtl/annec_cal.sv) in Icarus
around the model at maximum gain with VMOSR at VSS, over 1,000 seeds at
each corner (`make model-calibration`, commit 54b3512, 2026-12-21). The
spreads of each corner come from 16 fixed-seed mismatch runs (seeds 1
to 16) under the sign-off tool's ngspice settings: the channel in reset
at codes 31 to 48, the comparator bench, and the pedestal deck
(benches/pedestal.sp), which releases VMOSR at trim code 32 and reads the
output step as the chains turn off. The model draws the pedestal from
the mean and sigma of those runs and adds it at the release. The
comparator noise is the estimate of section 2, and the channel noise is
that of the reset state from .noise. In the first 100 seeds of each
corner a biphasic 100 uV spike of 1 ms starts during the search, and the
codes are compared with those of the same seeds without it. The held
residual is the output offset at maximum gain with HALF low after the
search, and the residual the same after the release.

==========================  ==========  ==========  ==========
Figure                      tt          slow_cold   fast_hot
==========================  ==========  ==========  ==========
LNA offset sigma            0.81 mV     0.82 mV     0.81 mV
VGA port 1 offset sigma     3.76 mV     3.81 mV     3.76 mV
Comparator offset sigma     1.42 mV     1.39 mV     1.81 mV
DAC unit sigma              1.6%        1.8%        1.4%
Comparator noise estimate   0.70 mVrms  0.62 mVrms  0.82 mVrms
Reset noise at comparator   2.7 mVrms   2.7 mVrms   2.8 mVrms
Pedestal mean               0.11 mV     0.12 mV     0.12 mV
Pedestal sigma              3.08 mV     2.09 mV     4.72 mV
Worst offset before trim    455 mV      462 mV      456 mV
Worst held residual         15.2 mV     17.7 mV     16.0 mV
Worst residual              21.3 mV     19.8 mV     24.7 mV
Residual sigma              7.2 mV      7.3 mV      7.9 mV
Seeds over 30 mV            0           0           0
Seeds off the right code    97          78          119
Codes moved by the spike    0 of 100    0 of 100    0 of 100
==========================  ==========  ==========  ==========

The residual holds 30 mV at every corner, with 5.3 mV of margin at
worst (fast_hot), where the pedestal spreads most. It misses the aim of
20 mV at tt and fast_hot over 1,000 seeds, while the 30 sign-off samples
read 12.8 mV at worst. A seed off the right code ends one code away,
where noise and the HALF unit's own error decide a code near a rounding
boundary. The spike moves no code, because the LNA in reset passes no
signal in the model. A single seed searched with VMOSR at its nominal
value and the spike firing at 100 us (tt parameters without spreads,
seed 4, `+recording`, commit 0046dd5 with the search at 1 MHz) ended at
code 44 with 342 mV at the output. The table is in
doc/records/model_calibration.txt.

.. image:: plots/calibration_residual.png
   :width: 70%
