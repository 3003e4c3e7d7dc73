Design review
=============

The plan was reviewed before design work by reading and hand calculation against the specification. A second review of the plan added the wire inductance of the core (W1), a review of the revised plan after the first circuit added R12 to R19, a review of the first drawn core added R20 to R28, and a review of the redrawn core added R29 to R38. The table gives each failing case, its severity, the fix, and the test or run that covers it. Runs are named by bench and corner; their figures are in the sections below the table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - 6 mA of tail current swings the pair about 0.8 V per side, and even 0.45 V puts a drain at 1.71 V against its grounded bulk at fast_cold, above the 1.6 V terminal rating of sg13_lv.
     - serious
     - Swing set from the rating (0.30 V per side, at most 0.34 V at 1.26 V), tail current from the swing, a smaller tank inductance.
     - tune prints stress_v at every corner, held to 1.6 V by the project row stress_v.
   * - R2
     - AC sweeps at the quiescent point miss the large-signal capacitance of the pair and the inductor's series resistance, several times the 0.5 % that the model may differ.
     - serious
     - Describing-function model from driven sweeps, with the inductor resistance and the harmonic correction.
     - tests/test_describing.py (R-L in parallel with C at Q 12, -0.347 %, and a step C(V)); tuning_model at every corner on the extracted core, 0.058 to 0.091 % against the transistors.
   * - R3
     - A search with one start-up a code needs 100 to 270 ns, a plateau read too early sees a growing amplitude, and a failed .meas keeps the last code's value.
     - serious
     - One start-up, all eight codes at both Vctrl ends in one transient, each plateau accepted only when settled, every measurement checked in Python, vctrl through 100 ohm.
     - tests/test_trim.py and tests/test_tune.py; tune at slow_cold against a long run at one code.
   * - R4
     - The noise model needs the code and Vctrl of 24.125 GHz, which only the tuning model makes, and three codes reach it at Kvco from 0.5 to 2 GHz/V.
     - serious
     - The noise model repeats the tuning fit, picks the code by the tune rule, and fails if its transient runs more than 0.5 % off.
     - tests/test_trim.py for the rule; noise_model at every corner, whose ISF transients ran 0.06 to 0.15 % from 24.125 GHz at the tune bench's codes.
   * - R5
     - With vsst open the operating point is singular, f0 moves between the two configurations, and 40 ns runs give 40 MHz bins.
     - serious
     - vsst tied to x in the defeated configuration, f0 measured in each, 80 ns runs, least-squares fit over whole 4 ns beats.
     - tests/test_measure.py and tests/test_sideband.py; sideband at tt prints both f0 values and the DC voltage of x.
   * - R6
     - A kick at the enable edge decays long before the tail has gain, so the symmetric circuit starts from round-off.
     - serious
     - A seeded trrandom current at tank_p in every oscillator bench for the whole run. The tune walk and the model benches now start from a differential charge kick with en high.
     - osc at slow_cold with the noise current raised tenfold.
   * - R7
     - The phase-noise budget used Q 10 and the average Kvco.
     - minor
     - Loaded Q 8.5, steepest Kvco, bias resistors of 2 kohm or less.
     - noise_model prints the local Kvco (-1.74 to -1.92 GHz/V) beside the varactor share (-103.0 to -106.8 dBc/Hz).
   * - R8
     - Buffer Miller loading and the pair's output conductance take the loaded Q below 9.
     - minor
     - Budget 8.5. The tank bench found 6.0 to 6.3 with rfmode=1, so the tank was raised to 260 pH (see below).
     - tank at slow_hot prints the loaded Q at each code.
   * - R9
     - 3.2 mA of fundamental is exactly -6 dBm, with nothing for the pad and drain capacitance.
     - minor
     - Buffers sized for 3.8 mA of fundamental at slow_hot.
     - osc at slow_hot, pout_min_dbm. Not met (listed in signoff/pending).
   * - R10
     - cap_cmim moves 22 % between bcs and wcs, a 4.5 % shift at a fixed code, and code 7 at fast_cold was thin.
     - minor
     - Code step 350 MHz, span of one code 900 MHz or more.
     - tune prints the chosen code and margin at every corner.
   * - R11
     - With rfmode=0 the PSP cards have no gate or channel resistance, so the varactors are lossless.
     - minor
     - rfmode=1 on the pair, varactors, switches and buffers.
     - tank at slow_hot with rfmode 0 and 1.
   * - W1
     - 30 um of rail per side at 0.5 pH/um adds 30 pH to a 220 pH tank and lowers the frequency by 6 %, and RC extraction adds no inductance, so model and transistors agree while the drawn circuit misses the band.
     - serious
     - Series feed inductance (tidlo_lwire) on tank_p, tank_n, s, x and vsst in the top netlist, estimated from the floorplan, and the inductor models chosen with it included.
     - Every bench simulates the top with the feeds. The tuning model must include them when it is built.
   * - R12
     - One wide RF instance with many fingers carries a bulk and well resistance of 0.002 ng / w ohm, so the first landing's varactors had a Q of 3.9 to 5.2 and the loaded Q at slow_hot was 4.4 to 4.8.
     - serious
     - Every RF device written as one instance per drawn finger, sized from C-V and Q tables in that form (doc/varactor.rst).
     - tank prints each element's conductance and the loaded Q, held to 6 or more at tt, slow_hot and fast_cold by the row loaded_q of signoff/tidlo_core.toml.
   * - R13
     - The schematic's multi-finger instances with pre_layout=1 differ from the extraction by about 30 fF a side, which moves the band by about 1.1 GHz.
     - serious
     - Core devices written as extracted (ng=1, pre_layout=0), wire estimates until the layout was drawn, then every row judged on the extracted core.
     - osc at tt on the schematic and on the extracted core, below.
   * - R14
     - One code spanned 300 to 370 MHz against the 450 MHz window plus a 270 to 350 MHz step.
     - serious
     - 16 one-finger varactors of 4 um a side behind 17 um coupling capacitors, 2.2 um bank LSB.
     - tune at every corner (project row tuning_coverage_corners) and six mismatch samples (tuning_coverage) on the extracted core, margins 123.6 to 143.8 MHz.
   * - R15
     - Larger coupling puts the varactor gate near 1.55 V from the well at fast_cold and slows its bias to about 1 ns.
     - serious
     - vctrl moves twice in the walk, each time over 10 ns.
     - tune prints stress_v and the drift between each plateau's halves (at most 0.63 MHz in the runs below).
   * - R16
     - The first landing's CI took 43 min and 203 CPU minutes, and the per-finger core has many more devices.
     - serious
     - Shortened walk started from a kick, trapezoidal integration for the slowdown away from 27 C, KLU for the transients, tail of 11 fingers, shorter osc and sideband runs, the sideband's configurations and the two signoff configurations side by side.
     - CPU time of each bench, below. The clean-clone CI run of b4fa2db took 27 min 51 s on 8 cores.
   * - R17
     - The shortened walk might miss the setting of largest swing.
     - minor
     - The first plateau is code 0 at Vctrl 0.1 V, searched from 2 ns after the kick.
     - tune prints stress_plateau, stress_code and stress_vctrl_v.
   * - R18
     - The first landing's steps were 66 to 85 % of the LSB's on-capacitance.
     - minor
     - LSB chosen from the measured step.
     - tune prints step_mhz (102 to 135 MHz on the extracted core).
   * - R19
     - At 250 ohm the first landing's 6.25 mA would swing past the stress limit at fast_cold.
     - minor
     - Tail of 11 fingers of 17 um, about 2.75 mA, with the reference drawn as one tail finger.
     - stress_v at fast_cold (1.565 V) and the tank bench's loss table.
   * - R20
     - The first drawn core placed the tank_p varactors and buffer at the left end of a 229 um core and the tank_n ones at the right end, and ran vss, vdd, vctrl and vbuf on 0.26 um Metal2 lines labelled once at the left edge. Extracted with resistance, osc at tt did not oscillate: 118 ohm of vctrl lay between the varactor halves, and the buffers' sources sat 30 and 89 ohm and the tail's 38 ohm above the vss pin.
     - serious
     - The core was redrawn with every RF loop closed between the rails, the varactor halves and the buffers side by side across the axis, and wide supply straps with drops budgeted at 2 mV (doc/layout.rst).
     - doc/layout.rst lists each path's resistance. `make wiring` (osc at tt, core extracted with resistance) against the capacitance-only run, below.
   * - R21
     - The rails ran about 100 um from the pair to the farthest tank capacitors, about 60 pH of loop, and no extraction shows it.
     - serious
     - Every tank capacitor within about 25 um of rail of the pair's drains, each branch's loop inductance and shift in doc/layout.rst, and the fixed capacitor retrimmed by the summed shift.
     - The RF loop table of doc/layout.rst and the retrimmed fixed capacitor.
   * - R22
     - The buffers drew 4.20 mA a side at slow_hot and 6.93 mA at fast_cold for a 6 mA design, because the 1.25 um replica differed from the buffer's fingers in width and drain voltage.
     - serious
     - The replica is exactly one buffer finger (6 um, L 0.13 um, one instance with pre_layout=0) fed 1 mA through a 1:4 PMOS mirror of 160/0.5 um devices, for a design current of 8.7 mA a side with the rectified current counted.
     - osc prints ibuf_min_ma and ibuf_max_ma, held by the rows buffer_current_low and buffer_current_high of signoff/tidlo.toml at every corner; the crossings below.
   * - R23
     - The buffer gave about 15 mS of effective transconductance a side at 24 GHz at slow_hot, short of the 22 mS that -5 dBm needs.
     - serious
     - Eight 6 um fingers a side behind 14 um coupling capacitors, each gate neutralized by a 3.2 um cap_cmim to the other side's drain, so that the Miller term no longer loads the tank (loaded Q 7.5 or more).
     - output_power at every corner, and osc at fast_hot_low and slow_fast_passives, below.
   * - R24
     - A shared 1 ohm buffer source strap at 8 mA a side would lift both buffers 16 mV above the replica's ground and cut their current by 4 to 6 %.
     - serious
     - A buffer source strap of Metal1 to Metal4 with the vss pin on the strap itself, 0.055 ohm per half by hand, but 0.46 ohm extracted from the fingers to the pin, 4.0 mV, against the 2 mV budget, which is not met to the vss pin (doc/layout.rst).
     - doc/layout.rst and the wiring run's buffer currents.
   * - R25
     - A diode replica's drain sits at its gate, about 0.2 V below the buffer's mean drain at fast_cold, and the gate swing rectifies another 20 to 30 % of current in square law.
     - serious
     - A diode replica of exactly one buffer finger, with the replica's current chosen so that every corner and crossing lands inside the 15 % band. No loop, so no stability bench.
     - The buffer-current rows at every corner, and osc at the two crossings.
   * - R26
     - 18 pH more in the filter capacitor's return would raise the 2f0 shunt from about 0.2 to 5 ohm and let over 20 dB more of the tail's 2f0 current reach s, and neither extraction shows it.
     - serious
     - The filter capacitor's bottom plate is tied to the tail's source strap under the plate, x and its return are overlapping plates, and the tail's sources and that plate form the vsst port, fed to vss in the top through the drawn path's estimate.
     - sideband at tt with that feed, in the CI run.
   * - R27
     - At ff devices with wcs passives, code 0 must reach the band after up to 0.5 % (121 MHz) of wiring shift, which needs a step of about 170 MHz.
     - minor
     - LSB capacitors of 2.75 um with two 6.1 um switch fingers, a step of 174 to 234 MHz on the first redrawn core, and the tank coil lowered to 185 pH for the wiring capacitance of the redrawn core and the larger buffers.
     - tune at both passive crossings (benches/crossings.toml), below.
   * - R28
     - `make setup osc` stopped on a fresh clone, because the osc target did not draw the core.
     - minor
     - osc depends on gds.
     - `make setup osc` in a fresh clone of 3b9172c with an empty HOME drew the core and ran osc at tt (24.035 GHz, 3 min 25 s).
   * - R29
     - Extracted with resistance, the redrawn core swung 0.134 V at slow_hot against the 0.2 V of function_corners, gave -11.26 dBm, and at tt lost 22 % of its swing and 0.48 % of its frequency.
     - serious
     - The wiring_loss bench measures each net's share of the tank's conductance and of the pair's excess gain on the "rc" netlist, and the core was redrawn with rails, gate contact rows, wide via columns and local vctrl bars, for a share of at most 5 % at tt and at slow_hot scaled by 1.3.
     - `make wiring` at tt and slow_hot, below. The tank's share is met at tt and missed at slow_hot, and the swing with resistance is missed (signoff/pending, wiring_run).
   * - R30
     - Every cut in a loss that the capacitance-only extraction sees lifts fast_cold about as much as slow_hot, and stress_v had 19 mV to spare at fast_cold.
     - serious
     - Varactor bias resistors of 9 um (0.07 mS at slow_hot against 0.21), buffer fingers of 7 um with their replica and caps scaled, and the tail current set by stress_v at fast_cold. Each change carries its fast_cold stress_v figure.
     - osc at slow_hot and fast_cold, stress_v at fast_cold, and the seventh output-power attempt in doc/failures.rst.
   * - R31
     - One code spanned about 680 MHz at steps of 158 to 208 MHz, for 35.7 MHz of band margin at tt.
     - serious
     - Narrow rails in place of the plates and the coil retrimmed on the new drawing. The span minus the largest step is still short of 550 MHz (below).
     - tune at every corner and six samples in CI, and at both passive crossings. Listed in signoff/pending.
   * - R32
     - The retrim and the crossing bound counted only the inductive shift, while the wiring's resistance moved the frequency by -0.48 % at tt.
     - serious
     - The crossing bound counts both shifts. The coil is trimmed for the passive crossings with capacitance only (R40), and the bank takes up the shift in silicon.
     - osc at tt in CI and in `make wiring`, below.
   * - R33
     - The buffers' 4.0 mV drop lay inside their fingers, and their 0.26 um source strips carried 2 mA against a 1.3 mA rating.
     - serious
     - Not fixed. Drawing each buffer as four two-finger devices, so that a source strip serves one finger, is the planned fix.
     - doc/layout.rst (5.8 mV from the worst finger) and the wiring run's buffer currents. Listed in signoff/pending (layout_buffer_ground).
   * - R34
     - The planted tail-gate fault raised the tail share at tt to -101.8 dBc/Hz, inside the -100 dBc/Hz row.
     - minor
     - tail_share holds the tail and bias share at tt to -107 dBc/Hz, a tenth of the stretch figure.
     - The fault in signoff/tidlo_core.toml, in CI.
   * - R35
     - At slow_cold the tail share is -100.4 dBc/Hz, 40 % of the total, because the tail gate's filter corner lies near 1 GHz.
     - minor
     - Recorded. A lower corner needs a start-up bypass to keep the 30 ns row.
     - The shares at every corner in the datasheet.
   * - R36
     - The extraction's sheet resistances are room-temperature values, about a quarter low at 105 C.
     - minor
     - wiring_loss scales its share by 1 + 0.0039 (T - 27 C), 1.30 at slow_hot.
     - wiring_share_scaled_pct at slow_hot, below.
   * - R37
     - The sideband rejection fell from 40.6 to 20.0 dB with the vsst return estimated at 10 pH, and narrowing the rails could detune the filter at 2f0.
     - minor
     - The wiring capacitance on s stayed at 51.8 fF, so the filter inductor keeps its value. The vsst return was not shortened.
     - sideband at tt in CI, 0.86 dB on the final circuit against 12 dB, listed in signoff/pending (doc/failures.rst).
   * - R38
     - The clean-clone CI took 38 min 48 s to 52 min 49 s on 8 cores against the 30 min aim, and the tune walk scales with the RF finger count.
     - minor
     - No new bench in CI. The wiring runs and the crossings stay outside CI. The MSB switches' four added RF fingers (R40) raised the CPU of the clean-clone CI from 310 to 316 min.
     - The ci_time row of signoff/pending names the CI run.
   * - R39
     - The noise model holds the buffer gates at DC, so it leaves out the low-frequency noise of vbuf, which pushes the frequency through the buffers' gate capacitance.
     - minor
     - Not fixed. The datasheet withdraws the stretch figure at tt.
     - None.
   * - R40
     - With ss devices and bcs passives code 7 ended 72.5 MHz above 23.90 GHz, and in-band output fell to -6.43 dBm.
     - serious
     - Coil 190 pH, 5 um bank bias resistors, 17 um tail, three-finger MSB switches.
     - benches/crossings.toml rows.

