================================================================
Annec design failures
================================================================

Each failure met while the channel was designed is kept here with its
cause and its fix. Block-level failures were found on scratch benches of
the block alone, channel-level ones on the sign-off benches.

1. LNA
================================================================

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - IB pin at 0.68 V at tt and near 0.5 V at slow_cold.
     - A pfet_01v8 mirror needs too much source-gate voltage at 1 uA.
     - Mirror in pfet_01v8_lvt (IB at 1.09 V to 1.56 V over corners).
   * - No operating point at ss.
     - nfet_01v8 at w = 0.42, l = 20 falls outside the kit's model bins
       at ss.
     - w = 0.5.
   * - Output common mode 50 mV to 115 mV off VCM.
     - Mirror ratios taken across width bins were off by up to 19%.
     - Same-bin unit devices, shared between the core and the replica.
   * - Load stack in triode.
     - The NMOS cascode gate sat too low.
     - A fourth device in the cascode-bias stack and twice the load width.
   * - CMFB loop with 10 degrees of margin.
     - The large load gates on the sense node met a 1.8 MHz crossover.
     - Wider triode sense devices (loop under 100 kHz) and the output RC
       load per side instead of differential.
   * - Common-mode error spread from -16 mV to +36 mV over corners.
     - Channel-length modulation differed between the tail and the
       replica source.
     - A copy of the input device in the replica, l = 4 mirrors, tail
       width trimmed.
   * - A false 44 nA through a well diode.
     - A kit diode with its anode on a floating node conducts through its
       series resistance model in ngspice.
     - Every kit diode has its anode at VSS, and the junctions that return
       the well leakage are pfet drains.
   * - The lower band edge far above 1 Hz at fast_hot.
     - The deep n-well junction model leaks about 1.4 pA a well at 70 C.
     - The n-well junction model (parasitic pd2nw) for the wells.
   * - OTA gates 0.68 V low at slow_cold with VMOSR at its nominal value.
     - Well leakage and gmin across the well junctions flowed into the
       OTA gate through the off chain.
     - Chain turned so that no well sits on the OTA gate, and an off pfet
       drain in the VDD well on every pseudo-resistor well.
   * - About 10 degrees of LNA margin on the VMOSR ramp.
     - The turned-on pseudo-resistor puts a pole near the OTA crossover.
     - 0.86 MOhm in series with each 3.3 pF output capacitor, a zero
       near 60 kHz (75 degrees at tt).
   * - No operating point at slow_cold, and OTA inputs tens of mV off
       the output common mode at tt, with VMOSR at 1.5 V.
     - The off chain conducts no more than gmin (1e-15 S) across its
       junctions, so the inputs have no DC definition. Chain resistance
       moves by four decades between slow_cold and fast_hot at a fixed
       VMOSR.
     - A gate driver from a replica of the chain device, fed from IB, so
       that threshold and temperature move the replica and the chains
       together. VMOSR now only selects reset or recording. The lower
       band edge is 0.16 Hz to 0.84 Hz over the corners at gain 5.
   * - The replica could not be diode-connected.
     - A chain unit at 27 fA needs its gate 0.46 V above its source at
       fast_hot, so a diode-connected replica on VCM has no headroom.
     - The replica drain drives a transconductor whose current, mirrored
       into 2 MOhm, sets the gate node.
   * - Lower band edge of 1.48 Hz at fast_hot after the chain wells moved
       to the LNA outputs.
     - At 70 C each micron of junction sidewall to the well conducts about
       0.3 pS, as much as a chain device, and shunts the chain.
     - Shared, uncontacted inner diffusions and a unit current near 15 fA
       (0.84 Hz). The margin at slow_cold is then about 5 instead of 2.
   * - LNA common-mode loop with no gain at 1 Hz in reset at slow_cold,
       once the input pair's wells were on VDD.
     - The larger source-gate voltage left the tail 0.13 V below VDD.
     - Input pair at W/L = 200/2, still 400 um2 a device (pair margin
       98 mV to 110 mV over the corners).
   * - Trimmed output moved by up to 126 mV at the release with a step on
       the chain gates, and by up to 17 mV with a 20 us ramp (tt samples).
     - Channel charge that the chains still hold as they turn off flows
       into the OTA gates while the chain is in the megohm range and stays
       on Cf. Its unequal part, from the mismatch of the turn-off point,
       grows with the slope of the gate edge. The OTA gates themselves
       moved by under 5 uV.
     - A current-limited gate ramp of about 70 us (5 nA into 0.3 pF). The
       release now moves the output by -7.2 mV to +9.3 mV over the 10 tt
       samples.

2. VGA
================================================================

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Outputs latched at VDD at the first operating point.
     - The current of a pfet_01v8_lvt source does not scale with its
       width (W = 7 gave 2.8 uA where 3.5 uA was meant), so the input
       pairs took all of the folded-branch current.
     - Every PMOS source is built from W = 1 fingers, each its own instance.
   * - Outputs latched at 0 V.
     - With the port 2 gates at 0 V, port 2 was cut off and the sinks,
       even at full CMFB drive, could not take the surplus branch current.
     - Sinks of 1.75 uA a side, more than one port 2 device carries.
   * - Output common mode 12.6 mV off VCM at slow_cold.
     - The lvt CMFB pair at W/L = 2/1 needed so much source-gate voltage
       that its tail left saturation at 1.71 V and 0 C.
     - CMFB pair at W/L = 4/0.5.
   * - CMFB phase margin of 65 degrees at code 5, fast_hot.
     - The port 2 gate load on the tap next to the ladder centre added a
       common-mode pole.
     - A 0.25 pF MIM from each output to the ladder centre (69 degrees).
   * - Port 2 tap switch of 1.4 MOhm at slow_cold.
     - An nfet-only transmission gate at mid-rail is nearly off at 0 C.
     - A pfet_01v8_lvt in parallel (20 kOhm).
   * - 260 Magic DRC errors on the first drawn VGA (licon.9 with psdm.5a).
     - The gate contacts sat 0.215 um from the p+ diffusion.
     - Terminal pads moved 30 nm further out, with no error left.
   * - The first LVS run of the drawn VGA failed.
     - The schematic still held its ideal wire-load capacitors.
     - Removed, as for any drawn block. The next run matched.
   * - First routing of the VGA at 49,000 um2 with 3,427 fF of wiring.
     - Every net that used more than one channel ran to the right edge,
       and the switch pFETs sat in the analog row, so the select lines
       crossed three channels.
     - Spines at the nearer edge, left-edge track packing and the switch
       pFETs in the logic row (40,319 um2, 2,290 fF). The gain step error
       stayed at 0.020 dB.
   * - Untrimmed offset over the DAC half range of 0.258 sigma at fast_hot
       (limit 0.25), where the first cut had read 0.21.
     - The folded-branch sources (nine pfet_01v8_lvt fingers of W/L = 1/2
       a side) set most of the VGA offset: 218 mV sigma at the output at
       30 dB over 20 seeds of the VGA alone, against 125 mV with four
       times their area. The first cut's 0.21 was a lucky draw of 10.
     - Every lvt source on IB, its master included, built from W/L = 2/4
       fingers (148 mV sigma for the VGA alone).
   * - VGA common-mode margin of 60.5 degrees at fast_hot and 30 dB with
       the larger sources.
     - Their drains add capacitance on the folded nodes.
     - A 0.5 pF centre bypass in place of 0.25 pF (65.2 degrees).
   * - With sources of W/L = 2/4 under a master of 1/2, the VGA output
       common mode sat 30 mV below VCM at ss, 1.71 V and 0 C with eleven
       fingers, and 35 mV above it at ff and 70 C with ten. The startup
       bench found both at the crossings.
     - The current ratio of two finger shapes moves over the corners, and
       the CMFB sinks ran out of range.
     - Master and sources of the same finger. The common mode of the VGA
       alone stays within 4 mV of VCM at the three corners and the four
       crossings.

