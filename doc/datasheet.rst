Legrim datasheet
================

Legrim is a hard analog macro for SKY130 that converts the microphone signal of a hearing-aid channel into a single-bit stream. It is a second-order, fully differential switched-capacitor delta-sigma modulator sampling at 2.56 MHz with an oversampling ratio of 128, so its signal band is 10 kHz. The loop is a Boser-Wooley pair of delaying integrators (a1 = b1 = 0.4, a2 = b2 = 0.5) and one comparator, and both integrators sample on the bottom plate. The input offset is trimmed at wafer sort through a 6-bit signed capacitor DAC at the first integrator, and the control logic legrim_ctrl runs the power-up reset and the offset measurement for the host. A decimation filter is not part of the macro.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Sample rate
     - 2.56 MHz
   * - Signal band
     - 10 kHz (OSR 128)
   * - Full scale
     - ±0.8 V differential (vrefp - vrefn)
   * - Input common mode
     - 0.8 V ±50 mV
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 °C
   * - Trim range and step
     - ±15.5 mV in 0.5 mV steps

Block diagram
-------------

.. code-block:: text

                vrefp vrefn                                   clk   en
                  |    |                                        |    |
                  v    v                                   +----+----+----+
     inp ---->+-------------+ o1p  +-------------+ o2p     | legrim_clkgen |
              | legrim_int1 |----->| legrim_int2 |----->+  +---------------+
     inn ---->|  legrim_ota1|----->|  legrim_ota2|----->|    p1 p1d p2 p2d strobe
              |  trim DAC   | o1m  |             | o2m  |
              +-------------+      +-------------+      v
                ^    |  ^               ^        +-------------------+
      trim[5:0] |    |  | dout, doutb   |        | legrim_comparator |----> dout
      rst, cal -+    |  +---------------+--------+-------------------+
                     v
               atestp, atestn          legrim_bias: ibias -> bias and common-mode levels

legrim_int1 holds the first OTA (a two-stage amplifier with a telescopic NMOS-input first stage, cascode compensation, a series RC across the first-stage outputs that damps the compensation loop, and switched-capacitor common-mode feedback on each stage), the sampling and integrating capacitors Cs1 (2 pF a side) and Ci1 (5 pF a side), the switches and the trim DAC. legrim_int2 is the same circuit at half the currents, without the damping RC, with Cs2 = 0.5 pF and Ci2 = 1 pF. legrim_clkgen makes the two non-overlapping phases, their delayed copies for the bottom-plate switches and the comparator's strobe. legrim_bias mirrors ibias into the amplifiers' bias and makes the common-mode levels vcmx and vcmr.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - in
     - differential input, x = (inp - inn) / 0.8 V in full-scale units
   * - vrefp, vrefn
     - in
     - 1.2 V and 0.4 V from the chip's reference buffer
   * - clk
     - in
     - 2.56 MHz, 50% duty cycle
   * - ibias
     - in
     - 10 µA sunk into a diode-connected NMOS
   * - rst
     - in
     - reset of both integrators, from legrim_ctrl
   * - cal
     - in
     - offset measurement mode, from legrim_ctrl
   * - en
     - in
     - phase enable, from legrim_ctrl. Low holds every switch open and freezes both integrators
   * - trim0 to trim5
     - in
     - offset trim code from legrim_ctrl's trim register. trim5 is the sign and trim4 to trim0 the magnitude
   * - dout
     - out
     - bitstream, 1 for a positive decision
   * - atestp, atestn
     - out
     - first integrator's outputs through a switch and 20 kΩ each, connected only while cal is high
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operation
---------

Phase 1 (clk high) samples the input onto Cs1 and the first integrator's output onto Cs2. Phase 2 (clk low) integrates. Each phase has a delayed copy that opens the bottom-plate switches 2 to 4 ns after the top-plate switches, and the phases never overlap. The comparator decides on the rising edge of clk, while the second integrator holds its output in phase 1, and its SR latch holds dout until the next rising edge. The feedback DAC uses dout in the delayed phase 2. The host must sample dout on the falling edge of clk, which is half a period after the decision and half a period before the next one.

