Design notes
============

Each entry records a design failure met while building Legrim: what was seen, why, and what was changed. The figures in these notes come from single-bench development runs (``signoff sim`` of the bench that the entry names, at the typical corner unless a corner is named) on the circuits as they stood at the time. The current figures and the run that made them are in the README.

First OTA and bias
------------------

Start-up limit cycle at fast_hot
   Start-up read 40 cycles at fast_hot. For about 30 cycles the summing-node common mode sat at 0.35 to 0.5 V at the end of phase 1 and 0.85 V at the end of phase 2, stage 1 alternated between 1.7 and 1.1 V, and the output common mode between -0.1 and +0.5 V. The output common mode reaches the summing nodes through Ci1, and with only 0.1 V of tail margin at fast_hot a fall of the summing node starved the tail, which railed stage 1 and pulled the output further down. The stage-1 CMFB then refreshed in the railed state. The tail's Vds was raised from 0.25 to 0.3 V (the vcmx drop resistor from 50 to 30 kΩ, with the vcn drop from 100 to 120 kΩ to give the input device its Vds back), the vcmx branch now carries 10 µA so that its 10 pF charges twice as fast, and the stage-2 CMFB capacitors of OTA1 were raised to 225 fF. A faster vcmx alone took tt from 19 to 16 cycles but left fast_hot at 41. Start-up now reads 9 to 18 cycles at the four corners on the schematic and 12 cycles at tt on the extracted first integrator (``signoff sim signoff/legrim.toml startup``).

Gain and margin before layout
   At the ff, 1.62 V, 85 °C crossing OTA1 had 67.8 dB and 57.7°. The PMOS cascode limited stage-1 gain, with gm·ro near 10. It is now 120/0.75 µm, the second-stage drivers carry 120 µA each (24 µm) for a higher non-dominant pole, the sinks follow (48 µm) and the Ahuja capacitors are 2.7 pF. The schematic reads at least 71.4 dB and 64.6° at every corner and at the supply and temperature crossings (``signoff sim signoff/legrim.toml ota1_ac``), and power at tt rose from 0.85 to 1.02 mW.

OTA2 output common mode high in phase 2
   OTA2's output common mode sat 35 to 42 mV above vcmr at the end of phase 2 at fast_hot. Its CMFB capacitors had been halved with its loads while its CMFB switches had not, so the common-mode loop was too weak to hold the phase-2 level. They are now equal to OTA1's, and the error is 6 to 12 mV.

Load Vds set by a poly drop
   At ff with high resistors and capacitors, 1.98 V and 85 °C, the PMOS cascode had 25 mV above Vdsat. The stack has only vdd less the second-stage VGS (about 0.52 V at ff), the load and the cascode need about 0.19 and 0.15 V of it, and the poly drop that set the load's Vds moved by about 90 mV between the resistor corners, more than the 75 mV window. A larger drop (62 kΩ) put the cascode in triode at that crossing. The drop is now a PMOS in triode (4.8/3 µm) with its gate on the cascode gate, whose Vds is 0.306 V at both resistor corners. The least stack margin over the sign-off corners and the five crossings is now 66 mV (slow_cold, NMOS cascode), and OTA1's gain falls by up to 3.5 dB, to 79.7 dB at slow_cold (``signoff sim signoff/legrim.toml ota1_ac`` and the sweeps configuration's corners). Start-up at that crossing was 8 cycles before and after the change on the extracted integrator, so an earlier figure of 41 cycles came from the schematic with its estimated wire loads.

False operating point at 0.85 V input common mode
   ota1_ac printed no figures at an input common mode of 0.85 V at slow_cold and at the ff, 1.62 V, 85 °C crossing: the loop gain was below 1 at the lowest frequency. The solver had found an operating point with vcmx near -0.5 V, where the top-plate NMOS switches conduct with their gates at 0 V and carry the vcmx branch's current into the bench's DC path on the summing node. The bench now starts the solver with vcmx at 1 V (a nodeset), and the row reads 66 mV of least headroom at slow_cold.

PMOS load headroom at fast_hot
   The stage-1 PMOS load read -0.01 V of Vds - Vdsat at fast_hot. The LVT stack had too little voltage, because VGS of the second-stage driver was only 0.41 V there. The PMOS cascode was widened to 80 µm, the driver runs at about 0.3 V overdrive instead of 0.2 V, and the vcp drop resistor was raised to 55 kΩ. The least margin is now 57 mV, at the ff, 85 °C, 1.62 V crossing.

Phase margin with a 2 pF Ahuja capacitor
   The phase-1 network read 38°. The Ahuja capacitors were raised to 2.5 pF and the CMFB capacitors were made smaller.

Loop-gain data near 1 kHz
   The phase margin read 429° and -292° on some runs. The 1 F test-signal coupling capacitor made the matrix ill-conditioned, so it is now 1 µF, and the script checks that the loop phase is near 0° at low frequency.

Ahuja fault read as a pass
   With the Ahuja capacitor on the opposite side the script first read 270°. The loop then turns towards lead, so the phase at the crossing is now mapped into (-360°, 0] and the fault reads about -90°.

Operating point of the three networks
   One deck holding all three networks failed its operating point, and at tt the silent fallback to a transient operating point printed a stage-1 common mode of 1.60 V. Raising itl1, gminsteps and srcsteps made it worse. The deck now holds one network and switches it between phase 1, phase 2 and frozen with alterparam and reset, plates that float while frozen get 1 TΩ to the level they held, and the DC balance of the outputs was made weaker.

Slow CMFB settling after power-up
   The stage-1 common mode sat 0.6 V high after the supply ramp and took more than 40 cycles to settle. The refresh corrected only about 3% a cycle, because 1.4 pF of load gates sat on cmfb1. The loads are now W = 40 µm and L = 0.5 µm, with 50 fF sense and refresh capacitors on stage 1 and 150 fF on stage 2, which costs about 4 dB of gain. 200 fF on stage 1 cut the phase margin to 40° and was rejected.

Output common-mode offset at fast_hot
   The output common mode was 82 mV high. The vbl diode was fed a fixed 5 µA while the driver carries more at its larger Vds. The vbl diode is now fed by a second driver replica with its gate on vrep, at the driver's own Vds.

CMFB charge injection
   The output common mode was 23 mV off at tt. The CMFB switches are now minimum-size 0.42 µm LVT transmission gates.

False operating point of the loop-gain decks
   After the phase-1 common-mode mend, ota1_ac at slow_cold and xcm = 0.85 read a loop gain below 1 in its phase-1 and frozen networks (``signoff sim signoff/legrim.toml ota1_ac --corner slow_cold --samples 0``). The dummy gates alone and the bias change alone each did the same. The operating point had vcmx at -0.49 V and the summing nodes at -0.54 V, the false solution that the deck's nodeset on vcmx had steered away from until then. Below ground the summing nodes turn on the NMOS halves of the off switches to vcmx, and the ideal source of each summing node's DC path then holds vcmx down. Each DC path of ota1_ac, ota2_ac and noise now has 10 MΩ in series, which cannot carry the vcmx branch's current, so that solution cannot hold. At 85 °C the leakage through the resistors moves the summing nodes by under 0.1 mV. ota1_ac then read 70.38° and 80.0 dB at slow_cold, 66.70° and 72.66 dB at fast_hot, 68.69° and 80.08 dB at tt and an input common-mode headroom of 0.0822 V at slow_cold (``signoff sim signoff/legrim.toml ota1_ac --corner C --samples 0`` on the decks of commit 22b5152).

In-band noise of the sampled charge
   The noise estimate had taken the first OTA's sampled white noise from a formula (density times the square root of π/2 times the loop's unity-gain frequency) and the top-plate node's capacitance besides Cs1 from a fixed 50 fF, and read 13.7 µV at fast_hot. The noise bench now closes the loop as legrim_modulator does, measures the top-plate nodes' whole capacitance with a differential test current in the phase-1 network, and integrates the phase-2 ``.noise`` spectrum of the charge that the nodes carry away when the top-plate switches open. On the extraction at fast_hot the nodes hold 257 fF besides Cs1's 1.756 pF (the trim DAC's bridge, the switches' junctions, overlaps and channel, and wiring), and the phase-2 charge was 229 µV rms a sample, against 81 µV from the formula. The estimate read 22.8 µV at fast_hot, 21.2 µV at tt and 18.4 µV at slow_hot at 85 °C (``signoff sim signoff/legrim.toml noise --at temp=85`` at commit 46a059d), against 20 µV.

   The charge spectrum stayed at 12 to 15 nV/√Hz up to 30 MHz and peaked at 23 nV/√Hz near 150 MHz, where 65% of its power lay between 100 and 250 MHz. There the loop through the Ahuja capacitors, the NMOS cascodes, the stage-1 outputs and the second stages rings. At its natural frequency the amplifier's gain is about gm1/gm of the cascode (0.69 against 0.74 mS at fast_hot) whatever the capacitors, so the loop gain sat 5 dB below unity from 50 to 150 MHz and the gain margin was 4.9 dB in phase 2, 3.9 dB in phase 1 and 2.0 dB in the frozen network. The cascodes gave half the noise near the peak, because the Ahuja capacitors tie their sources to the output there. Attempts on the schematic at fast_hot, phase-2 charge a sample against 231 µV (``signoff sim`` of noise and ota1_ac in a configuration with the first integrator as schematic):

   - cascodes four times wider: 197 µV, 6.0 dB of gain margin;
   - Ahuja capacitors of 3.5 and 4.5 pF: 220 and 213 µV;
   - a kit resistor in series with each Ahuja capacitor, 1 and 2 kΩ at the cascode node or 300 Ω at the output: unstable, or 1 dB of gain margin;
   - 50 fF from each stage-1 output to its output: 222 µV; 100 fF across each cascode: 259 µV;
   - top-plate switches of phase 2 four times narrower: 203 µV, but four times their resistance at the slow corners;
   - a series RC of 12 kΩ and 2 pF across the stage-1 outputs with 3.5 pF Ahuja capacitors: 145 µV and 9 to 12 dB of gain margin, but the RC's 24 ns doublet left int1_step at slow_hot with 8e-3 of transfer error against 1e-3.

   The amplifier now has 4.5 pF Ahuja capacitors and a series RC of 12 kΩ and 0.5 pF across the stage-1 outputs, whose 6 ns keeps its doublet well above the loop's 12 to 16 MHz unity-gain frequency. On the schematic at commit a24def5 the phase-2 charge is 148 µV a sample at fast_hot, the gain margin at least 8.3 dB and the phase margin at least 65.5° over the sign-off corners and the four crossings of process, supply, temperature and passives, and int1_step's transfer error 9.4e-5 at slow_hot. The drawn cell grew by 18 µm in height for the larger capacitors and the RC, and its top-plate nodes kept their 140 fF of wiring. In the CI run at commit 5703cb5 on the extraction the estimate reads 16.8 µV at fast_hot, 16.0 µV at tt and 14.8 µV at slow_hot at 85 °C, the first OTA's phase margin is 65.7° or more, and the model's SNDR 82.09 dB or more.

