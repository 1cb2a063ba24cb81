Crossings
=========

The lock's four corners tie the MOS corner, the passives, both supplies and the temperature together in fixed sets. The specification's ranges (AVDD 3.0 to 3.6 V, DVDD 1.08 to 1.32 V, -30 to 80 C) also allow other combinations, and some of them load a block harder than any lock corner does. The level shifters, for example, are weakest with slow MOS at -30 C, where the hv NMOS pull-downs get 1.08 V of gate drive against PMOS loads from 3.6 V. These crossings are run once outside CI, with each block's shortest bench, before the corners count as closed.

Configuration
-------------

``signoff/crossings/crossings.toml`` includes ``signoff/nestap.toml``, so every bench and row is the channel's own, and adds the six corners below. It sits in a subfolder, which ``make check`` does not read. The hbt setting follows the passives.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - res, cap, hbt
     - AVDD
     - DVDD
     - temperature
     - stress
   * - ss_cold_high
     - ss
     - wcs
     - 3.6 V
     - 1.08 V
     - -30 C
     - level shifters at their weakest
   * - ff_hot_low
     - ff
     - bcs
     - 3.0 V
     - 1.08 V
     - 80 C
     - fast and hot devices at low supply
   * - ss_bcs
     - ss
     - bcs
     - 3.0 V
     - 1.08 V
     - -30 C
     - slow transistors with low-value passives
   * - ff_wcs
     - ff
     - wcs
     - 3.6 V
     - 1.32 V
     - 80 C
     - fast transistors with high-value passives
   * - sf_hot_low
     - sf
     - typical
     - 3.0 V
     - 1.08 V
     - 80 C
     - slow NMOS against fast PMOS in the cross-coupled latches and shifters
   * - fs_cold_high
     - fs
     - typical
     - 3.6 V
     - 1.32 V
     - -30 C
     - fast NMOS against slow PMOS in the same devices

``make crossings`` runs ``signoff sim signoff/crossings/crossings.toml BENCH --corner NAME --samples 0`` for the startup, stability, settling, comparator and cosim benches at the first four crossings, the comparator and cosim benches alone at the two skew corners, and the function bench at ss_cold_high as well. It runs at most three simulations at once (``CROSSING_JOBS``, 3 unless set lower). Each run writes ``build/crossings/CORNER/BENCH.log`` and its own folder beside it, and the rows of all runs are gathered in ``build/crossings/values.csv``. The target fails when a run does not print its figures. A missed row does not stop it, and is printed with the other rows.

Results
-------

The figures below come from the runs of ``make crossings`` on 2026-12-24 with the buffer and trim DAC simulated from their extraction and every other cell as a schematic with estimated wire loads, the nominal device models (``--samples 0``) and one ngspice thread a run. The first attempt stopped at the four comparator runs, because that bench now carries mismatch samples and the target read the nominal run's figures. With ``--samples 0`` added, those four runs were made again by naming their logs to make. Every run printed its figures, every row was met, and no block stopped working at a crossing. An earlier run of the same target on the same day, with the buffer and trim DAC as schematics and the comparator at its first sizes, also met every row.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - ss_cold_high
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - limit
   * - startup
     - settled_us
     - 0
     - 0
     - 0
     - 0
     - at most 5 us
   * - startup
     - final current (fast ramp)
     - 6.96 uA
     - 10.96 uA
     - 8.90 uA
     - 8.61 uA
     - reported
   * - stability
     - phase_margin_deg, worst common mode
     - 70.9 (1.5 V)
     - 63.7 (1.1 V)
     - 63.9 (1.5 V)
     - 70.8 (1.1 V)
     - at least 50 deg
   * - stability
     - unity-gain frequency over the common-mode points
     - 1.00 to 1.38 MHz
     - 1.37 to 1.79 MHz
     - 1.41 to 1.91 MHz
     - 0.98 to 1.29 MHz
     - reported
   * - settling
     - settle_us
     - 2.56
     - 1.63
     - 1.96
     - 2.14
     - at most 10 us (5 us stretch)
   * - settling
     - slew rise, fall
     - 1.22, 1.44 V/us
     - 2.08, 2.56 V/us
     - 1.72, 2.31 V/us
     - 1.56, 1.63 V/us
     - reported
   * - comparator
     - trip_mv
     - 0.953
     - 1.368
     - 1.168
     - 1.161
     - within 9.2 mV
   * - cosim
     - trim_code
     - 9
     - 9
     - 9
     - 9
     - exactly 9
   * - cosim
     - level_up_rise_ns
     - 0.716
     - 0.544
     - 0.687
     - 0.411
     - at most 50 ns
   * - cosim
     - level_up_fall_ns
     - 3.49
     - 2.63
     - 3.56
     - 1.96
     - at most 50 ns
   * - cosim
     - clocks, reset to done
     - 56
     - 56
     - 56
     - 56
     - reported (64 in calibration_clocks)
   * - function
     - worst_error_lsb
     - 0.079
     - not run
     - not run
     - not run
     - at most 0.5 LSB

