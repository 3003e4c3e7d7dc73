# Tidlo

Tidlo is a 24 GHz LC voltage-controlled oscillator for the local-oscillator path of a short-range radar transceiver on IHP SG13G2. An NMOS cross-coupled sg13_lv pair drives a centre-tapped tank to VDD, tuned by inversion-mode PMOS varactors from vctrl and a three-bit cap_cmim bank. The tail noise at 2f0 is filtered by a cap_cmim capacitor across the tail device and an inductor to the pair's common source that resonates there at 2f0. Open-drain buffers, each gate neutralized by a small capacitor to the other side's drain, drive 50 ohm per side, biased from a replica of one buffer finger.

```
                      vdd
                       | ct
                 [tidlo_ltank]            tank inductor model, Q 12 at 24 GHz
                tank_p   tank_n
   +-------------- tidlo_core ----------------------------------+
   |  varactors (vctrl)   bank b2 b1 b0   buffers -> outp outn   |
   |          cross-coupled pair, common source s                |
   |  tail device (gate vtail), drain x   filter cap x to vsst   |
   +-------------------------------------------------------------+
            s ---[tidlo_lfilter]--- x     filter inductor model, Q 8 at 48 GHz
   [tidlo_bias]  iref, en -> vtail, vbuf
```

## Results

Every row below is judged on the drawn core, extracted with Magic (capacitance only) and simulated finger by finger with pre_layout=0 and rfmode=1 on the RF devices. The bias block stays schematic. signoff's table labels the osc rows as met or missed on the schematic, although the cells.spice of those runs holds the extracted core beside the bias schematic. The figures come from the clean-clone CI run of commit ba688f6, in which `signoff run signoff/tidlo.toml` ended in SIGNOFF OPEN, because of tail_sideband_rejection in signoff/pending, and `signoff run signoff/tidlo_core.toml` ended in SIGNOFF PASS, with all three planted faults caught. The model figures are estimates, and the phase-noise estimate leaves out the low-frequency noise of the buffer bias (vbuf).

| Figure | tt | slow_hot | slow_cold | fast_cold | Limit | Bench |
|---|---|---|---|---|---|---|
| frequency at code 4, Vctrl 0.6 V (GHz) | 24.177 | 23.937 | 24.052 | 24.312 | 24.00 to 24.25 at tt | osc |
| start-up (ns) | 6.03 | 8.69 | 6.41 | 5.08 | 30 or less | osc |
| tank amplitude per side (V) | 0.281 | 0.236 | 0.274 | 0.294 | 0.2 or more | osc |
| envelope ripple (%) | 0.50 | 0.91 | 0.68 | 0.31 | 2 or less | osc |
| output power, weaker side (dBm) | -2.50 | -5.71 | -2.84 | -1.02 | -6 or more | osc |
| buffer DC current, weaker side (mA) | 8.91 | 7.81 | 7.86 | 9.94 | 7.395 to 10.005 (8.7 within 15 %, project rows) | osc |
| supply power (mW) | 27.01 | 22.88 | 22.87 | 31.28 | 32 or less at tt | osc |
| band margin at the best code (MHz) | 93.4 (code 5) | 16.5 (code 4) | 20.2 (code 4) | 48.7 (code 6) | 0 or more | tune |
| code step (MHz) | 174.6 | 198.4 | 199.3 | 151.1 | | tune |
| largest terminal voltage (V) | 1.530 | 1.453 | 1.468 | 1.590 | 1.6 or less | tune |
| tuning model against transistors (%) | 0.175 | 0.126 | 0.198 | 0.159 | 0.5 or less | tuning_model |
| phase noise at 1 MHz (dBc/Hz, estimate) | -97.6 | -97.4 | -95.3 | -98.9 | -90 or less, stretch -97 at tt | noise_model |
| tail and bias share at 1 MHz (dBc/Hz, estimate) | -107.6 | -120.1 | -101.5 | -112.7 | -107 or less at tt (project row) | noise_model |
| smallest loaded Q, codes 0 to 7, Vctrl 0.1 to 1.1 V | 7.74 | 7.68 | 7.90 | 7.58 | 6 or more (project row) | tank |

The six mismatch samples at tt give band margins from 67.2 to 99.5 MHz, all at code 5. One code spans about 660 MHz of Vctrl tuning at a step of 151 to 199 MHz, short of the 550 MHz of span less step that 50 MHz of margin at every corner needs, so the margin is 16.5 and 20.2 MHz at the slow corners and the tuning_span row stands in signoff/pending. The tail sideband rejection is 0.86 dB (sideband -55.0 dBc with the filter, -54.2 dBc without) against 12 dB, down from 20.0 dB on the redrawn core of bbdc2e7, and stands in signoff/pending with its cause open (doc/failures.rst). output_power is met at every corner on the capacitance-only extraction, by its seventh recorded attempt (-5.71 dBm at slow_hot against the -5 dBm aimed at). The buffers hold their 8.7 mA design current within -10.3 % and +14.3 % at the four corners. The phase-noise shares at every corner, the supply current when disabled and the other figures are in the datasheet, doc/datasheet.rst, whose table of electrical characteristics is generated from the run by doc/characteristics.py and whose plots come from doc/plots.py.

