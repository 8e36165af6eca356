================================================================
Annec recording channel
================================================================

1. Description
================================================================

Annec is one recording channel of a CMOS microelectrode array for
cultured neurons, built on the 1.8 V devices of SKY130. A
capacitive-feedback LNA of 40 dB is AC-coupled to a Pt electrode and
drives a DC-coupled VGA of 0 dB to 30 dB in 6 dB steps. The VGA is a
two-stage differential-difference amplifier whose third input pair is
driven by a 6-bit current DAC, so that the channel offset is cancelled at
the VGA input rather than by a second AC coupling. A StrongARM comparator
on the output and the binary search annec_cal set the DAC at maximum
gain. One bench current biases every block through a cascode mirror.

The channel runs at 1.71 V to 1.89 V and 0 C to 70 C. Its output drives
the 1 pF sampling capacitors of a column ADC.

2. Pins
================================================================

The pins of annec_channel are listed below. Digital inputs swing between
VSS and VDD.

=================  =========  ===================================================
Pin                Direction  Function
=================  =========  ===================================================
VDD, VSS           supply     1.71 V to 1.89 V
ELP, ELN           input      recording electrode and reference electrode
OUTP, OUTN         output     differential output, common mode at VCM
VCM                input      common-mode reference, 0.9 V
IBIAS              input      1 uA into the pin
VMOSR              input      pseudo-resistor gate, 1.1 V while recording, VSS for reset
GAIN2..GAIN0       input      codes 0 to 5 give 0 dB to 30 dB, codes 6 and 7 give 30 dB
TRIM5..TRIM0       input      DAC code, offset binary
HALF               input      adds half a DAC step while the search runs
CKC                input      comparator clock, high evaluates
CMP                output     comparator decision, held until the next evaluation
=================  =========  ===================================================

The calibration logic annec_cal has the ports below. It runs from a
250 kHz clock.

=========  =========  ===================================================
Port       Direction  Function
=========  =========  ===================================================
clk        input      logic clock
rst_n      input      asynchronous reset, active low
start      input      starts a search when sampled high while idle
cmp        input      comparator decision
trim[5:0]  output     DAC code, 100000 after reset
half       output     high while searching
ckc        output     one-cycle comparator clock for each decision
done       output     high once a search has ended
=========  =========  ===================================================

3. Operation
================================================================

3.1 Recording
----------------------------------------------------------------

While recording, VMOSR sits at its nominal value of 1.1 V, CKC and HALF
are low and TRIM holds the code of the last search. The gain from the
electrode is the LNA's 40 dB plus the VGA gain that the GAIN code
selects. The lower band edge is set by the pseudo-resistor chains, whose
resistance the gate driver derives from IBIAS, and the upper band edge by
the LNA's output network.

3.2 Calibration
----------------------------------------------------------------

Calibration runs at maximum gain with VMOSR at VSS. The turned-on
pseudo-resistors then make the LNA a follower with no gain in band, so
neither its noise nor a spike on the electrode reaches the comparator,
while its output already holds the OTA offset that it keeps while
recording. On start, annec_cal sets TRIM to 100000 and HALF high, then
decides one bit a step from the MSB. Each step waits SETTLE clock cycles
(8), then takes three comparator decisions GAP cycles (3) apart and
keeps their majority. A decision of 1 (positive output) clears the bit
under test. HALF adds half a DAC step while the search runs, so that the
search rounds instead of truncating. The search takes
6 (SETTLE + 2 GAP + 1) = 90 clock cycles, or 360 us at 250 kHz, which the
logic bench checks. HALF then falls and VMOSR is raised to its nominal
value.

The table below gives the DAC step at the output at maximum gain, the
mean half range of the ten dac_range samples over 32.5 steps, and the
release pedestal, the step of the output as the chains turn off after
the search, over the ten calibration samples. Both come from the
sign-off run of section 4.1. The search leaves the output within about
half a step plus the comparator's offset, and the pedestal adds to it.
At 70 C the output then leaves this range after every release, for a
time set by the lower band edge. The pair's well, switched to VDD in
reset, settles back below VDD, and the unequal impedances of the
recording and reference electrodes turn the resulting common-mode step
at the LNA inputs into a differential one. The offset_trim row is read
160 us to 190 us after the release.

==========================  =========  =========  =========
Figure                      tt         slow_cold  fast_hot
==========================  =========  =========  =========
DAC step at the output      19.7 mV    20.7 mV    18.6 mV
Pedestal, sigma             2.63 mV    1.81 mV    3.97 mV
Pedestal, worst             4.57 mV    3.23 mV    7.86 mV
==========================  =========  =========  =========

3.3 Reset
----------------------------------------------------------------

Holding VMOSR at VSS pulls the pseudo-resistor gates to VSS through a
switch of their own, which resets the LNA inputs to the output common
mode and clears the charge that a stimulus pulse or the power-up leaves
on them. VMOSR is a logic level for the gate driver of the LNA. Its
nominal value holds at every corner, because the driver itself sets the
chain resistance. On release the chain gates ramp from VSS to the
replica gate through a current-limited switch.

3.4 Gain change
----------------------------------------------------------------

A gain change moves only the VGA's feedback tap and keeps TRIM, because
the trim cancels the offset at the VGA input. The output offset then
scales with the VGA gain, from the residual at 30 dB down to a thirty-second
of it at 0 dB.

3.5 Time to record
----------------------------------------------------------------

The table below gives the time until the channel records at maximum gain
with the bench electrode, from `make records` on commit 6e35480
(2026-12-21, schematic with the extracted VGA). After a reset release,
the channel records once the chain gates are within 5 mV of the replica
gate, with the output inside its 1 Vpp linear range throughout. After a
supply ramp of 20 us, it records from the last time that the output
leaves its 1 Vpp linear range.

===============================================  =========  =========  =========
Start                                            tt         slow_cold  fast_hot
===============================================  =========  =========  =========
Reset release, electrode settled                 86.8 us    89.9 us    83.6 us
Supply ramp, VMOSR released 0.5 ms later         7.75 s     7.86 s     5.80 s
Supply ramp, VMOSR held at VSS for 6 s           6.0 s      6.0 s      6.0 s
===============================================  =========  =========  =========

At 70 C the output baseline still moves after this time, as section 3.2
describes.