3. Comparator and bias
================================================================

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Built-in comparator offset of 4 mV without mismatch.
     - The NAND latch loaded the StrongARM outputs by an amount that
       depends on the held decision, which biased the next decision.
     - An inverter pair between each StrongARM output and the latch
       (-0.03 mV afterwards).
   * - Bias output resistance of 11 nA/V.
     - The upper device of each self-cascode stack was too short
       (W/L = 2/2).
     - W/L = 4/4 (6.5 nA/V), with a longer lower device that also halves
       the current mismatch.

4. Logic and benches
================================================================

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Verilator stopped with BADVLTPRAGMA.
     - A comment beginning with the tool's own name was read as a pragma.
     - The comment was reworded.
   * - The calibration logic never left its power-up state in d_cosim.
     - Verilator sees no edge of rst_n at time zero, so a reset held low
       from the start takes effect only at the first clock edge, which
       comes after the reset in the channel benches.
     - rst_n starts high and falls once before the clock runs.
   * - Matched devices written with m shared one mismatch draw.
     - The kit scales its mismatch by the subcircuit's mult, which the
       instance multiplier m does not set, so m = 32 drew one unit-sized
       deviation for 32 units.
     - Every multiplied device is written as separate instances.
   * - Every small-signal bench ran at gain code 0.
     - The gain pins were driven by pulse sources, whose value at the
       operating point is their initial 0 V.
     - DC sources on the gain pins.
   * - The comparator latch sat at mid-rail in every small-signal bench.
     - gmin stepping, which the LNA needs, drops every nodeset, and the
       NAND latch has a valid symmetric operating point.
     - Small-signal benches hold OUTB at VDD, the state a CKC pulse
       leaves, in which the source carries no current.
   * - Figures vanished after a transient with an op-check flag.
     - The flag was a vector of the op plot, which the transient plot
       does not see.
     - The flag is a control variable.
   * - Loop margins of 440 degrees and more.
     - The unwrapped phase jumped by 360 degrees across a sharp notch of
       the LNA loop gain.
     - The smaller of the unwrapped margin and the margin of the phase
       wrapped at the crossing counts.
   * - The stability bench took 4 minutes a run, against a line of 40 s.
     - Every AC analysis repeats the operating point, which the LNA
       reaches only by gmin stepping (about 4.5 s), and each loop took
       two analyses at each of seven VMOSR levels.
     - The differential and common-mode loops share their two AC runs
       and are told apart by symmetry, with four VMOSR levels (about 80 s).
   * - Long-term offset drift of up to 560 mV at the output.
     - The unequal well leakage was modelled as an extra diode, and gmin
       across that diode alone (0.9 fA) is about thirty times the real
       well leakage at 27 C.
     - The extra leakage is a tenth of the kit junctions' own current,
       with their gmin current taken out (20 mV on the same sample).
   * - Offset after calibration of up to 60 mV on the schematic at tt.
     - The output moves by up to 55 mV when VMOSR is released, while the
       residual of the search itself stays within 10 mV. Ramps of 20 us,
       100 us and 400 us gave -59 mV, -54 mV and -51 mV on the worst
       sample, so the ramp rate does not set it.
     - Found at the chain gates, see the release row of section 1.
   * - The search at slow_cold ended at code 48 with 0.48 V at the output,
       while the comparator's inputs had been well apart.
     - The logic clock was a digital oscillator. Once the analog nodes
       were quiet the solver took 5 us steps, and whole CKC pulses fell
       between two time points, so the logic read the decision of an
       earlier code.
     - The clock is a pulse source whose edges are breakpoints. The
       function bench at slow_cold now ends at code 32 with 15 mV, and
       runs in 128 s instead of 45 s.
   * - The stability bench reached only the two end states of the
       release.
     - With the gate driver, VMOSR switches the chain gates between reset
       and recording within 5 mV, so fixed VMOSR levels no longer fall on
       the ramp.
     - The bench holds the chain gates at fractions of the replica gate
       voltage. The worst LNA margin lies near a quarter of the ramp.
   * - No loop could be opened on the extracted VGA.
     - The extraction renumbers devices, and the breaks named them.
     - Breaks select the devices by the net on their gate.
   * - A second operating point by source stepping failed on every cmrr
       sample at tt.
     - In an op, source stepping does not scale the PWL sources of VDD
       and VMOSR.
     - The second solve is the initial solution of a short transient with
       source stepping alone.
   * - That second solve stopped with a time step too small at one gain of
       the stability bench at tt.
     - Its transient of 2 ps, with 1 ps steps, met trouble at the first
       step on the drain of an input device.
     - A transient of 20 ps with 10 ps steps.
   * - The sign-off run took 15,570 CPU seconds, about 130 minutes on two
       cores, and one calibration run 150 s at tt.
     - The logic clock's 1 ns edges were breakpoints, and after each one
       the solver restarts from steps of a fraction of a nanosecond, so
       the 640 edges of a 1 MHz search made 12,800 time points on the whole
       channel.
     - Clock edges of 100 ns, which only the bridge sees (55 s for the same
       trim, run alone), then a 250 kHz clock with SETTLE = 8 and GAP = 3, which keeps
       the settling and decision spacing in time with a quarter of the
       edges (55 s against 92 s for the 1 MHz deck, run side by side at
       tt on a loaded machine).
   * - A triangular logic clock (100 % edges) left the search unfinished.
     - With no flat top, the solver's steps grew to half a clock period,
       and the bridge missed clock edges between two time points.
     - Edges of 100 ns with a flat top of the rest of each half period.

