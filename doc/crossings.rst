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

``make crossings`` runs ``signoff sim CONFIG BENCH --corner NAME --samples 0`` with one of two configurations. ``signoff/crossings/crossings.toml`` serves the channel's startup, stability, settling and cosim benches at the first four crossings, the cosim bench at the two skew corners and the function bench at ss_cold_high. ``signoff/crossings/core.toml`` includes ``signoff/core.toml`` and adds the same six corners and sf_cold_high (below); it serves the core's comparator deck, which now carries the comparator_trip rows as well, at the first four crossings and the two skew corners, and the shifter and decoder benches at ss_cold_high and sf_cold_high. It runs at most three simulations at once unless ``CROSSING_JOBS`` says otherwise. Each run writes ``build/crossings/CORNER/BENCH.log`` and its own folder beside it, and the rows of all runs are gathered in ``build/crossings/values.csv``. The target fails when a run does not print its figures. A missed row does not stop it, and is printed with the other rows.

Results
-------

The figures below come from one run of ``make crossings`` on commit 1527022 on 2026-12-26, with six simulations at once (``CROSSING_JOBS=6``), the nominal device models (``--samples 0``) and one ngspice thread a run. Every drawn cell was simulated from its extraction, the buffer and bias from signoff's own and the other thirteen from their lean netlists. All 29 runs printed their figures, and all 74 rows that they judge were met. No block stopped working at a crossing.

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
     - -4.66
     - -4.50
     - -3.78
     - -5.28
     - at most 5 us
   * - startup
     - operating current
     - 6.84 uA
     - 10.75 uA
     - 8.70 uA
     - 8.48 uA
     - reported
   * - stability
     - phase_margin_deg, worst common mode
     - 70.7 (1.5 V)
     - 63.5 (1.1 V)
     - 63.7 (1.5 V)
     - 70.7 (1.1 V)
     - at least 50 deg
   * - stability
     - unity-gain frequency over the common-mode points
     - 0.99 to 1.37 MHz
     - 1.37 to 1.78 MHz
     - 1.39 to 1.89 MHz
     - 0.99 to 1.28 MHz
     - reported
   * - settling
     - settle_us, settle_pol_us
     - 2.65, 2.66
     - 1.65, 1.67
     - 2.01, 2.02
     - 2.27, 2.28
     - at most 10 us (5 us stretch)
   * - settling
     - slew rise, fall
     - 1.18, 1.42 V/us
     - 2.04, 2.52 V/us
     - 1.69, 2.27 V/us
     - 1.46, 1.61 V/us
     - reported
   * - settling
     - overshoot of the rising full-scale step
     - 145 mV
     - 191 mV
     - 252 mV
     - 161 mV
     - reported (review case V6)
   * - comparator
     - trip_mv
     - 0.758
     - 0.846
     - 0.717
     - 0.958
     - -5 to 5 mV
   * - comparator
     - trip_p_mv
     - -1.080
     - -0.980
     - -0.802
     - -1.342
     - -5 to 5 mV
   * - cosim
     - trim_code, trim_p_code
     - 9, 26
     - 9, 26
     - 9, 26
     - 9, 26
     - exactly 9 and 26
   * - cosim
     - level_up_rise_ns, level_up_fall_ns
     - 1.12, 6.08
     - 0.81, 4.78
     - 1.07, 6.31
     - 0.63, 3.55
     - at most 50 ns
   * - cosim
     - level_down rise, fall (ns)
     - 1.26, 0.228
     - 0.71, 0.245
     - 1.30, 0.276
     - 0.47, 0.189
     - reported
   * - cosim
     - clocks, reset to done
     - 62
     - 62
     - 62
     - 62
     - reported (64 in calibration_clocks)
   * - function
     - worst_error_lsb
     - 0.147
     - not run
     - not run
     - not run
     - at most 0.5 LSB

A negative settled_us means that the bias reached 95 percent of its current before its supply ramp ended, as the README explains for the start-up row. The down shifter's delays are timed from its input at DVDD/2, where it switches. The unity-gain frequency reaches 1.89 MHz at ss_bcs and 1.78 MHz at ff_hot_low, above the 0.7 to 1.7 MHz window planned for the buffer, with 63.5 deg or more of phase margin. The comparator's trip points are those of the core's deck, which loads each latch as the channel does and no longer prints the preamps' gains.

The run of commit 8e852d6 (2026-12-25, a commit that did not land; see the design notes, 'Runs on commits that did not land'), with the full extraction of every cell, gave the same start-up, stability, settling and up-shifter figures to the digits shown, within 0.01 ns. The comparator's trip points moved by up to 0.22 mV, because that run used the channel's comparator deck, with its ideal preamp current, where this one uses the core's.

Drawn gates and shifters
------------------------

``signoff/crossings/core.toml`` includes ``signoff/core.toml`` and adds the crossings above and sf_cold_high, the supplies and temperature of ss_cold_high with the sf MOS corner (slow NMOS pull-downs against fast PMOS loads). The shifter and decoder benches run there at ss_cold_high and sf_cold_high in the same ``make crossings``. The last column gives the worst lock corner in the clean-clone run of commit 1527022, where the shifter rows are also judged with AVDD at 3.6 V at ss_hot and ss_cold.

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
     - 4.21 (ss_cold)
     - at most 50 ns
   * - shifters
     - level_up_fall_ns
     - 6.78
     - 5.15
     - 7.87 (ss_hot)
     - at most 50 ns
   * - shifters
     - level_down_rise_ns
     - 2.76
     - 1.61
     - 2.72 (ss_cold)
     - at most 50 ns
   * - shifters
     - level_down_fall_ns
     - 0.213
     - 0.188
     - 0.281 (ss_hot)
     - at most 50 ns
   * - decoder
     - miscodes
     - 0
     - 0
     - 0
     - at most 0
   * - decoder
     - delay_ns
     - 8.56
     - 6.64
     - 10.44 (ss_hot)
     - at most 50 ns

The slowest edge at either crossing is the up shifter's falling output at ss_cold_high (6.78 ns), below the 7.87 ns of ss_hot, and the decoders too are slowest at ss_hot, so neither crossing is the worst case of these cells.

Skew corners
------------

The skew corners were added after the repair of the drawn StrongARM (see the design notes, 'Systematic offset and memory of the drawn StrongARM'). The figures below come from the same run of ``make crossings`` on commit 1527022. The lock corners bound the comparator rows, so none is judged at a skew corner, and the figures are reported against the limits of the lock corners.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - sf_hot_low
     - fs_cold_high
     - limit
   * - comparator
     - trip_mv
     - 0.699
     - 0.951
     - -5 to 5 mV
   * - comparator
     - trip_p_mv
     - -0.878
     - -1.237
     - -5 to 5 mV
   * - cosim
     - trim_code, trim_p_code
     - 9, 26
     - 9, 26
     - exactly 9 and 26
   * - cosim
     - level_up_rise_ns, level_up_fall_ns
     - 1.03, 5.57
     - 0.62, 3.37
     - at most 50 ns

With the StrongARM as first drawn, the cosim bench at sf_hot_low gave no trim code, because the n latch read every decision as high, so its QB output never rose after the first strobe.
