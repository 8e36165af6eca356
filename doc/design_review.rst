================================================================
Annec design review
================================================================

The plan of the channel was reviewed before design by readers who had
only the requirements and the plan, and who worked concrete cases by
hand. A second reading of the plan added three cases, a review of the
first transistor cut seven more, a review of the signed-off channel
eight, a reading of the plan revised for them five, a review of the
repairs seven, and a reading of the work orders that followed three that
concern this channel. This page keeps every
finding, the fix that the plan or the design carries, and the row or run
that covers it. Today's figures come from the sign-off run named in
section 7. Channel figures simulate the extracted VGA with every other
block as a schematic.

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
       the noise, passband, psrr, cmrr, dac_range and stability benches.
       Today band_high is 14,263 Hz (gain 5)
       and function -0.03 dB at slow_cold, and the input check passes
       at every corner.
   * - R2
     - noise_ap at fast_hot: the flicker of a 100 um2 pfet put the first
       noise budget above 5 uVrms, and the NMOS loads were missing.
     - serious
     - Input devices of 400 um2 (now w = 200, l = 2), Cs = 10 pF, loads
       of three 20 um gates in series.
     - noise_ap at every corner. Today 2.98 uVrms at tt,
       2.86 at slow_cold and 3.21 at fast_hot at gain 5, and 3.43, 3.46
       and 3.61 uVrms at gain 0, where the degenerated VGA ports (D1)
       add their own noise.
   * - R3
     - band_low at fast_hot: gmin of 1e-12 S across each junction and
       the junction leakage shunted a pseudo-resistor that needs more
       than 1.6 TOhm.
     - fatal
     - Cf near 100 fF (90.6 fF), four-device chains with their junctions
       drawn, gmin = 1e-15 S in every bench with the LNA. The chains are
       now biased by the replica driver of C1.
     - band_low at every corner. Today 0.103 Hz at tt,
       0.081 Hz at slow_cold and 0.789 Hz at fast_hot.
   * - R4
     - VGA operating point: a CMFB that drove only the second-stage
       loads left the folded-cascode outputs free to run to a rail.
     - fatal
     - The CMFB amplifier drives the first-stage sinks, so one
       common-mode loop runs through both stages.
     - startup and pm_vga_cmfb at every gain. Today startup is
       14.2 us at worst (limit 100 us) and pm_vga_cmfb
       63.1 deg at worst.
   * - R5
     - dac_range at fast_hot: the DAC half range fell below four sigma
       of the untrimmed offset with res_high_po 13% low, and port 3 was
       missing from the offset budget.
     - serious
     - Half range of at least 20 mV at port 1, port 3 at gm/Id of about
       9, range taken from codes 0 and 63. The VGA's folded sources were
       later enlarged, because they had set most of the offset.
     - dac_range at every corner. Today the sigma of raw_to_range is
       0.180 at worst (fast_hot), against 0.25, and 0.172 at tt, where
       the half range was sized near five sigma (E3).
   * - R6
     - offset_trim at slow_cold: a sign-only search leaves up to one
       step, and binary carries add their own error.
     - serious
     - HALF adds half a step during the search, DAC units of 20 um2.
     - offset_trim at every corner, and the logic bench, which checks
       every final code of 584 searches against the model's right code
       within the rounding that HALF gives. Today the residual before
       the release is within 10.7 mV over all 30 samples, the logic
       bench finds no failure (1,168 with the planted inverted decision), and the modelled residual
       before the release is 17.7 mV at worst over 1,000 seeds a corner.
   * - R7
     - function and offset_trim: a search right after the VMOSR release
       trims a pedestal that decays over seconds.
     - serious
     - The search runs with VMOSR at VSS, and the pseudo-resistor gates
       then ramp to their recording bias over about 70 us.
     - offset_trim after the release in the calibration bench. Today
       12.1 mV at worst (tt sample 3), against 30 mV.
   * - R8
     - Gain code 0 at 1 Vpp: each DDA port sees the whole output swing
       and compresses beyond about 0.2 Vpp.
     - serious
     - The datasheet states the linear range at each gain.
     - thd at maximum gain, and the model's THD record from 1 Hz to
       5 kHz at every gain at its stated level. Today thd is
       -66.2 dB at worst (fast_hot), and the row of D1 (thd_gain) holds THD at codes 0 to 4. On the extracted VGA the stated range is
       0.15 Vpp at 0 dB, 0.20 Vpp at 6 dB and 1 Vpp from 12 dB upward,
       and the model holds -40.4 dB at worst at those levels.
   * - R9
     - power at tt with CKC low from the start: the NAND latch keeps its
       symmetric operating point in a noiseless transient.
     - serious
     - Every transient bench pulses CKC once and checks the latch
       afterwards. Small-signal benches hold the latch in the state a
       pulse leaves.
     - power, and the latch state printed by the calibration bench.
       Today power is 70.9 uW and every transient bench finds the
       latch at a rail after the pulse.
   * - R10
     - The whole sign-off run: the CPU table left out the planted faults,
       and a function bench that waits for the LNA after release would
       run for hours.
     - serious
     - function, spikes and calibration start from the operating point
       with VMOSR at VSS and run the logic clock only during the search.
     - .ci/run prints the wall time and CPU time of each sign-off run
       and their sum in reference units against a budget of 900. Today
       2,770 CPU s in all: 2,654 s (516 s of wall time on 8 cores) for
       the channel, planted faults, the model, the logic bench and the
       flow included, and 116 s (43 s) for the drawn VGA.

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
     - Every chain well carries the kit's well junction with its drawn
       area, and each well now sits on its own side's LNA output (C3).
     - offset_trim, with the P-side well leaking a tenth more than its
       kit junction from the reset operating point on. Today
       12.1 mV at worst (see D6).
   * - S2
     - pm_lna in reset and calibration: with VMOSR at VSS the turned-on
       pseudo-resistor puts a pole near 20 kHz and leaves about 10
       degrees, and no stability run covered that mode.
     - serious
     - The output load capacitor of the LNA has 0.86 MOhm of res_high_po
       in series, a zero near 60 kHz.
     - pm_lna, the worst margin over reset and six states along the
       release. Today 67.2 deg at worst (fast_hot).
   * - S3
     - The search took one decision a bit while the noise check assumed a
       majority of three. VGA and DAC noise at the output is about
       2.6 mVrms, which adds 8 mV at three sigma.
     - serious
     - annec_cal takes three decisions a bit, GAP cycles (10 us) apart,
       and keeps the majority.
     - The model's calibration record, with comparator noise of 0.62
       to 0.82 mVrms (an estimate from .noise over the integration
       time) and 2.7 to 2.8 mVrms of reset noise at the comparator.
       Today the worst residual after the release is 24.7 mV over
       1,000 seeds a corner, with the pedestal drawn (fast_hot).