Runs
----

The runs of the first schematic are kept first. Each is `signoff sim signoff/tidlo.toml BENCH --corner CORNER` on the schematic of that landing, with estimated wire loads and feed inductance.

R1 and R10, tune at every corner, from the `signoff run` of the committed circuit. The chosen code, its band margin and stress_v are:

==========  ====  ===========  =========
Corner      Code  Margin, MHz  stress_v
==========  ====  ===========  =========
tt          4     -118.9       1.514 V
slow_hot    3     -114.9       1.411 V
slow_cold   3     -108.5       1.450 V
fast_cold   6     -148.4       1.590 V
==========  ====  ===========  =========

The largest terminal voltage is on the pair's drains against their grounded bulk, and it meets the 1.6 V row at every corner, with 10 mV to spare at fast_cold. No code covers the band, because one code spans only 320 to 370 MHz over Vctrl (doc/failures.rst), so the tuning_coverage row stands in signoff/pending. The six mismatch samples at tt gave margins from -168.1 to -80.5 MHz and chose code 4 or 5.

R3, tune at slow_cold. The walk's plateaus at code 4 read 23.9792 GHz at Vctrl 0.1 V and 23.6260 GHz at 1.1 V. A long run at code 4 alone (`TIDLO_TUNE_LONG=4`, 40 ns at each Vctrl, frequency over the last 10 ns) read 23.9793 and 23.6262 GHz, so the walk's plateaus are within 0.21 MHz of it, against 10 MHz. That run was made with the bench's slow_cold header on a frozen copy of the circuit files, outside signoff, because walk and long run together exceed one bench's time limit at slow_cold (57 min). Every plateau of the walks run so far settled with its halves within 0.6 MHz and its envelope within 0.32 %.