5. Model
================================================================

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The in-place sweep of the pseudo-resistor chain ran for more than
       ten minutes at tt and was stopped.
     - A DC sweep in femtoampere steps fell back to gmin stepping at
       every point.
     - Four separate operating points (15 s).
   * - The chain voltage at 8 fA read 49 mV in one run and 70 mV in
       another, and that point converged only by the transient fallback.
     - 8 fA is more than half the forward current of a chain device, where
       one side of the chain saturates.
     - Injected currents held to 2 fA and 4 fA of either sign.
   * - The DC transfers of the VGA took 8 minutes at tt, against 27 s for
       the same deck in plain ngspice.
     - Under the sign-off tool's ngspice settings (ngbehavior=hsa) every
       point of a DC sweep went through gmin stepping.
     - Each transfer is taken from a 1 ms transient ramp of the input,
       slow enough that the VGA follows it (27 s for all six codes).
   * - The modelled residual after calibration reached 33.5 mV at tt over
       1,000 seeds, with a DAC unit sigma of 6.1%.
     - The bit weights were read from codes 0 and 63 and single bits,
       where the output sits near 0.9 V and the VGA compresses.
     - Weights read near code 32, across the carry from 31 to 32 for the
       MSB (unit sigma 1.6%, worst residual 20.5 mV at tt).
   * - The calibration record reached 81 mV at slow_cold.
     - The comparator noise estimate from .noise reads 30 mV rms there,
       because the input pair's gain to its drains at the balance point
       is 0.01 over a band of 1.5 GHz.
     - The estimate now takes the white noise of a copy of the input pair
       with its drains near VDD, as at the start of integration, over the
       noise bandwidth of the comparator's integration time from a
       transient (0.62 mV rms at slow_cold, worst residual 20.3 mV).
   * - The logic bench found 8 code misses in 584 searches, all at
       offsets 8 and 16 codes beyond the DAC range.
     - The fifth-order fit of the VGA's transfer at maximum gain turns
       back above about 42 mV at its input, so right_code() named a code
       at the wrong end while the search ended at the saturated code.
     - The model clamps the VGA input at the first turning point of the
       fit on each side, so its transfer saturates (0 misses).
   * - The model did not compile in Icarus 12, the version that Debian
       installs, with "break statements not supported".
     - The parameter reader left its line loop with break.
     - The loop now runs while $fgets returns a line, with no break or
       continue.

6. Repairs after sign-off
================================================================

The repairs of the review of the signed-off channel met the failures
below. Rows that still miss their limit keep their attempts here, each
with its figure, and stand in signoff/pending.

6.1 Linear range at the low gain codes
----------------------------------------------------------------

THD at 1 kHz and 1 Vpp at codes 0 and 1 needs degenerated VGA ports and
0.25 V a side from the LNA at code 0. The ports were solved. The LNA stack
was not, and the thd_gain row stays pending. The attempts below were made
on a scratch deck of the LNA alone through the bench electrode, loaded by
0.16 pF a side and driven to 0.25 V a side at 1 kHz (about 3 CPU s a run).
The signed-off LNA reads -22.8 dB at fast_hot there, at 0.76 Vpp.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - THD, fast_hot / tt / slow_cold
   * - 1
     - LNA common mode at 0.6 V, nothing else changed. The CMFB loses
       regulation (its bias at the rail), and the pair's source-gate
       voltage at fast_hot rises only from 0.405 V to 0.447 V.
     - -14.6 / -15.8 / -17.6 dB
   * - 2
     - Triode sense and its replica 32 times wider, and a cascode bias
       stack of three. The CMFB regulates at 0.6 V, but the weakly
       inverted sense pulls the common mode down during the swing.
     - -22.9 / -22.1 / -21.1 dB
   * - 3
     - lvt triode sense, a cascode bias stack of two, the pair at
       w = 100, l = 4 (the same 400 um2), XMCP at l = 8, common mode at
       0.65 V. At 0.6 V the same stack read -27.7 / -26.0 / -23.2 dB,
       and at 0.7 V -31.1 / -47.3 / -45.9 dB.
     - -33.6 / -40.8 / -36.0 dB

None of these closes fast_hot, and none was kept. A common mode near
0.65 V would also need a VGA port 1 that takes it at slow_cold, where the
NMOS port needs about 0.9 V (0.648 V of gate-source and a tail above its
0.088 V saturation), so port 1 would become a pfet_01v8_lvt pair with a
matching port 2, and the LNA would need a common-mode reference of its
own in place of VCM.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - One long degeneration device (nfet_01v8, l = 60, or l = 20 at
       w = 0.42) stopped the simulator: no valid model name, or a BSIM4
       fatal error on a negative Pclm in the ss bin.
     - No bin is longer than 20 um, and the ss bin at l = 20, w = 0.42
       has a negative Pclm even with the model check off.
     - A chain of four devices of l = 7 between the split tails.
   * - The degeneration chain at four devices of l = 16 gave -43.4 dB
       at code 0 and slow_cold, l = 12 -47.8 dB, and l = 4 -47.0 dB
       (VGA alone, schematic, 1 Vpp).
     - A longer chain swings the pair sources lower, so at 0 C the tails
       leave saturation (sources at 0.077 V and 0.085 V), and a shorter
       one degenerates too little.
     - l = 7: -63.5 / -65.7 / -68.0 dB at slow_cold / tt / fast_hot.
   * - The planted Miller fault was no longer caught by pm_vga (62.6 deg
       at worst with the quarter capacitors).
     - With the ports degenerated at codes 0 and 1 the differential loop
       crosses over lower, where the smaller Miller capacitors leave it
       enough margin.
     - The fault is judged by pm_vga_cmfb, which the same capacitors set
       and which falls to 34.6 deg.

6.2 Supply and common-mode rejection
----------------------------------------------------------------

The psrr row holds the rejection of 1 kHz supply ripple, referred to the
electrode, at 60 dB or more. With the pair's wells on VDD it read
44.6 dB at tt. The well was moved to a node filtered from VDD three
times, on the psrr deck and the cmrr deck over ten samples at tt, and a
fourth time once the recording path of section 7.1 existed, which met
the row.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - A diode-connected pull-up from VDD with 5 pF to the tail.
     - 218 GOhm at tt, 6.2 TOhm at slow_cold and 1.5 GOhm at fast_hot,
       the well 27 mV to 98 mV below VDD, 50 dB at 100 Hz at fast_hot.
   * - 2
     - A sub-threshold pull-up whose gate copies a replica of 32 pA to
       51 pA, 5 pF to the tail, and a reset switch to VDD from logic of
       its own.
     - Some samples failed the second solve or source stepping.
   * - 3
     - The same pull-up with two start-up diodes from VDD and the reset
       switch driven from the chains' reset (rst).
     - psrr 71.2, 68.0 and 68.0 dB at tt, slow_cold and fast_hot
       (49.9 dB to 53.8 dB at 100 Hz), and the bench-electrode
       rejection 43.7 dB against 38.3 dB. In the channel sign-off run of
       commit 454330e, however, 5 of 10 cmrr samples and 7 of 30 samples
       of the band edge printed no figure, and the model bench's chain
       deck at tt reached its operating point only by the transient
       fallback. Under the sign-off tool's ngspice settings gmin stepping
       failed, and the fallback left the well 51 mV below the tail, with
       the LNA outputs beyond the rails. Taken out.

