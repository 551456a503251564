Transistor loop spectrum
========================

The whole modulator was run on transistors at tt (1.8 V, 27 C) with the extracted first integrator, a -6 dBFS tone on bin 3 of a 4096-cycle record after 64 settling cycles, and reltol = 1e-4. The SNDR was read with legrim/sndr.py (Hann window, 16 in-band bins, the tone's three bins and the two lowest bins left out) and compared with the ideal loop fed the same input and measured the same way.

=============================  =========
Figure                         Value
=============================  =========
cycles simulated               4168
SNDR, transistor loop          85.52 dB
SNDR, ideal loop               85.74 dB
floor above the ideal loop     0.23 dB
=============================  =========

The run was `signoff sim sweeps/legrim_sweeps.toml spectrum --corner tt` (the target `make spectrum`) on the circuits of commit aeea5c2, started at 09:40 and ended at 14:17 on one core. The transistor loop is within 0.3 dB of the ideal loop on this record, so the earlier 14 dB gap came from the solver's tolerance and the circuits that were then being retuned. A 4096-cycle record resolves only about 16 in-band bins, so this figure checks the loop's shaping and its in-band floor, not the 1 kHz SNDR row of the specification, which is judged on the model's long record.

Integrator states near full scale
---------------------------------

The model's state ranges were checked against the transistor loop at x = 0.8, where the ideal loop's first integrator reaches 1.36 FS and its second 1.28 FS. Each run is the bitstream bench (extracted first integrator, legrim_ctrl in d_cosim, gear at reltol 5e-4) at a DC input of 0.8 FS, and its post script fits the model at the same corner and runs it at the same input, reset release and window. The ranges are the differential outputs at the strobe over the 256 window cycles, 1 FS being 0.8 V. The model's swing is the clip that its fit found.

.. list-table::
   :header-rows: 1

   * - Corner
     - State
     - Transistors (V)
     - Model (V)
     - Model swing (V)
   * - fast_hot
     - o1
     - 0.262 to 1.037
     - 0.246 to 1.014
     - 1.101
   * - fast_hot
     - o2
     - -0.230 to 0.865
     - -0.227 to 0.836
     - 1.114
   * - slow_hot
     - o1
     - 0.242 to 1.013
     - 0.248 to 1.016
     - 1.096
   * - slow_hot
     - o2
     - -0.242 to 0.850
     - -0.202 to 0.855
     - 1.083

The fast_hot rows come from ``make swing_states SWING_CORNER=fast_hot`` (``signoff sim signoff/legrim.toml bitstream --corner fast_hot --at xcm=0.8 --at xin=0.8 -j 1``) at commit ccbd270, after the phase-1 common-mode mend, and took 653 CPU-seconds for 323 cycles. The transistor loop's bitstream mean was 0.7969, with no decision against the sign of its input, and the model's mean was the same. The slow_hot rows come from the same command at slow_hot on the decks, circuits and model of commit 0f79d58, before that mend (cpu_seconds 638, mean 0.8047 against the model's 0.7969). In the window neither loop reached the model's swing, so at x = 0.8 the states stay where both amplifiers keep 66 dB of gain at both corners. The model's second integrator peaked 0.03 V below the transistors' at fast_hot. The peak of the pattern that a DC input makes within the window moves with small changes of the model: a run at fast_hot at commit 0f79d58, whose fit clipped at 1.060 V, read 0.993 V and 0.766 V for the model's peaks against the transistors' 1.037 and 0.880 V. With the swing taken at half the centre gain, as first fitted, the slow_hot model clipped its first integrator at 0.848 V and read a mean of 0.7656, which is recorded in the design notes (Model clipped at the half-gain point).
