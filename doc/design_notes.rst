Design notes
============

Each entry records a design failure met while building Legrim: what was seen, why, and what was changed.

First OTA and bias
------------------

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