R5, sideband at tt. With the filter in place the carrier runs at 24.120 GHz and x sits at 0.379 V. With the filter inductor shorted and vsst tied to x the carrier runs at 24.084 GHz and x sits at 0.426 V. The tone was placed from each f0. The sideband is -79.7 dBc with the filter and -50.6 dBc without it, so the rejection is 29.2 dB against the 12 dB of the specification. The filter-in-place sideband is near the level that the start-up noise current leaves at other offsets in the same fit (about -76 to -94 dBc in an earlier run of the same bench), so the rejection reads low by a few dB rather than high.

R6, osc at slow_cold. With the noise current at its thermal level, startup_ns is 11.89 ns. With the noise raised tenfold (`--at noise_scale=10`) it is 11.99 ns. The growth constant at slow_cold is about 0.5 ns, so ln 10 growth constants are about 1.2 ns, and the start moved by much less. The tail current's ramp after enable, not the noise level, sets the start. The envelope ripple rose from 0.08 % to 0.71 % with the larger noise.

R8 and R11, tank at slow_hot. With the pair's gain removed (its gates held at vdd, and gate-only copies loading the tank), the loaded Q over codes 0 to 7 is 4.41 to 4.80 with rfmode=1 and 7.94 to 8.29 with rfmode=0. The inductor with its feed wires alone gives 12.9. The loaded Q with rfmode=1 is well below the 8.5 of the budget. The bench runs the pair at half its current, because the gate-only copies share the tail, so the figure is a lower estimate of the loaded Q in oscillation. The phase-noise budget must be redone with it when the noise model is built.

