Crossings
=========

The sign-off corners hold the transistor corner, supply and passives
together. The crossings below are taken outside continuous
integration, with the shortest bench of each block, to find a block
that stops working where the specification's ranges cross.

1. Crossing corners
-------------------

Each crossing is a corner of ``crossings/annec_crossings.toml``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
   * - cross_slow_cold
     - ss, 1.71 V, 0 C, typical passives
   * - cross_fast_hot_low
     - ff, 1.71 V, 70 C, typical passives
   * - cross_slow_rc_low
     - ss, 1.71 V, 0 C, resistors and capacitors low
   * - cross_fast_rc_high
     - ff, 1.89 V, 70 C, resistors and capacitors high

2. Results
----------

The table below gives, for each block and crossing, the row of the
block's bench with the least margin. A bench that printed no figure
is a miss.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Crossing
     - Row
     - Figure
     - Limit
     - Result
   * - LNA
     - passband
     - cross_slow_cold
     - band_high
     - 1.727e+04 Hz
     - at least 10000 Hz
     - met
   * - LNA
     - passband
     - cross_fast_hot_low
     - band_low
     - 0.6904 Hz
     - at most 1 Hz
     - met
   * - LNA
     - passband
     - cross_slow_rc_low
     - band_low
     - 0.2241 Hz
     - at most 1 Hz
     - met
   * - LNA
     - passband
     - cross_fast_rc_high
     - band_low
     - 0.6314 Hz
     - at most 1 Hz
     - met
   * - VGA
     - gain_steps
     - cross_slow_cold
     - gain_step1
     - 6.02 dB
     - at least 5.5 dB, at most 6.5 dB
     - met
   * - VGA
     - gain_steps
     - cross_fast_hot_low
     - gain_step1
     - 6.02 dB
     - at least 5.5 dB, at most 6.5 dB
     - met
   * - VGA
     - gain_steps
     - cross_slow_rc_low
     - gain_step1
     - 6.02 dB
     - at least 5.5 dB, at most 6.5 dB
     - met
   * - VGA
     - gain_steps
     - cross_fast_rc_high
     - gain_step1
     - 6.02 dB
     - at least 5.5 dB, at most 6.5 dB
     - met
   * - DAC
     - dac_range
     - cross_slow_cold
     - dac_range
     - 0.1558
     - sigma at most 0.25
     - met
   * - DAC
     - dac_range
     - cross_fast_hot_low
     - dac_range
     - 0.1324
     - sigma at most 0.25
     - met
   * - DAC
     - dac_range
     - cross_slow_rc_low
     - dac_range
     - 0.1833
     - sigma at most 0.25
     - met
   * - DAC
     - dac_range
     - cross_fast_rc_high
     - dac_range
     - 0.1153
     - sigma at most 0.25
     - met
   * - Comparator
     - comparator
     - cross_slow_cold
     - comparator_offset
     - 1.469 mV
     - sigma at most 3 mV
     - met
   * - Comparator
     - comparator
     - cross_fast_hot_low
     - comparator_offset
     - 2.023 mV
     - sigma at most 3 mV
     - met
   * - Comparator
     - comparator
     - cross_slow_rc_low
     - comparator_offset
     - 1.469 mV
     - sigma at most 3 mV
     - met
   * - Comparator
     - comparator
     - cross_fast_rc_high
     - comparator_offset
     - 1.905 mV
     - sigma at most 3 mV
     - met
   * - Bias
     - startup
     - cross_slow_cold
     - startup
     - 5.144 us
     - at most 100 us
     - met
   * - Bias
     - startup
     - cross_fast_hot_low
     - startup
     - 11.23 us
     - at most 100 us
     - met
   * - Bias
     - startup
     - cross_slow_rc_low
     - startup
     - 4.65 us
     - at most 100 us
     - met
   * - Bias
     - startup
     - cross_fast_rc_high
     - startup
     - 15.52 us
     - at most 100 us
     - met

Run of 2026-12-21 on commit 12f57ba with local changes by ``make crossings``, which calls ``signoff sim crossings/annec_crossings.toml BENCH --corner CROSSING`` for each row.
