================================================================
Annec design failures
================================================================

Each failure met while the channel was designed is kept here with its
cause and its fix. Block-level failures were found on scratch benches of
the block alone, channel-level ones on the sign-off benches.

1. VGA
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

2. Comparator and bias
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

3. Logic and benches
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