Comparator and clock generator
------------------------------

Comparator repeating its previous decision
   With ±1 mV inputs, 15 of 24 decisions at tt repeated the previous one. The SR latch loaded the regenerating nodes with a gate capacitance that depends on its state. A pair of minimum inverters now stands between each latch node and the SR latch.

Inverted ±1 mV decisions at 1.1 V common mode
   The cause was numerical: 1 mV moves the triode currents by about 0.15%, below what the default reltol resolves. The comparator bench sets reltol = 1e-5, vntol = 1e-7 and abstol = 1e-14. Inside the loop the errors were far larger than 1 mV decisions. At the trapezoidal rule and the default tolerances the modulator benches inverted decisions on inputs of up to 0.49 V, because the trapezoidal rule mis-resolves the regenerating latch (see Decisions inverted by the solver in the loop).

Latch too slow at slow_cold
   At 0.5 V common mode and -40 °C the latch did not resolve within phase 1 with 4 µm input devices, which are below threshold there. The inputs are now 16 µm and the strobe switches 4 µm, and the decision takes 52 ns.

Spread of the delayed phases
   With a standard PMOS receiver the p1d and p2d delays spread from 1.87 to 4.23 ns over the corners, because the rise and fall delays followed the receiver threshold in opposite directions. An LVT PMOS receiver (1.2/0.35 µm) with 13.5 µm of poly in the RC gives 2.01 to 3.97 ns.

Complement skew at slow_cold
   p1 and p1b were 0.65 ns apart with 0.95 ns edges. The output PMOS was widened to 12 µm and the first stage enlarged, giving 0.22 ns of skew and 0.78 ns edges.

ngspice control language
   In let and if statements, > and != are taken as output redirection, so gt, lt and ne are used. Runs outside signoff lack its .spiceinit (ngbehavior = hsa) and give wrong modulator results, so every bench is run through signoff.

Delayed phases outside their window under mismatch
   Over 6 mismatch samples p1d and p2d came 1.93 ns after p1 and p2 at fast_hot and 4.08 ns after them at slow_hot, and 1.90 ns at fast_cold_high_supply, against a plan of 2 to 4 ns. Two effects added up. The MIM capacitor moves with the resistor's corner, so the RC product carried the whole passive spread. The receiver's threshold sat below mid supply at fast_hot and above it at the slow corners, which lengthened one edge and shortened the other.

   The delay is now two equal RC stages with an LVT inverter between them. Each edge crosses one rising and one falling ramp, so the receiver threshold cancels to first order and both edges come out equal. The capacitor is an accumulation-mode PFET (2 × 2 µm, nwell on vss) in place of the MIM. Its oxide thickness and the poly resistor's width both follow the transistor corner, which moves the RC against the gate delays, whereas the MIM moved with the resistor. Each stage has 46 µm of poly, so the driving gate is a small part of the stage resistance. The receivers are kept small to limit their through current on the slow ramps, and the supply current without mismatch fell at every corner (24.1 µA at tt against 25.3 µA before).

   The figures below come from ``signoff sim signoff/legrim.toml clkgen_tran`` (6 samples at slow_cold and fast_hot), the same with ``--corner tt,slow_hot --samples 0``, and ``signoff sim sweeps/legrim_sweeps.toml clkgen_tran`` for the crossings.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Delay (ns)
        - Smallest gap (ns)
        - Supply (µA)
      * - tt
        - 2.80 to 2.86
        - 3.25
        - 24.1
      * - slow_cold, 6 samples
        - 3.26 to 3.57
        - 4.92
        - 21.3
      * - slow_hot
        - 3.31 to 3.38
        - 4.19
        - 21.7
      * - fast_hot, 6 samples
        - 2.41 to 2.54
        - 2.36
        - 31.9 to 32.4
      * - fast_hot_low_supply
        - 2.48 to 2.51
        - 2.64
        - 24.1
      * - fast_cold_high_supply
        - 2.39 to 2.41
        - 2.50
        - 26.8
      * - slow_low_passives
        - 2.60 to 2.69
        - 2.90
        - 21.1
      * - fast_high_passives
        - 3.12 to 3.13
        - 3.91
        - 27.9

Decision bench under mismatch
   comparator_tran, which checks ±1 mV decisions, voided every mismatch sample at tt, because offsets of 20 to 60 mV defeat those decisions. It stays a nominal bench, and the offset itself is found by comparator_offset, a binary search of the input over 12 cycles in one transient.

