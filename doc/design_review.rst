Design review
=============

The plan was reviewed against the specification before design work, by working concrete cases through it. A second reading of the plan added two cases (13 and 14), a review of the changes made after the first build added four more (15 to 18), and a review of the drawn core and the loop runs added three on the simulation of the loop (19 to 21). No requirement was eased for any of them. The last column names the test or run that covers the fix, or says that it is pending and on which part it waits. Pending items are also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Trim capacitors on the virtual ground with only their bottom plates switched return in phase 1 the charge they give in phase 2, so code 31 moves the 32-cycle drift by nothing and every search ends out of range.
     - blocking
     - The trim DAC's top node is Cs1's top-plate node (vcmx in phase 1, summing node in phase 2), one array a side, and the sign bit swaps vrefp and vrefn.
     - Cal drift against code at 0, ±1, ±4, ±16 and ±31 at tt (``trim_cal_sweep``).
   * - 2
     - Releasing the differential reset leaves a step on Ci1 of the offset's sign. A single read after 32 cycles nulls the step plus the drift, so a +3 mV part ends 6 mV off.
     - blocking
     - The drift is the difference of two reads, after the first cycle and after cycle 33.
     - The trim bench on the offset OTA copy in ``tests/cases``. The agreement of the trim residual with a bitstream run at the found code is pending (it needs the model's long record).
   * - 3
     - A test source in series with the DC-feedback inductor is open above a few hertz, so no signal enters the loop and the phase margin reads nothing.
     - blocking
     - The loop is broken at the OTA gates, with an inductor for DC from the summing node, a large capacitor for the signal and a copy of the input capacitance on the summing node.
     - The phase-margin script on a two-pole test amplifier of 60° (``tests/test_loopgain.py``), and the Ahuja fault, which must fail ota1_phase_margin.
   * - 4
     - A standard second-stage PMOS (threshold near -1.2 V at slow_cold) puts the first-stage output at 0.3 to 0.4 V, below what the NMOS stack needs.
     - blocking
     - LVT second stage and replica at about 0.2 V overdrive, and vcmx re-budgeted.
     - ota1_ac prints the stage-1 common mode and Vds - Vdsat of every stack device at every corner.
   * - 5
     - A continuous-time .noise of the phase-2 network refers OTA noise to the input with 3.7 instead of about 1, so the estimate reads 31 µV against 20 µV.
     - serious
     - The estimate takes the charge of the Cs1 top-plate node, so in-band OTA noise is referred with (Cs1 + Cp,top)/Cs1, and the sampled parts of both phases are added.
     - The noise bench, and its known-answer case with a kit resistor in series with the OTA input.
   * - 6
     - A sign-only search truncates, so the residual reaches a whole step, and 5 fF MIM units move the step by 25% over corners.
     - serious
     - The final magnitude is compared with its neighbour and the smaller drift is kept, units are 20 fF or more, and out of range is decided at magnitude 31.
     - The trim search's unit tests (``tests/test_trim.py``). An offset of ±15.6 mV is trimmed to magnitude 31 within half a 0.5 mV step, so the search reports it as beyond full scale rather than out of range; ±20 mV is out of range at every step. The code sweep of the drawn DAC's extraction (``trim_cal_sweep``) runs at slow_cold and fast_hot. It read 5.5% at slow_cold and 7.9% at fast_hot against 10% in the CI run at commit 8265807.
   * - 7
     - Input devices sized for flicker noise put about 2 pF on each summing node, so β falls to 0.56 and the slew current must also charge the Ahuja capacitor.
     - serious
     - Cp budgeted at 2 pF, a loop unity-gain target of 25 MHz at slow_hot, stage 1 at 2 × 50 µA, and Cc counted in the slew budget.
     - ota1_ac prints β and the loop's unity-gain frequency at every corner. ``int1_step`` runs the 0.48 V step transient at tt and slow_hot, and its row compares the output 180 ns into phase 2 with the ideal charge transfer, a1 times the sampled input against the reference that dout selects. It also prints the static part (the output at the end of the phase against the ideal) and the dynamic part (180 ns against the end of the phase).
   * - 8
     - In phase 1 and frozen, Cs1 is off the summing node and β is 1.3 times its phase-2 value, so a design with 60° in phase 2 has about 55° in phase 1.
     - serious
     - ota1_ac and ota2_ac measure the phase-1, phase-2 and frozen networks and the row holds the worst.
     - Both benches at every corner in the sign-off run.
   * - 9
     - With Cs1's bottom plates floating in cal, the summing-node common mode recovers under 1% a cycle, so after power-up the tail sits in triode and the window measures a starved pair.
     - serious
     - In cal the bottom plates go to vcmr in both phases, and 8 reset cycles run with the phases going.
     - The power-up-into-cal run at slow_cold, which prints the summing-node common mode against vcmx and the tail's Vds - Vdsat.
   * - 10
     - Pad and probe capacitance on OTA1's outputs through the atest switches cuts the margin to 44°, and a frozen summing node leaks the decision away in 0.1 to 0.5 ms.
     - serious
     - 20 kΩ of kit poly resistor in series with each atest switch, closed only in cal, and each read within 10 µs of the freeze.
     - The frozen network of ota1_ac includes the switch, the resistor and 10 pF per pin. The read window from a 100 µs hold at fast_hot is pending (it goes into the datasheet).
   * - 11
     - The ±50 mV input common-mode tolerance moves the summing node by the same amount and takes it from the tail or the input device.
     - minor
     - 100 mV margins on both devices.
     - The rows ``input_cm_bitstream`` (bitstream mean at x = +0.5) and ``input_cm_headroom`` (least Vds - Vdsat of OTA1's stack in ota1_ac, with the summing node where Cs1's charge balance puts it) at slow_cold with input common modes of 0.75 and 0.85 V.
   * - 12
     - 24 extracted bitstream runs and the trim row's samples take 170 to 270 CPU-minutes, against a budget of 110.
     - serious
     - The trim bench simulates the first integrator alone, and the budget is redone from the measured time of a modulator cycle.
     - The README's CPU table, from the sign-off run's logs.
   * - 13
     - No port marks the calibration freeze or sets its length, so a tester that waits 1 ms leaks about 10 mV from the summing nodes into the second read.
     - serious
     - legrim_ctrl gets host ports with start and a frozen flag, and each freeze lasts a fixed 25 cycles and then resumes by itself.
     - ctrl_bench, the Icarus testbench of legrim_ctrl around the model, which checks that both freezes last exactly 25 cycles with frozen high and en low and end by themselves, and the planted fault with a 31-cycle window, which must fail it.
   * - 14
     - The phase-margin benches build the integrator's load from schematic capacitors, so the extracted array wiring and atest routing of legrim_int1 (about 0.2 pF an output, 14% of the frozen load) are missing, and 55.5° on the bench is about 52° in silicon.
     - serious
     - Once legrim_int1 is drawn, the three ota1_ac networks are built from the extracted legrim_int1 with the loop broken at the legrim_ota1 cell boundary.
     - ota1_ac, ota2_ac and noise instantiate legrim_int1 and legrim_int2 and break the loop between their ports ota_inp/ota_inm and the summing nodes, so the same decks simulate the extracted legrim_int1 once it is drawn. legrim_int1 is drawn, and ota1_ac runs on its extraction in the sign-off run and in the drawn cell's own configuration.
   * - 15
     - In every network the summing node reaches the outputs only through capacitors, so a bench that breaks only the AC loop leaves the differential output at A0 times the offset, and 0.2 mV of offset rails an output.
     - serious
     - A DC-only path (a 1e15 H inductor from a bench source) holds each summing node at vcmx less a hundredth of the differential output.
     - ota1_ac and ota2_ac print the differential output and every stack device's Vds - Vdsat at the phase-2 operating point, on the extracted first integrator. The stack devices are found in ngspice's show table by their connections, so the extraction's device names serve. A run on a mismatch seed is not made.
   * - 16
     - Driven through legrim_ctrl, a read is 123 cycles and temperature cannot change inside a transient, so a trim sample is about 1450 cycles and the 18 samples about 420 CPU-minutes.
     - serious
     - The trim bench drives the first integrator's pins directly: one transient at 27 °C holds the whole search, each read in a 45-cycle slot (8 reset cycles, release, one cycle, a 2-cycle freeze, 32 cycles, a 2-cycle freeze), and one transient at each of -40 and 85 °C steps the supply from 1.62 to 1.98 V between its two reads. The trim code is set between reads in ngspice's pipe mode.
     - The trim bench prints ``cycles_simulated`` for each sample, and the README's CPU table gives the cycles and CPU of each bench in the CI run.
   * - 17
     - legrim_int2 closed OTA2's loop inside the subcircuit, so ota2_ac would have stayed a hand-built copy of its network.
     - minor
     - legrim_int2 has ota_inp/ota_inm ports too, joined in legrim_modulator, and ota2_ac instantiates legrim_int2 with legrim_comparator as its load.
     - ota2_ac at tt before and after the change: phase margin 73.0° on the hand-built network and 72.3° on legrim_int2 (phase-1 network), gain 76.3 and 76.4 dB.
   * - 18
     - With a power-up reset of 32 cycles or more, cycles 32 and 33 of a window counted from power-up are reset cycles, which add 1.2% of full scale to the error at x = +0.5.
     - minor
     - The 32 settling cycles are counted from the release of rst, whatever drives it.
     - The bitstream post script finds the release in the logged rst and prints ``reset_cycles_in_window``, which the row ``bitstream_window_reset`` holds at zero at every corner. The model runs with the same release and window in the bitstream post script, and model_agreement held within 0.0078 of full scale in the CI run at commit 8265807.
   * - 19
     - At the trapezoidal rule and the default tolerances the loop's comparator decided against the sign of its input in up to a quarter of the cycles, on inputs of up to 0.49 V at fast_hot, and the integrators swung far past the ideal loop's ranges while the bitstream means still passed.
     - serious
     - Every deck that holds the comparator in the loop (bitstream, startup, power and spectrum) runs at gear, with reltol = 5e-4 except in the spectrum deck, which keeps its 1e-4. The setting was chosen from 100-cycle runs of eleven settings at fast_hot, tt and slow_cold.
     - The bitstream post script prints ``wrong_decisions``, the decisions of the 288-cycle window that disagree with the sign of the second integrator's output at the strobe by more than a 10 mV deadband, and the row ``wrong_decisions`` holds it at zero at every corner and x. The post also prints both integrators' ranges at the strobe. The comparison of settings is in the design notes (Decisions inverted by the solver in the loop).
   * - 20
     - signoff's extraction of legrim_int1 has one instance a drawn finger (444 transistors and 164 MIM units), which cost 2.6 times the schematic per time point, most of all in the trim rows.
     - serious
     - ``make layout`` extracts legrim_int1 in Magic and merges parallel fingers with their own junctions into one instance each, with m and mult both set, because the kit scales mismatch with mult and ngspice multiplies the current with m. signoff simulates this netlist under the cell's ``extracted`` key, which it matches against the schematic and against its own extraction's capacitance.
     - The 60-cycle runs on the schematic, signoff's extraction and the merged one, with ota1_ac, int1_step and a tt trim run on both extractions and a mismatch deck of m against separate fingers (design notes, Extraction slower than the schematic). The drawn cell's configuration passes DRC, LVS and its layout fault on it.
   * - 21
     - With legrim_ctrl in d_cosim a 60-cycle loop run took 2.5 times the time points.
     - serious
     - ngspice lowers trtol from 7 to 1 in any circuit that holds an XSPICE device. The co-simulation sets xtrtol = 7, so a deck with legrim_ctrl runs as it does on its own sources, and legrim_ctrl drives rst, cal, en and trim in the bitstream and startup benches at every corner.
     - The 60-cycle pair at tt (13,756 against 14,347 time points) and the full tt run (design notes, Co-simulation time points). The bitstream rows run with legrim_ctrl, so ``reset_cycles_in_window`` is judged on its own reset release.
   * - 22
     - The model integrated without limit, while near full scale the amplifiers' swing sets overload, its recovery and the top of the SNDR curve.
     - serious
     - ota1_ac and ota2_ac end with a DC sweep of the differential output in the phase-2 network. The fit takes each amplifier's swing where its incremental gain falls to 66 dB, the specification's least gain of the first OTA (half the centre gain for an amplifier under 72 dB), and the model clips each integrator's state there.
     - ``make swing_states`` runs the transistor loop at x = 0.8 and prints its integrator ranges at the strobe beside the model's, and ``make sndr_curve`` draws the model's SNDR against amplitude at slow_hot with its overload point in the datasheet. Both are recorded with their runs, in Transistor loop spectrum (Integrator states near full scale) and in the datasheet (SNDR against input amplitude). The model tests hold the reading of the sweep to a known transfer.
   * - 23
     - The offsets before trim of the six tt samples of a CI run were 2.54, 3.74, 5.47, 2.16, 1.33 and -0.43 mV, a mean about three standard errors from zero, which would point at an asymmetry of the drawn core.
     - minor
     - The offset without mismatch was measured on the schematic integrator and on the extraction. The drawn core adds 0.05 mV, a tenth of the 0.5 mV for which the layout would be mended, so the layout is unchanged.
     - The row offset_untrimmed_systematic reports the extraction's offset without mismatch at tt in every sign-off run. The figures and the untrimmed codes of the later CI run, of both signs, are in the design notes (Systematic offset of the drawn core).
   * - 24
     - model_sndr's own ideal loop reads 83.88 dB on the same record, window and bin, so 84 dB is out of reach for this noise transfer even with no circuit noise, and the pending row's reason named the wrong bound.
     - minor
     - The pending row sndr_stretch gives the ideal loop's 83.88 dB as its reason beside the model's best figure. A higher figure needs another noise transfer, an architecture change for after the specification stands.
     - model_sndr prints ``ideal_sndr_db`` and ``floor_above_ideal_db`` beside ``sndr_db`` at every corner of the sign-off run.
   * - 25
     - The sampled OTA noise formula missed a ring near 150 MHz with 4.9 dB of gain margin, so the charge spectrum read 22.8 µV.
     - serious
     - Damping RC across stage 1, 4.5 pF Ahuja capacitors.
     - The noise row.