The electrode sets the time after a supply ramp. As the LNA inputs rise
from VSS to VCM, about 80 mV is coupled through Cs onto the electrode
node, and the double layer gives it up through the charge-transfer
resistance with a time constant near Rct (Cdl + Cs), or 1.1 s. Released
too early, the LNA passes that drift at 40 dB and the output sits at a
rail for several seconds. VMOSR should therefore be held at VSS for 6 s
after power-up, and the search run at the end of that time. Released at
6 s, the output never leaves its linear range and the channel records
one reset release later. A search takes 360 us at 250 kHz, and the release
adds the time in the first row.

The startup row of the sign-off judges the output common modes only,
from the VMOSR release after a supply ramp until both are within 20 mV
of VCM. The differential output is still drifting then, and the table
above gives the time until the channel records.

3.6 Blanking
----------------------------------------------------------------

Stimulation on a neighbouring electrode puts tens of millivolts on the
recording electrode for a few hundred microseconds. VMOSR is then held
at VSS from about 50 us before the artefact to 50 us after it, so that
the chains clamp the LNA inputs to its outputs and no charge is left on
them, and is released by the same 20 us ramp as after calibration.

The recovery is measured at maximum gain with a biphasic artefact of
50 mV and 200 us a phase on the recording electrode, in series with a
1 kHz tone of 100 uV that runs through the whole transient. Each period
of the tone that starts 0 to 1 ms after the end of the artefact, in
steps of 1 us, is read as one spike. A spike is recorded when its
peak-to-peak, with the straight line between its ends taken off, reads
within 1 dB of 70 dB, and that line moves by at most 1 uV referred to
the electrode (3.2 mV at the output), a third of the input noise. The
recovery is the earliest delay from which every later spike is
recorded, so it follows the circuit and not a spike schedule.

The table below gives the recovery at tt.

==========================  ==================================================
Artefact handling           Recovery at tt
==========================  ==================================================
VMOSR at VSS across it      0.158 ms (blanking row)
VMOSR left at 1.1 V         none up to a delay of 5 ms
==========================  ==================================================

With blanking, spikes read within 1 dB of 70 dB from a delay of 0.053 ms,
while the chain gates are still rising after the release. A spike that
starts before the chains turn off is passed with a baseline step,
because the chains hold the electrode's value at the moment they turn
off, and the baseline holds its band from 0.159 ms. The spike at 1 ms
reads 0.14 dB above 70 dB. Without blanking the output sits at a rail,
and the spike at a delay of 5 ms still reads -133 dB against 70 dB.
The blanking row's figure comes from the sign-off run of commit 31fec88
(section 4.1). The other figures of this section come from `signoff sim
signoff/annec.toml blanking --corner tt` on commit cf47524, before the
filtered well, the replica on the outputs and the DAC's single
instances, where the row read 0.159 ms; the run without blanking was
made outside CI with `--at blank=0 --at span=5m`, which reads delays up
to 5 ms.

4. Characteristics
================================================================

4.1 Specification rows
----------------------------------------------------------------

Every row of the specification is judged by the sign-off tool at tt
(1.8 V, 27 C), slow_cold (ss, 1.71 V, 0 C) and fast_hot (ff, 1.89 V,
70 C). The simulated column says what each bench runs. Channel rows
run the extracted VGA with every other block as a schematic, which the
sign-off counts as the schematic. The gain steps run the extracted VGA
alone and the comparator its schematic alone. The model row compares
the real-number model, with parameters from block runs at that corner,
with the channel. The logic rows run annec_cal in Icarus around the
model, and the flow rows time the routed annec_cal at the flow's own
corners, so these rows have one figure each.

.. results: generated by make table, do not edit

The table below was written by `make table` from the run `signoff run signoff/annec.toml` of 2026-12-22 on commit 31fec88. Min and Max are the least and greatest of the row's runs at that corner, over its gain codes, `at` values and mismatch samples, and Typ is their median. A row with one run at a corner shows the same figure three times.