The well node is held by picoamperes, which the solver cannot settle
when it steps gmin, so a filtered well needs a start-up state that the
operating point reaches by itself before it can stay.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 4
     - Attempt 3 reached from the reset state by the recording path
       (section 7.1), with the well's value from the reset state among
       its nodesets. Kept (commit 44f0c25).
     - psrr 71.16, 67.98 and 67.99 dB at 1 kHz and 52.35, 53.78 and
       49.88 dB at 100 Hz (tt, slow_cold, fast_hot), the well within
       4.7 mV of VDD at fast_hot. The wells-on-VDD fault reads 44.6,
       43.9 and 45.3 dB on the same bench. With the replica of section
       6.3 and its held set merged, psrr at slow_cold printed no figure:
       the held set took the well switch's gate at its reset-state value
       (0 V, switch on), and the op then settled with the well 0.55 V
       above VDD, the tail at VDD and the LNA inputs 46 mV off their
       output common mode. The switch's gate is left out of the held
       set, and psrr reads 67.98 dB at slow_cold again (commit
       502fc9f).

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Some mismatch samples found no operating point once the CMFB
       replica's input device shared the pair's filtered well (one left
       the well at 1.07 V, below the 1.11 V tail, and the LNA at 2.38 V).
     - The CMFB bias was tied to the weak well node.
     - The replica's well stayed on VDD (before the filtered well was
       taken out).
   * - In the bench-electrode run of the cmrr bench 2 of 10 samples fell
       to the transient fallback (17 dB and -63 dB).
     - Restoring the double layer with alter moved ELP's DC level, so the
       second operating point started far from the first.
     - The channel-only drive keeps ELP at the same DC level (-0.2 V on
       the common-mode source).
   * - The supply rejection deck returned one frequency point.
     - ac lin 2 100 1k.
     - ac lin 10 100 1k.

6.3 Lower band edge under mismatch
----------------------------------------------------------------

band_low_mismatch holds the lower band edge over ten samples at every
corner. In the sign-off run of commit 9740c09 it is missed at fast_hot,
where sample 5 reads 1.39 Hz and sample 7 1.10 Hz, and 11 of its 30
samples print no figure because their operating point fails the input
check or the second solve (1.3 mV to 2.0 mV against 1 mV). The samples
that print stay within 0.77 Hz at tt and 0.39 Hz at slow_cold. In sample 5 the LNA outputs sit at 0.970 V
against a VCM of 0.903 V, while the replica sits on VCM, so all eight
chain devices conduct three to ten times their nominal gds. The spread
comes from the common-mode offset of the LNA's CMFB, not from the chain
devices' own mismatch. At 70 C the junction on the OTA gate node conducts
0.30 pS against 0.074 pS for the whole chain, which sets a floor near
0.55 Hz. The attempts below were run on the passband deck at gain 5 over
the nominal run and ten samples a corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Replica current 2.5 to 4 times lower (wider replica units).
     - fast_hot worst 0.70 Hz, but the operating-point checks failed on
       4 of 11 runs at tt and 7 of 11 at slow_cold, because chains of
       100 TOhm to 1,000 TOhm leave the OTA gate voltage to the solver's
       tolerance (0.67 mV across a chain carrying no current).
   * - 2
     - Chain and replica devices at l = 4, and then l = 8 for the
       gate-end device alone.
     - fast_hot nominal 1.22 Hz (chain 4.1 TOhm), the pedestal 2.3 to
       3.8 times larger, and tt sample 5 at 1.65 Hz with the long
       gate-end device.
   * - 3
     - Replica referred to the LNA outputs, 512 units a side with source
       and well on each output through 1 MOhm.
     - fast_hot 0.71 Hz to 0.81 Hz, tt up to 0.145 Hz, slow_cold up to
       0.12 Hz, but 3 of 33 runs failed their operating points (source
       stepping at two fast_hot samples, LNA inputs 10 mV off in a tt
       sample), and without the 1 MOhm resistors the nominal tt and
       slow_cold runs failed too. Reverted.

The attempts below were run on the operating-point path of commit
b07c875 (recording.ngs), at gain 5 over the nominal run and ten samples
a corner. The baseline circuit there read 0.70 Hz to 1.39 Hz at
fast_hot (nominal 0.84 Hz), and at tt samples 2, 9 and 10 printed no
figure.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 4
     - Attempt 3 without its resistors: 512 replica units a side with
       source and well on each output.
     - fast_hot 0.79 Hz to 1.00 Hz with every run printing (nominal
       0.88 Hz, sample 3 1.00 Hz), but no tt run printed: every one
       reached the transient fallback on its way to the recording
       state.
   * - 5
     - Attempt 4 with the op path started from the reset state at every
       node of the channel outside the VGA core (nodesets of 0 V until
       the reset state is known).
     - 2 of 12 tt runs printed. The 0 V nodesets sent the reset state
       itself to the transient fallback in samples 2 and 3.
   * - 6
     - Attempt 5 with each nodeset on a node of its own, linked to its
       channel node through 1 Ohm only after the reset state.
     - 4 of 12 tt runs printed, and the reset state still failed in
       sample 3.
   * - 7
     - Attempt 6 with the 1 MOhm source resistors of attempt 3.
     - The reset state solved in every tt run, 7 of 12 printed. The same
       resistors on the path of commit b07c875 alone printed none.
   * - 8
     - Attempt 7 with the VGA core's named nets in the nodesets too.
     - Every run printed at every corner: fast_hot 0.79 Hz to 1.00 Hz
       (sample 3), tt 0.087 Hz to 0.19 Hz, slow_cold 0.065 Hz to
       0.15 Hz.
   * - 9
     - Attempt 8 with half the replica current (XMGN3 at 54 units).
     - fast_hot 0.66 Hz to 0.80 Hz (nominal 0.73 Hz), tt up to 0.097 Hz,
       slow_cold up to 0.076 Hz, every run printing. The replica loop,
       broken at the gate of XMGA, kept 80 degrees at 670 Hz but only
       3 dB of gain margin near 200 kHz at tt, against about 16 dB in
       the baseline.
   * - 10
     - Attempt 9 with the replica wells on the outputs (sources through
       the 1 MOhm) and 2 pF of MIM on vgate.
     - The same band edges, and the replica loop kept about 16 dB of
       gain margin at tt, but the LNA differential loop fell to 57.7
       degrees at fast_hot (gain 5, chain gates at a quarter of the
       replica gate), against 60 for pm_lna. Not kept.
   * - 11
     - Attempt 9 with 6 pF of MIM on vgate, source and well still
       behind the 1 MOhm.
     - fast_hot 0.66 Hz to 0.80 Hz (nominal 0.73 Hz), tt 0.048 Hz to
       0.097 Hz, slow_cold 0.033 Hz to 0.076 Hz, every run printing and
       op_agree_mv within 0.51 mV. pm_lna 62.2 degrees at worst at
       fast_hot and 71.7 at tt. But cmrr sample 7 at tt failed the
       agreement of the two paths by 1.18 mV (see below). Not kept.
   * - 12
     - Attempt 11 with XMGN3 at 40 units, the replica current 0.68 of
       the baseline's.
     - Kept. fast_hot 0.71 Hz to 0.88 Hz (nominal 0.79 Hz), tt 0.061 Hz
       to 0.13 Hz (nominal 0.10 Hz), slow_cold 0.044 Hz to 0.10 Hz
       (nominal 0.080 Hz). No run reached the transient fallback, and
       op_agree_mv stayed within 0.54 mV. Every cmrr sample at tt
       printed, op_agree_mv within 0.29 mV. pm_lna 62.0 degrees at worst
       at fast_hot (72.7 in the baseline, chain gates at 0.55 of the
       replica gate), 71.8 at tt and 73.9 at slow_cold. The replica loop
       crosses at 0.73 kHz to 0.98 kHz with 74.5 to 78.7 degrees and
       12.1 dB (fast_hot) to 18.3 dB (slow_cold) of gain margin.

