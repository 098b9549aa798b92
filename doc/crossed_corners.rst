Crossed corners
===============

Each block's shortest bench was run once at the crossings of process, passives, supply and temperature that the three sign-off corners leave out. The runs are not part of CI. This page is written by ``python3 tools/crossed.py`` from its runs of 2026-12-21 01:57 UTC (``signoff sim bench/crossed.toml``, schematic of vi_bias, idac and pd_stretch, and the timing core as signoff/cedtick.toml gives it, no mismatch). The trim bench ran at the two crossings of passives against transistors only, where it sets the code range.

.. list-table::
   :header-rows: 1

   * - crossing
     - conditions
   * - ss_cold_high
     - ss devices, wcs R and C, 1.32 V, 0 C
   * - ss_hot_low
     - ss devices, wcs R and C, 1.08 V, 70 C
   * - ff_hot_low
     - ff devices, bcs R and C, 1.08 V, 70 C
   * - ff_cold_high
     - ff devices, bcs R and C, 1.32 V, 0 C
   * - ss_bcs
     - ss devices, bcs R and C, 1.2 V, 27 C
   * - ff_wcs
     - ff devices, wcs R and C, 1.2 V, 27 C

.. list-table::
   :header-rows: 1

   * - crossing
     - benches
     - row
     - figure
     - limit
     - status
   * - ss_cold_high
     - startup, loop, xdet_delay, timing, stretch, pd
     - pd_current
     - 1.3403 nA
     - at most 5
     - met on the schematic
   * - ss_cold_high
     - startup, loop, xdet_delay, timing, stretch, pd
     - pd_current_stretch
     - 1.0417 nA
     - at most 1
     - missed on the schematic (stretch)
   * - ss_cold_high
     - startup, loop, xdet_delay, timing, stretch, pd
     - sequencer_leakage
     - 1.9637 nA
     - no limit
     - measured on the schematic (stretch)
   * - ss_cold_high
     - startup, loop, xdet_delay, timing, stretch, pd
     - bias_loop_pm
     - 71.32 deg
     - at least 60
     - met
   * - ss_cold_high
     - startup, loop, xdet_delay, timing, stretch, pd
     - bias_startup
     - 84.553 us
     - at most 100
     - met on the schematic
   * - ss_cold_high
     - startup, loop, xdet_delay, timing, stretch, pd
     - pd_stretch
     - 5.8885 us
     - at least 2
     - met on the schematic
   * - ss_cold_high
     - startup, loop, xdet_delay, timing, stretch, pd
     - timing_duty
     - 49.964 %
     - at least 45, at most 55
     - met on the schematic
   * - ss_hot_low
     - startup, loop, xdet_delay, timing, stretch, pd
     - pd_current
     - 1.3403 nA
     - at most 5
     - met on the schematic
   * - ss_hot_low
     - startup, loop, xdet_delay, timing, stretch, pd
     - pd_current_stretch
     - 1.0417 nA
     - at most 1
     - missed on the schematic (stretch)
   * - ss_hot_low
     - startup, loop, xdet_delay, timing, stretch, pd
     - sequencer_leakage
     - 1.9637 nA
     - no limit
     - measured on the schematic (stretch)
   * - ss_hot_low
     - startup, loop, xdet_delay, timing, stretch, pd
     - bias_loop_pm
     - 73.66 deg
     - at least 60
     - met
   * - ss_hot_low
     - startup, loop, xdet_delay, timing, stretch, pd
     - bias_startup
     - 31.241 us
     - at most 100
     - met on the schematic
   * - ss_hot_low
     - startup, loop, xdet_delay, timing, stretch, pd
     - pd_stretch
     - 5.4379 us
     - at least 2
     - met on the schematic
   * - ss_hot_low
     - startup, loop, xdet_delay, timing, stretch, pd
     - timing_duty
     - 49.975 %
     - at least 45, at most 55
     - met on the schematic
   * - ff_hot_low
     - startup, loop, xdet_delay, timing, stretch, pd
     - pd_current
     - 1.6723 nA
     - at most 5
     - met on the schematic
   * - ff_hot_low
     - startup, loop, xdet_delay, timing, stretch, pd
     - pd_current_stretch
     - 1.1746 nA
     - at most 1
     - missed on the schematic (stretch)
   * - ff_hot_low
     - startup, loop, xdet_delay, timing, stretch, pd
     - sequencer_leakage
     - 89.128 nA
     - no limit
     - measured on the schematic (stretch)
   * - ff_hot_low
     - startup, loop, xdet_delay, timing, stretch, pd
     - bias_loop_pm
     - 70.935 deg
     - at least 60
     - met
   * - ff_hot_low
     - startup, loop, xdet_delay, timing, stretch, pd
     - bias_startup
     - 35.353 us
     - at most 100
     - met on the schematic
   * - ff_hot_low
     - startup, loop, xdet_delay, timing, stretch, pd
     - pd_stretch
     - 2.9204 us
     - at least 2
     - met on the schematic
   * - ff_hot_low
     - startup, loop, xdet_delay, timing, stretch, pd
     - timing_duty
     - 49.966 %
     - at least 45, at most 55
     - met on the schematic
   * - ff_cold_high
     - startup, loop, xdet_delay, timing, stretch, pd
     - pd_current
     - 1.6723 nA
     - at most 5
     - met on the schematic
   * - ff_cold_high
     - startup, loop, xdet_delay, timing, stretch, pd
     - pd_current_stretch
     - 1.1746 nA
     - at most 1
     - missed on the schematic (stretch)
   * - ff_cold_high
     - startup, loop, xdet_delay, timing, stretch, pd
     - sequencer_leakage
     - 89.128 nA
     - no limit
     - measured on the schematic (stretch)
   * - ff_cold_high
     - startup, loop, xdet_delay, timing, stretch, pd
     - bias_loop_pm
     - 67.158 deg
     - at least 60
     - met
   * - ff_cold_high
     - startup, loop, xdet_delay, timing, stretch, pd
     - bias_startup
     - 40.295 us
     - at most 100
     - met on the schematic
   * - ff_cold_high
     - startup, loop, xdet_delay, timing, stretch, pd
     - pd_stretch
     - 3.1833 us
     - at least 2
     - met on the schematic
   * - ff_cold_high
     - startup, loop, xdet_delay, timing, stretch, pd
     - timing_duty
     - 49.955 %
     - at least 45, at most 55
     - met on the schematic
   * - ss_bcs
     - startup, loop, xdet_delay, timing, stretch, pd
     - pd_current
     - 1.3406 nA
     - at most 5
     - met on the schematic
   * - ss_bcs
     - startup, loop, xdet_delay, timing, stretch, pd
     - pd_current_stretch
     - 1.0422 nA
     - at most 1
     - missed on the schematic (stretch)
   * - ss_bcs
     - startup, loop, xdet_delay, timing, stretch, pd
     - sequencer_leakage
     - 1.9637 nA
     - no limit
     - measured on the schematic (stretch)
   * - ss_bcs
     - startup, loop, xdet_delay, timing, stretch, pd
     - bias_loop_pm
     - 68.522 deg
     - at least 60
     - met
   * - ss_bcs
     - startup, loop, xdet_delay, timing, stretch, pd
     - bias_startup
     - 26.51 us
     - at most 100
     - met on the schematic
   * - ss_bcs
     - startup, loop, xdet_delay, timing, stretch, pd
     - pd_stretch
     - 2.9512 us
     - at least 2
     - met on the schematic
   * - ss_bcs
     - startup, loop, xdet_delay, timing, stretch, pd
     - timing_duty
     - 49.963 %
     - at least 45, at most 55
     - met on the schematic
   * - ff_wcs
     - startup, loop, xdet_delay, timing, stretch, pd
     - pd_current
     - 1.6727 nA
     - at most 5
     - met on the schematic
   * - ff_wcs
     - startup, loop, xdet_delay, timing, stretch, pd
     - pd_current_stretch
     - 1.1743 nA
     - at most 1
     - missed on the schematic (stretch)
   * - ff_wcs
     - startup, loop, xdet_delay, timing, stretch, pd
     - sequencer_leakage
     - 89.128 nA
     - no limit
     - measured on the schematic (stretch)
   * - ff_wcs
     - startup, loop, xdet_delay, timing, stretch, pd
     - bias_loop_pm
     - 72.69 deg
     - at least 60
     - met
   * - ff_wcs
     - startup, loop, xdet_delay, timing, stretch, pd
     - bias_startup
     - 74.62 us
     - at most 100
     - met on the schematic
   * - ff_wcs
     - startup, loop, xdet_delay, timing, stretch, pd
     - pd_stretch
     - 6.0601 us
     - at least 2
     - met on the schematic
   * - ff_wcs
     - startup, loop, xdet_delay, timing, stretch, pd
     - timing_duty
     - 49.967 %
     - at least 45, at most 55
     - met on the schematic
   * - ss_bcs
     - trim
     - freq_trimmed
     - 0.2614 %
     - at least -1, at most 1
     - met on the schematic
   * - ss_bcs
     - trim
     - supply_sensitivity
     - 0.0476 %
     - at most 1
     - met on the schematic
   * - ss_bcs
     - trim
     - supply_sensitivity_stretch
     - 0.0476 %
     - at most 0.3
     - met on the schematic (stretch)
   * - ss_bcs
     - trim
     - temp_drift
     - 10.398 %
     - at most 15
     - met on the schematic
   * - ss_bcs
     - trim
     - run_power
     - 0.4344 uW
     - at most 0.6
     - met on the schematic
   * - ss_bcs
     - trim
     - trim_code_room
     - 8 code
     - at least 3, at most 124
     - met on the schematic
   * - ff_wcs
     - trim
     - freq_trimmed
     - 0.0955 %
     - at least -1, at most 1
     - met on the schematic
   * - ff_wcs
     - trim
     - supply_sensitivity
     - 0.0251 %
     - at most 1
     - met on the schematic
   * - ff_wcs
     - trim
     - supply_sensitivity_stretch
     - 0.0251 %
     - at most 0.3
     - met on the schematic (stretch)
   * - ff_wcs
     - trim
     - temp_drift
     - 12.973 %
     - at most 15
     - met on the schematic
   * - ff_wcs
     - trim
     - run_power
     - 0.329 uW
     - at most 0.6
     - met on the schematic
   * - ff_wcs
     - trim
     - trim_code_room
     - 116 code
     - at least 3, at most 124
     - met on the schematic
