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