The replica's gate-to-bulk capacitance on the outputs raised the pole
of the replica gate and brought a hump of loop gain near 100 kHz to
300 kHz. Each measure below was tried on the loop of attempt 9 at tt:
100 kOhm source resistors gave 9 dB of gain margin, the wells on the
outputs 10 dB, 2 pF on rep_d instead of 1 pF 8 dB, 2 pF, 4 pF and 6 pF
on vgate 9 dB, 13 dB and 15 dB, and the wells on the outputs with 2 pF
on vgate 16 dB. A drain junction on the replica of three times the
unit's on attempt 8, meant to take the replica current at 70 C only,
took the nominal fast_hot chain from 11 TOhm to 390 TOhm, because the
chain current is then the small difference of the reference and the
junction current. It was not adopted.

With attempt 12 the row is met at every corner on the passband bench,
every sample printing, and it has left signoff/pending. The full
sign-off run of this circuit was not made. The replica behind its
1 MOhm still hangs half its gate capacitance, near 1.8 pF, on each
output through the resistor, which is the likely cause of the 11
degrees that pm_lna lost at fast_hot. With 4 MOhm resistors the
stability bench read 67.0 degrees at fast_hot and gain 2, against 62.0
with 1 MOhm and 72.7 in the baseline, and they were kept (commit
254e981). After the merge with the filtered well (section 6.2) the
passband bench read, with every run printing, 0.069 Hz to 0.137 Hz at
tt, 0.051 Hz to 0.114 Hz at slow_cold and 0.723 Hz to 0.907 Hz at
fast_hot (`signoff sim` on commit 502fc9f, ten samples and the nominal
runs at gains 0 and 5).

The spread that remains at fast_hot follows the chain and replica
devices' own mismatch and the mirror ratio, not the common mode: sample
3 reads a chain of 13.6 TOhm against 17.9 TOhm nominal. At tt, samples
2, 9 and 10 of the baseline fail in the solver, not the circuit. In
sample 2 the outputs sit 1.5 mV above VCM in the reset state. From the
TOhm nodes alone Newton diverges on the way to the recording state, and
the 10 us fallback leaves the chain gates near VSS (chain_tohm 3E-5),
so the inputs end 0.19 V off their output common mode. A dc sweep in this channel does not continue from one
point to the next, even over 1 uV of a source that drives nothing. The
CMFB replica branch (XMRIN to XMRT) alone shows it under the sign-off's
HSPICE compatibility mode and not without it, and XMRIN, XMRC or XMRT
replaced by a source removes it.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - A narrow replica at a quarter of the current put the chain gates
       at VDD in one sample.
     - Its drain leakage (3.9 pA at fast_hot) starved it.
     - Not adopted.
   * - A leakage diode on the replica drain gave a false operating point
       (replica at 179 nA, chain at 0.4 GOhm).
     - The diode offered the solver a second state.
     - Dropped.
   * - With mirror units of 16 um2 in the nanoampere stage the model
       bench's chain operating point converged only through the
       transient fallback at tt, and model_gain printed no figure.
     - The larger units slowed the gate driver's settling in the solver.
     - Back to units of 4 um2.
   * - Nodesets inside an .if block, enabled by alterparam after the
       reset state, stopped ngspice with "Cannot compute substitute".
     - With an .if block in the deck ngspice reported the kit's own
       parameters (rrdl and others) as undefined.
     - Nodesets on nodes of their own, linked through 1 Ohm.
   * - The noise deck stopped on a missing vector once the recording
       path had three operating points.
     - It read the noise plots by number (noise1, noise3), and ngspice
       numbered them noise3 and noise4 after three operating points.
     - The spectrum is taken from the plot before the integrated one,
       and the supply rejection deck names its first ac plot.
   * - cmrr sample 7 at tt failed the agreement of the two paths by
       1.18 mV at the VGA output (0.017 mV at the LNA outputs) with
       half the replica current (attempt 11).
     - At reltol 1e-4 Newton stops up to 37 uV apart across the OTA
       inputs on a chain of 50 TOhm, which gain 5 makes 1.2 mV.
     - Both paths at reltol 3e-5 gave 0.13 mV on that sample, but then
       3 of the first 5 slow_cold passband samples fell to the transient
       fallback, and at 1e-5 the reset state and both paths at slow_cold
       did. reltol stays at 1e-4, and the replica current was raised to
       0.68 of the baseline's (attempt 12), which took the chain of that
       sample from 52 TOhm to 38 TOhm and its agreement to 0.26 mV.
   * - The model bench's channel deck found no operating point once the
       replica sat on the outputs.
     - It solved the recording state by a plain op and a second solve by
       source stepping, which the channel benches had left for the
       recording path.
     - The channel and loop decks of the model bench start with the
       recording path.

6.4 Release pedestal and trimmed offset
----------------------------------------------------------------

The pedestal was traced with benches/pedestal.sp (a release at trim code
32, no search) on tt samples 3 and 2, which read -8.69 mV and +6.41 mV
in the signed-off circuit. Without the chain devices' mismatch they read
+1.50 mV and +1.10 mV, without the gate-end device's mismatch alone
-0.20 mV and +4.81 mV, and without the mismatch of the pair, loads,
capacitors or replica unchanged. A quarter of the replica current gave
-8.64 mV, and 100 pF more on each OTA gate made it larger, so the
pedestal is the unequal channel charge of the chains, frozen in while
the chain gates pass 0.6 V to 0.85 V at tt. The attempts below are on
sample 3.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Pedestal, sample 3
   * - 1
     - Gate ramp 2, 4 and 10 times slower than the signed-off 70 us.
     - -6.18, -4.77 and -3.58 mV, against -8.69 mV
   * - 2
     - An ideal shaped ramp, fast to 0.6 V, 60 us across 0.6 V to
       0.85 V, then fast. Passing that window fast instead gave -18.8 mV.
     - -4.31 mV (2.86 mV on sample 2)
   * - 3
     - A circuit for the shaped ramp, a chain-type diode from VCM
       switched by the reset, which pushed the gates through the window.
     - -135 mV (-69 mV on sample 2). Not kept.
   * - 4
     - Chain devices at l = 0.5, l = 2 and l = 4.
     - 0.86 times at l = 0.5, larger at l = 2 and l = 4

