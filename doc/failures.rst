Design failures
===============

First cut does not oscillate
----------------------------

The first cut at 24 GHz did not start at tt. An AC sweep of the differential tank impedance showed a positive real part at resonance, so the pair gave no net negative conductance. With everything but the pair, tail and fixed capacitance removed, the impedance at resonance was 410 ohm with rfmode=1 on the pair and -315 ohm with rfmode=0 (pair 40 um, 40 fingers, 1.63 mA each). The RF variant of the kit's PSP card adds gate resistance, non-quasi-static charge and a substrate network, and at this size they cancel the pair's gm at 24 GHz. With 20 fingers the net impedance was 882 ohm, with 80 fingers 206 ohm and with 160 fingers 104 ohm, so the loss grows with the finger count. Cause: pair sized from the quasi-static gm alone. Fix: the pair was resized against its rfmode=1 admittance at 24 GHz, from an AC bench that drives both tank nodes and reads the differential conductance of the whole core at its operating point. Fingers of 5 to 7 um gave the least loss (the gate resistance falls and the substrate network's loss grows as fingers get shorter), and a 28 um pair with 4 fingers gave -3.3 mS at tt against the 1.9 mS that the 260 pH tank needs.

Tank frequency
--------------

The first netlist ran near 34 GHz, because the per-side capacitance was about half of the 395 fF that 220 pH needs. A 97 fF differential cap_cmim was added across the tank, which brought the tank resonance to about 24 GHz. Cause: device capacitances estimated too high. Fix: fixed tank capacitor.

No start at slow_hot
--------------------

With a 20 um pair and a tail of 25 units of 4 um, the circuit oscillated at tt (0.31 V per side) but not at slow_hot. The core's conductance at slow_hot was -2.02 mS against 2.16 mS of tank loss. At 105 C and the ss corner the pair needs about 0.9 V of gate-source voltage, which leaves the tail device 0.24 V and pushes it into triode, so the tail gave 4.5 mA instead of 5.4 mA. Cause: tail headroom at the slow corner. Fix: the reference and tail units were widened to 16 um, which lowers their overdrive, the pair went to 28 um so that its gate-source voltage drops, the bank switches went to 16 um, whose on-resistance was the largest loss left, and the tail gate filter was shortened to about 1 kohm and 150 fF so that the tail reaches its current sooner. The osc bench then started at slow_hot in 15.4 ns.

Loaded Q below budget
---------------------

The tank bench found a loaded Q of 6.0 to 6.3 with rfmode=1 at a 220 pH tank, against the 8.5 of the plan, and 8.5 to 9.3 with rfmode=0. The gate and substrate networks of the RF device cards take about 30 % of the Q. Cause: the budget did not count the RF losses of the pair, varactors and buffers. Fix: the tank inductance was raised from 220 to 260 pH (230 pH of coil and 30 pH of feed wire), which raises the parallel resistance by 18 % at the same Q, and the fixed tank capacitor was cut to keep the band.

Tank amplitude over corners
---------------------------

The tank amplitude at code 4 fell from 0.33 V per side at fast_cold to 0.23 V at slow_hot. Beyond about half a threshold voltage of swing the pair's conducting device enters triode every cycle and loads the tank, and the threshold drops when hot. The tail current that gives 0.23 V at slow_hot gives 0.33 V at fast_cold, where 0.34 V is the stress limit. Cause: a fixed tail current against a swing limit that moves with the threshold. Fix: none. The tail current is set so that fast_cold stays inside the stress limit (then 25 units of 4 um, now 11 fingers of 17 um at about 2.75 mA), and slow_hot carries the low amplitude.

Output power at slow_hot
------------------------

The output power at slow_hot misses the specification's -6 dBm. The buffers see the low slow_hot tank amplitude (see above), and every micrometre of buffer width loads the tank and lowers that amplitude further. Cause: buffer drive against tank loading at the corner of lowest swing. Fix: open. The attempts so far, each at slow_hot:

- Attempt 1: 24 um buffers with 8 um coupling capacitors, 220 pH tank. No oscillation at slow_hot (-6.2 dBm at tt, osc bench).
- Attempt 2: 12 um coupling capacitors, 28 um pair, 200 um tail. -10.95 dBm, tank amplitude 0.20 V (30 ns transient of the osc bench circuit).
- Attempt 3: 36 um buffers with a 260 pH tank. -12.3 dBm, tank amplitude 0.14 V (30 ns transient).
- Attempt 4: 30 um buffers, 16 um tail units, 25 units. -8.55 dBm, tank amplitude 0.23 V (osc bench, slow_hot).
- Attempt 5: a replica of one buffer finger, eight neutralized 6 um fingers a side, 14 um coupling capacitors. -5.19 dBm on the first drawn core and -6.86 dBm on the redrawn core with its 185 pH coil, tank amplitude 0.218 V (osc bench, slow_hot, run of commit 8dce0d0).
- Attempt 6: the buffer current held at its design value at slow_hot as a stand-in for a whole-stage replica loop. -6.81 dBm (osc bench, slow_hot, copy of 8dce0d0).
- Attempt 7: varactor bias resistors of 9 um, buffer fingers of 7 um, the core redrawn with rails, the coil retrimmed to 188 pH, and a tail of twelve 16.6 um fingers. -5.71 dBm, tank amplitude 0.236 V (osc bench, slow_hot, commit c35b3b0), with stress_v at fast_cold estimated at 1.59 V. Met on the capacitance-only extraction, short of the -5 dBm aim.

The drawn core gives -8.24 dBm at slow_hot with a tank amplitude of 0.231 V (clean-clone CI run of commit 1d428e5). No attempt was spent on the row since the core was drawn.

The fifth attempt changed the buffer and its bias together. The buffer current had followed the corner (4.20 mA a side at slow_hot, 6.93 mA at fast_cold for a 6 mA design, clean-clone CI run of 9040827), because the 1.25 um diode replica differed from the buffer's 6 um fingers. The replica became exactly one buffer finger fed 1 mA through a 1:4 PMOS mirror, and the buffer eight 6 um fingers a side. Each step below is osc at slow_hot on the first drawn core, extracted with capacitance only:

- 5a, eight plain fingers and a 80/1 um mirror. -7.80 dBm with 0.172 V of tank swing, below the 0.2 V row. About 0.9 mS of each buffer gate's 1.5 mS of tank loading is the Miller term, the drain swing on the pad capacitance fed back through Cgd, and the slow_hot swing falls about 0.1 V per mS of added load. The mirror also left saturation with vbuf at 0.91 V.
- 5b, six plain fingers. -7.46 dBm at 0.214 V of swing. A plain common-source stage trades its own tank loading against its drive, and about -7.3 dBm is its ceiling at slow_hot.
- 5c, eight fingers with a 3.2 um cap_cmim from each gate to the other side's drain (neutralization), the two Metal4 cross lines side by side. 0.265 V of swing but -8.40 dBm, because the adjacent lines put 49 fF between outp and outn. The lines 1.24 um apart gave -5.95 dBm, and 3 um apart and no longer than needed -5.60 dBm.
- 5d, 14 um coupling capacitors and a 160/1 um mirror. -5.31 dBm, but 1.01 % of envelope ripple, because 800 um2 of mirror gate settled vbuf slowly after enable. A 160/0.5 um mirror gave -5.19 dBm and 0.39 % of ripple.

With 5d the buffer current stayed within 7.74 to 9.72 mA over the four corners and the crossings fast_hot_low and slow_fast_passives (8.7 mA design, -11 to +12 %), and the output power was -2.41, -5.19, -2.70 and -0.98 dBm at tt, slow_hot, slow_cold and fast_cold, and -4.11 and -5.40 dBm at the two crossings. The loaded Q rose to 7.33 to 7.62, since the neutralized gates take 0.18 to 0.35 mS of the tank against 0.46 mS before. The larger gates lowered every code by about 0.8 GHz. On the redrawn core the tank coil went from 202 to 185 pH to recentre the band for that and for the new wiring capacitance, and there osc at slow_hot gives -6.86 dBm with 0.218 V of tank swing and 7.67 mA a buffer (run of commit 8dce0d0), so the row is missed again. About a third of the lost swing is the lower parallel resistance of the smaller coil at the same Q.

The sixth attempt asked whether the other bias scheme, a whole-stage replica in a loop on vbuf, would close the gap by holding the buffer current at its design value at slow_hot. As a stand-in for that loop the mirror was raised from 1:4 to 1:4.5, which brought the buffer current at slow_hot from 7.67 to 8.29 mA, and the output power moved only from -6.86 to -6.81 dBm (osc at slow_hot on a copy of 8dce0d0 with one more half-width mirror device). The buffer's fundamental at slow_hot is set by its gate swing, not by its DC current, so neither bias scheme closes the row, and the loop was not built. What limits the row is the tank swing at slow_hot, which the tail current (held by the stress limit at fast_cold) and the coil's parallel resistance set. The row stays in signoff/pending with -6.86 dBm on the redrawn core.

The seventh attempt used the levers that act more where the pair is short of gain, and then spent the stress margin that they left at fast_cold on tail current. Each step is osc at slow_hot with capacitance only, beside the largest terminal voltage of the tune walk at fast_cold (stress_v) where it was run:

==================================================  ===========  ==========  =============
Change                                              slow_hot     Swing (V)   stress_v (V)
==================================================  ===========  ==========  =============
none (clean-clone CI of adb3a7f)                    -6.86 dBm    0.218       1.581
pair of four 8.75 um fingers a side                 -6.50 dBm    0.224
buffer of eight 8 um fingers a side                 -6.72 dBm    0.195
varactor bias resistors 3 to 9 um (0d34376)         -6.05 dBm    0.241       1.602
and buffer fingers 6 to 7 um (659abdd)              -5.85 dBm    0.228       1.580
redrawn core, coil 188 pH (bacfdbc)                 -6.56 dBm    0.212       1.571
and a tail of twelve 17 um fingers                  -5.32 dBm    0.248
and a tail of twelve 16.3 um fingers                -6.02 dBm    0.227       1.582
and a tail of twelve 16.6 um fingers (c35b3b0)      -5.71 dBm    0.236
==================================================  ===========  ==========  =============

The wider pair gave little on the drawn core, because its capacitance lowered the frequency by about 650 MHz, and recentring would take back the gain. The varactor bias resistors were the strongest lever, since their loss grows with the varactor's swing, but alone they took fast_cold past the stress limit. The 7 um buffer fingers load the tank a little more at fast_cold, which brought stress_v back, and gave 0.2 dB at slow_hot. Its -5.85 dBm was measured 325 MHz below the band. Recentred on the redrawn core with a 188 pH coil the same circuit gave -6.56 dBm, with 29 mV of stress margin at fast_cold. Twelve tail fingers of 17 um used all of it (fast_cold swing 0.305 V against 0.275 V), so the tail fingers were narrowed to 16.6 um, about 11.7 reference fingers, for -5.71 dBm. Buffer fingers of 5.3 um behind 20 um coupling capacitors gave no gain and took the buffer current at slow_hot to 6.66 mA, below the buffer_current_low row, and a tail length of 0.6 um did not change the ratio of the tail currents at fast_cold and slow_hot (3.022 against 2.748 mA).

Tune plateaus after the first code switch
-----------------------------------------

With the start-up plateau cut to 18 ns and later plateaus to 4.5 ns with 3 ns windows, the tune walk failed at slow_hot and slow_cold on its second plateau (code 4, Vctrl 0.1 V), whose envelope varied 6.49 % and 2.92 %. Switching from code 0 to code 4 turns four bank units on at once, and at the slow corners the envelope dips and takes about 2.3 ns to recover, while the window began 1.5 ns after the switch. Cause: plateau shorter than the bank's settling at the slow corners. Fix: plateaus of 5.5 ns with 2.5 ns windows, so that each window starts 3 ns after the switch. Both corners then passed, with every plateau's halves within 0.38 MHz.

Tuning span of one code
-----------------------

The tune walk at slow_cold found each code spanning only about 300 MHz over Vctrl 0.1 to 1.1 V, against the 900 MHz of the frequency plan, and the code step at about 270 MHz. No code covered 23.90 to 24.35 GHz (best margin -209 MHz at code 2). The 48 um varactors behind 8 um coupling capacitors change the differential tank capacitance by 4.3 fF of 160 fF, where 12 fF is needed. Cause: the series coupling capacitor passes only about a third of the varactor's swing, and the varactor was sized before the tank inductance was raised. Fix: the third attempt below. An AC check at tt of larger varactors showed the trade. With 16 um coupling capacitors and 72 um varactors the swing rose to 9.8 fF, but the core's conductance at Vctrl 1.1 V fell from -3.7 to -2.4 mS. With 96 um it fell to -1.6 mS, below the 1.9 mS that the tank needs, because the inverted channel of the RF varactor card is lossy. The varactor needs a lower-loss layout (shorter fingers, or more of them) before it can grow. The third attempt did this. Every varactor finger became its own instance with pre_layout=0, as the extraction simulates it, which raised the varactor's Q at mid-transition from about 4 to 14.6 (4 um fingers), so 64 um of varactor a side could be used behind 17 um coupling capacitors (433 fF, five times the varactor's largest capacitance). The LSB was cut to a 2.2 um cap for a step of about 120 to 135 MHz.