Decisions inverted by the solver in the loop
   In the bitstream deck at the trapezoidal rule and ngspice's default tolerances, dout after the strobe disagreed with the sign of the second integrator's output at the strobe in 20 of 87 cycles at fast_hot, 10 at tt and 3 at slow_cold, on inputs of up to 0.49 V, and o2 swung from -0.55 to +1.17 V differential at x = 0.5. The ideal loop holds o2 between -0.33 and +0.61 V and o1 between -0.03 and +0.85 V there, for an input anywhere within 4 mV of x = 0.5 or any starting state (exactly x = 0.5 from a zero state gives o2 from -0.32 to +0.48 V). The bitstream means still passed, because the loop shapes the errors like comparator offset. The full runs at tt inverted 39, 52 and 24 of the window's 288 decisions at x = -0.5, 0 and +0.5.

   The cause is numerical. The latch regenerates with a time constant of a few tens of picoseconds, and an implicit step much longer than that inverts the growing mode instead of following it. While the latch's differential is still small the truncation-error control does not see the mode, so the step at the decision is set by the strobe's own edge. The trapezoidal rule's longest step across the strobe's rise was 353 ps at fast_hot, 531 ps at tt and 1,063 ps at slow_cold, and gear's at the default tolerances 48, 61 and 97 ps. Gear's wrong decisions (one of 7 mV at fast_hot included) came in its longest steps, of 43 ps at fast_hot, 61 ps at tt and 61 to 69 ps at slow_cold.

   The bitstream post script now counts the window's decisions that disagree with the sign of o2 at the strobe's rise, and the wrong_decisions row holds that count at zero at every corner and x. Inputs under 10 mV are not counted. In the resolved runs of the table the latch kicked o2 within 1 ns of the strobe by up to 27 to 34 mV at fast_hot, 22 to 25 mV at tt and 10 to 11 mV at slow_cold, growing with the input, and the deadband is no wider than any of these. The post also prints the range of each integrator's output at the strobe.

   The settings below were compared on 100-cycle copies of the bitstream deck of commit d9e761a (8 reset cycles and 92 host samples at x = 0.5, with ``rusage all`` after the transient), run through a copy of signoff/legrim.toml (``signoff sim COPY BENCH --corner C --at xin=0.5``) on signoff's extraction of the committed legrim_int1 layout. Each cell gives fast_hot / tt / slow_cold, over the 87 cycles from the sixth host sample after the release, and a dash (–) marks a corner that was not run or a figure that does not apply. The step at the strobe is the longest time step across the strobe's rise through 60% of the supply. CPU is ngspice's total analysis time with other simulations sharing the machine, and it scatters by about 20% between runs.

   .. list-table::
      :header-rows: 1

      * - Setting
        - Wrong decisions
        - Largest wrong input (mV)
        - o2 at the strobe (V)
        - Time points
        - CPU (s)
        - Step at the strobe (ps)
      * - as committed (trapezoidal)
        - 20 / 10 / 3
        - 488 / 214 / 107
        - -0.55 to +1.17; -0.68 to +1.14; -0.44 to +0.63
        - 22,624 / 24,107 / 23,862
        - 162 / 176 / 220
        - 353 / 531 / 1063
      * - xmu=0.4
        - 20 / – / –
        - 552 / – / –
        - -0.76 to +1.12; –; –
        - 20,810 / – / –
        - 180 / – / –
        - 372 / – / –
      * - xmu=0.3
        - 17 / – / –
        - 590 / – / –
        - -1.04 to +1.81; –; –
        - 20,761 / – / –
        - 173 / – / –
        - 432 / – / –
      * - trtol=3
        - – / – / 3
        - – / – / 44
        - –; –; -0.33 to +0.60
        - – / – / 38,162
        - – / – / 247
        - – / – / 259
      * - trtol=1
        - 0 / 0 / 0
        - – / – / –
        - -0.32 to +0.55; -0.30 to +0.55; -0.29 to +0.58
        - 64,057 / 66,604 / 65,872
        - 438 / 381 / 361
        - 16 / 20 / 36
      * - reltol=1e-4
        - 0 / 0 / 0
        - – / – / –
        - -0.33 to +0.53; -0.25 to +0.51; -0.29 to +0.58
        - 72,499 / 75,219 / 76,062
        - 497 / 426 / 442
        - 13 / 15 / 31
      * - method=gear
        - 0 / 1 / 1
        - – / 22 / 46
        - -0.32 to +0.55; -0.31 to +0.55; -0.38 to +0.56
        - 39,084 / 40,649 / 41,891
        - 273 / 291 / 357
        - 48 / 61 / 97
      * - method=gear reltol=2e-3
        - 21 / – / –
        - 550 / – / –
        - -0.72 to +1.10; –; –
        - 24,239 / – / –
        - 197 / – / –
        - 310 / – / –
      * - method=gear abstol=1e-10 chgtol=1e-13
        - 9 / – / –
        - 430 / – / –
        - -0.56 to +1.22; –; –
        - 22,284 / – / –
        - 185 / – / –
        - 192 / – / –
      * - method=gear trtol=5
        - 0 / 0 / 0
        - – / – / –
        - -0.33 to +0.54; -0.28 to +0.50; -0.30 to +0.59
        - 46,295 / 49,497 / 50,033
        - 315 / 340 / 333
        - 24 / 26 / 49
      * - method=gear trtol=3
        - 0 / 0 / 0
        - – / – / –
        - -0.33 to +0.54; -0.26 to +0.51; -0.26 to +0.53
        - 60,226 / 61,773 / 61,189
        - 349 / 395 / 348
        - 18 / 21 / 36
      * - method=gear reltol=5e-4
        - 0 / 0 / 0
        - – / – / –
        - -0.24 to +0.45; -0.26 to +0.50; -0.28 to +0.58
        - 57,309 / 58,213 / 56,908
        - 359 / 362 / 334
        - 21 / 23 / 38

   Gear at reltol = 5e-4 is used in every deck that holds the comparator in the loop (bitstream, startup and power, while spectrum adds gear to its own reltol of 1e-4). Gear at trtol = 5 also left no wrong decision with 9 to 17% fewer Newton iterations, but its step at the strobe at slow_cold was 49 ps against the 61 ps in which gear had inverted a decision there. At reltol = 5e-4 the step at each corner stays at least 1.5 times shorter than the shortest step in which gear at the default tolerances inverted a decision at that corner. The setting costs 2.4 times the time points of the committed one and 2.2 to 2.4 times its Newton iterations, which the machine's load does not scatter. The bitstream rows took 182 run-minutes in the CI run at commit 9592a0d, so about 420 at this setting on the same extraction, and startup and power grow likewise.

   Short steps at the strobe alone do not cure the trapezoidal rule. In a trial outside the benches, nine XSPICE bridges on strobe put a breakpoint every 100 ps through the first 0.8 ns after each rise, so the steps across the rise were 1 to 50 ps. About 20 of 87 decisions at fast_hot were still inverted, on inputs of up to 0.50 V, as many as without the breakpoints (100-cycle copy of the deck of commit d9e761a on the project's merged extraction, ``signoff sim`` at fast_hot, x = 0.5). The trapezoidal rule's lack of damping on the latch is part of the cause, and the setting relies on gear for it as well as on the shorter step.

   The setting left no wrong decision in the full runs at tt, brought the states inside the ideal loop's ranges and moved the means at x = ±0.5 by two decisions in 256, onto the input. It moved the first integrator's settling figures by less than 1e-6. The bitstream figures below come from ``signoff sim signoff/legrim.toml bitstream --corner tt`` at commit 132f2d5 (gear) and from the same deck at commit ae6df8d (trapezoidal) through a copy of the configuration. The int1_step figures come from ``signoff sim signoff/legrim.toml int1_step --corner tt,slow_hot`` at commit ae6df8d and from a copy of the deck with ``.option method=gear`` added. int1_step holds no comparator and keeps its own reltol of 1e-5.

   At tt the startup deck read 13 cycles to settle against 12, with out1_error_p1_mv 10.8 against 10.5, and the power deck 1.0199 mW against 1.0179 mW (``signoff sim signoff/legrim.toml startup --corner tt --samples 0`` and ``signoff sim signoff/legrim.toml power --corner tt`` at commit 132f2d5, against the decks of commit d9e761a through a copy of the configuration). The startup rows' mismatch samples were not rerun at that commit. With legrim_ctrl in the deck and the merged extraction they were, and the phase-1 common mode is met (Output common mode at the end of phase 1).

   .. list-table::
      :header-rows: 1

      * - x
        - Setting
        - Mean
        - Wrong decisions
        - o1 at the strobe (V)
        - o2 at the strobe (V)
      * - -0.5
        - trapezoidal
        - -0.507812
        - 39 (to 353 mV)
        - -0.92 to +0.21
        - -1.03 to +0.65
      * - -0.5
        - gear, reltol 5e-4
        - -0.500000
        - 0
        - -0.84 to -0.02
        - -0.58 to +0.29
      * - -0.5
        - ideal loop
        - -0.500000
        - 0
        - -0.85 to +0.03
        - -0.61 to +0.33
      * - +0.0
        - trapezoidal
        - +0.000000
        - 52 (to 293 mV)
        - -0.57 to +0.72
        - -0.80 to +0.85
      * - +0.0
        - gear, reltol 5e-4
        - +0.000000
        - 0
        - -0.31 to +0.35
        - -0.39 to +0.41
      * - +0.0
        - ideal loop
        - +0.000000
        - 0
        - -0.48 to +0.48
        - -0.48 to +0.48
      * - +0.5
        - trapezoidal
        - +0.507812
        - 24 (to 292 mV)
        - -0.33 to +1.13
        - -0.76 to +1.14
      * - +0.5
        - gear, reltol 5e-4
        - +0.500000
        - 0
        - +0.06 to +0.71
        - -0.28 to +0.51
      * - +0.5
        - ideal loop
        - +0.500000
        - 0
        - -0.03 to +0.85
        - -0.33 to +0.61

   .. list-table::
      :header-rows: 1

      * - Corner
        - Setting
        - step_v (V)
        - step_error_180ns
        - dynamic_error_180ns
      * - tt
        - trapezoidal
        - 0.48002
        - 8.64e-05
        - 4.2e-07
      * - tt
        - gear
        - 0.48003
        - 8.72e-05
        - 6.3e-07
      * - slow_hot
        - trapezoidal
        - 0.47998
        - 8.88e-06
        - 0
      * - slow_hot
        - gear
        - 0.47998
        - 8.46e-06
        - 0

Integrators and trim
--------------------

Power-up into cal
   With 8 reset cycles after the supply ramp, the summing-node common mode at the start of the window was 0.37 V above vcmx in one run and 0.29 V below it in an identical one. The tail collapsed to 4 mV, the common mode rang for about 25 cycles, and the cal sweep read a false -0.45 mV offset with 5.9 to 6.7 mV a code. The summing-node common mode floated through reset while the OTA1 output common-mode loop was still settling, and the output swing coupled through Ci1 and starved the tail. rst now also ties sump and sumn to vcmx, and the trim bench holds rst from power-up through cycle 24. The rst change alone did not cure it, because at release the output common mode was still at 1.1 V.

Leakage under the second integrator's loop gain
   The first run of ota2_ac on legrim_int2 read a loop phase of +50° at 1 Hz and the script refused it as no negative feedback loop. The off LVT reset switches leak enough to put a high-pass corner near 2 Hz on the summing node, while the OTA's own pole is near 7 kHz. The OTA benches now sweep from 10 Hz, where the gain is within 0.01 dB of its DC value (``signoff sim signoff/legrim.toml ota2_ac --corner tt``).

Window common mode read inside the release edge
   The single-transient trim bench first read a summing-node common mode 45.9 mV from vcmx, with the two summing nodes 85 mV apart, although reset ties both to vcmx. It read them 2 ns after the release, which falls on the clock edge that ends phase 2, and the edge kicks the summing nodes by tens of millivolts for a few nanoseconds. The window's start is now read 5 ns before the release, while reset still holds (``signoff sim signoff/legrim.toml trim_offset_case --corner tt``).

Trim bench oversubscribing the machine
   A sampled trim run started six samples with two ngspice runs each, because signoff already runs the samples in parallel. The bench now runs one ngspice at a time.

Drift reads in ngspice measures
   ngspice rejects v(a,b) inside meas, so each read is taken as two find measures. A parameter named sgn clashes with the built-in function.


Model without an output swing
   The model integrated without limit, so overload, its recovery and the top of the SNDR curve could not be read from it, while OTA2's outputs reached 0.195 and 1.405 V at fast_hot in a loop run at x = 0.5 with inverted decisions. ota1_ac and ota2_ac now end with a DC sweep of the differential output in the phase-2 network. The DC loop of each deck holds the gates at (v(swing) - vout) / 50, and vswing is stepped from -2.4 to 2.4 V in 20 mV steps, so the output follows v(swing) until the amplifier runs out of gain. ``legrim/model.py`` reads the incremental gain d vout / d vin from the sweep, and the model clips each integrator's state in the charge transfer at the smaller side of the swing it finds. The sweep added about 2 s of CPU to ota2_ac at tt (5.4 s against 3.5 s for the same deck without it, rerun in the folder of a ``signoff sim signoff/legrim.toml ota2_ac --corner tt`` run). At the centre the sweep's gain agreed with the AC loop-gain figure (80.06 dB at tt).

Model clipped at the half-gain point
   The first fit put the swing where the incremental gain falls to half its value at zero output. At slow_hot that is 0.848 V for OTA1 and 0.837 V for OTA2. At x = 0.8 the transistor loop's first integrator reached 1.013 V at the strobe with a mean error of 0.0047, while the model clipped it at 0.848 V and its mean read 0.039 FS from the transistors' (``signoff sim signoff/legrim.toml bitstream --corner slow_hot --at xcm=0.8 --at xin=0.8`` at commit 61d441b). The centre gain at slow_hot is 78.4 dB, so half of it is still 72 dB, and the amplifier integrates well past that point. The same clip made the model's SNDR at slow_hot fall from 82.9 dB at -6 dBFS to 66.0 dB at -5 dBFS and 46.3 dB at -3 dBFS (``signoff sim sweeps/legrim_sweeps.toml sndr_curve --corner slow_hot`` at commit 61d441b). The swing is now taken where the incremental gain falls to 66 dB, the specification's least gain of the first OTA, for both amplifiers. Where an amplifier's centre gain is below 72 dB, so that half of it is below 66 dB, the half-gain point is taken instead, so that a model is still fitted to an amplifier that fails its gain row and the SNDR row can judge it. With it the same run at commit 0f79d58 read a model range of 0.248 to 1.016 V on the first integrator against the transistors' 0.242 to 1.013 V, and the model's mean was within 0.0078 of theirs (Transistor loop spectrum, section Integrator states near full scale). The two readings of the swing (differential, the smaller side) were:

   .. list-table::
      :header-rows: 1

      * - Corner
        - OTA1 at half gain (V)
        - OTA1 at 66 dB (V)
        - OTA2 at half gain (V)
        - OTA2 at 66 dB (V)
      * - tt
        - 1.109
        - 1.297
        - 1.109
        - 1.297
      * - slow_cold
        - 0.986
        - 1.228
        - 0.972
        - 1.215
      * - slow_hot
        - 0.848
        - 1.096
        - 0.837
        - 1.083
      * - fast_hot
        - 1.079
        - 1.060
        - 1.085
        - 1.075

   The tt and slow_cold figures come from ``signoff sim signoff/legrim.toml ota1_ac`` and ``ota2_ac`` at those corners (ota1_ac at slow_cold with ``--at xcm=0.8``), and the slow_hot and fast_hot figures from the fits inside the sndr_curve and bitstream runs, all on the decks of commit 918285e. A hard clip still stops the state where the real amplifier only integrates with less gain, so the model is pessimistic just past the clip.

Output common mode at the end of phase 1
   In the CI run at commit 9592a0d the first integrator's output common mode at the end of phase 1, 40 cycles after power-up, read 30.63 mV from vcmr at fast_hot sample 4, against its 30 mV row. It read 29.76 mV in the run at commit 3c2a00e, before the clock generator's two-stage delay, and 30.07 mV with legrim_ctrl driving rst (``signoff sim signoff/legrim.toml startup --corner fast_hot,slow_cold --samples 6``). Without mismatch it is 17 mV at fast_hot, so the samples' spread rides on a systematic error at the end of phase 1. With the project's merged extraction, gear at reltol 5e-4 and legrim_ctrl's reset release in the deck it reads 29.66 mV at fast_hot sample 4 and 17.17 mV without mismatch (``signoff sim signoff/legrim.toml startup --corner fast_hot --samples 6``), so the row is met again, with 0.34 mV to spare.

   The waveforms of the fast_hot run without mismatch (the startup deck with the inner nodes written out, on the merged extraction at commit f28fe2f) showed two causes. At the end of phase 1 stage 1 sat 21 mV above vrep, so the drivers carried less than the replica current, cmfb2 settled 12 mV below vbl and the output common mode 17 mV below vcmr. cmfb1 sat 13.9 mV above vbp, because the load replica's sink in legrim_bias had its drain on vbp at 1.6 V while the tail works at 0.3 V, so it carried more current than a tail finger and the loads needed a higher gate than vbp. The stage-1 CMFB turns that difference into the same offset of stage 1 against vrep. At the end of phase 2 stage 1 sat 13 mV lower than at the end of phase 1. cmfb1 is near vdd, where the NMOS halves of the refresh switches barely conduct, so the PMOS halves release their channel charge onto cmfb1 as phase 1 ends, and the charge on the 50 fF sense capacitors moves stage 1 down for the whole of phase 2. On the schematic integrator the step was 25 mV.

   The load replica's sink now sits under an LVT cascode on vbn, which leaves it near the tail's Vds, and cmfb1 settles within 0.5 mV of vbp at fast_hot. A dummy transmission gate of one switch's size, clocked in antiphase, sits on cmfb1 of each amplifier and takes the charge back. On the schematic integrator one dummy moved stage 1 at the end of phase 2 up by 14.8 mV and two by 29.5 mV against a step of 25 mV, and on the extraction one dummy leaves the two phases within 4 mV of each other. Doubled stage-1 CMFB capacitors halved the step as well but cost 3.3° of phase margin at fast_hot, so they were not kept. Without mismatch the output common mode now reads 6.60 and 6.41 mV at fast_hot, 1.25 and 0.51 mV at slow_cold, and with 6 samples at most 13.93 mV (phase 1) and 16.21 mV (phase 2) at fast_hot and 9.75 and 10.87 mV at slow_cold (``signoff sim signoff/legrim.toml startup --corner fast_hot --samples 6`` and the same at slow_cold, at commit b0cae2f). Of the 6 to 7 mV left at fast_hot, 3.9 mV was vcmr itself, which stepped by that much between the phases on the extraction. Its met3 climber to the amplifier ran beside the p1 climber, 11 of the 12.5 fF from vcmr to p1, against vcmr's 100 kΩ source and 5 pF. vcmr now climbs between p1 and p1b, which couple 12.5 and 13.1 fF to it and swing in opposite directions, and the step fell to 0.3 mV. The output common mode then read 3.51 mV at the end of phase 1 and 6.48 mV at the end of phase 2 at fast_hot without mismatch (the startup deck with the inner nodes written out, on that layout). The rest is stage 1 sitting 4 mV above vrep in phase 2, where the dummy takes back slightly more than the switches release, and cmfb2 settling 2.4 mV below vbl.

Load replica cascode on vcmx
   The first cascode for the load replica's sink was a copy of an input finger with its gate on vcmx, which reproduces the tail's Vds exactly. At slow_cold the startup deck on the extraction then read 41 cycles, with vcmx at 0.45 V and the OTA1 tail at 0 V (``signoff sim signoff/legrim.toml startup --corner slow_cold --samples 0`` on that change). vcmx takes its current from a source on vbp, and vbp then took its own current through a device gated by vcmx, which made a second stable state with both low. The cascode now sits on vbn, which comes straight from ibias.

Sign-off run time
   The sign-off run simulates more cycles than the plan's 11,000 modulator-cycle equivalents. Three changes were made to the trim bench, which holds most of them. The first (commit eeecac2) ran each sample as one transient at 27 °C for the whole search, with the code changed between reads in ngspice's pipe mode, and one transient at each of -40 and 85 °C with the supply stepped between two reads. The second (commit aafc63a) cut the reset hold before the first read from 24 to 8 cycles once start-up was mended. With both, the CI run at commit 3c2a00e simulated 494 first-integrator cycles a sample and about 12,700 equivalents in all. The third (commit 7599455) shortened each read's slot from 47 to 45 cycles with 2-cycle freezes and the atest read 0.65 µs into each freeze, which gave 474 cycles a sample and the same trim codes and residuals within 0.01 mV at tt on the schematic integrator. The CI run at commit 9592a0d then simulated about 12,700 equivalents by each bench's cycles_simulated, with the clock generator's ten cycles a run counted from its deck: the bitstream rows 4,144, the trim rows 7,374 and the rest about 1,170. The rest is set by the specification and the plan: six or more reads a search, two temperatures that cannot share a transient, 14 bitstream runs of 296 cycles and, with legrim_ctrl driving rst, 30 more cycles a bitstream run for its power-up reset.

   Two later changes pulled in opposite directions. The project's merged extraction of the first integrator roughly halved the cost of every bench that holds it, and the trim rows fell from 370 to 175 run-minutes. Gear at reltol 5e-4, which the comparator's decisions in the loop need, takes 2.4 times the time points of the trapezoidal rule in the bitstream, startup and power runs. With legrim_ctrl's 35-cycle power-up reset in every bitstream run, the CI run at commit 8265807 spent 479 CPU-minutes with eight runs going on 8 cores (bitstream 197, trim 175, startup 50, the trim sweep and case 25, the rest 32) in 64 minutes of wall time, by the ``cpu_seconds`` that every run now prints.

Bitstream runs past their time-out
   With legrim_ctrl driving rst, a bitstream run is 326 cycles, and with the machine loaded one took 29 minutes and eight others were still running at the bench's 30-minute time-out in the CI run at commit bbe0471, which was stopped there (about 5 s a cycle against 3 s in the run at commit 9592a0d). The time-out is a guard against a hung run, not a limit on the run's length, so it was raised to 60 minutes. A 326-cycle run with legrim_ctrl was also still going after 20 CPU-minutes with the machine otherwise quiet, against about 11 for the 296-cycle run before, so the bitstream deck went back to its own control sources while the slowdown is found.

Co-simulation time points
   With legrim_ctrl in place of the bitstream deck's own control sources, 60 cycles at tt took 38,221 time points and 258 s against 14,347 and 106 s. The extra points followed every clock edge, with steps down to 0.2 ps, which looked like the clock's adc_bridge hunting its threshold crossing. The bridge was not the cause. The deck on its own sources with one adc_bridge on clk, whose output drove nothing, took 39,495 time points, and a small RC deck took 44% more time points with a single XSPICE inverter that never switched. ngspice lowers trtol from its default of 7 to 1 in every circuit that holds an XSPICE device (the log says "Reducing trtol to 1 for xspice 'A' devices"), which tightens the truncation-error control of the whole circuit. Its variable xtrtol sets the value used instead, and ``benches/ctrl_cosim.spice`` now sets xtrtol = 7, so a deck runs at the same trtol with legrim_ctrl as with its own sources. A deck that sets trtol above 1 must set xtrtol to the same value, while trtol = 1 is kept as it is.

   The clock stays on the adc_bridge from the macro's clk pin, so the logic and the clock generator see the same edge, and rst falls 1.27 ns after clk rises through mid supply. The 60-cycle pair at tt, x = 0.5, run side by side as scratch copies of the bitstream deck cut to 60 cycles with ``rusage all`` (``signoff sim`` of a copy of ``signoff/legrim.toml`` naming them, at commit b14dd66 with the deck of commit b4bf719), read:

   .. list-table::
      :header-rows: 1

      * - Control pins
        - Transient timepoints
        - Total analysis time (s)
      * - the deck's own sources (commit d9e761a)
        - 14,347
        - 112.7
      * - legrim_ctrl, xtrtol = 7
        - 13,756
        - 103.0
      * - legrim_ctrl, trtol lowered to 1 by ngspice
        - 38,221
        - 257.5

   The last row ran beside the first at another time, which read 106.5 s then. The whole bitstream run at tt, x = 0.5 (the same copies at full length, whose figures ``signoff sim signoff/legrim.toml bitstream --corner tt --at xin=0.5`` repeated at commit b4bf719) then took 77,192 time points and 588 s for 323 cycles with legrim_ctrl against 71,327 and 557 s for 296 cycles on the deck's own sources, with the same mean error of 0.0078 and no reset cycle in the window. With trtol lowered to 1 by ngspice, the run with legrim_ctrl read a mean error of 0 in 214,686 time points and 1,353 s. The one bit in 256 between them comes from comparator decisions in the loop, which the default trtol resolves less well with or without legrim_ctrl, and which are left to the loop decks' solver settings.

Reset release after power-up under mismatch
   With legrim_ctrl in the startup deck, rst is released 34 cycles after por_n. Without mismatch both amplifiers' common modes settled in 6 cycles at fast_hot and 7 at slow_cold, but in 8 of 12 mismatch samples the release kicked the first integrator's output common mode past 30 mV, and settle_cycles read 33 to 41 (``signoff sim signoff/legrim.toml startup --corner fast_hot,slow_cold --samples 6`` with the deck of commit bbe0471). The deck went back to its own sources, and the kick is on the pending list.

   With legrim_ctrl back in the deck at trtol = 7 (commit b4bf719), rst falls 33 cycles after the end of the ramp. Every sample met both 30 mV rows at cycle 40, but 8 of 12 samples read more than 32 settle_cycles (``signoff sim signoff/legrim.toml startup --corner fast_hot,slow_cold --samples 6``, and ``--samples 0`` for the rows without mismatch). The last column gives the last sample over 30 mV and its quantity, which was the first integrator's output common mode in every case but one.

   .. list-table::
      :header-rows: 1

      * - Run
        - settle_cycles
        - out1_error_p1_mv
        - out1_error_p2_mv
        - out2_error_p1_mv
        - out2_error_p2_mv
        - Last sample over 30 mV
      * - fast_hot
        - 6
        - 17.83
        - 0.87
        - 15.20
        - 6.46
        - cycle 5, out1
      * - fast_hot sample 1
        - 34
        - 9.27
        - 9.50
        - 5.79
        - 15.31
        - cycle 33 phase 2, out1 in reset, 33.4 mV
      * - fast_hot sample 2
        - 8
        - 16.95
        - 1.91
        - 13.76
        - 6.85
        - cycle 7, out1
      * - fast_hot sample 3
        - 38
        - 26.26
        - 11.01
        - 22.67
        - 2.31
        - cycle 37 phase 1, out1 after the release, 30.2 mV
      * - fast_hot sample 4
        - 39
        - 28.77
        - 17.14
        - 24.00
        - 3.47
        - cycle 38 phase 1, out1 after the release, 30.2 mV
      * - fast_hot sample 5
        - 10
        - 19.05
        - 0.87
        - 15.90
        - 4.58
        - cycle 9, out2
      * - fast_hot sample 6
        - 9
        - 7.71
        - 11.07
        - 8.04
        - 13.18
        - cycle 8, out1
      * - slow_cold
        - 11
        - 6.68
        - 6.35
        - 4.70
        - 2.35
        - cycle 10, out1
      * - slow_cold sample 1
        - 29
        - 1.62
        - 3.17
        - 5.89
        - 7.91
        - cycle 28 phase 1, out1 in reset, 39.0 mV
      * - slow_cold sample 2
        - 35
        - 7.60
        - 9.17
        - 4.04
        - 1.21
        - cycle 34 phase 1, out1 after the release, 32.0 mV
      * - slow_cold sample 3
        - 36
        - 18.01
        - 17.10
        - 12.88
        - 10.09
        - cycle 35 phase 2, out1 after the release, 31.9 mV
      * - slow_cold sample 4
        - 36
        - 22.00
        - 21.65
        - 13.89
        - 11.23
        - cycle 35 phase 2, out1 after the release, 31.3 mV
      * - slow_cold sample 5
        - 34
        - 7.98
        - 7.30
        - 6.02
        - 3.63
        - cycle 33 phase 2, out1 in reset, 44.1 mV
      * - slow_cold sample 6
        - 34
        - 3.25
        - 4.70
        - 3.26
        - 5.25
        - cycle 33 phase 1, out1 in reset, 35.4 mV

   Two effects add up. While rst is high both OTA1 gates sit on vcmx, so the amplifier runs open loop on its own input offset, and in the last four reset cycles the output common mode sat 43 to 73 mV from vcmr in five samples at slow_cold and 33 mV in fast_hot sample 1. At the release it stepped down by 3 to 52 mV at fast_hot and 13 to 112 mV at slow_cold, against about 3 mV without mismatch, and in five samples it landed past -30 mV for one to five cycles. A scratch copy of the deck with the nodes below saved (fast_hot and slow_cold, samples 1 to 3, which repeated the figures of the table) shows the step. Values are at the end of phase 1 of cycle 33 (in reset) and cycle 34 (after the release).

   .. list-table::
      :header-rows: 1

      * - Node
        - slow_cold sample 3, in reset
        - after the release
        - fast_hot sample 3, in reset
        - after the release
      * - OTA1 stage-1 outputs, differential
        - 660 mV
        - 27 mV
        - 390 mV
        - 9 mV
      * - OTA1 outputs, differential
        - -341 mV
        - -369 mV
        - -37 mV
        - -49 mV
      * - OTA1 output common mode against vcmr
        - 54 mV
        - -53 mV
        - 0 mV
        - -47 mV
      * - summing-node common mode against vcmx
        - 0 mV
        - -94 mV
        - 0 mV
        - -51 mV
      * - cmfb2
        - 832 mV
        - 765 mV
        - 712 mV
        - 685 mV
      * - OTA1 tail
        - 318 mV
        - 240 mV
        - 292 mV
        - 253 mV

   In reset the offset unbalances stage 1 by 0.4 to 0.66 V in these samples, so the second-stage drivers carry unequal currents into the reset switch between the outputs, which still leaves them up to 0.34 V apart at slow_cold, and the output CMFB holds the common mode in that state. At the release the loop closes through Ci1, stage 1 comes back to balance within a phase, cmfb2 moves by 27 and 67 mV, and the output common mode falls by 47 and 108 mV. The summing nodes have no DC path after the release, so Ci1 carries the fall onto them (-51 and -94 mV), which takes 39 and 78 mV off the tail, the same coupling as in the start-up limit cycle at fast_hot above. The common modes then recover over several cycles. The step grows with the imbalance in reset: slow_cold sample 1, with 224 mV of stage-1 imbalance, stepped by 13 mV. The circuits are not changed, and the kick is on the pending list.

   After the phase-1 common-mode mend (commit b0cae2f), 5 of 12 samples read 34 or 35 settle_cycles, fast_hot sample 4 and slow_cold samples 1, 3, 4, 5 and 6 (``signoff sim signoff/legrim.toml startup --corner fast_hot --samples 6`` and the same at slow_cold). Every other sample settled in 7 to 10 cycles.

   In the CI run at commit 44acb01, with vcmr's climber moved between p1 and p1b, slow_cold sample 4 read 34 as well, so 6 of 12 samples read 34 or 35 settle_cycles. The output common mode at cycle 40 read at most 12.03 mV at the end of phase 1 (slow_cold sample 2) and 16.28 mV at the end of phase 2 (fast_hot sample 1).

Layout of the first integrator
------------------------------

The entries below come from DRC and LVS runs of each drawn cell through scratch configurations of kind analog (``signoff run ... --only drc,lvs`` and ``signoff extract``) while the cells were drawn.

Systematic offset of the drawn core
   In a CI run before the merged extraction, the offsets before trim of the six tt samples were 2.54, 3.74, 5.47, 2.16 and 1.33 mV with trim codes -5, -7, -11, -4 and -3, and 0.43 mV with code +1, a mean about three standard errors from zero, which pointed at an asymmetry of the drawn core. Without mismatch at tt the offset before trim reads 0.0004 mV on the schematic integrator (``signoff sim signoff/legrim.toml trim --corner tt --schematic --samples 0`` at commit f28fe2f), 0.0609 mV on the merged extraction at commit 734174d and 0.0502 mV on the extraction at commit b0cae2f (the same command without ``--schematic``). The drawn core adds 0.05 mV, a tenth of the 0.5 mV for which the layout would be mended, so the layout is unchanged. In the CI run at commit 8265807 the six tt samples on the merged extraction took codes +3, -13, +1, +2, -3 and -2, three offsets of each sign, with a median 0.19 mV from zero. In the CI run at commit 44acb01, after the phase-1 common-mode mend, they took codes +5, +2, +3, -5, +7 and -1, a mean offset of 0.85 mV on the side of the positive codes, within one standard error of zero, and the row read 0.046 mV. The row offset_untrimmed_systematic reports the figure without mismatch in every sign-off run.

Dummy fingers counted as devices
   LVS found one NMOS too many in legrim_ota1. A dummy finger with source and drain on the tail but its gate on vss is not a shorted dummy. Every dummy now has its gate, source and drain on one net, which netgen drops.

Contact cuts off grid
   The KLayout deck reported ct.1_a, ct.2 and licon.2. Cut centres that fell between 5 nm grid points were rounded edge by edge into 0.165 and 0.175 µm cuts. Centres are snapped before a cut is drawn.

Via on a narrow gate bar
   A via1 on a 0.29 µm poly strap had 0.07 µm of enclosure on both axes (via.4a, via.5a). Gate bars are 0.32 µm wide, with the vias at the mcon positions.

Poly contact next to p diffusion
   Magic reported licon.9 and psdm.5a, because poly contacts were 0.21 µm from p diffusion where 0.235 µm is needed. The gate bar was moved 25 nm.

Diffusion far from a tap
   Magic reported LU.2 and LU.3 in the 72 µm input-pair row, where diffusion was more than 15 µm from a tap. Tap strips are placed between rows wherever a diffusion would be further than about 12 µm from one.

CMFB nodes coupled to each other
   cmfb1 and cmfb2 ran on adjacent met3 spines with met4 bridges 1 µm apart and coupled 22 fF. They now leave from opposite ends of the channel, with the bridges 5 µm apart.

Metal over the MIM plates counted as wiring
   Magic took met4 over capm as met4-to-met3 overlap and gave 86 fF of top-to-bottom wiring per four Cs1 units (4.3%), although capm shields it in silicon. Met4 now covers only a strip along each unit's tab edge, which leaves 11.6 fF (0.6%).

Trim bridge coupled to bit nodes
   The bridge units' bottom plates (Cs1's top plates) coupled 3 to 4 fF to bit nodes, against a 1.25 fF step, which is a direct DNL error. The bridge units moved to the dummy ring's corners with their own met2 exits, and no coupling is left.