R9, osc at slow_hot. pout_min_dbm is -8.55 dBm against -6 dBm. The row stands in signoff/pending, and doc/failures.rst keeps the attempts.

CPU time at tt, each bench once, against the plan's budget per run (the plan's figures are for the extracted core):

=========  ===========  ==========
Bench      Measured     Budget
=========  ===========  ==========
osc        2 min 52 s   3 min
tune       6 min 18 s   3 min
sideband   11 min 37 s  11 min
tank       4 s          (none)
=========  ===========  ==========

The benches take longer at the other corners, where the time step shrinks. The osc bench took about 15 min of CPU at fast_cold for the same 60 ns, and the tune walk 22 min to 32 min at the other three corners (1337 s at slow_hot, 1757 s at slow_cold, 1897 s at fast_cold). The whole `signoff run` took 42 min 40 s on 8 cores, with 203 min of CPU.

Runs on the drawn core
----------------------

These runs simulate the extracted core (Magic, capacitance only) finger by finger. The corner figures come from `make test` before the last bench changes, and the runs named below from `signoff sim`.

R13, osc at tt. The schematic without wire estimates and the extracted core differ in the tank's wiring, about 75 fF a side (30 fF to vss, 15 fF to the other side, 12.5 fF to s), and in the feeds, 29 pH a side against the 15 pH first estimated. The first drawn core ran at 20.89 GHz, 0.278 V per side, and the core was retrimmed on the extraction (doc/failures.rst). The tank bench gives a loaded Q of 6.77 on the extracted core at tt and 5.23 on the schematic, whose resonance sits near 30 GHz without the wiring. On the retrimmed extracted core the osc bench gives 24.040 GHz and 0.269 V per side at tt. A schematic osc run of the retrimmed core was not made.