- Attempt 1: 48 um varactors, 8 um coupling capacitors, 220 pH tank. Margin -209 MHz at slow_cold (tune bench).
- Attempt 2: the same varactors with the 260 pH tank. Margins -119, -115, -108 and -148 MHz at tt, slow_hot, slow_cold and fast_cold, and -168 to -80 MHz over six mismatch samples at tt (signoff run).
- Attempt 3: 16 one-finger varactors of 4 um a side behind 17 um coupling capacitors, 2.2 um bank LSB, on the extracted core. Margins 124.4, 143.8, 142.0 and 135.5 MHz at tt, slow_hot, slow_cold and fast_cold (codes 5, 3, 2 and 6), and 123.5 to 138.5 MHz over six mismatch samples at tt (.ci/run in a clean clone). Met.

Run time of the finger-by-finger core
-------------------------------------

Written one instance per drawn finger, with 28 varactor fingers of 3 um a side, two-finger bank switches and a 16-finger tail, the core grew from 873 to 4143 circuit equations and a 6 ns transient at tt from 13.5 s to 66 s of CPU. The kit's RF card (rfmode=1) is the non-quasi-static PSP model, which adds about 43 equations a finger, and the time goes into loading those devices (14 of 23 s in a 3 ns run), not into the matrix solver (KLU and Sparse 1.3 took the same time). Cause: the RF finger count. Fix: the varactor was redrawn as 16 fingers of 4 um a side, which an AC check at tt put at Q 14.6 in mid-transition against 18.3 for 3 um fingers and 9.5 for 6 um fingers, each bank switch became one 8 um finger, and the tail eight fingers of 18 um. The core now has 57 RF fingers and 2786 equations (45 s for the same 6 ns).