3. Review of the first cut
================================================================

The first transistor cut was reviewed after it landed, from its
sign-off run, its netlists and logs and one calibration sample probed
around the release. The table below lists its seven findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, today's figure
   * - C1
     - Pseudo-resistor gates on a fixed VMOSR of 1.1 V: the chains' off
       conduction moved by about four decades over the corners. band_low
       was 56.7 Hz at fast_hot, and at slow_cold the LNA inputs sat up to
       1.24 V off, so noise, THD, pass band and the margins had no
       slow_cold figure.
     - fatal
     - A gate driver from a replica of the chain device, 1024 units on
       VCM that carry a current taken from IB. VMOSR only selects reset
       or recording.
     - band_low, band_high, noise_ap, thd and pm_lna at every corner.
       Today band_low is 0.789 Hz at worst, and each of these rows
       has a figure at every corner. Chain resistance 17.3,
       17.8 and 17.9 TOhm at tt, slow_cold and fast_hot.
   * - C2
     - Replica current sized at fast_hot: the chain is 4 Ut / I_F and
       lowest at 0 C, so it would give 1.23 Hz at slow_cold. A replica
       that carries the reset current cannot pull the gates to VSS in
       the start-up time.
     - serious
     - I_F sized at slow_cold. Junction sidewall conductance at 70 C
       took the margin, so the unit current is about 15 fA. The reset has its own nfet switch to VSS.
     - band_low at slow_cold and fast_hot, startup. Today band_low is
       0.081 Hz at slow_cold and 0.789 Hz at fast_hot against 1 Hz,
       and startup 14.2 us at worst.
   * - C3
     - Well leakage through the TOhm chains: each well on its own source
       leaked 10.7 fA at 70 C through the chain, 40 mV or more from
       output to OTA gate, and a tenth more leakage on one side drifted
       the output by up to 129 mV at tt.
     - fatal
     - Each chain in one well on its own side's LNA output. The return
       drains are gone.
     - offset_trim at every corner with unequal well leakage, and the
       input check at fast_hot. Today offset_trim is 12.1 mV at worst.
       The injection no longer reaches the offset (D6).
       The old drift between operating points read -0.16 mV to
       +0.18 mV on eight tt samples of earlier versions of this LNA, so
       the bench no longer adds it.
   * - C4
     - A search in the recording state trims noise and spikes, and the
       release moved the trimmed output by 7 mV to 64 mV at tt.
     - serious
     - The search stays in reset. The release pedestal was traced to the
       channel charge of the chains as they turn off, left on Cf in
       proportion to the gate slope, and is cut by a current-limited
       gate ramp of about 70 us.
     - offset_trim after the release at every corner, with offset_raw
       and the pedestal beside it. Today the release moves the output by
       7.9 mV at worst, and offset_raw spans 1.7 mV to 218.6 mV. The model's
       calibration record over 1,000 seeds a corner, with comparator
       and reset noise and the pedestal, reads 24.7 mV at worst, and a 100 uV spike
       during the search moves no code in 100 seeds a corner. The same
       search in the recording state ended 342 mV off in the model.
   * - C5
     - Input pair and cascode shared 0.33 V at fast_hot, leaving the LNA
       at 37.6 dB and function at -1.38 dB.
     - serious
     - Reverse body bias of the pair from a well at VDD, with W/L 200/2,
       and an operating-point check of the pair's and cascode's
       drain-source margins.
     - function at fast_hot and the margin check of the benches with
       the LNA input check (R1). Today function is 0.19 dB at fast_hot, with a
       pair margin of 98 mV to 126 mV and a cascode margin of 115 mV to
       362 mV over the nominal runs of those benches. The crossing at fast
       and hot with 1.71 V holds the LNA's pass band (0.69 Hz).
   * - C6
     - Devices written with m drew one unit's mismatch, four times too
       much for the LNA loads.
     - serious
     - Every device with m carries mult of the same value.
     - dac_range and offset_raw at every corner. Today dac_range is
       0.180 at worst.
   * - C7
     - Operating points at the nominal VMOSR depended on the solver's
       path: one sample read -40.2 mV and +10.5 mV under two settings, and
       5 of 10 tt samples converged only through the transient fallback.
     - serious
     - An LNA whose DC state the chains set, and a second solve by
       source stepping alone in every bench that takes a figure from an
       operating point at the nominal VMOSR, which fails the bench when
       an output moves by more than 1 mV.
     - The op checks, and no transient-fallback note in the sign-off
       run. Today the second solve agrees within 0.2 mV in every
       nominal run and within 0.4 mV in every passband and cmrr sample
       under mismatch, and no run falls back (F1).

