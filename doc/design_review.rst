================================================================
Annec design review
================================================================

The plan of the channel was reviewed before design by readers who had
only the requirements and the plan, and who worked concrete cases by
hand. A second reading of the plan added three cases. This page keeps
every finding, the fix that the plan or the design carries, and the row
or run that covers it. Figures are schematic figures from the sign-off
run named in section 3.

1. First review
================================================================

The table below lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, today's figure
   * - R1
     - ss, 1.71 V, 0 C: a pfet_01v8 input pair needs about 1 V of
       source-gate voltage at an input common mode of 0.9 V, so its
       source would sit above the supply, and pfet_01v8 pseudo-resistors
       would not turn on at VMOSR = VSS.
     - fatal
     - Input pair and pseudo-resistors in pfet_01v8_lvt.
     - band_high and function at slow_cold, and the LNA input check in
       every bench with the LNA. Today band_high is 14.6 kHz at tt and 16.3 kHz at fast_hot and function is -0.06 dB at slow_cold. At slow_cold and the nominal VMOSR the input check fails (inputs 19 mV to 1.24 V off), which is listed under the pseudo-resistor bias.
   * - R2
     - noise_ap at fast_hot: the flicker of a 100 um2 pfet put the first
       noise budget above 5 uVrms, and the NMOS loads were missing.
     - serious
     - Input devices of 400 um2 (w = 100, l = 4), Cs = 10 pF, loads of
       three 20 um gates in series.
     - noise_ap at every corner. Today 3.55 uVrms at tt and 4.10 uVrms at fast_hot. slow_cold fails its input check.
   * - R3
     - band_low at fast_hot: gmin of 1e-12 S across each junction and
       the junction leakage shunted a pseudo-resistor that needs more
       than 1.6 TOhm.
     - fatal
     - Cf near 100 fF (90.6 fF), four-device stacks with each well on
       its own source and its junctions drawn, gmin = 1e-15 S in every
       bench with the LNA.
     - band_low at fast_hot, raw offset at fast_hot. Today band_low is 0.14 Hz at tt and 56.7 Hz at fast_hot, a miss listed in pending. At a fixed VMOSR the chain resistance moves by about four decades over the corners.
   * - R4
     - VGA operating point: a CMFB that drove only the second-stage
       loads left the folded-cascode outputs free to run to a rail.
     - fatal
     - The CMFB amplifier drives the first-stage sinks, so one
       common-mode loop runs through both stages.
     - startup and pm_vga_cmfb at every gain. Today startup is 22.5 us at worst (limit 100 us) and pm_vga_cmfb 71.6 deg at worst.
   * - R5
     - dac_range at fast_hot: the DAC half range fell below four sigma
       of the untrimmed offset with res_high_po 13% low, and port 3 was
       missing from the offset budget.
     - serious
     - Half range of at least 20 mV at port 1 (27.7 mV at tt), port 3
       at gm/Id of about 9, range taken from codes 0 and 63.
     - dac_range at every corner. Today the sigma of raw_to_range is 0.21 at worst (fast_hot), against 0.25.
   * - R6
     - offset_trim at slow_cold: a sign-only search leaves up to one
       step, and binary carries add their own error.
     - serious
     - HALF adds half a step during the search, DAC units of 20 um2.
     - offset_trim at every corner. Today the residual held after the search is within 10.1 mV (tt), 18.6 mV (slow_cold) and 11.1 mV (fast_hot), but offset_trim misses for the reasons of R7 and S1.
   * - R7
     - function and offset_trim: a search right after the VMOSR release
       trims a pedestal that decays over seconds.
     - serious
     - The search runs with VMOSR at VSS and VMOSR then ramps to its
       nominal value over 20 us.
     - offset_trim after the release ramp in the calibration bench.
       The case still holds in part. The release moves the output by up to 62 mV at tt for ramps of 20 us, 100 us and 400 us alike, so offset_trim misses (156.9 mV at tt) and is listed in pending.
   * - R8
     - Gain code 0 at 1 Vpp: each DDA port sees the whole output swing
       and compresses beyond about 0.2 Vpp.
     - serious
     - The datasheet states the linear range at each gain.
     - thd at maximum gain. Today thd is -67.2 dB at tt and -59.0 dB at fast_hot. The linear range is about 0.5 Vpp at code 0 and above 1 Vpp from code 2 (VGA bench at tt).
   * - R9
     - power at tt with CKC low from the start: the NAND latch keeps its
       symmetric operating point in a noiseless transient.
     - serious
     - Every transient bench pulses CKC once and checks the latch
       afterwards. Small-signal benches hold the latch in the state a
       pulse leaves.
     - power, and the latch state printed by the calibration bench.
       Today power is 67.3 uW and the latch reads within 5 mV of a rail after the pulse in every transient bench.
   * - R10
     - The whole sign-off run: the CPU table left out the planted faults,
       and a function bench that waits for the LNA after release would
       run for hours.
     - serious
     - function, spikes and calibration start from the operating point
       with VMOSR at VSS and run the logic clock only during the search.
     - .ci/run prints the wall time of the sign-off run. Today the whole sign-off run takes 986 s on 8 cores.

2. Second review
================================================================

The table below lists the three cases of the second reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, today's figure
   * - S1
     - offset_trim at fast_hot: the well of each pseudo-resistor leaks
       to the substrate through a junction that no netlist held. At the
       nominal VMOSR a leakage difference of 1 fA between the sides moves
       the channel output by tens of mV over R Cf, far beyond any
       transient.
     - serious
     - Every pseudo-resistor well carries the kit's well junction with
       its drawn area. The calibration bench adds the drift between
       operating points at VSS and at the nominal VMOSR, with a tenth more
       well area on the P side, to the transient residual.
     - offset_trim. The case holds: the drift at the nominal VMOSR reaches 129 mV at tt, and offset_trim is listed in pending.
   * - S2
     - pm_lna in reset and calibration: with VMOSR at VSS the turned-on
       pseudo-resistor puts a pole near 20 kHz and leaves about 10
       degrees, and no stability run covered that mode.
     - serious
     - The output load capacitor of the LNA has 0.86 MOhm of res_high_po
       in series, a zero near 60 kHz.
     - pm_lna, taken as the worst margin at VMOSR = VSS, on the release
       ramp and at the nominal value. Today pm_lna is 75.4 deg at tt and 70.0 deg at fast_hot, worst on the ramp (about 0.5 V). slow_cold fails at the nominal VMOSR.
   * - S3
     - The search took one decision a bit while the noise check assumed a
       majority of three. VGA and DAC noise at the output is about
       2.6 mVrms, which adds 8 mV at three sigma.
     - serious
     - annec_cal takes three decisions a bit, GAP cycles (10 us) apart,
       and keeps the majority.
     - The model's noise check is not built yet and stands in the
       pending list.

3. Figures
================================================================

Every figure above is a schematic figure from the sign-off run of commit
5ad9f00 (`signoff run signoff/annec.toml`, 2026-12-20), except the linear
range of R8 and the ramp trials of R7, which come from the VGA block
bench and from the calibration deck of sample 3 at tt rerun with longer
ramps.