Tank swing of the finger-by-finger core
---------------------------------------

With the devices in their extracted form and the tail at 17 reference units (4.25 mA), the tank swung 0.56 V per side at tt, code 4, far past the 0.34 V that the 1.6 V terminal rating allows at fast_cold. The one-finger instances with pre_layout=0 lose much less than the first landing's multi-finger instances, and the parallel resistance rose to about 410 ohm against 190 ohm. Cause: tail current set for the first landing's loss. Fix: the tail went to 9 reference units (2.25 mA), which gave 0.285 to 0.305 V per side at tt over Vctrl.

Tail mirror ratio
-----------------

The tank bench found the pair carrying 6.0 mA where the tail's 17 reference units should give 4.25 mA. The reference diode was drawn as eight fingers of 2 um and the tail as fingers of 17 um, and at the same gate voltage a 17 um finger of the kit's model carries 1.47 times the current per micrometre of a 2 um one. The ratio also moved over the corners (2.87 mA at slow_hot against 3.38 mA at fast_cold for a nominal 2.125 mA), which widened the amplitude spread. Cause: mirror devices of unequal finger width. Fix: the reference diode and the buffer-bias copy are now one 17 um finger each, the tail's finger, so the tail carries 245 to 269 uA a finger over the corners.

Drawn core below the band
-------------------------