The ramp at twice its length (0.58 pF on the gate node, about 140 us)
was kept. The pedestal then spreads 3.92 mV sigma at tt, 2.67 mV at
slow_cold and 5.97 mV at fast_hot over ten samples of the pedestal deck,
against 5.2 mV before and the aim of about 1.5 mV, and 4.06, 2.79 and
6.10 mV over the calibration samples of the sign-off run of commit
9740c09. The smaller DAC step (loads of 22.5 kOhm for a half range near
five sigma) carries the rest of the margin: offset_trim is 12.8 mV at
worst there, within the aim of 20 mV.

6.5 Sign-off time
----------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Two signoff sim runs of one bench at once stopped the second with
       "another run is using".
     - Both write the bench's build folder.
     - A separate --out for the second.
   * - Mismatch samples of one seed differed between netlist versions.
     - The draws follow the instance order, so a device added to the LNA
       moves the draws of every block behind it.
     - Samples are compared only within one netlist.

7. Input stage and operating points
================================================================

The channel benches now reach the recording state from the reset state
(benches/include/recording.ngs). The attempts below were run on the
passband deck at gain 5, nominal and over ten samples, unless named.

7.1 Operating point by continuation
----------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - A dc sweep of VMOSR from VSS to its nominal value in 3 and in 11
       steps, the last point handed on as nodesets, and both paths
       compared.
     - Every point of the sweep after the first fell back to a fresh
       operating point with gmin stepping, 41 CPU s for 23 points at
       fast_hot. The same happened to the VGA alone swept by 1 uV at
       its input, but not to the VGA with its loop open, nor when the
       first point had been solved directly from nodesets on every node.
       So ngspice's dc sweep is no continuation here once its first
       point needed gmin stepping.
   * - 2
     - The reset state's LNA TOhm nodes and outputs handed to an op at
       the nominal VMOSR as nodesets (alterparam and reset), compared
       with a one-step dc path from the same reset state, reltol
       tightened to 1e-4 for both. Kept.
     - Every fast_hot sample printed a figure (op_agree_mv 0.002 to
       0.03), where three did before, in 56 s of wall time against
       51 s. tt samples 2, 9 and 10 (passband and cmrr, the same seeds)
       still fail: both paths end in the transient fallback.
   * - 3
     - tt sample 2 alone: nodesets on every node of the reset state
       (321 nodes from print all), direct iteration only.
     - Newton diverges within 100 iterations, the LNA's load and CMFB
       nodes at tens to hundreds of volts, the VGA outputs jumping
       between 0.74 V and -0.68 V. pivtol at 1e-20 and 1e-24,
       abstol at 1e-17 and 1e-18 and rshunt at 1e18 and 1e15 gave the
       same.

The OTA gate nodes in tt sample 2 sit within 0.3 mV of the LNA outputs
in the reset state, and nothing but the chains reaches them at DC (the
kit's pfet_01v8_lvt has no gate current, igcmod = 0), so the recording
state has the same solution with the chains off. Their conductance then
falls by eight decades to about 1e-14 S, below the 1e-13 pivot
threshold and far below the residual that the LNA's other currents
leave in a Newton step, and the iteration diverges from any start. In
fast_hot samples the junctions on the gate node add about 0.3 pS and
the same step converges. The three tt samples are pending.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first continuation deck stopped on "recording_nodes: illegal
       index".
     - ngspice reads $&recording_index inside a list index as the
       variable recording and a suffix.
     - An index vector without an underscore (slot).
   * - After the held set replaced the dc path, two tests of
       tests/test_recording.py failed: the latch test channel's two
       paths agreed, and the reset state's message had changed.
     - The held set pins the outputs of the test channel's ideal
       controlled sources, which pinned its latch node through them, and
       its held nodes that the test channel lacks floated, so the solve
       fell to gmin stepping, which shunts the OTA gate.
     - A test channel whose OTA gate keeps the value a solve starts it
       from, outputs through transconductors and resistors, and a shunt
       of 1 POhm on every node of the test deck; the message is checked
       as the path now prints it.
   * - reltol set before the sweep was back at 1e-3 in the op path.
     - reset drops every option set in the control section.
     - The option is set again after reset.
   * - A NaN at the chain-well diode passed every check of the operating
       point, because every comparison with NaN is false.
     - The checks failed only on a comparison that held.
     - Every check passes only on a comparison that holds, and the LNA
       check sums the outputs, the LNA outputs, the supply current and
       the well diodes' currents, which a NaN anywhere in the solve
       reaches.

7.2 Sign-off time
----------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - Calibration clock as a gated sine in place of a pulse with four
       breakpoints a cycle (tt, nominal).
     - 3,418 timepoints against 5,193 and 14,201 iterations against
       17,669, the same trim (code 31, 9.14 mV), but only 5 % less CPU,
       because two thirds of the timepoints sit in the comparator's
       decisions, with steps down to 20 ps.
   * - The gated sine clock in the function and spike benches, whose
       transients step up to 5 us against the clock's 4 us period.
     - The search never ended (done_s found nothing at tt in the
       clean-clone CI run of commit 9d6ab72), because a sine is read at
       timepoints only and whole cycles fell between them. Those two
       benches take the pulse clock again (clock_pulse.spice), whose
       edges are breakpoints, and the calibration bench, which steps at
       most 1 us, keeps the sine (clock_sine.spice). function at tt then
       read 0.160 dB with the search done at 372 us.
   * - The logic's outputs ramping in 10 ns into their buffers in place
       of 1 ns.
     - 13,530 iterations, another 5 %, the same trim.
   * - trtol at 20 in the calibration transient.
     - The same 14,201 iterations, so the steps are set by breakpoints
       and events, not by the truncation error. Not kept.
   * - Nodesets on every node from the first operating point of the
       stability bench, written by wrnodev and included in a second run.
     - 7,547 iterations against 21,923 and 51 s against 82 s, but the
       VGA's operating point at the nominal VMOSR then fell to the
       transient fallback and its margins read 0 and 53 deg. Not kept.
   * - The Miller fault on a bench of the VGA's loops alone
       (benches/vga_loops.sp), the degeneration fault on the VGA's THD
       alone at codes 0 and 1 (benches/vga_thd.sp) and the Cf fault on
       the mid-band gain of the pass-band bench.
     - About 6 s, 12 s and 25 s a run against 124 s, 55 s and 180 s.
       The VGA alone reads 64.3 deg at worst on its common-mode loop
       (34.97 deg with the quarter Miller capacitors), -62.8 dB at worst
       at codes 0 and 1 (-23.3 dB without degeneration), and the gain
       64.4 dB at tt with Cf doubled.
   * - The DAC's unit groups (21 master units, 32 to 1 source units
       and their self-cascodes) written as one instance each with m and
       mult, which the kit draws as one device of the group's area.
     - 67.1 CPU s against 93.5 s for calibration tt sample 1 (the same
       machine and load), because the channel loses 154 of its device
       instances. The mismatch draws change with the instances, so the
       sample's trimmed offset moved from 6.17 mV to 5.18 mV;
       dac_range at tt reads 0.158 over the ten samples. With the new
       draws, offset_trim in the sign-off run of commit 89ead84 reads
       24.1 mV at worst (fast_hot sample 4, held at -17.2 mV after the
       search at code 27, with a pedestal of -6.8 mV; 19.8 mV at
       slow_cold on the same seed) against 13.3 mV before, within the
       row's 30 mV but above the aim of 20 mV of section 6.4. Why the
       search stopped about one code from the best in that sample was
       not traced.
   * - The comparator bench's transients allowed steps of up to 20 ns
       between the clock edges, which are breakpoints, in place of 2 ns
       throughout.
     - 50 CPU s at tt against about 132 s, and the same sigma of
       1.582 mV over 25 samples; one sample's offset moved by one step
       of the search (62.5 uV).
   * - dac_range's second and third codes started from the first code's
       operating point as nodesets (the held set of the recording path).
     - The same figures at tt, 135 and 150 CPU s against 146 and
       182 s for ten samples in two pairs of runs side by side; each op
       still went through gmin stepping, but shorter. Kept.
   * - Only the vectors that the checks and figures read saved in the
       calibration, function and spike transients.
     - 36.5 CPU s against 39.4 s for calibration tt sample 1 on an idle
       machine, the same trim; offset_trim, function and spike_train at
       tt read the same figures as before.
   * - KLU in place of Sparse 1.3 for the calibration transient (tt
       sample 1).
     - 78.7 CPU s against 84.3 s, but a trimmed offset of 193.6 mV
       against 6.17 mV for the same sample. Not kept.
   * - Gear integration for the calibration transient (tt sample 1,
       with only the read vectors saved).
     - 117.5 CPU s against 95.5 s for the trapezoidal rule, side by
       side. Not kept.
   * - option itl1=1000 (direct Newton iterations before gmin stepping)
       and gminfactor of 30 and 100 on a dac_range sample.
     - 22.1, 14.4 and 15.4 CPU s against 14.3 s: Newton does not reach
       the operating point from the default start, and gmin stepping
       costs the same. Not kept.
   * - The logic bench's model stepping every 0.5 us in place of 0.1 us
       (eight steps a 4 us clock cycle; the model's poles and noise are
       exact first-order updates at any step).
     - 29 s against 125 s for the search bench in Icarus, with no
       decision or sequence miss and no failure, for the logic row and
       for the inverted-search fault that runs it again. Kept.
   * - The stability bench's AC runs at 10 points a decade in place of 20
       (tt, six gain codes).
     - 161 CPU s against 186 s, with pm_lna 0.3 degrees higher (75.25
       against 74.97 at worst), because the crossing is interpolated
       over wider steps. Not kept: the ops, not the AC points, take the
       time, and the margin read would be less exact.
   * - option noopiter, which skips the direct Newton iterations before
       gmin stepping, on a dac_range sample (two runs each, side by
       side).
     - 21.0 and 20.4 CPU s against 21.9 and 20.8 s. Not kept.
   * - The same run measured four times: .ci/run on clean clones of
       commits 8c6c3af and 5fec212, whose circuits and benches are the
       same, of commit 89ead84, whose three co-simulated transients
       keep only the vectors they read, and of commit 3a10fc0, with the
       logic bench's model at 0.5 us.
     - 6,466 CPU s against a reference of 10.23 s (632 units),
       6,619 CPU s against 8.76 s (756 units), 6,470 CPU s against
       8.64 s (749 units) and 6,886 CPU s against 13.87 s (496 units),
       with the same figures in every row. A fifth run, of commit
       3881b1b in a fresh clone beside ../shared, took 5,840 CPU s
       against 7.90 s (739 units). The reference deck runs
       alone before the sign-off. The first clone's run started seconds
       after an aborted run was stopped, so its reference may have
       shared the machine with that run's last processes; the second
       and third runs missed the aim of 650 units by about 100; and the
       fourth run's reference took 13.87 s on the same machine, so the
       reference, not the work, set its figure. The aim is not held in
       every run and stands in signoff/pending. On this 8-core machine
       a calibration run takes 39 CPU s alone and 83 s among eight
       parallel runs, and the calibration bench's 30 runs ran for
       2,394 s in all in the third run (the time of each run's ngspice,
       summed) of the channel's 6,315 CPU s.