4. Review of the signed-off channel
================================================================

The signed-off channel was reviewed from its sign-off run, its netlists
and logs, and single benches run with changed stimuli (THD at the low
gain codes, the pass band over six fast_hot samples, the start-up with
the electrode node probed, and supply ripple). The table below lists its
eight findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, today's figure
   * - D1
     - THD at 1 kHz and 1 Vpp at tt: -17.8 dB at code 0 and -24.2 dB at
       code 1, because each undegenerated DDA port sees most of the
       output swing, and the LNA alone at 7.2 % at fast_hot and code 0.
     - serious
     - Ports 1 and 2 degenerated at codes 0 and 1 by a switched chain of
       four triode devices between split tails, identical in both ports
       and switched out from code 2 up. The LNA stack was not closed for
       0.25 V a side (three attempts, design failures section 6.1).
     - thd_gain at codes 0 to 4 at every corner, and the planted fault
       of the ports without degeneration (now on thd_vga_block). Today
       thd_gain meets -40 dB at codes 1 to 4 at tt and slow_cold
       (-43.8 dB at worst, code 2 at slow_cold) and at codes 2 to 4 at
       fast_hot. Code 0, in the row thd_gain_code0, reads -37.7 dB at tt
       and -52.0 dB at slow_cold, and codes 0 and 1 print no figure at
       fast_hot, where the LNA cascode leaves saturation at the swing
       peak (pending, code 0 out of reach).
   * - D2
     - Pass band over six fast_hot samples: one lower edge at 1.39 Hz.
     - serious
     - The spread came from the LNA's common-mode offset against the
       replica on VCM. The replica now sits on the LNA outputs, half on
       each through 4 MOhm (design failures section 6.3, F3).
     - band_low_mismatch at every corner. Today 0.907 Hz at worst
       (fast_hot), every sample printing.
   * - D3
     - Calibration at tt, sample 2: 24.9 mV after the release, with a
       pedestal of 8.6 mV, and a model record without the pedestal.
     - serious
     - DAC half range near five sigma of the untrimmed offset at tt
       (loads of 22.5 kOhm), a gate ramp of about 140 us, and the model
       record drawing the pedestal from the pedestal deck beside the
       comparator offset from the comparator deck.
     - offset_trim and the printed pedestal row at every corner.
       Today offset_trim is
       12.1 mV at worst (tt sample 3, held at 10.7 mV after the
       search with a pedestal of 1.5 mV) over 30 samples, and the
       pedestal spreads from -7.9 mV to 4.7 mV over them. The model record, with
       the pedestal drawn, reads 24.7 mV at worst over 1,000 seeds a
       corner (fast_hot), and no seed over 30 mV.
   * - D4
     - The cmrr bench moved the bath and so measured the electrode
       divider (38.3 dB, flat over ten samples).
     - serious
     - One common-mode source on both input pins through equal 14 kOhm
       resistors under mismatch for the cmrr row, and the bench electrode
       figure printed beside it.
     - cmrr and cmrr_electrode over ten samples. Today cmrr reads
       94.4 dB to 108.5 dB and the bench electrode 43.7 dB to 43.9 dB,
       every sample printing.
   * - D5
     - 10 mV of 1 kHz ripple on VDD read as 59 uV at the input (44.6 dB),
       through the pair's wells on VDD.
     - serious
     - The pair's well on a node filtered from VDD (a sub-threshold
       pull-up of about 0.65 GOhm, 5 pF to the tail), reached from the
       reset state by the recording path (design failures section 6.2,
       F2).
     - psrr at every corner and the planted fault of the wells on VDD.
       Today 67.98 dB to 71.17 dB, and the fault 43.94 dB to 45.26 dB.
   * - D6
     - The well-imbalance injection draws its current from LNAP, the
       OTA's output, which the C3 fix made the wells' node, so it cannot
       move the offset.
     - minor
     - C3 removed that mechanism, and the injection shows no effect by
       construction. What remains, unequal junction leakage on the OTA
       gate nodes, reaches those nodes through junctions that the chain
       holds near zero bias, and no bench tests it.
     - Nothing tests the remaining path. The injection is still run by
       the calibration bench.
   * - D7
     - startup read 9.95 us at tt while the electrode node had been kicked
       by 96 mV and the differential output drifted at 255 us.
     - minor
     - The datasheet (section 3.5) says that the startup row
       judges the output common modes only, and gives the differential
       time to record from its record.
     - The time-to-record record (`make records`, commit 6e35480): 84
       us to 90 us after a reset release, 5.80 s to 7.86 s after a supply
       ramp with an immediate release.
   * - D8
     - The VGA's folded sources were commented near 0.35 V and 4.5 uA and
       read 0.258 V and 4.27 uA, and the comparator's l = 0.5 latch
       devices were called long.
     - minor
     - Comments give what the operating point shows: sources of 4.2 uA
       to 4.4 uA at 0.24 V to 0.30 V, 72 mV above saturation at
       slow_cold, and the latch devices' area.
     - Reading, with the operating points of the VGA at the three
       corners on its schematic.