The first drawn core ran at 20.89 GHz at tt against 24.00 to 24.25 GHz. Each tank side carried about 75 fF of extracted wiring (30 fF to vss, 15 fF to the other side, 12.5 fF to s) against the 25 fF of the estimate, and the tank pins sat 28 um from the pair's drains, so each feed came to 29 pH against the 15 pH estimated. Cause: wiring estimates taken before the floorplan. Fix: the tank coil went from 230 to 202 pH, so that coil and feeds still make 260 pH, the fixed capacitor from 5.6 um to 3.3 um, and the filter inductor from 175 to 150 pH, since the drawn s and x feeds add 54 pH. The s node's capacitance at 48 GHz, from an AC check of the extracted core at its operating point, is 54 fF, the same as before, because the shorter s run of the compact floorplan offsets the new coupling to the tank rails. The first floorplan also ran s 137 um up the core's axis, which the compact floorplan cut to 31 um.

Sideband rejection of the drawn core
------------------------------------

The first sideband run on the drawn core gave 13.7 dB of rejection at tt (sideband -63.4 dBc with the filter, -49.7 dBc without), against 29.2 dB for the first schematic. The vsst feed had been estimated at 16 pH like a pin-to-inductor feed, and at 48 GHz that is 4.8 ohm in series with the 1.7 ohm of the tail capacitor, so x was held far less well to ground at 2f0 and more of the tail's tone reached s. Cause: the tail capacitor's ground return drawn as a feed. Fix: vsst is strapped wide to the vss grid at the core edge, estimated at 5 pH, and the rejection came to 36.95 dB (sideband -86.8 dBc with the filter, `signoff sim signoff/tidlo.toml sideband --corner tt`).

Slow time steps away from 27 C
------------------------------

The osc and tune benches ran 3.3 to 4.7 times longer away from tt. Short runs of the osc deck to 5 ns took 52 s at tt and 170 to 245 s at the other corners with gear integration. Setting only the temperature to 27 C, removing the bank switches, or closing them all (code 7) brought the time back, while code 0 (all open) stayed slow. Cause: gear's error estimate on the non-quasi-static nodes of the open bank switches cuts the time step about fourfold away from 27 C. Fix: the osc and tune decks integrate with the trapezoidal rule, which took 51 to 68 s over the same corners. At tt, code 0, Vctrl 0.1 V, trap at 0.4 ps read 25.76141 GHz, trap at 0.2 ps 25.76400 GHz and gear at 0.4 ps 25.75683 GHz, so trap is the closer of the two to the halved step.

Varactor stress at Vctrl steps
------------------------------