rst shorts each amplifier's outputs together and ties the first integrator's summing nodes to vcmx, so each integrating capacitor leaves reset with its common-mode charge set. The clock must run while rst is high, because the common-mode feedback of both amplifiers is refreshed by the phases. After power-up legrim_ctrl holds rst for at least 32 cycles, the time that both amplifiers' common modes take to settle at the worst corner. The first 32 host samples after the release of rst are settling and must be discarded.

en low holds every switch open, so both integrators keep their charge. The frozen summing nodes leak through the open switches, and the differential output of the first integrator moved by at most 0.042 mV in a 100 µs hold at fast_hot over three mismatch samples, and by at most 0.005 mV in the first 10 µs, with the solver at reltol 1e-4 (``make atest_hold``, which runs ``signoff sim sweeps/legrim_sweeps.toml atest_hold --corner fast_hot --samples 3``, at commit ccbd270). The leak stays under a twentieth of one trim step's drift (0.32 mV) for the whole 100 µs, so an atest read may be taken at any time inside the 25-cycle freeze of the calibration sequence.

Control logic
-------------

legrim_ctrl is synthesised with the chip's standard cells and placed beside the macro, on the same clock. It drives rst, cal, en and trim0 to trim5, and every output changes on the rising edge of clk, when the comparator decides and before any phase switch closes. The host ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - the modulator clock
   * - por_n
     - in
     - power-on reset, asserted asynchronously and released through a two-stage synchroniser
   * - cal_start
     - in
     - a rising edge starts the calibration sequence
   * - trim_code[5:0], trim_load
     - in
     - trim code from the tester or the fuses, loaded while trim_load is high
   * - frozen
     - out
     - high during each 25-cycle freeze of the calibration sequence, while atest may be read
   * - busy
     - out
     - high from power-up or cal_start until the sequence has ended

While por_n is low, rst is high, en is high, cal is low, the trim register is cleared and busy is high. After por_n rises, rst stays high for 34 cycles (two synchroniser cycles and 32 reset cycles), which covers the common-mode settling of both amplifiers. cal_start and trim_load pass two synchroniser stages, so cal, busy and trim respond on the third rising edge after them, and trim_code must be held until the third rising edge after trim_load falls. A cal_start edge that arrives while busy is high is ignored.

Offset calibration
------------------

The input offset is measured at wafer sort with the inputs shorted at the common mode. On a rising edge of cal_start legrim_ctrl runs the sequence below. While cal is high both bottom plates of Cs1 sit on vcmr in both phases, so neither the input nor the feedback DAC reaches the first integrator, and the atest switches connect its outputs to the tester.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - rst
     - en
     - frozen
   * - reset with cal high
     - 8
     - 1
     - 1
     - 0
   * - release
     - 1
     - 0
     - 1
     - 0
   * - first freeze, first atest read
     - 25
     - 0
     - 0
     - 1
   * - drift window
     - 32
     - 0
     - 1
     - 0
   * - second freeze, second atest read
     - 25
     - 0
     - 0
     - 1
   * - cal low, power-up reset
     - 32
     - 1
     - 1
     - 0

The drift is the second read less the first, so the step that the release of reset leaves on Ci1 drops out. One trim step moves the drift by 6.4 mV (0.5 mV of input offset times a1 = 0.4 times 32 cycles). The search takes the sign bit from the untrimmed drift, binary-searches the magnitude on the drift's sign, then compares the final magnitude with its neighbour and keeps the smaller drift, so the residual is rounded. An offset beyond the range is reported when the drift at magnitude 31 still has the untrimmed sign and exceeds half a step. Trimming runs at 27 °C and 1.8 V, and the code is then written through trim_code and trim_load.