5. Review of the revised plan
================================================================

The plan revised for D1 to D8 was read once more. The table below lists
its five findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, today's figure
   * - E1
     - Wells off VDD would give back the headroom that the reverse body
       bias bought, and no cascode closes the 0.25 V swing at fast_hot.
     - fatal
     - The wells stay on VDD (D5). A lower LNA common mode with more
       body bias was tried three times and does not close fast_hot
       (design failures section 6.1).
     - thd_gain_code0, out of reach, and the LNA margin check at the
       swing peak in the THD decks. Today code 0 reads -37.7 dB at tt,
       and the cascode margin at the swing peak is -74.2 mV at fast_hot.
   * - E2
     - Degenerated ports would multiply the offset that six bits must
       cover.
     - fatal
     - Degeneration only at codes 0 and 1. Port 3 and the DAC stay scaled
       to the undegenerated ports, and the trim runs at code 5.
     - dac_range and offset_trim at every corner. Today dac_range is
       0.172, 0.168 and 0.180 (sigma, tt, slow_cold, fast_hot) and
       offset_trim 12.1 mV at worst.
   * - E3
     - A DAC range of four sigma at tt breaks dac_range at fast_hot, and
       the step alone cannot reach 20 mV.
     - serious
     - Half range near five sigma at tt, and the pedestal cut as the main
       lever. The pedestal spread fell from 5.2 mV to 3.9 mV sigma at tt,
       against an aim of 1.5 mV (design failures section 6.4).
     - dac_range and the printed pedestal row. Today dac_range 0.180 at
       fast_hot, the pedestal -3.2 mV to 4.6 mV over the ten tt
       samples.
   * - E4
     - The chains are not linear at the new swing and would clamp the LNA
       in the action-potential band.
     - serious
     - The band input is not built yet. In the wide band the thd_gain
       row holds codes 0 to 4 with the chains in place.
     - thd_gain. The action-potential band has no row yet.
   * - E5
     - BAND = 1 puts 650 times the current through a driver loop
       compensated for 15 pA.
     - serious
     - The band input is not built yet, and no row covers it.
     - Nothing yet.