The first tune walk at tt printed stress_v = 1.659 V, between a varactor gate and its n-well, 0.15 ns after a Vctrl step. The walk moved vctrl by 1 V in 50 ps, and the varactor channel coupled the step into the gate node, which its 1.5 kohm bias resistor restores only after about 0.25 ns. Outside the steps the largest terminal voltage was 1.514 V, on the pair's drains. Cause: a bench edge far faster than any loop filter drives. Fix: the walk ramps vctrl over 1 ns, while the bits keep their 50 ps edges.

Stress at the kicked start of the tune walk
-------------------------------------------

The tune walk was changed to start from a differential charge kick with en high from time zero, which shortens the walk from 84 to 72 ns. Its first runs printed stress_v = 1.463 V at slow_cold and 1.437 V at slow_hot with an 80 fC kick, and 1.450 V at slow_cold and 1.588 V at fast_cold with a 30 fC kick, each within 0.6 ns of the kick, against 1.416, 1.413 and 1.558 V in the settled walk. With the tail already at full current the tank amplitude overshoots after the kick and settles over about 5 ns, a transient that the start-up from the enable edge does not have. Cause: the bench's own start. Fix: stress_v is searched from 2 ns on, where the overshoot at fast_cold has fallen to 7 mV above the settled figure (1.565 V against 1.558 V, read from the same run), so the figure stays on the safe side (`signoff sim signoff/tidlo.toml tune --corner fast_cold --samples 0`).

CI time with the models
-----------------------

With the tuning and noise models, the third fault and the tail-share row, the clean-clone `.ci/run` of commit 1d428e5 took 34 min 13 s on 8 cores and 223 min of user CPU, against the 30 min aim. KLU for the transients, a 30 ns osc run and a kicked tune walk had cut the earlier benches from about 215 to about 142 CPU minutes, and the models added 81. Each rfmode=1 finger of the kit's RF card is a non-quasi-static PSP instance with its substrate network, and the core's 57 of them set the time of every step. signoff started the four tune corner walks, the longest runs, after the runs of every locked row. Cause: the per-finger core with two models that each repeat a driven sweep of it, and the longest runs started last. Fix: the tune corner runs and their rows moved to signoff/tidlo_core.toml, which runs beside the whole circuit's configuration, and the clean-clone `.ci/run` of b4fa2db took 27 min 51 s with 206 min of user CPU.

Bank step for the passive crossings
-----------------------------------

The bank was widened so that code 7 covers the band with ss devices and bcs passives and code 0 with ff devices and wcs passives. Three tries failed first, each on the first drawn core with the earlier buffers:

- LSB caps of 2.85 um, two 6.8 um switch fingers and a 1.9 um fixed capacitor gave a 210 MHz step in the tank bench at tt, but code 4 at Vctrl 0.6 V fell 280 MHz. The wider switch's off-state junction capacitance sits in series with each bank capacitor at every code. 2.7 um caps with two 6 um fingers gave 194 MHz.
- With a 2.0 um fixed capacitor code 4 ran at 23.974 GHz on osc at tt, below the 24.00 GHz of function_typical, because the trim had been set low for margin at slow_fast_passives. The LSB went to 2.75 um with 6.1 um fingers and the fixed capacitor to 1.65 um.
- The tune walk at slow_hot then failed with an envelope varying 1.01 % against 1 % on its plateau after a two-bit code change, since the larger bank dips the amplitude by about 30 % and takes about 3.5 ns to settle. The plateaus went from 5.5 to 6 ns, with the envelope limit unchanged.

Redrawn core with its wiring resistance
---------------------------------------

The first redrawn core did not oscillate at tt with its resistance extracted (64 uV of swing against 0.194 V with capacitance only). Magic counts 9 ohm for each via from Via1 to Via4, and single vias put about 39 ohm on each varactor and buffer gate pad, 17 ohm on each pair drain and 31 ohm on each pair gate. An AC admittance check of the extracted tank gave +0.105 mS of net conductance with resistance against -1.83 mS without. Cause: RF connections drawn with single vias. Fix: via arrays on every RF connection, Metal2 and Metal3 along each pair finger, three gate contacts a finger, and larger s, x and bank stacks, which brought the net conductance to -0.27 mS. The same round found the vss exit from the buffers' strap at about 0.53 ohm of via stack, 8.5 mV at 16 mA, so the vss pin is now labelled on the strap itself, and a vsst stack of 30 vias a level at 0.9 ohm, so the stack was stretched under the filter capacitor to 111 vias a level. The wider straps and via arrays also lowered the capacitance-only frequency from 24.03 to 23.48 GHz.

Models at slow_hot on the redrawn core
--------------------------------------

In the clean-clone CI run of c587057 the tuning model and the noise model stopped at slow_hot with "no amplitude balances the loss". The redrawn core swings 0.218 V per side there, below the lowest of the fit's drive amplitudes (0.22, 0.28 and 0.34 V), and the parabola through the three drives has no real root when it must reach below them. Cause: drive amplitudes chosen for the first drawn core's swing. Fix: drives of 0.18, 0.26 and 0.34 V. The noise model also gave no value at slow_cold in that run, where its ISF transient ended without a raw file and the bench printed nothing; the cause was not found.