SNDR against input amplitude
----------------------------

.. figure:: sndr_curve.png

   SNDR in the 10 kHz band against the amplitude of a 977 Hz tone, from the model fitted at slow_hot. The plot is generated by ``make sndr_curve`` (``legrim/sndr_curve.py``, then ``python3 -m legrim.curves sndr``) and committed as it was written.

The curve is taken on the model, because a transistor record long enough to resolve the band takes hours a point. The model is fitted at slow_hot (1.62 V, 85 °C, slow devices, high passives), where the amplifiers' output swing is least, so the loop overloads first there. Each point is a 65,536-cycle record after 1,024 settling cycles with the tone on bin 25, read with a Hann window as for the specification's SNDR row, with the same noise seed at every amplitude. The ideal loop fed the same tone is given beside the model.

.. list-table::
   :header-rows: 1

   * - Amplitude (dBFS)
     - SNDR, model (dB)
     - SNDR, ideal loop (dB)
     - First integrator peak (V)
     - Second integrator peak (V)
   * - -40
     - 48.6
     - 52.7
     - 0.483
     - 0.479
   * - -20
     - 69.1
     - 71.6
     - 0.548
     - 0.497
   * - -10
     - 78.8
     - 80.7
     - 0.725
     - 0.548
   * - -6
     - 82.7
     - 84.3
     - 0.846
     - 0.605
   * - -5
     - 83.0
     - 85.9
     - 0.906
     - 0.656
   * - -3
     - 85.2
     - 86.7
     - 1.018
     - 0.814
   * - -2
     - 84.8
     - 87.4
     - 1.054
     - 0.946
   * - -1
     - 80.3
     - 82.2
     - 1.090
     - 1.077
   * - 0
     - 49.3
     - 41.8
     - 1.090
     - 1.077

The SNDR peaks at 85.2 dB at -3 dBFS, which is the overload point. Above it the loop itself begins to overload, and the ideal loop falls to 82.2 dB at -1 dBFS and 41.8 dB at 0 dBFS. In the model both integrators reach their amplifiers' swing (1.090 and 1.077 V differential at slow_hot) at -1 dBFS. The SNDR falls by 4.9 dB from the peak at -1 dBFS and by 36 dB at 0 dBFS, so the usable input range ends near -2 dBFS. Below -10 dBFS the curve rises by 1 dB a dB and extrapolates to 0 dB at about -90 dBFS. A single record's SNDR scatters by 1 to 2 dB, as the points from -65 to -55 dBFS show.