6. Review of the repairs
================================================================

The repaired channel was reviewed from its netlists, benches and failure
records, with probes at one corner at a time (F1 to F7), and the work
orders that followed were read against the plan (G1, G2 and G5 concern
this channel). The table below lists those findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, today's figure
   * - F1
     - Samples printed no figure because ngspice's fallbacks fail on
       TOhm nodes: 12 of 30 band-edge samples and 4 of 10 cmrr samples,
       one of them NaN at a chain-well diode, which the checks let
       through because every comparison with NaN is false.
     - serious
     - The channel benches reach the recording state from the reset
       state (VMOSR at VSS), handing its solution on as nodesets along
       two paths whose outputs must agree within 1 mV, with reltol
       tightened to 1e-4 for both (benches/include/recording.ngs and
       the held set of recording.spice). Every check passes only on a
       comparison that holds, and the LNA check sums the values that a
       NaN anywhere in the solve reaches (design failures, section 7.1).
     - Every channel bench with samples. Today every sample run of calibration (30), cmrr (10), comparator (75), dac_range (30) and passband (30) prints a figure, as the run counts after its verdict, and no bench notes the transient fallback; op_agree_mv is 0.32 mV at worst over the cmrr samples at tt and 0.38 mV over the passband runs.
   * - F2
     - Supply ripple reached the OTA gates through the pair's
       gate-to-well capacitance: psrr 44.6 dB at tt. Wells on the tail
       read 86.3 dB but took the cascode margin at fast_hot to -19.4 mV.
     - serious
     - The pair's wells on a node filtered from VDD: a sub-threshold
       pull-up of about 0.65 GOhm whose gate copies a replica, 5 pF to
       the tail, start-up diodes from VDD and a small reset switch from
       the chains' reset, reached by F1's path (design failures,
       section 6.2).
     - psrr at every corner, and the planted fault of the wells tied to
       VDD. Today psrr reads 71.17, 67.98 and 67.99 dB at 1 kHz and 52.35, 53.78 and 49.88 dB at 100 Hz (tt, slow_cold, fast_hot), with the well 4.8 mV below VDD at fast_hot, and the fault reads 43.94 dB to 45.26 dB.
   * - F3
     - The band edge under mismatch followed the LNA's common-mode
       offset: 1.39 Hz at fast_hot sample 5, with the outputs 67 mV
       above VCM and the replica on VCM.
     - serious
     - The replica split in halves on the two LNA outputs, each through
       4 MOhm, at 0.68 of the earlier replica current, with 6 pF on the
       replica gate (design failures, section 6.3).
     - band_low_mismatch over ten samples at every corner. Today 0.069 Hz to 0.137 Hz at tt, 0.051 Hz to 0.114 Hz at slow_cold and 0.723 Hz to 0.907 Hz at fast_hot, every sample printing, against the aim of 0.8 Hz at fast_hot, which the median (0.784 Hz) meets and the worst sample does not.
   * - F4
     - The blanking row printed the bench's spike schedule (0.199 ms),
       not the recovery.
     - serious for the record
     - The blanking bench runs a 1 kHz tone through the artefact and
       finds the earliest delay from which every spike, one period of
       the tone at delays of 0 to 1 ms in 1 us steps, reads within 1 dB
       of 70 dB with the baseline settled (datasheet, section 3.6).
     - blanking at tt. Today 0.158 ms.
   * - F5
     - The action-potential band clamps large signals and its switch
       leaves a pedestal.
     - moderate
     - The band input is not built yet; it is the next work order.
     - Nothing yet.
   * - F6
     - Degeneration at code 0 cost a third of the noise margin
       (noise_ap 4.12 to 4.35 uVrms at code 0).
     - moderate
     - The datasheet gives noise_ap at every gain code and corner
       (section 4.4). The VGA was opened once for F7 (ports 1 and 2 at
       W/L 3/6), which broke dac_range and was taken out; no other
       degeneration was tried.
     - noise_ap at codes 0 and 5, and noise_ap_slow_hot at codes 0 and 1 (H1). Today noise_ap at code 0 reads 3.43, 3.46 and 3.61 uVrms (tt, slow_cold, fast_hot), and codes 2 to 5 2.86 uVrms to 3.21 uVrms (datasheet, section 4.4).
   * - F7
     - No row held THD under mismatch, and the VGA alone at code 2 fell
       from -53.2 dB to -34.2 dB with a port 3 imbalance.
     - serious
     - `make thd-mismatch` runs thd_gain at codes 1 to 4 on the ten tt
       calibration samples with the trim each found, outside CI, and
       records every result. One VGA attempt (ports 1 and 2 at W/L 3/6)
       met code 2 on the three worst samples but took dac_range to
       0.310 and was taken out (design failures, section 7.3).
     - The record doc/records/thd_mismatch.txt and the pending row
       thd_trimmed_code2. Today, on commit 31fec88, code 2 misses in nine of ten samples (-27.7 dB to -39.7 dB), code 3 in two (-37.7 dB at worst), code 1 in one (-39.4 dB), and code 4 holds (-44.8 dB at worst).
   * - G1
     - A fault on a pending row cannot be judged.
     - serious
     - The wells-on-VDD fault was built once psrr was met, and the
       degeneration fault is judged by thd_vga_block on the VGA alone.
     - The faults stage of the sign-off run. Today the six planted faults are caught: the wells on VDD by psrr (43.94 dB at slow_cold), the ports without degeneration by thd_vga_block (-20.81 dB), the quarter Miller capacitors by pm_vga_cmfb_block (30.09 deg), the doubled Cf by gain_mid (64.23 dB) and model_gain (6.06 dB), and the inverted search by logic_bench.
   * - G2
     - Wells on the tail leave no swing at fast_hot.
     - serious
     - The well keeps its reverse bias from VDD (F2). Codes 0 and 1 at
       fast_hot still miss, and code 0 has a row of its own, out of
       reach with three recorded attempts (design failures, sections
       6.1 and 7.4).
     - thd_gain and thd_gain_code0. Today thd_gain reads -46.1 dB to -63.0 dB at codes 1 to 4 at tt, -43.8 dB to -61.8 dB at slow_cold, -45.0 dB to -62.7 dB at codes 2 to 4 at fast_hot, and code 1 at fast_hot prints no figure (cascode -2.7 mV at the peak); thd_gain_code0 reads -37.7 dB at tt and -52.0 dB at slow_cold, and no figure at fast_hot (cascode -74.2 mV).
   * - G5
     - The run-time budget could not hold as divided: about 1,300
       reference units in an idle run.
     - serious
     - Faults aimed at the shortest benches, the recording path in
       place of the fallbacks, the DAC's unit groups as one instance
       each, the comparator's transients with longer steps between
       edges, and the function and spike benches on a pulse clock
       (design failures, section 7.2).
     - The CPU time that .ci/run prints. Today 2,770 CPU s, 572 reference units of 4.84 s: 2,654 s for the channel (516 s of wall time on 8 cores, faults 93 s of it) and 116 s for the drawn VGA (43 s). Five clean-clone runs of the earlier figures took 5,840 CPU s to 6,886 CPU s against references of 7.90 s to 13.87 s, 496 to 756 units, so the aim of 650 units is not held in every run (pending).
   * - H1
     - Code 0 read 5.29 uVrms with slow transistors at 1.71 V and 70 C, untested.
     - serious
     - Longer VGA tails and sinks, CMFB current doubled (design failures, section 7.5).
     - noise_ap_slow_hot, codes 0 and 1. Today 4.08 uVrms at code 0.