Sideband fit window
-------------------

The sideband bench stopped at tt in the same run with "fit window of 10.0219 beat periods is not an even whole number". The window's length is set from a carrier measured over the nominal span and the carrier is then measured again over the window, and on the redrawn core the two differ by about 0.3 MHz, which moves the beat by 0.02 periods over 40 ns. Cause: one pass where the window and the carrier depend on each other. Fix: three passes of window and carrier. On the tone runs of that CI run the settled window gives -69.4 dBc with the filter and -49.4 dBc without, a rejection of 20.0 dB, against 40.6 dB on the first drawn core. The vsst feed is now estimated at 10 pH against 5 pH before, and at 48 GHz each 10 pH adds 3 ohm to the 1.7 ohm of the filter capacitor, so the redrawn core's 2f0 shunt is the likely cause. It was not confirmed by a run with the feed at 5 pH.

Planted tail-gate fault on the redrawn core
-------------------------------------------

The planted fault of the tail-share row, the tail gate filter resistor written 20 um long for 2 um, was not caught in the same run. The redrawn core's tail share at tt is -116.1 dBc/Hz against -107.1 on the first drawn core, and the fault raises it to -101.8 dBc/Hz, still inside the -100 dBc/Hz row. The fault stays as it is and is listed in signoff/pending as a miss.

CI time of the redrawn core
---------------------------

The clean-clone `.ci/run` of c587057 took 42 min 6 s on 8 cores with 284 min of user CPU, against 27 min 51 s and 206 min for b4fa2db. The core has 16 buffer fingers and 14 bank-switch fingers with rfmode=1 against 10 and 7, and the tune walk's plateaus went from 5.5 to 6 ns, so a tune run took 658 to 972 s against 461 to 748 s, and the whole tune bench took about 141 min of CPU. On a 2-core machine 284 min would take about 142 min, over the 120 min limit. Fix: open. The walk's CPU scales with the RF finger count, so the bank switch could return to one finger a unit, which the earlier core used at 8 um.

The same two models at slow_hot, rerun with `signoff sim` beside the next clean-clone CI run, both stopped at the benches' 20 minute limit. The redrawn core's RF finger count and a machine shared by some 16 ngspice runs put the slow-corner model runs past it, which is likely also why the slow_cold noise model of c587057 left no figures. Fix: the model benches get 45 minutes in both configurations. This was not run in a clean-clone CI.

The clean-clone `.ci/run` of bbdc2e7, with the fixes above but the models still at 20 minutes, ended in SIGNOFF OPEN for both configurations in 38 min 48 s with 270 min of user CPU. Its models gave values at every corner, so the 45 minute limit has not yet been exercised by a CI run.

Wiring loss measured by net
---------------------------

The wiring_loss bench (benches/wiring.toml) measures the tank's differential conductance at 24.125 GHz on the core extracted with resistance, with the pair's gain removed as in the tank bench, as extracted, with every wiring resistor shorted and with each net's resistors shorted in turn. On the drawing of adb3a7f it found that the wiring adds 8.56 % of the tank's conductance at tt (0.311 mS) and 8.74 % at slow_hot, while the osc bench loses 22 % of its swing at tt and 39 % at slow_hot with the same resistance. The same runs with the pair left whole gave a net conductance of -0.978 mS with the wiring against -1.446 mS without at tt, and -0.323 against -0.761 mS at slow_hot, so the wiring takes 32 % of the excess gain at tt and 58 % at slow_hot. About a third of that, 0.157 mS at tt, is the pair's own lost gain, in the resistance of s (0.050 mS), vsst (0.050 mS), the tank nets where the pair's fingers sit (0.054 mS) and x (0.006 mS). Cause: a budget set on the tank's loss alone, which misses the degeneration of the pair by its own source and finger wiring. Fix: the bench prints both sets of runs, each net's share of the tank's loss (share_NET_ms) and of the excess gain (gain_share_NET_ms), and the pair's part of each net (pair_share_NET_ms). The s, vsst and pair-finger wiring is not yet redrawn for it (doc/layout.rst).

Redraw for the wiring's loss
----------------------------

The core was redrawn with 4.8 um TopMetal2 rails in place of the 23.4 um plates, three contact rows and 6 um via columns under every varactor and buffer gate, each varactor row's vctrl bar crossing the axis to the other half, bank via stacks as wide as their capacitors, and the tank pins at the rails' lower ends. That took the wiring's share of the tank's conductance from 8.56 to 4.66 % at tt and to 4.90 % at slow_hot, 6.39 % once scaled by 1.3 for the metal at 105 C (wiring_loss at tt and slow_hot on commit c7ec323). Tries that did not pay, each reverted:

- 2 x 2 TopVia2 arrays on the bank pads raised the tank nets' share from 0.042 and 0.044 mS to 0.055 and 0.069 mS. The cause was not found.
- Wider columns from the pair to the rails made tank_n's share worse than tank_p's.
- Larger pair gate pads with twelve contacts, taller gate buses and wider drain risers cut the pair's terminal resistance by a third, but added enough coupling to lower the resonance by 320 MHz for 0.07 % less loss. Wider drain risers alone cost 90 MHz and gained nothing.
- Drain straps on Metal1 and Metal2 only removed 5.5 fF a side (+0.85 % of frequency) and raised the share at tt from 4.66 to 6.00 %, since the drain terminals moved from 5 to 9 ohm from the pin.

The rails removed 7 fF a side to vss, but the gate columns under the coupling capacitors added capacitance on the varactor and buffer gates, so the tank's differential wiring capacitance fell only from 44.3 to 41.1 fF (signoff extract at commit f8b5600). The osc bench with resistance at slow_hot on commit c7ec323 gave 0.137 V and -11.15 dBm against 0.134 V and -11.26 dBm before the redraw, because the pair's lost gain above was untouched.

Tuning span of the redrawn core
-------------------------------

The frequency plan needs one code's span over Vctrl, minus the largest code step, to be 550 MHz or more at every corner. On the redrawn core with the 188 pH coil the tune walk at tt gives 657 MHz of span at code 5 and a 176 MHz step, 481 MHz (commit bacfdbc), although the band margin there is 99 MHz. The rails removed only about 3 fF of the tank's differential wiring capacitance, because the gate columns added some back and most of what is left lies in the pair and on s. Twenty varactor fingers a side behind 19 um coupling capacitors, with the coil at 182.2 pH, spanned 813 MHz at code 5 with a 175 MHz step, 623 MHz at tt, and kept stress_v at 1.559 V at fast_cold, but their loss took the slow_hot swing from 0.206 to 0.175 V, below the 0.2 V of function_corners. Eighteen fingers gave 0.191 V at slow_hot (osc and tune on copies of the 16-finger circuit of 46f7935 with the 6 um buffers). Cause: the varactor's loss at slow_hot, where the oscillator is gain-limited. Fix: open. The span row stays in signoff/pending with the larger varactor as its fix once the pair's wiring gives back the swing that the wiring_loss bench attributes to it.

Sideband fit window and rejection
---------------------------------

The sideband bench stopped at tt in the clean-clone CI run of 7e0044d with "fit window of 10.1525 beat periods is not an even whole number". In the run with the filter defeated, the carrier of the tone run lies about 14 MHz below the free-running f0 from which the tone was placed, so the beat is near 278 MHz and the 40 ns span holds about 11 beat periods. The even count rounded to 12 on one pass and to 10 on the next, and the window never settled. Cause: the count of beat periods rounded afresh on every pass. Fix: the count is chosen on the first pass and kept, and on the same tone runs both configurations then settle on 12 periods.

On those tone runs the bench gives -55.0 dBc with the filter and -54.2 dBc without, a rejection of 0.86 dB against 12 dB, where the redrawn core of bbdc2e7 gave -69.4 and -49.4 dBc, 20.0 dB. The carrier of the tone runs drifts by about 4 MHz across the fit window and sits 14 to 18 MHz below the free-running f0 of the 25 ns runs, so the oscillator has not settled when the tone is placed. A free fit of both sidebands around the carrier shows them at about one level (-49.6 and -50.4 dBc with the filter), which suggests that the tone's response is real rather than a floor of the fit. The sideband bench on commit bacfdbc, the redrawn core with the new buffer and varactor-bias sizes and the 188 pH coil but the earlier tail of eleven 17 um fingers, gives -55.6 dBc with the filter and -51.7 dBc without, 3.95 dB (`signoff sim signoff/tidlo.toml sideband --corner tt` with the fixed fit window), so the tail change is not the main cause. The redraw, the new sizes and the coil lie between that run and the 20.0 dB of bbdc2e7, and no run has separated them yet, so the cause is open and the row stands in signoff/pending.

Band and in-band output with slow devices and fast passives
-----------------------------------------------------------

