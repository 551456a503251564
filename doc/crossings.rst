Crossings
=========

The sign-off corners pair slow transistors with a low supply and high resistors and capacitors, and fast transistors with a high supply and low ones. Each block's shortest bench was also run where the specification's ranges cross those pairings. The corners are defined in ``sweeps/legrim_sweeps.toml``, and ``make crossings`` runs the benches and prints the table below. The first integrator is simulated from its extraction in every run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.62 V
     - -40 °C
     - high
   * - fast_hot_low_supply
     - ff
     - 1.62 V
     - 85 °C
     - low
   * - fast_cold_high_supply
     - ff
     - 1.98 V
     - -40 °C
     - low
   * - slow_low_passives
     - ss
     - 1.62 V
     - 85 °C
     - low
   * - fast_high_passives
     - ff
     - 1.98 V
     - -40 °C
     - high

Results
-------

The figures of ota1_ac, startup and int1_step come from ``make crossings CROSSING_BENCHES="ota1_ac int1_step startup"`` at commit 0227e7d, on the first OTA with its damping RC and 4.5 pF Ahuja capacitors. Those of ota2_ac and comparator_tran come from ``make crossings`` at commit 3c2a00e, whose runs of ota2_ac were repeated with each run's folder kept, because the first pass printed only part of their figures. clkgen_tran was run again on the clock generator's two-stage delay, as committed with this table (``signoff sim sweeps/legrim_sweeps.toml clkgen_tran``). trim_cal_sweep was run again on the trim DAC of commit 46d2782 (``signoff sim sweeps/legrim_sweeps.toml trim_cal_sweep --corner C``), at fast_cold_high_supply, slow_low_passives and fast_high_passives with that commit's 47-cycle read slots and at slow_cold and fast_hot_low_supply with the 45-cycle slots of commit 7599455. The slot's length does not enter the drift, which is read over the same 32 cycles.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - slow_cold
     - fast_hot_low_supply
     - fast_cold_high_supply
     - slow_low_passives
     - fast_high_passives
   * - ota1_ac
     - DC gain (dB)
     - 80.0
     - 71.3
     - 81.3
     - 78.4
     - 81.3
   * - ota1_ac
     - phase margin (°)
     - 68.9
     - 64.8
     - 66.6
     - 64.7
     - 70.0
   * - ota1_ac
     - least stack Vds - Vdsat (mV)
     - 83
     - 84
     - 103
     - 83
     - 102
   * - ota2_ac
     - phase margin (°)
     - 68.0
     - 65.3
     - 66.7
     - 66.8
     - 67.3
   * - ota2_ac
     - least stack Vds - Vdsat (mV)
     - 65
     - 73
     - 104
     - 93
     - 102
   * - comparator_tran
     - wrong decisions of 24
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator_tran
     - decision delay (ns)
     - 51.9
     - 0.43
     - 1.24
     - 2.07
     - 1.24
   * - clkgen_tran
     - smallest non-overlap gap (ns)
     - 5.08
     - 2.64
     - 2.50
     - 2.90
     - 3.91
   * - clkgen_tran
     - p1d and p2d after p1 and p2 (ns)
     - 3.36 to 3.43
     - 2.48 to 2.51
     - 2.39 to 2.41
     - 2.60 to 2.69
     - 3.12 to 3.13
   * - clkgen_tran
     - strobe lead on p1d (ns)
     - 3.80
     - 2.73
     - 2.60
     - 2.97
     - 3.31
   * - startup
     - cycles to settle (at most 32)
     - 7
     - 6
     - 5
     - 6
     - 6
   * - int1_step
     - error 180 ns into phase 2 against the ideal transfer
     - 3.6e-6
     - 3.3e-4
     - 5.8e-5
     - 1.2e-6
     - 8.2e-5
   * - int1_step
     - settling error 180 ns into phase 2
     - 1.5e-6
     - 3.1e-6
     - 0
     - 1.7e-6
     - 0
   * - trim_cal_sweep
     - worst departure from 6.4 mV a code (%)
     - 5.8
     - 8.1
     - 8.0
     - 7.8
     - 4.9
   * - trim_cal_sweep
     - monotonic
     - yes
     - yes
     - yes
     - yes
     - yes

Every block works at every crossing, and the rows of the specification that these benches hold are met there. The trim DAC's step, 12.7% low at the ff, 1.62 V, 85 °C crossing before its bridge units were enlarged, is now within 8.1% of 0.5 mV at every crossing, and the delayed phases come 2.39 to 3.43 ns after the early ones against the plan's 2 to 4 ns.
