Design failures
===============

First cut does not oscillate
----------------------------

The first cut at 24 GHz did not start at tt. An AC sweep of the differential tank impedance showed a positive real part at resonance, so the pair gave no net negative conductance. With everything but the pair, tail and fixed capacitance removed, the impedance at resonance was 410 ohm with rfmode=1 on the pair and -315 ohm with rfmode=0 (pair 40 um, 40 fingers, 1.63 mA each). The RF variant of the kit's PSP card adds gate resistance, non-quasi-static charge and a substrate network, and at this size they cancel the pair's gm at 24 GHz. With 20 fingers the net impedance was 882 ohm, with 80 fingers 206 ohm and with 160 fingers 104 ohm, so the loss grows with the finger count. Cause: pair sized from the quasi-static gm alone. Fix: open. The pair needs sizing against its rfmode=1 admittance at 24 GHz rather than its operating-point gm, and the finger dependence of the RF card must be understood first.

Tank frequency
--------------

The first netlist ran near 34 GHz, because the per-side capacitance was about half of the 395 fF that 220 pH needs. A 97 fF differential cap_cmim was added across the tank, which brought the tank resonance to about 24 GHz. Cause: device capacitances estimated too high. Fix: fixed tank capacitor.