With ss devices, bcs passives, 1.14 V and 105 C (slow_fast_passives) no code covered 23.90 to 24.35 GHz. Code 7, the lowest, ended at 23.973 GHz, 72.5 MHz short (tune on c35b3b0), and the weakest output at any code and vctrl inside 24.00 to 24.25 GHz was -6.43 dBm, at code 7 and 24.061 GHz (band_power on 258f8ae). The osc bench had read -5.67 dBm there, but at code 4 and vctrl 0.6 V, which runs near 24.7 GHz at this crossing. Cause: the coil was set 0.67 % high on the capacitance-only extraction, so that code 4 at vctrl 0.6 V would land near 24.035 GHz in silicon after the wiring's estimated shift, which left the lowest code above the band at this crossing. The codes that reach the bottom of the band carry the most bank capacitance. At code 7 the closed switches took 0.31 mS of the tank (tank bench), against 0.007 mS at code 0, and with 0.22 V of swing the buffers fell short. Fix: the third attempt below. The band_power bench and the crossing rows in benches/crossings.toml hold both figures.

- Attempt 1: coil from 188 to 190 pH. Margin met, weakest in-band output about -6.3 dBm (osc at fixed settings, code 7 at vctrl 0.8 V: 23.904 GHz, -6.34 dBm).
- Attempt 2: with it, the bank units' bias resistors from 10 to 5 um and the tail fingers from 16.6 to 17 um. An open unit's resistors now load the tank about as much as a closed switch, so the swing at fast_cold no longer peaks at code 0 and the tail carries 2.4 % more current for the same stress (stress_v 1.587 V at fast_cold, 1.596 V with ff devices and wcs passives). Margin 25.2 MHz, weakest in-band output -5.93 dBm at code 7 and 24.00 GHz, 0.07 dB inside the row.
- Attempt 3: with it, a third switch finger in each of the four MSB units, which are closed at codes 4 to 7. Their extra off capacitance lowers codes 0 to 3 only, so code 4 at tt and code 7 at this crossing keep their frequencies. Margin 18.7 MHz, weakest in-band output -5.60 dBm at code 7 and 24.00 GHz, stress_v 1.590 V at fast_cold and 1.598 V with ff devices and wcs passives. Met.

Attempts 2 and 3 were made with `signoff sim` on copies of the circuit. The kept circuit was run again on commit dbe67b0 (tune, band_power, osc and tank in benches/crossings.toml, and `make wiring`) and in the clean-clone CI run of 217e2af. The four added fingers raise the core's RF finger count from 70 to 74, and the MSB units' switches are no longer mirrored about the axis in their source and drain strips. In the clean-clone CI run of 217e2af the slow corners now use code 2, where codes 0 to 3 carry the open MSB units' larger off capacitance, and the band margins moved with the new trim, from 93.4 to 40.4 MHz at tt and from 16.5 and 20.2 to 49.2 and 59.0 MHz at slow_hot and slow_cold. The phase-noise estimate at slow_cold went from -95.3 to -93.8 dBc/Hz, with the tail and bias share from -101.5 to -98.6 dBc/Hz, still 3.8 dB inside the -90 dBc/Hz row. The cause of that share's rise was not separated.

Latch-up reach and wide Metal3 space in the drawn core
------------------------------------------------------

The drawn core of 0fbbbf4 broke two of the kit's rules that the sign-off's KLayout run did not report. LU.b asks every part of N+Activ outside NWell to lie within 20 um of a substrate tie, and each bank unit's tap stood 21.1 um (three-finger switch) or 20.9 um (two-finger switch) from the far edge of its switch's N+Activ, seven places in all. M3.e asks 0.24 um beside a Metal3 line wider than 0.39 um over a run of more than 1 um, and the pair's two drain risers that face across the axis stood 0.23 um apart over 1.85 um. Cause: the bank's inverter and tap were placed 3 um beyond the gate resistor's end, and the risers were widened by 0.25 um on both sides with no look at the space across the axis. Fix (3409d06): the inverter and its tap stand 1 um beyond the resistor's end, which puts the tap 19.1 and 18.9 um from the far edge, and the two facing risers end 0.125 um from the axis. A measurement of the flattened GDS of 3409d06 with KLayout, run outside CI, found no part of N+Activ outside NWell more than 20 um from a tap and no Metal1 to Metal5 space under 0.24 um over a run of more than 1 um.

Tune walk ends short of the best code
-------------------------------------

In the clean-clone CI run of ff6d957 the tune bench stopped at slow_hot with "the margin grows up to code 2 (46.3 MHz) at an end of the codes walked [2, 3, 4], and code 1 was not walked". The walk predicted each code's top frequency (Vctrl 0.1 V) from code 4's and the mean code step from code 0, 160 MHz. The MSB units step code 3 to 4 by 60 MHz and code 2 to 3 by 188 MHz, so code 3's top was predicted 100 MHz above the measured 24.330 GHz and code 3 led code 2 by more than the 30 MHz guard. Cause: a prediction that assumes even code steps. Fix (6953f88): a code's top is predicted from its own bottom frequency and code 4's range over Vctrl, scaled as f^3, which lands within 1 MHz of the measured tops of codes 2 and 3 of that run. `signoff sim signoff/tidlo_core.toml tune --corner slow_hot` on that commit walked code 1 and gave 46.3 MHz at code 2.