=================  =========  ========  ========  ========  =====  ==========  =========================
Row                Corner     Min       Typ       Max       Unit   Limit       Simulated
=================  =========  ========  ========  ========  =====  ==========  =========================
noise_ap           tt         2.982     3.206     3.431     uVrms  <= 5        channel, VGA extracted
noise_ap           slow_cold  2.863     3.164     3.464     uVrms  <= 5        channel, VGA extracted
noise_ap           fast_hot   3.207     3.408     3.61      uVrms  <= 5        channel, VGA extracted
noise_lfp          tt         1.886     2.119     2.353     uVrms  <= 10       channel, VGA extracted
noise_lfp          slow_cold  1.868     2.17      2.473     uVrms  <= 10       channel, VGA extracted
noise_lfp          fast_hot   1.926     2.15      2.374     uVrms  <= 10       channel, VGA extracted
thd                tt         -69.21    -69.21    -69.21    dB     <= -40      channel, VGA extracted
thd                slow_cold  -68.03    -68.03    -68.03    dB     <= -40      channel, VGA extracted
thd                fast_hot   -66.21    -66.21    -66.21    dB     <= -40      channel, VGA extracted
band_low           tt         0.1027    0.1027    0.1027    Hz     <= 1        channel, VGA extracted
band_low           slow_cold  0.08053   0.08056   0.08059   Hz     <= 1        channel, VGA extracted
band_low           fast_hot   0.789     0.7892    0.7894    Hz     <= 1        channel, VGA extracted
band_high          tt         15274     16460     17646     Hz     >= 10000    channel, VGA extracted
band_high          slow_cold  14263     15349     16435     Hz     >= 10000    channel, VGA extracted
band_high          fast_hot   16421     17818     19216     Hz     >= 10000    channel, VGA extracted
gain_step1         tt         6.016     6.016     6.016     dB     5.5 to 6.5  extracted VGA
gain_step1         slow_cold  6.027     6.027     6.027     dB     5.5 to 6.5  extracted VGA
gain_step1         fast_hot   6.013     6.013     6.013     dB     5.5 to 6.5  extracted VGA
gain_step2         tt         6.004     6.004     6.004     dB     5.5 to 6.5  extracted VGA
gain_step2         slow_cold  6.059     6.059     6.059     dB     5.5 to 6.5  extracted VGA
gain_step2         fast_hot   5.989     5.989     5.989     dB     5.5 to 6.5  extracted VGA
gain_step3         tt         6.019     6.019     6.019     dB     5.5 to 6.5  extracted VGA
gain_step3         slow_cold  6.019     6.019     6.019     dB     5.5 to 6.5  extracted VGA
gain_step3         fast_hot   6.018     6.018     6.018     dB     5.5 to 6.5  extracted VGA
gain_step4         tt         6.017     6.017     6.017     dB     5.5 to 6.5  extracted VGA
gain_step4         slow_cold  6.017     6.017     6.017     dB     5.5 to 6.5  extracted VGA
gain_step4         fast_hot   6.016     6.016     6.016     dB     5.5 to 6.5  extracted VGA
gain_step5         tt         6.012     6.012     6.012     dB     5.5 to 6.5  extracted VGA
gain_step5         slow_cold  6.012     6.012     6.012     dB     5.5 to 6.5  extracted VGA
gain_step5         fast_hot   6.011     6.011     6.011     dB     5.5 to 6.5  extracted VGA
pm_lna             tt         75.08     75.1      75.8      deg    >= 60       channel, VGA extracted
pm_lna             slow_cold  79.79     79.8      81.66     deg    >= 60       channel, VGA extracted
pm_lna             fast_hot   67.18     67.21     67.94     deg    >= 60       channel, VGA extracted
pm_lna_cmfb        tt         92.25     93.74     94.2      deg    >= 60       channel, VGA extracted
pm_lna_cmfb        slow_cold  105.1     106       106.6     deg    >= 60       channel, VGA extracted
pm_lna_cmfb        fast_hot   75.41     78.11     78.48     deg    >= 60       channel, VGA extracted
pm_vga             tt         83.54     87.97     89.79     deg    >= 60       channel, VGA extracted
pm_vga             slow_cold  83.82     88.24     90.38     deg    >= 60       channel, VGA extracted
pm_vga             fast_hot   83.05     87.74     89.36     deg    >= 60       channel, VGA extracted
pm_vga_cmfb        tt         67.18     67.61     69.59     deg    >= 60       channel, VGA extracted
pm_vga_cmfb        slow_cold  70.7      71.11     72.98     deg    >= 60       channel, VGA extracted
pm_vga_cmfb        fast_hot   63.08     63.55     65.59     deg    >= 60       channel, VGA extracted
startup            tt         12.46     12.46     12.46     us     <= 100      channel, VGA extracted
startup            slow_cold  7.551     7.551     7.551     us     <= 100      channel, VGA extracted
startup            fast_hot   14.17     14.17     14.17     us     <= 100      channel, VGA extracted
offset_trim        tt         0.3446    5.551     12.12     mV     <= 30       channel, VGA extracted
offset_trim        slow_cold  1.306     4.823     10.9      mV     <= 30       channel, VGA extracted
offset_trim        fast_hot   0.03852   1.482     10.59     mV     <= 30       channel, VGA extracted
offset_raw         tt         4.338     89.48     211.2     mV     printed     channel, VGA extracted
offset_raw         slow_cold  1.672     87.24     218.6     mV     printed     channel, VGA extracted
offset_raw         fast_hot   7.052     91.89     208.3     mV     printed     channel, VGA extracted
dac_range          tt         0.1717    0.1717    0.1717           <= 0.25     channel, VGA extracted
dac_range          slow_cold  0.1682    0.1682    0.1682           <= 0.25     channel, VGA extracted
dac_range          fast_hot   0.1795    0.1795    0.1795           <= 0.25     channel, VGA extracted
comparator_offset  tt         1.582     1.582     1.582     mV     <= 3        schematic
comparator_offset  slow_cold  1.463     1.463     1.463     mV     <= 3        schematic
comparator_offset  fast_hot   1.899     1.899     1.899     mV     <= 3        schematic
cmrr               tt         94.4      101.5     108.5     dB     >= 60       channel, VGA extracted
cmrr               slow_cold  -         -         -         dB     >= 60       not run
cmrr               fast_hot   -         -         -         dB     >= 60       not run
power              tt         70.92     70.92     70.92     uW     <= 100      channel, VGA extracted
spike_train        tt         0.1532    0.1532    0.1532    dB     -1 to 1     channel, VGA extracted
function           tt         0.1612    0.1612    0.1612    dB     -1 to 1     channel, VGA extracted
function           slow_cold  -0.03156  -0.03156  -0.03156  dB     -1 to 1     channel, VGA extracted
function           fast_hot   0.1869    0.1869    0.1869    dB     -1 to 1     channel, VGA extracted
model_gain         tt         0.0185    0.0185    0.0185    dB     <= 0.5      model against the channel
model_gain         slow_cold  0.2255    0.2255    0.2255    dB     <= 0.5      model against the channel
model_gain         fast_hot   0.1688    0.1688    0.1688    dB     <= 0.5      model against the channel
logic_bench        tt         0         0         0                <= 0        logic around the model
logic_reset        tt         0         0         0                <= 0        logic around the model
flow_setup         tt         796.5     796.5     796.5     ns     >= 0        routed logic
flow_hold          tt         0.1       0.1       0.1       ns     >= 0        routed logic
flow_violations    tt         0         0         0                <= 0        routed logic
thd_gain           -          -         -         -         dB     <= -40      not run
thd_gain_code0     -          -         -         -         dB     <= -40      not run
noise_ap_slow_hot  slow_cold  3.481     3.781     4.081     uVrms  <= 5        channel, VGA extracted
psrr               tt         71.17     71.17     71.17     dB     >= 60       channel, VGA extracted
psrr               slow_cold  67.98     67.98     67.98     dB     >= 60       channel, VGA extracted
psrr               fast_hot   67.99     67.99     67.99     dB     >= 60       channel, VGA extracted
cmrr_electrode     tt         43.68     43.87     43.92     dB     printed     channel, VGA extracted
cmrr_electrode     slow_cold  -         -         -         dB     printed     not run
cmrr_electrode     fast_hot   -         -         -         dB     printed     not run
band_low_mismatch  tt         0.06873   0.1031    0.1374    Hz     <= 1        channel, VGA extracted
band_low_mismatch  slow_cold  0.05101   0.08031   0.1141    Hz     <= 1        channel, VGA extracted
band_low_mismatch  fast_hot   0.7235    0.7839    0.9074    Hz     <= 1        channel, VGA extracted
pedestal           tt         -3.249    0.529     4.573     mV     printed     channel, VGA extracted
pedestal           slow_cold  -2.189    0.5775    3.227     mV     printed     channel, VGA extracted
pedestal           fast_hot   -7.863    -2.366    4.732     mV     printed     channel, VGA extracted
gain_mid           tt         70.15     70.15     70.15     dB     69 to 71    channel, VGA extracted
gain_mid           slow_cold  69.96     69.96     69.96     dB     69 to 71    channel, VGA extracted
gain_mid           fast_hot   69.95     69.95     69.95     dB     69 to 71    channel, VGA extracted
pm_vga_block       tt         83.72     88.04     89.92     deg    >= 60       channel, VGA extracted
pm_vga_block       slow_cold  84.02     88.32     90.53     deg    >= 60       channel, VGA extracted
pm_vga_block       fast_hot   83.25     87.84     89.46     deg    >= 60       channel, VGA extracted
pm_vga_cmfb_block  tt         67.35     67.77     69.76     deg    >= 60       channel, VGA extracted
pm_vga_cmfb_block  slow_cold  70.94     71.34     73.21     deg    >= 60       channel, VGA extracted
pm_vga_cmfb_block  fast_hot   63.21     63.66     65.71     deg    >= 60       channel, VGA extracted
thd_vga_block      tt         -67.69    -66.18    -64.67    dB     <= -40      channel, VGA extracted
thd_vga_block      slow_cold  -67.71    -64.32    -60.92    dB     <= -40      channel, VGA extracted
thd_vga_block      fast_hot   -68.93    -67.87    -66.81    dB     <= -40      channel, VGA extracted
blanking           tt         0.158     0.158     0.158     ms     <= 1        channel, VGA extracted
=================  =========  ========  ========  ========  =====  ==========  =========================