R14 and R18, tune on the extracted core:

==========  ====  ===========  ========  =========  ========
Corner      Code  Margin, MHz  Step MHz  stress_v   CPU, s
==========  ====  ===========  ========  =========  ========
tt          5     130.6        118.7     1.491 V    819
slow_hot    3     140.5        135.5     1.414 V    760
slow_cold   2     135.5        134.9     1.417 V    1183
fast_cold   6     143.1        102.1     1.559 V    906
==========  ====  ===========  ========  =========  ========

slow_hot and slow_cold are from `signoff sim signoff/tidlo.toml tune --corner slow_hot,slow_cold --samples 0` after the plateaus went to 5.5 ns, the others from `make test` with 4.5 ns plateaus. The six mismatch samples at tt gave margins of 130.97, 133.33, 126.34, 129.82, 139.04 and 140.06 MHz, with 702 to 819 s of CPU each. The largest terminal voltage is on a pair device at the start-up plateau (code 0, Vctrl 0.1 V) at every corner but slow_cold, where it is at code 2, 0.1 V.

R5, sideband at tt (`signoff sim`, vsst at 5 pH). f0 is 24.018 GHz with the filter and 23.997 GHz without it. The sideband is -86.8 dBc with the filter and -49.8 dBc without, so the rejection is 36.95 dB. With 16 pH in the vsst feed it was 13.7 dB (doc/failures.rst).

R12, tank on the extracted core at tt: loaded Q 6.77 at its worst setting (code 7, Vctrl 0.6 V). The largest conductances are the coil with its feeds (1.78 mS), the pair (0.64 mS), the buffers (0.46 mS), the varactors at Vctrl 0.6 V (0.28 mS) and the varactor bias resistors (0.23 mS). The buffers and bias resistors are over their budget. The row loaded_q of signoff/tidlo_core.toml holds the figure at tt, slow_hot and fast_cold, where `signoff run signoff/tidlo_core.toml` gave 6.86, 6.90 and 6.70 on the committed core, against the aim of 6 at slow_hot.

Crossings, osc and tank on the extracted core, `signoff sim benches/crossings.toml BENCH --corner CORNER`:

====================  =======  ==========  ========  ===========  ========
Crossing              f, GHz   Swing, V    Start ns  Pout, dBm    Q loaded
====================  =======  ==========  ========  ===========  ========
ff, 105 C, 1.14 V     24.131   0.253       6.1       -6.04        6.82
ss, bcs passives      24.568   0.248       7.1       -7.99        6.95
ff, wcs passives      23.458   0.273       5.8       -2.70        6.74
====================  =======  ==========  ========  ===========  ========

The oscillator starts and holds its amplitude at every crossing. The output power misses -6 dBm at the first two, with the output_power row. With ss devices and bcs passives code 4 runs 671 MHz above slow_hot, and by the measured step code 7 reaches about 50 MHz short of the band's lower edge, so that crossing is listed in signoff/pending. With ff devices and wcs passives code 0 covers the band by the same estimate. The tune bench was not run at the crossings.

R16, CPU time. `make test` took 39 min 45 s on 8 cores with 193 min of user CPU, while three crossing runs shared the machine for its first 18 min and before the walk's plateau change. The tune bench took 702 to 1183 s a run (74 to 84 ns of walk), osc about 8 min a corner (44 ns), sideband 55 CPU min in its first form (two 115 ns chains) and about 31 min with 85 ns chains, and a bank-bit fault, planted first and caught by function_typical, 418 s for its osc run. It was replaced by the coil-resistance fault on the tank bench, which catches its row in about 30 s. The tank bench takes about 30 s a corner. The per-finger core has 2795 circuit equations against 873 for the first landing, because each rfmode=1 finger adds about 43 in the kit's non-quasi-static card, and that, not the solver, sets the time per step. The clean-clone `.ci/run` of the final state took 34 min 0 s on 8 cores with 207 min of user CPU, against the 30 min aim, which is missed. Its longest chain was the sideband bench (about 16 min for each configuration's two runs) and the tune walks at slow_cold (1150 s) and fast_cold (983 s), which started in the second batch. On a 2-core machine the same CPU would take about 105 min, inside the 120 min limit with little to spare. Its tune figures were 124.4, 143.8, 142.0 and 135.5 MHz of margin at tt, slow_hot, slow_cold and fast_cold, and 123.5 to 138.5 MHz over the samples.

Runs of the models
------------------

These figures come from the clean-clone CI run of commit 1d428e5, on the extracted core. Every noise-model figure is an estimate.

R2 and R4, tuning_model and noise_model at every corner. The noise model repeats the fit and ran its ISF transient at the same code and Vctrl as the tuning model at each corner.

==========  ====  ========  ===========  ==========  ========  ==========
Corner      Code  Vctrl, V  Kvco, GHz/V  Error, %    f_isf     PN, dBc/Hz
==========  ====  ========  ===========  ==========  ========  ==========
tt          5     0.484     -1.88        0.079       24.160    -98.5
slow_hot    3     0.540     -1.81        0.058       24.146    -95.5
slow_cold   2     0.621     -1.74        0.091       24.141    -96.3
fast_cold   6     0.480     -1.92        0.088       24.158    -100.2
==========  ====  ========  ===========  ==========  ========  ==========

The tuning model chose the tune bench's code at every corner. Its largest difference is at Vctrl 0.6 V at three corners and at 1.1 V at slow_hot, where it runs 14 to 22 MHz low, and at Vctrl 0.1 V it agrees within 3 MHz. The noise model's transient runs 15 to 35 MHz above 24.125 GHz, inside its 0.5 % bound (121 MHz).

R7, the shares at 1 MHz (dBc/Hz, estimates):

==========  =======  =======  =======  ========  =======
Corner      Tank     Pair     Tail     Varactor  Buffer
==========  =======  =======  =======  ========  =======
tt          -105.0   -102.5   -107.1   -105.4    -113.1
slow_hot    -101.2   -99.7    -104.1   -103.0    -111.5
slow_cold   -103.4   -100.8   -102.3   -103.6    -113.0
fast_cold   -107.1   -104.1   -109.1   -106.8    -114.2
==========  =======  =======  =======  ========  =======

The pair takes the largest share at every corner. Two slips of the 2f0 filter were simulated at tt with `signoff sim` while the third planted fault was chosen: the filter inductor written as 15 pH for 150 pH moved the estimate from -98.5 to -98.2 dBc/Hz (tail share -107.1 to -105.9), and the vsst feed written as 50 pH for 5 pH moved it to -97.9 dBc/Hz (tail share -105.6). Neither fails a row, so in this estimate noise near 2f0 adds little to the tail share while the tail capacitor holds x near ground. The tail gate filter resistor written 20 um long for 2 um raised the tail share to -97.6 dBc/Hz at tt and the estimate to -87.2 dBc/Hz at slow_hot, and that slip is the planted fault of the tail-share row. Two other slips stopped the fit at slow_hot, where no amplitude balanced the loss (feed-wire resistance ten times too high, and the reference diode twice too wide), so they would crash the bench rather than fail a row.

R16, CPU time. The clean-clone `.ci/run` of commit 1d428e5 took 34 min 13 s on 8 cores with 223 min of user CPU, against the 30 min aim, which is missed. Since the previous CI run the transient benches solve with KLU, which took about 0.7 of the sparse solver's CPU for the same osc and tune figures, and the osc bench runs to 30 ns. The tune walk starts from a kick and is 72 ns long (61 ns where the walk needs fewer codes), and took 461 to 748 s a run. The two models add 81 min of CPU, 26 min for tuning_model at four corners and 55 min for noise_model at four corners, at tt in tidlo_core.toml and in its fault run, because each repeats the driven sweep of the fit (about 3 min) and the noise model adds a 30 ns ISF transient. signoff started the six tune samples and two noise-model corners first and the four tune corners last, and the spec group of tidlo.toml took 2043 s. On a 2-core machine the same CPU would take about 112 min, inside the 120 min limit with little to spare. With KLU the sideband bench read -90.2 dBc with the filter and -49.6 dBc without it, 40.6 dB of rejection against 36.95 dB with the sparse solver. The filtered sideband is near what reltol 1e-4 resolves on the carrier, so the rejection figure is a lower bound of the filter's effect rather than a precise one, and it clears the 12 dB row either way.

The clean-clone `.ci/run` of cafc180 took 33 min 3 s with the same order. The tune walk's corner runs and stress_v then moved to signoff/tidlo_core.toml, with a project row on the band margin at every corner, because the locked tuning_coverage row runs its samples at tt only. That configuration runs beside the whole circuit's, so the corner walks start at once. The clean-clone `.ci/run` of b4fa2db took 27 min 51 s on 8 cores with 206 min of user CPU, and every figure came out as in the run of 1d428e5. On a 2-core machine that CPU would take about 103 min, an estimate that was not run.

Runs of the redrawn core
------------------------

These runs simulate the redrawn core (doc/layout.rst) with the neutralized eight-finger buffers, the one-finger replica, the 2.75 um bank LSB and the 185 pH coil. The corner figures come from the clean-clone CI run named in the README, and the others from `signoff sim` on commit 8dce0d0 or later commits with the same circuit files.

R20, R21 and R24, the wiring run. `make wiring` simulates osc at tt with tidlo_core extracted with resistance (`parasitics = "rc"`), beside the same bench extracted with capacitance only. On commit 2701746, whose drawing is the final one with the coil at 181 pH:

===================  ===================  ==============  ==========  =======
Figure               Capacitance only     With resistance  Change      Limit
===================  ===================  ==============  ==========  =======
frequency (GHz)      24.296               24.177          -0.49 %     0.3 %
swing per side (V)   0.266                0.206           -22.6 %     5 %
tail current (mA)    2.898                2.825           -2.5 %      3 %
buffer current (mA)  8.687                8.328           -4.1 %      3 %
===================  ===================  ==============  ==========  =======

The redrawn core oscillates with its resistance, where the first drawn core did not, and its tail current holds within 3 %. Frequency, swing and buffer current miss, and the wiring run stands in signoff/pending. The buffers' sources sit 0.46 ohm above the vss pin in the extraction, 4.0 mV at 8.7 mA, which accounts for the 4 % of buffer current and lies mostly in the contacts and vias inside the fingers, since Metal3 and Metal4 on the source strips moved it only from 0.485 to 0.459 ohm. The cause of the lost swing was not found. Shorting each net's extracted resistance in turn in an AC admittance check of the first redrawn core gave the tank nets 0.81 mS of the added loss, the buffer gates 0.27 mS, x and vsst 0.24 mS, s 0.23 mS, the varactor gates 0.20 mS and the bank 0.10 mS, and the via arrays since then took the net conductance from +0.105 to -0.27 mS without closing the swing. The summed frequency shift of the drawn loops' inductance is estimated at 0.26 % at code 4 and 0.29 % at code 7 (doc/layout.rst), and the coil was chosen so that code 4 at Vctrl 0.6 V runs at 24.084 GHz at tt with capacitance only (osc on commit 3891acf), 0.26 % above 24.035 GHz.

R22, R23 and R25, the buffers. The design current is 8.7 mA a side with the rectified current counted. On the first drawn core the same buffers drew 7.74 to 9.72 mA over the four corners and the crossings fast_hot_low and slow_fast_passives, and gave -5.19 dBm at slow_hot. On the redrawn core osc gives 8.75 mA and -5.26 dBm at fast_hot_low and 7.79 mA and -6.82 dBm at slow_fast_passives (`signoff sim benches/crossings.toml osc`, commit 8dce0d0). The output power follows the tank swing, 0.236 V and 0.228 V there. Holding the buffer current at its design value at slow_hot moved the output power by 0.05 dB (doc/failures.rst), so the gate swing, not the bias, limits it.

R27, tune at the passive crossings and two corners on commit 8dce0d0 (`signoff sim benches/crossings.toml tune` and `signoff sim signoff/tidlo_core.toml tune`). The margin after the shift moves every frequency down by the estimated 0.26 %:

====================  ====  ========  ===========  ===============  ========
Case                  Code  Step MHz  Margin, MHz  After the shift  stress_v
====================  ====  ========  ===========  ===============  ========
tt                    5     182.6     35.7                          1.518 V
fast_cold             6     157.9     69.9                          1.581 V
ss, bcs passives      7     164.0     46.9         82               1.429 V
ff, wcs passives      2     199.0     133.7        70               1.591 V
====================  ====  ========  ===========  ===============  ========

Both passive crossings hold 50 MHz of margin after the estimated shift, and crossing_slow_fast_passives left signoff/pending. Code 7 at ss devices with bcs passives keeps 46.9 MHz if the drawn wiring shifts nothing. One code now spans about 680 MHz over Vctrl at tt against 800 MHz on the first drawn core, because the redrawn core's wiring capacitance dilutes the varactors, so the margin at tt is lower than before.

R28. `make setup osc` in a fresh clone of commit 3b9172c with an empty HOME installed the requirements, drew the core and ran osc at tt (24.035 GHz on that commit's core) in 3 min 25 s.

Runs of the core redrawn for its loss
-------------------------------------

These runs simulate the core of commit c35b3b0: 4.8 um TopMetal2 rails, gate contact rows and 6 um via columns under the varactors and buffers, the 188 pH coil with 18 pH feeds, varactor bias resistors of 9 um, eight 7 um buffer fingers a side and a tail of twelve 16.6 um fingers. The corner figures come from the clean-clone CI run named in the README, and the others from `make wiring` and `signoff sim` on that commit.

R29, R32 and R36, the wiring run. `make wiring` simulates osc and wiring_loss at tt and slow_hot with tidlo_core extracted with resistance:

==========================  ==========  ==========  ===========================
Figure                      tt          slow_hot    Limit
==========================  ==========  ==========  ===========================
frequency (GHz)             24.066      23.826      within 0.3 % of "c" at tt
swing per side (V)          0.233       0.170       within 5 % at tt, 0.2 V
output power (dBm)          -4.31       -8.67       -6 at slow_hot
start-up (ns)               6.86        12.12       30
tail current (mA)           2.991       2.853       within 3 % at tt
buffer current (mA)         8.51        7.53        within 3 % at tt
wiring share of the tank    6.17 %      8.38 %      5 %, slow_hot scaled by 1.30
excess gain lost            25.4 %      43.1 %
==========================  ==========  ==========  ===========================

Against the redrawn core of adb3a7f (0.134 V and -11.26 dBm at slow_hot) the wiring now costs less than half as much swing, but the slow_hot run misses the 0.2 V and -6 dBm that it is held to, and the wiring_run row stays in signoff/pending. The wiring_loss bench shows why a budget on the tank's loss alone did not close it. With the pair whole, 0.172 mS of the 0.399 mS of excess gain that the wiring takes at tt is lost in the resistance of s, vsst and the pair's own fingers, which the capacitance-only redraw did not touch (doc/layout.rst). The small-signal resistive shift of the tank is +0.05 %, while the oscillator's frequency falls by about 0.4 % with the wiring, so the shift lies in the pair's large-signal operation, not in the tank's loss.

R23 and R30, the crossings of output power on commit c35b3b0 (`signoff sim benches/crossings.toml osc --corner fast_hot_low,slow_fast_passives`): -4.35 dBm at fast_hot_low (8.96 mA a buffer) and -5.67 dBm at slow_fast_passives (8.02 mA), both inside the -6 dBm row, so crossing_output_power left signoff/pending.

R27 and R31, tune at the passive crossings on commit c35b3b0 (`signoff sim benches/crossings.toml tune`). With ss devices and bcs passives code 7 runs from 24.597 to 23.973 GHz over Vctrl, a margin of -72.5 MHz at 23.90 GHz with capacitance only. The coil puts code 4 at 24.17 GHz at tt, 0.67 % above the 24.035 GHz expected in silicon, so the same shift moves this crossing's margin to about +89 MHz. stress_v there is 1.445 V.

With ff devices and wcs passives the best code with capacitance only is code 2, from 24.520 to 23.828 GHz, a margin of 72.1 MHz, with a 190 MHz step and stress_v of 1.599 V, 1 mV inside the rating. After the same 0.67 % shift code 2 would keep about 9 MHz at the upper band edge and code 1 about 40 MHz at the lower one, an estimate from the step, so this crossing falls short of the 50 MHz that the frequency plan asks, as the tuning_span row in signoff/pending records.