7. Figures
================================================================

Every figure of today comes from `make signoff` on commit 31fec88
(2026-12-22) unless another run is named below. That run gave SIGNOFF
PASS for the drawn VGA and SIGNOFF OPEN for the channel, whose open
items are thd_gain (code 1 at fast_hot) and thd_gain_code0 (fast_hot),
both on the pending list, in 2,770 CPU s (572 reference units of
4.84 s). The THD under mismatch (F7) comes from `make thd-mismatch` on
commit 31fec88, and the noise at every gain code (F6 and H1) from
`signoff sim` on the same commit. The modelled residuals and the spike
come from `make model-calibration` on commit 54b3512, the THD levels
from `make model-thd` on the tt parameters of commit b4daeb3, the
crossing figure of C5 from `make crossings` on commit 12f57ba, and the
time to record of D7 from `make records` on commit 6e35480. The earlier
run times of G5 come from .ci/run on clean clones of commits 8c6c3af,
5fec212, 89ead84, 3a10fc0 and 3881b1b (design failures, section 7.2).
The failing cases of D1 to D8 quote the review's own runs of the
signed-off channel, those of F1 to F7 and G1 to G5 the review of the
repairs and of its work orders, and those of R1 to C7 the first cut's
sign-off run of commit 5ad9f00 and, for C4, the release probes made on
the calibration deck at tt while the gate ramp was chosen.