Note that the unity-gain frequency reached 1.91 MHz at ss_bcs and 1.79 MHz at ff_hot_low, above the 0.7 to 1.7 MHz window planned for the buffer. The phase margin still held at 63.9 and 63.7 deg there. The slowest level-shifter edge (3.56 ns falling at ss_bcs) lies near the worst of the lock corners in the README results (3.71 ns at ss_hot), so ss_cold_high is not the shifters' worst case in this design.

Drawn gates and shifters
------------------------

``signoff/crossings/core.toml`` includes ``signoff/core.toml`` and adds ss_cold_high as above and sf_cold_high, the same supplies and temperature with the sf MOS corner (slow NMOS pull-downs against fast PMOS loads). The shifter and decoder benches were run there on the drawn level shifters, decoder gates, switches and latches with ``signoff sim signoff/crossings/core.toml BENCH --corner NAME -j 1``, nominal device models. Every row was met.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - ss_cold_high
     - sf_cold_high
     - worst lock corner
     - limit
   * - shifters
     - level_up_rise_ns
     - 4.41
     - 2.93
     - 4.22 (ss_cold)
     - at most 50 ns
   * - shifters
     - level_up_fall_ns
     - 6.61
     - 5.00
     - 7.63 (ss_hot)
     - at most 50 ns
   * - shifters
     - level_down_rise_ns
     - 2.90
     - 1.74
     - 2.86 (ss_cold)
     - at most 50 ns
   * - shifters
     - level_down_fall_ns
     - 0.097
     - 0.091
     - 0.166 (ss_hot)
     - at most 50 ns
   * - decoder
     - miscodes
     - 0
     - 0
     - 0
     - at most 0
   * - decoder
     - delay_ns
     - 7.95
     - 6.12
     - 9.58 (ss_hot)
     - at most 50 ns

The slowest edge at either crossing is the up shifter's falling output at ss_cold_high (6.61 ns), below the 7.63 ns of ss_hot, and the decoders too are slowest at ss_hot, so neither crossing is the worst case of these cells.

Skew corners
------------

The skew corners were added after the repair of the drawn StrongARM (see the design notes, 'Systematic offset and memory of the drawn StrongARM'). The figures below come from single runs of ``signoff sim signoff/crossings/crossings.toml BENCH --corner NAME --samples 0 -j 1`` on the comparator and cosim benches, with the drawn cells simulated from their extraction and the shifters as schematics. The lock corners bound the comparator rows, so none is judged at a skew corner, and the figures are reported against the limits of the lock corners.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - sf_hot_low
     - fs_cold_high
     - limit
   * - comparator
     - trip_mv
     - 0.773 mV
     - 0.914 mV
     - -5 to 5 mV
   * - comparator
     - trip_p_mv
     - -0.995 mV
     - -1.134 mV
     - -5 to 5 mV
   * - comparator
     - preamp_gain
     - 9.31
     - 12.09
     - reported
   * - cosim
     - trim_code
     - 9
     - 9
     - exactly 9
   * - cosim
     - trim_p_code
     - 26
     - 26
     - exactly 26
   * - cosim
     - level_up_rise_ns
     - 0.778
     - 0.500
     - at most 50 ns
   * - cosim
     - level_up_fall_ns
     - 3.22
     - 2.02
     - at most 50 ns

With the StrongARM as first drawn, the cosim bench at sf_hot_low gave no trim code, because the n latch read every decision as high, so its QB output never rose after the first strobe.