Side-to-side coupling in the trim array
   A checkerboard of the two sides coupled xp to xn by 29 fF, and a vss shield only moved it onto vss. Each row of the array now holds one side, which leaves 8 fF.

Bus coupling in the main array
   Buses and trunks side by side coupled botp to outp by 23.8 fF. A 2 µm bus pitch and trunk gap gives 10.5 fF. Shields between them made sump 20 fF heavier than sumn and were removed.

Clock ports shorted by via pads
   LVS of the assembled legrim_int1 reported p1, p1b, p2 and p2b shorted, with met4 width and spacing errors at the climbing columns. The via-stack routine gave every via3 a 1.2 µm met4 pad, sized for a via4 above, which bridged lines on a 1 µm pitch. A via3 that ends on met4 now gets a 0.38 µm pad.

Amplifier gate pads under minimum area
   The met5 pads on the OTA's gate spines broke the 4 µm² minimum area of met5, because a bare via4 leaves 2.56 µm². They are 2.1 µm squares.

Clock lines beside the summing nodes
   The first switch cell coupled sampb to sumn by 4.9 fF and cal to sump by 1.6 fF. Spines in each channel were sorted by name, which put clocks next to the summing nodes, and the summing nodes' pin lines crossed the decode stack. The summing nodes now have quiet nets beside them and leave from the bottom of the switch stack, and the couplings are 0.13, 0.12 and 0.35 fF.