The drawn core is 78.9 um by 149.7 um, 11,806 um2, with zero DRC errors and an LVS match (signoff/tidlo_core.toml), and doc/layout.rst gives its floorplan, the resistance, loss and loop inductance of its wiring and each tank side's wiring capacitance. `make wiring` on commit c35b3b0, osc and wiring_loss with the core's resistance extracted, gave the figures below beside the capacitance-only ones of the CI run. The wiring adds 6.17 % of the tank's conductance at tt and 8.38 % at slow_hot once scaled for the metal at 105 C, against 5 %, and takes 25 % and 43 % of the pair's excess gain. The misses stand in signoff/pending as wiring_run. Its plot is doc/plots/tidlo_core_layout.png, made by `make plot`. The IP has no logic that acts during its run (the bank pins are static), so there is no logic bench or OpenROAD flow.

| Figure | tt, capacitance only | tt, with resistance | slow_hot, capacitance only | slow_hot, with resistance | Limit with resistance |
|---|---|---|---|---|---|
| frequency (GHz) | 24.177 | 24.066 (-0.46 %) | 23.937 | 23.826 | within 0.3 % at tt |
| tank amplitude per side (V) | 0.281 | 0.233 (-17 %) | 0.236 | 0.170 | within 5 % at tt, 0.2 V at slow_hot |
| output power (dBm) | -2.50 | -4.31 | -5.71 | -8.67 | -6 at slow_hot |
| tail current (mA) | 3.065 | 2.991 (-2.4 %) | 2.915 | 2.853 | within 3 % at tt |
| buffer current (mA) | 8.91 | 8.51 (-4.5 %) | 7.81 | 7.53 | within 3 % at tt |

The clean-clone `.ci/run` of ba688f6 took 50 min 44 s on 8 cores with 310 min of user CPU, against the 30 min aim, which is missed and stands in signoff/pending. The run of 7e0044d, which failed on the sideband window and the stale tank-coil fault, took 45 min 22 s with 302 min. On a 2-core machine 310 min would take about 155 min, over the 120 min limit; this is estimated from the CPU time, not run. The core has the same RF fingers as before (8 pair, 32 varactor, 16 buffer and 14 bank-switch fingers). The CPU time of each bench in the run of 7e0044d, where it was read:

| Bench | Runs | CPU a run | Total |
|---|---|---|---|
| tune | 4 corners, 6 samples | 669 to 1090 s | about 132 min |
| noise_model | 4 corners, tt in tidlo_core.toml and its fault | 661 to 774 s | about 60 min without the fault's run |
| tuning_model | 4 corners | 380 to 518 s | about 31 min |
| sideband, osc, tank | | not read | |

The runs behind the design review, the crossings and the CPU budget are in doc/design_review.rst.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, and ngspice with the IHP SG13G2 kit under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off.

Run the oscillator at typical and print its figures:

```
make setup osc
```

Set up and run the tests (pytest, the core's GDS, then `signoff run` on every configuration in signoff/):

```
make setup test
```

`make gds` draws the core into build/gds/tidlo_core.gds, `make plot` redraws its picture, and `make varactor` remakes the varactor and bank-unit tables in doc/varactor.rst. After a signoff run, `make plots` remakes the datasheet's plots and `make characteristics RUN="..."` its table, naming the run. The crossings of the corners (fast and hot at low supply, and slow or fast devices with the other passives) run outside CI, for example `signoff sim benches/crossings.toml osc --corner fast_hot_low`. The band_power bench reads the weaker side's output power at every bank code and Vctrl that fall inside 24.00 to 24.25 GHz, because at slow_fast_passives the osc bench's code 4 at 0.6 V runs above the band (`signoff sim benches/crossings.toml band_power --corner slow_fast_passives`). `make wiring`, the osc and wiring_loss benches at tt and slow_hot with the core's wiring resistance extracted, also runs outside CI. wiring_loss prints each net's share of the tank's conductance and of the pair's excess gain. doc/layout.rst gives the core's floorplan, the resistance, loss and loop inductance of its wiring, and each tank side's wiring capacitance.

## Files

| Path | Contents |
|---|---|
| circuits/ | hand-written SPICE, one block a file, and the lumped inductor models |
| layout/ | the core's layout script (gdstk and the kit's PCells) and its plot |
| benches/ | ngspice decks, the gm/ID characterisation deck, and the crossings and wiring configurations; the command benches are tidlo/tune.py, tidlo/sideband.py, tidlo/tank.py, tidlo/wiring_loss.py, tidlo/tuning_model.py, tidlo/noise_model.py and tidlo/band_power.py |
| tidlo/ | netlist and raw-file readers, measurements, trim choice, gm/ID and varactor tables, osc figures, command benches, and the describing-function equations of the tuning model (tidlo/describing.py) |
| tests/ | pytest cases with inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | datasheet, layout notes, gm/ID and varactor tables, design review, failures, plots and the scripts that make the datasheet's plots and table |