.. end of results

4.2 Linear output range
----------------------------------------------------------------

VGA ports 1 and 2 are degenerated at gain codes 0 and 1, where each port
sees most of the output swing, and run undegenerated from code 2 up, so
the calibration at code 5 sees the ports as signed off. The table below
gives the largest differential output at 1 kHz at which the transistor
channel keeps THD at or below -40 dB, with the bench electrode and the
extracted VGA. Codes 1 to 5 were read from transients of the thd_gain
deck at stepped output levels (2 ms each, outside CI) on commit 56a4b8e,
before the filtered well and the replica on the outputs. Code 0 was read
again with them, from `make thd-level` on commit 300247f (levels of 0.3
to 1 Vpp in 0.1 V steps), and gives the highest level run at which THD
is -40 dB or less with the LNA pair and cascode in saturation at the
swing peak. A figure with ">=" is the highest level that was run.

======  ==========  ==========  ==========  ==========
Code    VGA gain    tt, Vpp     slow_cold   fast_hot
======  ==========  ==========  ==========  ==========
0       0 dB        0.9         >= 1.0      0.3
1       6 dB        >= 1.2      >= 1.2      0.77
2       12 dB       1.2         1.07        1.27
3 to 5  18 dB up    >= 1.6      >= 1.6      >= 1.6
======  ==========  ==========  ==========  ==========

The LNA sets the range at codes 0 and 1. At code 0 it must swing 0.25 V
a side, and at fast_hot its cascode leaves saturation near 0.1 V a side,
because the pair and its cascode share the pair's source-gate voltage;
the top of the swing is that voltage less two saturation voltages. In
`make thd-level` code 0 reads -41.0 dB at 0.9 Vpp and -37.8 dB at 1 Vpp
at tt, -52.3 dB at 1 Vpp at slow_cold, and -44.6 dB at 0.3 Vpp and
-38.9 dB at 0.4 Vpp at fast_hot, where from 0.5 Vpp up the cascode
leaves saturation at the peak (by 3.0 mV at 0.5 Vpp and 74.7 mV at
1 Vpp) and no THD is given. Code 0 has
the row thd_gain_code0, unmet and out of reach (design failures,
sections 6.1 and 7.4).
The VGA alone, driven through 1 kOhm a side, keeps THD at 1 Vpp at
-65.1, -62.9 and -67.4 dB at code 0 and -67.3, -67.0 and -69.0 dB at
code 1 (tt, slow_cold, fast_hot). Code 2 keeps the least margin of the
undegenerated codes. Its even harmonics grow when ports 1 and 2 sit at
different operating points: a port 3 imbalance that leaves 14 mV at the
output takes the VGA alone from -53.2 dB to -34.2 dB at code 2.

A calibrated channel always carries such an imbalance, because port 3
cancels the offset. `make thd-mismatch` (outside CI) therefore runs the
calibration transient on each of the ten tt mismatch samples and then,
in the same ngspice run and so on the same sample, THD at 1 Vpp at
codes 1 to 4 with the trim that the search found on static sources. The
table below summarises its record, doc/records/thd_mismatch.txt, which
lists every sample and was written on commit 31fec88 (the channel of
this datasheet), beside the nominal channel's thd_gain at tt from the
sign-off run of the same commit.

======  =============  ==========  ==========  ==========
Code    Samples read   Nominal     Best, dB    Worst, dB
======  =============  ==========  ==========  ==========
1       10             -53.5       -58.1       -39.4
2       10             -46.1       -42.8       -27.7
3       10             -56.0       -56.1       -37.7
4       10             -63.0       -65.3       -44.8
======  =============  ==========  ==========  ==========

Every sample printed a figure at every code. Code 2 misses -40 dB in
nine of the ten samples, by 0.3 dB (sample 6) to 12.3 dB (samples 1 and
9), code 1 misses in sample 1 by 0.6 dB, and code 3 in samples 1 and 9
by 2.3 dB and 1.5 dB, while code 4 holds in every sample. The trimmed
output offset at codes 2 to 4 is within 5.2 mV in every sample, so the
loss does not come from an output sitting off its centre. No sign-off
row holds THD under mismatch; the miss stands in signoff/pending
(thd_trimmed). The one attempt at the VGA, ports 1 and 2 at W/L 3/6,
read -41.8 dB to -43.9 dB at code 2 on the three worst samples of the
earlier record but took dac_range to 0.310, and was taken out (Annec
design failures, section 7.3).

A trim found at code 5 leaves the offset below at codes 0 and 1, which
the output sees at a gain of one or two. It was taken from operating
points of the channel with VMOSR and HALF low, the trim found by a
successive approximation on the output sign at code 5 (the better of the
last code and the one above it), on the dac_range samples of commit
56a4b8e.

==========  =======  ======================  ======================
Corner      Samples  Code 0, sigma / worst   Code 1, sigma / worst
==========  =======  ======================  ======================
tt          10       4.60 / 9.59 mV          4.81 / 10.22 mV
slow_cold   5        3.39 / 4.40 mV          3.66 / 4.73 mV
fast_hot    5        2.35 / 3.60 mV          2.60 / 4.02 mV
==========  =======  ======================  ======================