Charge transfer short on the extraction
   The 0.48 V step of int1_step reached 0.4% less than the ideal charge transfer on the extracted integrator, against 6e-5 on the schematic, while the settling error 180 ns into phase 2 stayed at 1.7e-6 (``signoff sim signoff/legrim.toml int1_step --corner tt``). The extraction couples each Cs1 bottom plate to the other side's summing node (botp to sump 18.9 fF, botn to sumn 16.6 fF), each summing node to its own output in parallel with Ci1 (about 30 fF each) and each top plate to the other side's output (about 14 fF). These wiring capacitances change the ratio that sets a1. Each array row now holds one side's Cs1 and Ci1, so no tab crosses the other side's buses, and a vss shield separates the bottom plates from the summing nodes under the switch rows. A compacted floorplan then raised the error from 3.5e-4 to 8.3e-4 with the ratio unchanged: each top plate swings from vcmx to the summing-node common mode every phase 2, so a difference in the top plates' wiring to quiet nets (topp carried about 40 fF more than topn) becomes a differential error. The bridge routes are now of equal length and the top plates' wiring to quiet nets is 80 against 79 fF. The step error is 1.9e-4 at tt.

Trim step low at fast_hot
   The drawn DAC's step read 5.95 mV of drift a code at fast_hot (7% under 6.4 mV) and 6.27 mV at slow_cold, against 6.22 mV on the schematic at fast_hot (``signoff sim signoff/legrim.toml trim_cal_sweep --corner fast_hot`` and the same bench on a copy of the configuration with the schematic integrator). Two causes add. The kit's MIM model widens each side by a corner-dependent dw (0.055 µm at cap low, 0.245 µm at cap high), which moves a 4.33 µm unit by 3% against the 15.65 µm units of Cs1 and Ci1. The extraction puts about 65 fF of differential wiring on each bridge node (25 fF to vss and 14 fF from xp to xn), about 5% of the 1.28 pF that the bridge faces. The code 0 read, in the first slot after power-up, also carried about 0.1 mV of drift from the start-up, which the ±1 slopes take directly. The sweep now reads the largest codes first and code 0 last. The bridge must grow by the parasitic's share, so that its weight against the 31 units and the wiring is one in 32 again.

   Reading code 0 last changed nothing (12.5% at fast_hot), so the start-up was not the cause of the ±1 slopes' spread. The spread comes from the sign net of side n, which the extraction couples to side p's bridge node by 2.3 fF, so every negative code carries a constant of about 0.35 mV of drift. The bridge units are now 4.44 µm squares against the 4.33 µm units, which brings the fast_hot figure to 8.2% and the slow_cold figure to 5.6% with the coupling still in place (same bench at each corner, legrim_int1 SIGNOFF PASS on the redrawn array). At the five crossings the worst departure is 8.1% (Crossings, section Results).

