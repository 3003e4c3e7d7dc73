Design review
=============

The plan was reviewed before design work by reading and hand calculation against the specification. A second review of the plan added the wire inductance of the core (W1). The table gives each failing case, its severity, the fix, and the test or run that covers it. Runs are named by bench and corner; their figures are in the sections below the table.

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
     - Comes with the tuning model, which is not built yet (listed in signoff/pending).
   * - R3
     - A search with one start-up a code needs 100 to 270 ns, a plateau read too early sees a growing amplitude, and a failed .meas keeps the last code's value.
     - serious
     - One start-up, all eight codes at both Vctrl ends in one transient, each plateau accepted only when settled, every measurement checked in Python, vctrl through 100 ohm.
     - tests/test_trim.py and tests/test_tune.py; tune at slow_cold against a long run at one code.
   * - R4
     - The noise model needs the code and Vctrl of 24.125 GHz, which only the tuning model makes, and three codes reach it at Kvco from 0.5 to 2 GHz/V.
     - serious
     - The noise model repeats the tuning fit, picks the code by the tune rule, and fails if its transient runs more than 0.5 % off.
     - tests/test_trim.py for the rule; the rest comes with the noise model, not built yet.
   * - R5
     - With vsst open the operating point is singular, f0 moves between the two configurations, and 40 ns runs give 40 MHz bins.
     - serious
     - vsst tied to x in the defeated configuration, f0 measured in each, 80 ns runs, least-squares fit over whole 4 ns beats.
     - tests/test_measure.py and tests/test_sideband.py; sideband at tt prints both f0 values and the DC voltage of x.
   * - R6
     - A kick at the enable edge decays long before the tail has gain, so the symmetric circuit starts from round-off.
     - serious
     - A seeded trrandom current at tank_p in every oscillator bench for the whole run.
     - osc at slow_cold with the noise current raised tenfold.
   * - R7
     - The phase-noise budget used Q 10 and the average Kvco.
     - minor
     - Loaded Q 8.5, steepest Kvco, bias resistors of 2 kohm or less.
     - Comes with the noise model, not built yet.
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

Runs
----

Each run below is `signoff sim signoff/tidlo.toml BENCH --corner CORNER` on the schematic as committed, with estimated wire loads and feed inductance.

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