Untrimmed, the same tt samples read 24.3 mV sigma (55.7 mV worst) at
code 0 and 29.1 mV sigma (66.7 mV worst) at code 1.

4.3 Electrode loading
----------------------------------------------------------------

The channel loads the electrode with the input capacitance below,
measured at 1 kHz from the electrode current at gain 5 with the 0.5 pF
of routing taken off. The single-ended drive of the bench splits into a
differential half, which sees Cs against the OTA's virtual ground, and a
common-mode half, which sees Cs in series with the input pair's gate,
so the capacitance is near half of Cs. The figures come from
`make records` on commit 6e35480 (2026-12-21, schematic with the
extracted VGA).

=========================  =========  =========  =========
Figure                     tt         slow_cold  fast_hot
=========================  =========  =========  =========
Input capacitance, pF      5.18       5.83       4.41
LNA supply current, uA     10.78      10.22      11.32
=========================  =========  =========  =========

The gain from the electrode depends on its double-layer capacitance,
which forms a divider with the channel's input. The table below gives
the mid-band gain at 1 kHz and gain 5 against the nominal 70 dB, from
the same run.

=========================  =========  =========  =========
Double layer               tt         slow_cold  fast_hot
=========================  =========  =========  =========
10 pF                      66.72 dB   66.23 dB   66.90 dB
30 pF                      69.12 dB   68.82 dB   69.05 dB
98 pF (bench electrode)    70.14 dB   69.94 dB   69.94 dB
300 pF                     70.46 dB   70.30 dB   70.23 dB
1 nF                       70.58 dB   70.43 dB   70.33 dB
=========================  =========  =========  =========

4.4 Noise
----------------------------------------------------------------