Extraction slower than the schematic
   Every bench that holds legrim_int1 simulated signoff's Magic extraction, in which each drawn finger is its own instance: 444 transistor and 164 MIM instances against 175 and 102 in the schematic. The first 60 cycles of the bitstream deck at tt and x = 0.5 took 2.4 times the schematic's analysis time per time point, with the same time points, because a BSIM4 instance costs the same whatever its width.

   The project now extracts the cell itself. ``make layout`` runs ``layout/pex.tcl`` in Magic with the kit's rcfile, which flattens the drawn cell, orders the ports as the schematic's subckt line and extracts capacitance only, and then ``legrim/parallel_devices.py``, which merges parallel MOSFET fingers into one instance. Fingers merge when model, w, l, gate, bulk and the pair of channel nets agree, and each net keeps the junction area and perimeter of its own fingers. The layout scripts name every met2 track of a device row, and Magic labels those points with the schematic's flattened net names (xota_tail), so benches and the headroom and tail probes find the same nets as on signoff's extraction. Before merging, the netlist equals signoff's in every device and every capacitance. After merging it holds 180 transistor instances (38 with m, and 4 of them dummies on a supply) and the same 164 MIM units and 1,554 wiring capacitors. signoff simulates it under the cell's ``extracted`` key in ``signoff/legrim.toml`` and ``signoff/legrim_int1.toml``, after matching it to the schematic.

   Magic's own merge (``ext2spice merge conservative`` or ``aggressive``) was not used. Both keep the first finger's ad, as, pd and ps and multiply them, which put 284 µm² of junction on the OTA tail against 107 µm² drawn, and aggressive also folded a w = 4 µm dummy into a w = 1 µm device with M = 18. Both write M alone, which the kit ignores for mismatch. The kit draws a MOSFET's threshold mismatch with a sigma of sw_mm_vth0 / sqrt(w l mult) and a MIM unit's area mismatch with sw_mm_cmim / sqrt(wc lc mult), where mult is a parameter of the kit's subcircuit and ngspice's instance multiplier m only copies one draw. The merged instances therefore carry both, m = mult = the count. A scratch deck of diode-connected fingers and 4.33 µm MIM units, run with ``signoff sim ... --corner tt --samples 40``, gave the spreads below (per finger or unit).

   .. list-table::
      :header-rows: 1

      * - Device
        - One finger
        - N separate
        - m = N
        - m = mult = N
        - One finger / sqrt(N)
      * - nfet_01v8 w = 1 l = 0.15 at 0.7 V, N = 4 (µA)
        - 1.01
        - 0.523
        - 1.00
        - 0.445
        - 0.505
      * - pfet_01v8_lvt w = 4 l = 0.5 at 0.6 V, N = 10 (µA)
        - 0.567
        - 0.155
        - 0.523
        - 0.161
        - 0.179
      * - cap_mim_m3_1 4.33 µm, N = 4 (fF)
        - 0.0494
        - 0.0222
        - 0.0501
        - 0.0204
        - 0.0247

   With 40 samples a sigma is known to about 11%. The MIM units are not merged, since the schematic draws them as units too.

   Dummies with every terminal on one net carry no current or charge and were left out at first. ota1_ac's frozen network at tt and xcm = 0.85 then found a false operating point with no loop gain (commit 2762e38, ``signoff sim signoff/legrim.toml ota1_ac --corner tt``), so they stay. The same bench on either extraction finds the right one at every corner.

   The runs below compare the schematic (a copy of ``signoff/legrim.toml`` with no layout key), signoff's extraction (the configuration of commit d9e761a) and the merged extraction (commit 734174d). The 60-cycle runs use a copy of ``benches/bitstream.sp`` stopped after 60 cycles, with ``rusage all`` after its transient and no post, through copies of the configuration that differ only in legrim_int1 (``signoff sim ... --corner tt --at xin=0.5 --samples 0 -j 1``). Each pair of runs was made side by side on the shared machine, so a ratio is taken within a pair. The other benches ran with ``signoff sim signoff/legrim.toml BENCH --corner tt`` and the trim bench with ``--samples 0``, its CPU time read with ``/usr/bin/time``.

   .. list-table::
      :header-rows: 1

      * - Run at tt
        - Schematic
        - Signoff's extraction
        - Merged extraction
      * - 60 cycles, pair 1: analysis time (s), time points
        - 45.7, 14,222
        - 109.6, 14,347
        -
      * - 60 cycles, pair 2: analysis time (s), time points
        - 51.0, 14,222
        -
        - 57.0, 14,311
      * - 60 cycles, pair 3: analysis time (s), time points
        -
        - 112.0, 14,347
        - 58.3, 14,311
      * - Time per time point against the schematic
        - 1
        - 2.38
        - 1.11 (pair 2), 1.24 (pairs 1 and 3)
      * - ota1_ac dc_gain_db, phase_margin_deg
        -
        - 80.056, 68.295
        - 80.056, 68.295
      * - ota1_ac headroom_min_v (loadp and loadm), tail, inp
        -
        - 0.0989, 0.1877, 0.1978
        - 0.0989, 0.1877, 0.1978
      * - int1_step dynamic_error_180ns, step_error_180ns
        -
        - 4.1668e-07, 8.6419e-05
        - 4.1668e-07, 8.6378e-05
      * - trim without mismatch: offset_untrimmed_mv, offset_trimmed_mv
        -
        - 0.0609, 0.1073
        - 0.0609, 0.1073
      * - trim: code, reads, cycles, CPU (s)
        -
        - 0, 10, 474, 862
        - 0, 10, 474, 475

   The trim run on signoff's extraction ran beside one on the merged netlist of commit 2762e38, which took 521 s. The residuals at -40 and 85 °C agree within 1 µV.

   The 60-cycle bitstreams of the two extractions agree bit for bit but for one pair of neighbouring decisions in the last three cycles, the comparator's scatter at the default solver settings. ota1_ac agrees within one unit of the last printed digit at tt, slow_cold, slow_hot, fast_hot and the slow_cold input common-mode cases (``signoff sim signoff/legrim.toml ota1_ac``), and the Ahuja fault applied to a copy of the project and built with ``make layout`` gives -90.7° at tt, -88.5° at slow_cold and -90.6° at fast_hot on the merged extraction (``signoff sim signoff/legrim_int1.toml ota1_ac --corner tt,slow_cold,fast_hot`` in a copy of commit 734174d).