7.3 THD with each sample's own trim
----------------------------------------------------------------

`make thd-mismatch` on commit 86250ea calibrated each of the ten tt
mismatch samples and ran THD at 1 Vpp at codes 1 to 4 with the trim that
it found (doc/records/thd_mismatch.txt). Code 2 missed -40 dB in all
seven samples that printed a figure, at -30.2 dB to -39.4 dB, while
codes 1, 3 and 4 held -43.9 dB at worst and the nominal channel reads
-46.1 dB at code 2. Code 2 is the first code without degeneration, and
the trim that cancels the offset at port 3 leaves ports 1 and 2 at
different operating points, so their even harmonics no longer cancel.
Samples 9 and 10 printed no figure at any code, because their recording
operating point failed as in the pass-band deck (section 7.1), and
sample 2 printed code 1 only. The miss stands in signoff/pending with
the VGA attempt below.

One attempt was made at the VGA. In the VGA alone, an offset at port 1
that port 3 nulls leaves port 2 balanced and port 1 carrying the whole
imbalance, and after calibration the difference between the operating
points of ports 1 and 2 is their own mismatch and the LNA's offset
whatever the trim is, so neither port 3's share of the tail current nor
the place of the trim changes it. The attempt widens the pairs' linear
range instead.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Ports 1 and 2 at w = 3, l = 6 in place of w = 8, l = 2 (gm/Id
       about 13 in place of 21 at tt), tails, port 3 and the DAC
       unchanged. Kept in commit 28ef371, taken out again (below).
     - VGA alone at code 2 with 2 mV at port 1 nulled through port 3:
       -44.5 dB against -31.4 dB; 4/4, 4/5, 2.5/6.5 and 2/8 read -37.9,
       -39.8, -47.5 and -53.0 dB, and 2/8 put the tail sources at
       0.15 V. Channel at code 2 with each sample's own trim on the
       schematic: -42.6, -41.8 and -43.9 dB on tt samples 3, 4 and 7
       (the three worst). The cost: the VGA alone at code 0 reads
       -47.7 dB at slow_cold against -63.5 dB, and offset_trim 20.8 mV
       at slow_cold against 12.8 mV, because port 3 now has 0.48 of
       port 1's transconductance in place of 0.30.
       dac_range then missed its limit of 0.25: 0.290 at tt and 0.310 at
       fast_hot in the clean-clone CI run of commit 9d6ab72, and 0.290
       at tt again in `signoff sim` with the drawn VGA rebuilt from the
       changed cell. The untrimmed offset at the output rose from 114 mV
       to 302 mV sigma at tt and the DAC half range only from 640 mV to
       1,040 mV. The dac_range figure of 0.184 quoted for the change was
       not reproduced. With ports 1 and 2 back at 8/2 and the filtered
       well kept, dac_range reads 0.178 at tt and 0.187 at fast_hot
       (`signoff sim`, ten samples), and code 2 with each sample's own
       trim stays pending.