The integrator peaks are differential voltages at the strobe. The model clips each integrator's output where its amplifier's incremental DC gain falls to 66 dB (the specification's least gain of the first OTA, or half the centre gain of an amplifier with less than 72 dB), read from a DC sweep of the output in the amplifier's own network at the same corner. The curve was made by ``make sndr_curve`` (``signoff sim sweeps/legrim_sweeps.toml sndr_curve --corner slow_hot``) at commit a24def5.

Results
-------

The table gives every row of the specification and of the project's own configuration from the clean-clone CI run at commit 5703cb5 (``bash .ci/run``, which runs ``signoff run`` on ``signoff/legrim.toml``). Each figure is the worst over the row's corners, and the mismatch rows are worst over 6 fixed-seed samples at each corner that they name. Every bench that holds the first integrator simulated its capacitance extraction, and the other blocks their schematics with estimated wire loads, although signoff labels every row "on the schematic". The run measured every row. The SNDR rows are the model's, fitted at each corner in the same run. The stretch SNDR of 84 dB is missed by 1.9 dB, and the ideal loop itself reads 83.88 dB on the same record, window and tone bin, so the stretch is out of reach for this noise transfer. The noise row is an estimate from the phase-2 ``.noise`` spectrum of the charge that the Cs1 top-plate nodes carry away, whose part above 10 kHz is sampled once a cycle and divided by the oversampling ratio, plus kT of the nodes' whole capacitance in phase 1. The noise row integrates the amplifier's input-referred noise from 20 Hz to 10 kHz.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - bitstream mean error, 256 cycles after 32, x = -0.5, 0, +0.5 FS, typical corner
     - at most 0.02 FS
     - 0.007812 FS
     - tt xin=-0.5
     - met
   * - bitstream mean error, 256 cycles after 32, x = -0.5, 0, +0.5 FS
     - at most 0.02 FS
     - 0.007812 FS
     - tt xin=-0.5
     - met
   * - first OTA DC gain
     - at least 66 dB
     - 72.663 dB
     - fast_hot
     - met
   * - first OTA phase margin with its integrator load
     - at least 55 deg
     - 65.746 deg
     - fast_hot
     - met
   * - second OTA phase margin with its integrator load
     - at least 55 deg
     - 66.789 deg
     - fast_hot
     - met
   * - cycles from power-up until both OTAs' common modes settle
     - at most 32 cycles
     - 7 cycles
     - slow_cold
     - met
   * - input offset after trim at 27 C and 1.8 V, worst over 1.62 to 1.98 V and -40 to 85 C
     - at most 1 mV
     - 0.3232 mV
     - tt sample 3
     - met
   * - input offset after trim, stretch
     - at most 0.5 mV
     - 0.3232 mV
     - tt sample 3
     - met (stretch)
   * - input offset before trim, reported
     - no limit
     - 0.25411 mV
     - tt sample 1
     - measured (stretch)
   * - in-band input noise at 85 C, estimate from .noise plus kT/C
     - at most 20 uV
     - 16.849 uV
     - fast_hot temp=85
     - met
   * - power from vdd, the references and the bias input
     - at most 1.2 mW
     - 1.0524 mW
     - tt
     - met
   * - SNDR of the model, -6 dBFS tone at 1 kHz, 10 kHz band
     - at least 80 dB
     - 82.09 dB
     - tt
     - met
   * - SNDR of the model, stretch
     - at least 84 dB
     - 82.09 dB
     - tt
     - missed (stretch)
   * - model bitstream mean against the transistors' in the same bitstream run, x = -0.5, 0, +0.5 FS
     - at most 0.02 FS
     - 0.015625 FS
     - fast_hot xin=-0.5
     - met
   * - area of the drawn first integrator, reported
     - no limit
     - 98209 um2
     - the bounding box of legrim_int1
     - measured (stretch)
   * - failures of the control logic's self-checking bench around the model
     - at most 0
     - 0
     - tt
     - met
   * - unknown outputs of the control logic after reset, Icarus
     - at most 0
     - 0
     - tt
     - met
   * - violations left by the control logic's routed layout
     - at most 0
     - 0
     - tt
     - met
   * - worst setup slack of the control logic, slow corner, 5% derate
     - at least 0 ns
     - 1.123 ns
     - tt
     - met
   * - worst hold slack of the control logic, fast corner, 5% derate
     - at least 0 ns
     - 0.136 ns
     - tt
     - met
   * - cal drift against code at 0, +-1, +-4, +-16 and +-31: worst departure from 6.4 mV a code
     - at most 10 %
     - 8.6105 %
     - fast_hot
     - met
   * - cal drift falls with every step of the swept codes (1 for monotonic)
     - at least 1
     - 1
     - slow_cold
     - met
   * - input offset before trim without mismatch, at 27 C and 1.8 V, reported
     - no limit
     - 0.048424 mV
     - tt
     - measured (stretch)
   * - residual after trim of the first integrator with a 3 mV offset in series with the OTA gate
     - at most 1 mV
     - 0.22392 mV
     - tt
     - met
   * - summing-node common mode against vcmx at the start of each cal window, entered from power-up
     - at most 30 mV
     - 0.28366 mV
     - slow_cold sample 1
     - met
   * - Vds - Vdsat of the OTA1 tail at the start of each cal window, entered from power-up
     - at least 0 V
     - 0.062597 V
     - fast_hot sample 6
     - met
   * - first integrator, 0.48 V differential step: settling error 180 ns into phase 2 against the end of the phase
     - at most 0.0001
     - 1.25e-06
     - slow_hot
     - met
   * - first integrator, 0.48 V differential step: error 180 ns into phase 2 against the ideal charge transfer
     - at most 0.001
     - 5.6627e-05
     - slow_hot
     - met
   * - least Vds - Vdsat of the first OTA's stack with the input common mode 50 mV off 0.8 V
     - at least 0.05 V
     - 0.0822 V
     - slow_cold xcm=0.75
     - met
   * - bitstream mean error at x = +0.5 with the input common mode 50 mV off 0.8 V
     - at most 0.02 FS
     - 0.007812 FS
     - slow_cold xcm=0.75 xin=0.5
     - met
   * - reset cycles inside the 256-cycle window, counted from the release of rst
     - at most 0
     - 0
     - tt xin=-0.5
     - met
   * - window cycles whose decision disagrees with the sign of the second integrator's output at the strobe, inputs over 10 mV
     - at most 0
     - 0
     - tt xin=-0.5
     - met
   * - comparator input offset at 0.8 V common mode, binary search over 12 cycles
     - at most 100 mV
     - 77.901 mV
     - fast_hot sample 2
     - met
   * - smallest non-overlap gap between the phases, every edge of p1, p1d, p2, p2d and complements
     - at least 2 ns
     - 2.357 ns
     - fast_hot sample 1
     - met
   * - strobe rise before p1d rise
     - at least 1 ns
     - 2.629 ns
     - fast_hot sample 5
     - met
   * - strobe rise after the last phase-2 edge
     - at least 1 ns
     - 2.192 ns
     - fast_hot sample 1
     - met
   * - p1d and p2d after p1 and p2, least of the rising and falling edges
     - at least 2 ns
     - 2.411 ns
     - fast_hot sample 2
     - met
   * - p1d and p2d after p1 and p2, greatest of the rising and falling edges
     - at most 4 ns
     - 3.572 ns
     - slow_cold sample 2
     - met
   * - first integrator output common mode against vcmr at the end of phase 1, cycle 40 after power-up
     - at most 30 mV
     - 12.011 mV
     - slow_cold sample 2
     - met
   * - first integrator output common mode against vcmr at the end of phase 2, cycle 40 after power-up
     - at most 30 mV
     - 13.708 mV
     - fast_hot sample 3
     - met

Power at each corner
--------------------

The specification states power at the typical corner only. The table gives the power bench at every corner of the sign-off, with the modulator running at x = 0 (``signoff sim signoff/legrim.toml power --corner C --samples 0`` at commit b0cae2f, 98.6 cycles a run). Power is the mean over the run of each supply's current times its voltage, from vdd, vrefp and vrefn and the 10 µA bias input.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - From vdd
     - From the references
     - From the bias input
     - Total
   * - tt, 27 °C
     - 1.80 V
     - 1.029 mW
     - 0.008 mW
     - 0.018 mW
     - 1.055 mW
   * - slow_cold, ss, -40 °C
     - 1.62 V
     - 0.854 mW
     - 0.008 mW
     - 0.016 mW
     - 0.878 mW
   * - slow_hot, ss, 85 °C
     - 1.62 V
     - 0.893 mW
     - 0.008 mW
     - 0.017 mW
     - 0.918 mW
   * - fast_hot, ff, 85 °C
     - 1.98 V
     - 1.216 mW
     - 0.008 mW
     - 0.020 mW
     - 1.244 mW

At fast_hot the macro draws 0.614 mA from vdd at 1.98 V, which an integration must size its supply for.