The input-referred noise density below is taken from .noise at tt and
gain 5 with the electrode's own noise excluded (noise bench, `make
plots` on the circuits of commit 31fec88). ngspice devices are silent in transient, so every noise figure
comes from .noise.

.. image:: plots/noise_density.png
   :width: 70%

The table below gives the input-referred noise at every gain code, in
uVrms with the electrode's own noise excluded, from the noise bench
(`signoff sim signoff/annec.toml noise --at gain=0,1,2,3,4,5` at each
corner, and on the slow_cold corner with `--at temp=70`, commit 31fec88,
outside CI). The last column is slow transistors with high passives at
1.71 V and 70 C, the crossing where codes 0 and 1 are noisiest. The
sign-off rows hold codes 0 and 5 at the three corners (noise_ap) and
codes 0 and 1 at that crossing (noise_ap_slow_hot). Codes 0 and 1
degenerate the VGA's ports, which divides their transconductance by
about five and three, so the noise of the first stage's sinks and port
tails behind them is referred through the smaller figure; from code 2
up the ports are whole and the noise is the LNA's.

======  ================  ================  ================  ================
Code    tt, AP / LFP      slow_cold         fast_hot          ss, 1.71 V, 70 C
======  ================  ================  ================  ================
0       3.43 / 2.35       3.46 / 2.47       3.61 / 2.37       4.08 / 2.84
1       3.13 / 2.04       3.06 / 2.07       3.34 / 2.07       3.48 / 2.23
2       2.98 / 1.89       2.86 / 1.87       3.21 / 1.93       3.19 / 1.92
3       2.98 / 1.89       2.86 / 1.87       3.21 / 1.93       3.19 / 1.92
4       2.98 / 1.89       2.86 / 1.87       3.21 / 1.93       3.19 / 1.92
5       2.98 / 1.89       2.86 / 1.87       3.21 / 1.93       3.19 / 1.92
======  ================  ================  ================  ================

AP is the action-potential band, 300 Hz to 10 kHz (noise_ap, at most
5 uVrms), and LFP the local-field-potential band, 1 Hz to 300 Hz
(noise_lfp, at most 10 uVrms). Code 0 keeps 0.92 uVrms of margin with
slow transistors at 70 C and 1.39 uVrms at fast_hot, against 1.79 uVrms
at code 2 at fast_hot.

The noise efficiency factor is NEF = Vn sqrt(2 I / (pi Ut 4kT BW)), with
the noise Vn from 300 Hz to 10 kHz of section 4.1 and BW = 9.7 kHz. With
the LNA's own supply current of section 4.3 it is 3.8 at tt (2.98 uVrms,
10.78 uA), and with the whole channel's current of 39.4 uA it is 7.3.

4.5 Pass band and gain steps
----------------------------------------------------------------

The pass band at gain 5 and the channel gain at every GAIN code come
from the passband bench at tt with the extracted VGA (`make plots` on
the circuits of commit 31fec88).

.. image:: plots/passband.png
   :width: 70%

.. image:: plots/gain_steps.png
   :width: 70%

The gain steps are those of the channel without mismatch. Under mismatch
the step from code 1 to code 2 spreads, because ports 1 and 2 are
degenerated at codes 0 and 1 only, and it can leave 6 dB +- 0.5 dB.

4.6 Chain resistance
----------------------------------------------------------------

The chain resistance below is the sum of 1/gds of the four N-side
devices at their operating point, without the junctions to the well,
from the passband bench at gain 5 in the sign-off run of commit 31fec88. The
resistance that the lower band edge implies, 1/(2 pi f Cf) with the
nominal Cf of 90.6 fF, is given beside it. At 70 C the junctions to the
well dominate.

===========  ===================  ===================  ==================
Corner       From the devices     From the band edge   Lower band edge
===========  ===================  ===================  ==================
tt           17.3 TOhm            17.1 TOhm            0.103 Hz
slow_cold    17.8 TOhm            21.8 TOhm            0.081 Hz
fast_hot     17.9 TOhm            2.2 TOhm             0.789 Hz
===========  ===================  ===================  ==================

4.7 Spike train
----------------------------------------------------------------

The plot below shows a 100 uV spike train through the calibrated
channel at 70 dB, from the spikes bench at tt (`make demo` on commit
96556f4, schematic with the extracted VGA).

.. image:: plots/spikes.png
   :width: 70%

4.8 Supply and common-mode rejection
----------------------------------------------------------------

The input pair's wells sit on their own node, filtered from VDD: a
sub-threshold pull-up of about 0.65 GOhm whose gate copies a replica of
picoamperes, with 5 pF to the tail, so the well follows the tail at
signal frequencies and the supply's ripple stays off the OTA gates,
while it holds within 5 mV of VDD at DC and keeps the pair's reverse
body bias. Two start-up diodes from VDD and a small switch to VDD while
the chains are in reset bring it up with the supply. The table below
gives the rejection of supply ripple, the differential output for a
ripple on VDD referred to the electrode through the channel's own gain,
while the channel records at maximum gain with the bench electrode. It
is a small-signal figure, so 10 mV of ripple reads as 10 mV divided by
the rejection at the electrode. The rows come from the psrr bench in the
sign-off run of section 4.1 (commit 31fec88).

==========================  =========  =========  =========
Supply rejection            tt         slow_cold  fast_hot
==========================  =========  =========  =========
At 1 kHz (psrr row)         71.2 dB    68.0 dB    68.0 dB
At 100 Hz                   52.4 dB    53.8 dB    49.9 dB
Well below VDD              0.06 mV    0.004 mV   4.8 mV
==========================  =========  =========  =========

Below about 1 kHz the well's filter lets more ripple through, so the
rejection falls towards 100 Hz: 1 mV of 100 Hz ripple on VDD reads as
about 3 uV at the electrode at fast_hot. With the wells tied to VDD (the
planted fault of the sign-off run) the same bench reads 43.9 dB to
45.3 dB at 1 kHz.

Two common-mode figures are given, at 1 kHz and maximum gain over ten
mismatch samples at tt. The cmrr row drives one common-mode source onto
both input pins through equal 14 kOhm resistors and so measures the
channel itself. The electrode figure moves the bath against VCM with the
bench electrode in place, which reaches ELN directly and ELP through the
98 pF double layer against the channel's common-mode input capacitance,
so the electrode divider sets it.

==========================  ==========================================
Common-mode rejection       tt, ten samples
==========================  ==========================================
Channel (cmrr row)          94.4 dB to 108.5 dB
Bench electrode             43.7 dB to 43.9 dB
==========================  ==========================================

Every sample prints both figures. The channel's own rejection is set by
mismatch, the electrode figure by the divider alone, which is why it
hardly moves between samples.

5. Model
================================================================

The real-number model annec_channel (model/annec_channel.sv) follows
the channel's equations with a fixed time step of 100 ns and runs in
Icarus Verilog. The LNA gain is the design equation::

    A_LNA = (Cs / Cf) x |T / (1 + T)| x Cdl / (Cdl + Cp + Cin)

with Cs = 10.004 pF and Cf = 90.6 fF held as constants, so that a drawn
capacitor that differs from the design shows up as a gain error. The
loop gain T and the input capacitance Cin, the band edges, the chain's
nonlinearity, the VGA's gain, band edge and DC transfer at every code,
the DAC step and HALF, and the noise while recording and in reset are
read from block runs of the corner on the sign-off netlist, with the
extracted VGA. The comparator noise is an estimate: the input pair's
white noise from .noise, with its drains near VDD as at the start of
integration, over the noise bandwidth 1/(2 T) of its integration time
T from a transient of the comparator. The model's equations, its
interface and the block runs are described in the model records
(Annec channel model and its records, sections 1 and 2).

The table below compares the model with the transistor channel at 1 kHz
and maximum gain, from the model bench of the sign-off run of commit
f95160b (2026-12-21). The transistor figures come from the schematic
with the extracted VGA. The row model_gain holds the magnitude of the
difference to 0.5 dB.

==========================  ==========  ==========  ==========
Figure                      tt          slow_cold   fast_hot
==========================  ==========  ==========  ==========
Model gain, dB              70.156      70.167      69.780
Transistor gain, dB         70.137      69.942      69.944
Gain error, dB              0.020       0.225       0.163
LNA equation, dB            40.088      40.100      39.708
LNA on transistors, dB      40.044      39.841      39.871
==========================  ==========  ==========  ==========

With both LNA feedback capacitors drawn at twice their area, the model
keeps the design's 70 dB while the transistors fall by 6 dB, so the row
fails, as the planted fault of that slip requires.

The model carries two records too long for the transistors. The THD
record runs from 1 Hz to 5 kHz at every gain code at the linear range of
section 4.2 (`make model-thd`, tt parameters of commit b4daeb3). THD is
-40.4 dB at worst, at code 0 and 0.15 Vpp, and -63.8 dB at worst at
30 dB and 1 Vpp. The chain's nonlinearity adds at most 0.1 dB at 1 Hz.

.. image:: plots/model_thd.png
   :width: 70%

The calibration record runs annec_cal around the model over 1,000 seeds
at each corner, with offset spreads from 16 mismatch runs of the blocks,
the release pedestal from 16 runs of the pedestal deck, the comparator's
noise and the channel noise in reset (`make model-calibration`, commit
54b3512). The table below gives its figures after the release against
the specification's 30 mV.

==========================  ==========  ==========  ==========
Figure                      tt          slow_cold   fast_hot
==========================  ==========  ==========  ==========
Worst residual              21.3 mV     19.8 mV     24.7 mV
Residual sigma              7.2 mV      7.3 mV      7.9 mV
Pedestal sigma              3.08 mV     2.09 mV     4.72 mV
Seeds over 30 mV            0           0           0
Comparator noise estimate   0.70 mVrms  0.62 mVrms  0.82 mVrms
Reset noise at comparator   2.7 mVrms   2.7 mVrms   2.8 mVrms
Codes moved by a spike      0 of 100    0 of 100    0 of 100
==========================  ==========  ==========  ==========

A 100 uV spike that fires during the search moves no code, because the
LNA in reset has no gain in band. The same search run in the recording
state ended 342 mV off at the output in the model (tt, one seed).

.. image:: plots/calibration_residual.png
   :width: 70%

6. Calibration logic
================================================================

annec_cal (rtl/annec_cal.sv) is the binary search of section 3.2, with
its ports in section 2. It has 24 flip-flops after synthesis.

6.1 Logic bench and reset test
----------------------------------------------------------------

The logic bench (benches/annec_cal_tb.sv) runs annec_cal in Icarus
around the model at its tt parameters. It runs 584 searches with offsets
from four codes below the DAC range to four codes above it, four at
each code, and four far beyond either end, once without noise and once
with 1 mVrms at the comparator and 0.3 mVrms of channel noise. A final
code passes when it equals the model's right code, or lies one code away
while zero lies within four noise sigmas plus a tenth of a step of the
rounding boundary between the two codes. The bench also checks every
bit against the majority of its three decisions, three CKC pulses a bit
at SETTLE and GAP cycles, HALF high during the search only, and the
search length. The reset test (benches/annec_cal_reset_tb.sv) holds
rst_n low with every other input unknown or toggling, releases it with
the clock running, and counts outputs that are unknown or floating.

The table below gives the figures of the logic bench in the sign-off run
of commit f95160b (2026-12-21).

==========================  ==========
Figure                      Value
==========================  ==========
Searches                    584
Code misses                 0
Decision misses             0
Sequence misses             0
logic.failures              0
logic.unknown_outputs       0
==========================  ==========

With the comparator decision inverted in the search (the planted logic
fault), the bench reports 1,168 failures.

6.2 Implementation
----------------------------------------------------------------

annec_cal is taken through the stock OpenROAD flow on the sky130hd cells
by flow/run.sh (`make flow`), from the same source. The flow is
constrained at 1 MHz, four times the operating clock, and every delay is
derated by 5% at both corners. The kit has no
Liberty views at 1.71 V or 1.89 V, so the slow corner uses
sky130_fd_sc_hd__ss_100C_1v60 and the fast corner
sky130_fd_sc_hd__ff_n40C_1v95, each beyond the channel's range. The
routed block is 66.4 um square. The flow result (annec_cal in the stock
flow, sections 2 and 3) gives the constraints and the count of
violations. The table below gives the worst slack at each corner from
the flow's own reports in the sign-off run of commit f95160b.

==========================  ==========  ==========
Figure                      Slow        Fast
==========================  ==========  ==========
Setup slack                 796.19 ns   798.81 ns
Hold slack                  0.50 ns     0.18 ns
Violations                  0           0
==========================  ==========  ==========

The worst hold path is the removal check from rst_n to a trim
register.

.. image:: plots/annec_cal_layout.png
   :width: 40%

7. Blocks
================================================================

7.1 LNA
----------------------------------------------------------------

The OTA is a telescopic cascode with a pfet_01v8_lvt input pair of
400 um2 a device (w = 200, l = 2) at about 4 uA each, lvt PMOS cascodes,
NMOS cascodes and NMOS loads of three 20 um gates in series. The wells
of the input pair sit on a node filtered from VDD (section 4.8), within
5 mV of VDD at DC. The reverse body bias raises the pair's
source-gate voltage most at fast_hot, where its source sits furthest
below VDD, so that the pair and its cascode keep about 100 mV of
drain-source margin at every corner. A triode CMFB holds the output
common mode at VCM against a one-sixteenth replica. Cs is 10 pF and Cf
is 90.6 fF of MIM on each side, which makes up the electrode's divider
(98 pF against 10.5 pF), so that the gain from the electrode is 40 dB at
tt. Each output carries 3.3 pF of MIM in series with 0.86 MOhm of
res_high_po, which sets the upper band edge and a zero near 60 kHz that
holds the loop margin while the pseudo-resistors turn off.

Each Cf is shunted by four pfet_01v8_lvt (w = 0.42, l = 1) in series.
Each chain sits in one n-well tied to its own side's LNA output, so that
the junctions inside the chain sit near zero bias and the well's current
to the substrate comes from the OTA output. The inner diffusions are
shared and carry no contact, which keeps their sidewall conductance
below that of a chain device at 70 C.

A weakly inverted device at zero drain-source voltage has a resistance
of Ut over its forward current, so the chain resistance is set by a
current. The gate driver makes a replica current of about 10 pA at tt
from IB through unit mirrors and passes it through 1024 units of the
chain device, 512 on each LNA output. Each half's sources and well
reach its output through 4 MOhm of res_high_po, so the replica follows
the outputs' own common mode, as the chains do, and not VCM. A
transconductor and a 2 MOhm res_high_po set the replica's gate, which
carries 6 pF of MIM and stays biased in every state. The
chain gates follow it through a current-limited switch into 0.58 pF,
which gives a ramp of about 140 us, and an nfet of their own pulls them
to VSS while VMOSR is low. The ramp sets the release pedestal, the
unequal channel charge that the chains leave on Cf as they turn off
(section 3.2). Threshold and temperature move the replica and the chains together.

7.2 VGA
----------------------------------------------------------------

The first stage is a folded cascode summing three NMOS pairs: port 1
from the LNA and port 2 from the ladder taps (w = 8, l = 2, 1 uA a
device), and port 3 from the DAC (w = 1.2, l = 8, gm/Id near 9, 0.3 of
the port 1 transconductance). The folded branches are fed by nine
pfet_01v8_lvt fingers of W/L = 2/4 a side, 4.2 uA to 4.4 uA in all
over the corners, and every other
source on IB, the master included, uses the same finger, so that the
ratios hold over the corners. The area of these sources sets most of the
VGA offset. The second stage is a 5 uA common-source stage a side with 2.2 pF Miller capacitors and 14 kOhm nulling resistors.
A ladder of 64 res_high_po units of 10.1 kOhm runs from OUTP to OUTN, and
transmission gates select the taps 32, 16, 8, 4, 2 or 1 units from the
centre through a decoder of transistors. The CMFB amplifier compares the
ladder centre with VCM and drives the first-stage sinks, so that one
common-mode loop runs through both stages. A 0.5 pF MIM from each
output to the ladder centre holds the common-mode margin at high gain.
The port tails, their master and port 3's tail are built from one
nfet_01v8 finger of W/L = 2/4 and 0.5 uA, two a port side, and the
sinks are seven fingers of W/L = 1/4 a side: at codes 0 and 1 their
flicker noise is referred to the input through the degenerated ports,
and a tail's noise then leaves mostly as a differential current. The
CMFB amplifier runs at 2 uA into four diode fingers a side, so the
sinks run at 1.75 times a diode and the diodes keep the pole at the
sinks' gates above the common-mode loop's crossover.

Ports 1 and 2 have one 1 uA tail a side. At gain codes 2 to 7 a switch
of about 0.2 kOhm joins the two sources of each pair, which leaves the
pairs' transconductance within 0.3 % of a joined tail, so the offset and
the DAC range at the calibration's code 5 are those of undegenerated
ports. At codes 0 and 1 the switch opens and a chain of four triode
nfet_01v8 devices (w = 0.42, l = 7, 90 kOhm to 99 kOhm each over the
corners) joins the sources, which divides the transconductance by about
five at code 0. At code 1 two switches short the outer devices, which
divides it by about three. Both ports are switched alike, so that their
distortion still cancels. The chains stay on at every code, so that their
inner nodes are never held by leakage alone.

The VGA core is drawn by layout/annec_vga.py (`make layout`) and
occupies 317.1 um by 210.9 um (66,862 um2) with 197 devices. The three input pairs are
split into half-width fingers that share one centroid, the CMFB pair is
laid out ABBA, and the ladder alternates P and N units with two dummies
at each end. Wires run on computed met1 tracks in channels between the
device rows, with met2 stubs and side spines, and no router. Every
channel figure in section 4 simulates the netlist that Magic extracts
from this drawing, whose wiring capacitors add up to 3.04 pF.

.. image:: plots/annec_vga_layout.png
   :width: 60%

The linear output range at each gain is given in section 4.2.

7.3 DAC
----------------------------------------------------------------

Sixty-three unit sources of pfet_01v8_lvt (w = 1, l = 20) under
self-cascodes of w = 1, l = 1 are grouped as binary bits and steered by
TRIM to one of two 22.5 kOhm res_high_po loads returning to VCM. A 64th
unit is steered to the N load while HALF is high. The unit current is
47.6 nA, one twenty-first of the 1 uA bias. The half range referred to
port 1, the output half range over the VGA gain of 30 dB, is about
20 mV at tt and 19 mV at fast_hot, near five sigma of the untrimmed
offset at tt.

7.4 Comparator
----------------------------------------------------------------

A StrongARM with an nfet_01v8 input pair of 8 um2 a device (w = 4,
l = 2), PMOS reset devices and a NAND SR latch behind a pair of inverters
on each side. It draws only leakage while CKC is low.

7.5 Bias
----------------------------------------------------------------

Self-cascode NMOS stacks (w = 4, l = 4 over w = 2, l = 16) with their
gates on IBIAS sink 1 uA from each of the LNA, VGA and DAC. Each block
makes its own bias voltages from that current. Nothing in the channel is
self-biased.

8. Verification
================================================================

Every row of the specification has one ngspice deck under benches/, run
by the sign-off tool at tt, slow_cold and fast_hot. Each deck drives the
channel through the bench model: a 25 um Pt electrode with 98 pF of
double layer, 10 GOhm of charge transfer, 14 kOhm of spreading resistance
and a 0.2 V half-cell offset, a 1 kOhm reference electrode holding the
bath at VCM, 0.5 pF of routing on each input, 1 pF on each output, and
bench sources behind their own impedance. The electrode resistors are
silent, so noise figures exclude the electrode. TRIM, HALF and CKC are
driven through sky130_fd_sc_hd__buf_2 cells, and CMP is read through one.
Every bench sets gmin to 1e-15 S.

Each bench checks its operating point and prints no figure when the LNA
inputs are more than 5 mV off the LNA output common mode, when the LNA
input pair or its cascode keeps less than 31 mV of drain-source margin
(the output swing at 18 dB), or when the comparator latch sits between
20% and 80% of VDD. Where a figure is taken from an operating point at
the nominal VMOSR, the bench reaches it as the chip does, from the
reset state with VMOSR at VSS, where the chains hold every node: the
reset state's solution is handed on as nodesets along two paths, one
with the OTA gate nodes at 0.9 V and one with every node from the reset
state, at a reltol of 1e-4, and the bench prints no figure when the VGA
output or either LNA output differs between them by more than 1 mV, or
when any value read is not a number. After the sign-off run, the run
prints for each bench with mismatch samples how many sample runs
printed no figure. The THD decks also read the pair and cascode
margins over the last period and print no figure when either falls below
zero at the swing peak. Transient benches pulse CKC once at 2 us and
check the latch afterwards. Small-signal benches cannot take a pulse, so
they hold the latch in the state that a pulse leaves.

The calibration, function and spike benches run annec_cal in Verilator
through d_cosim. They start from the operating point with VMOSR at VSS,
run the logic clock at 250 kHz only during the search, and release
VMOSR at 400 us. The calibration bench, whose transient steps at most
1 us, takes the clock as a gated sine; the function and spike benches,
which step up to 5 us after the search, take it as a pulse source, whose
edges are breakpoints, so that the solver cannot step over a clock edge.
The offset after calibration is the differential output averaged from
560 us to 590 us, after the pseudo-resistor gates have settled. The P-side chain well leaks a tenth more than its kit
junction throughout. The offset before trim is read at code 100000 with
HALF high before the first decision.

The four phase margins come from Middlebrook's double injection. The
stability bench is run by tools/loopbreak.py, which moves the gates of
the loop's input devices onto new nets in a copy of the sign-off
netlist, so that the deck can join them again through its injection
sources. The VGA devices are found by the net on their gate, which also
finds the fingers of the extracted netlist. The differential and
common-mode loops are opened in the same two AC runs and told apart by
symmetry. The LNA margins are the worst over reset and six states along
the release, in which the bench holds the pseudo-resistor gates at 0.25,
0.4, 0.55, 0.7, 0.85 and 1 times the replica gate voltage.

The VGA core is signed off on its own as a drawn block: zero DRC errors
in Magic's full rules and the kit's KLayout deck, an LVS match, and its
gain steps on the extracted netlist at every corner. Each block's
shortest bench was also run outside CI at the crossings of the
specified ranges (`make crossings`), and its table is kept on the
Crossings page.

The real-number model in model/ takes its parameters from block runs of
each corner and agrees with the transistor channel's gain at 1 kHz
within 0.23 dB at every corner (bench model). It carries the THD sweep
over gains and the calibration over 1,000 seeds a corner, both outside
CI, which "Annec channel model and its records", sections 3 and 4, give
with their runs.

The model bench runs the block decks of the model at every corner on
the sign-off netlist, runs the model in Icarus and compares its gain
with the transistor channel. The logic bench and the reset test run in
Icarus, and the flow bench runs the stock OpenROAD flow and reads its
reports.

Five faults are planted by patches in tests/faults/ and must each fail a
row: both LNA feedback capacitors at twice their area (function, and
model_gain, because the model holds the design's capacitors), both VGA
Miller capacitors at a quarter of their area, in the schematic and the
drawing (pm_vga), one ladder unit drawn at half length (the gain step of
the extracted VGA), and the comparator decision inverted in annec_cal
(logic_bench). Every one was caught in the sign-off run of commit
f95160b.