`make thd-mismatch` was run again on commit 0d3889d, with the filtered
well, the replica on the outputs, the DAC's unit groups as single
instances and ports 1 and 2 at 8/2. Every sample printed at every code.
Code 2 missed in all ten samples (-24.8 dB to -38.0 dB), codes 1 and 3
in samples 3, 6 and 7 (-39.0 dB and -36.2 dB at worst), and code 4 held
(-43.4 dB at worst). Code 1 leaves up to 37 mV of offset at the output
after a trim found at code 5. The miss stands in signoff/pending as
thd_trimmed.

With the longer tails and sinks of section 7.5, `make thd-mismatch` on
commit 31fec88 read code 2 at -27.7 dB at worst, missing in nine of the
ten samples, code 3 in samples 1 and 9 (-37.7 dB at worst), code 1 in
sample 1 (-39.4 dB), and code 4 held (-44.8 dB at worst).

7.4 Codes 0 and 1 at fast_hot
----------------------------------------------------------------

With the filtered well (section 6.2) and the replica on the outputs
(section 6.3), thd_gain (`signoff sim` on commit 8f04741) reads -53.7,
-46.0, -55.9 and -62.9 dB at codes 1 to 4 at tt, -56.1 dB to -43.6 dB at
slow_cold and -45.2 dB to -62.8 dB at codes 2 to 4 at fast_hot. Code 1
at fast_hot prints no figure, because the LNA cascode is 3.1 mV out of
saturation at the swing peak while the pair keeps 90.5 mV. Code 0 reads
-37.8 dB at tt and -52.3 dB at slow_cold, and at fast_hot its cascode is
74.7 mV out of saturation at the peak, with the pair at 67.4 mV. The
well keeps its reverse bias (4.7 mV below VDD at fast_hot), so the swing
is the one of the wells on VDD. The top of the swing is the pair's
source-gate voltage less two saturation voltages, and the cascode gate,
which hangs from the tail through XMCP, only shares that voltage between
the pair and the cascode. The attempts below move that share; each was
run on thd_gain at the corners named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - XMCP at w = 0.84 in place of 0.42, so the cascode gate sits
       higher.
     - No figure at tt or fast_hot: the pair keeps only 23.7 mV beyond
       saturation at the operating point at tt, against the check's
       31 mV.
   * - 2
     - XMCP at w = 0.5.
     - Code 1 at fast_hot -35.4 dB at 0.94 Vpp (cascode 14.0 mV and pair
       74.4 mV at the peak), code 0 at tt -38.8 dB, codes 2 to 4 met at
       tt and fast_hot.
   * - 3
     - XMCP at w = 0.65.
     - Code 1 at fast_hot -36.2 dB at 0.94 Vpp with 45 mV on both pair
       and cascode, code 0 -39.1 dB at tt and -51.9 dB at slow_cold.

The margins balance at w = 0.65 and the distortion at fast_hot stays,
because the LNA's gain falls as both devices near the edge (0.94 Vpp
out for the 1 Vpp that the small-signal gain asks for). XMCP stays at
w = 0.42, which keeps the pair 0.1 V from saturation at every corner.
Code 1 at fast_hot stays pending under thd_gain, and code 0 has the row
thd_gain_code0, unmet and out of reach, with the three attempts of
section 6.1 as its records (doc/records/thd_code0_attempt1.txt to
thd_code0_attempt3.txt).

7.5 Noise at code 0 with slow transistors at 70 C
----------------------------------------------------------------

The noise bench ran at tt, slow_cold and fast_hot only. On the slow_cold
corner taken to 70 C (ss transistors, high passives, 1.71 V), code 0
read 5.29 uVrms against at most 5 (`signoff sim` of the noise bench with
the extracted VGA, commit a74dc91), and code 1 3.94 uVrms. The row
noise_ap_slow_hot now runs that crossing at codes 0 and 1. A .noise run
of the same deck with each device's share printed put 71 % of the noise
power in the VGA: its sinks 34.8 %, its port tails 19.5 %, its folded
sources 7.6 % and port 3 3.7 %, against 29.0 % for the LNA. At codes 0
and 1 the triode chains divide the ports' transconductance by about five
and three, so the first stage's current noise behind them is referred
to the input through that smaller transconductance; a tail's noise also
leaves mostly as a differential current once the chain splits its
port's sources, where at codes 2 to 7 it is common mode. Both are
flicker noise of nfets of 2 um2 and 4 um2 a finger.

Each attempt below was run with `signoff sim` on working copies of
commit a74dc91: the noise bench on the slow_cold corner at 70 C, codes 0
and 1, and vga_loops at fast_hot, both on the extracted VGA. The common
mode loop's margin, 64.26 deg at fast_hot before the change, is the
figure that each attempt traded against.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Each port tail one device at w = 4, l = 4 in place of 2/2.
     - 1.36 uA a tail against the master's 1 uA at tt (the narrow
       master runs at another threshold), the folded branch short of
       current and the VGA's output common mode 56 mV off VCM.
   * - 2
     - Tails, master, port 3 tail and the VBPC sink all built from
       one 2/4 finger of 0.5 uA, two fingers a port side.
     - 4.65 uVrms at code 0 and 3.71 uVrms at code 1; 63.74 deg.
   * - 3
     - Attempt 2 and the sinks at 2/4, with their diodes.
     - 3.99 uVrms; 47.67 deg. Four times the gate area on CMC moves
       that node's pole down, and the common-mode loop runs through it.
   * - 4
     - Attempt 2 and the sinks at 1/4.
     - 4.08 uVrms; 54.97 deg (1.5/3: 4.17 uVrms, 55.94 deg).
   * - 5
     - Attempt 4 with five sinks a side and eight source fingers, one
       finger of 0.5 uA less in each folded branch.
     - 3.98 uVrms; 64.23 deg. At fast_hot the channel's noise bench
       reached its reset state only by the transient fallback and
       failed the LNA check, so it was left.
   * - 6
     - Attempt 4 with the common-mode feedback's tail and diodes
       doubled: 2 uA and four diode fingers a side, so the sinks run at
       1.75 times a diode and the diodes' transconductance at CMC
       doubles.
     - 4.08 uVrms at code 0 and 3.48 uVrms at code 1; 63.21 deg. Kept.
   * - 7
     - Attempt 6 with the tail fingers at 4/8.
     - 3.87 uVrms; 58.98 deg: the wider row lengthens the wiring on
       CMC.

With attempt 6 the VGA's share at that corner falls to 65 % of a smaller
total (sinks 25.9 %, tails 18.2 %, sources 9.5 %) and the LNA's is
35.4 %. The tails keep their saturation margin (161 mV at slow_cold),
the sinks keep 86 mV at slow_cold and 68 mV at fast_hot, and the
common-mode feedback's tail 55 mV at slow_cold, from an operating point
of the VGA alone. The supply current grows by the 1 uA of the common-mode
feedback.
