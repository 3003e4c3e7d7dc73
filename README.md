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

Every row below is judged on the drawn core, extracted with Magic (capacitance only) and simulated finger by finger with pre_layout=0 and rfmode=1 on the RF devices. The bias block stays schematic. signoff's table labels the osc rows as met or missed on the schematic, although the cells.spice of those runs holds the extracted core beside the bias schematic. The figures come from the clean-clone CI run of commit bbdc2e7, in which `signoff run signoff/tidlo.toml` ended in SIGNOFF OPEN, because of output_power in signoff/pending, and `signoff run signoff/tidlo_core.toml` ended in SIGNOFF OPEN, because the planted tail-gate fault is no longer caught and stands in signoff/pending as a listed miss. The run before it, of c587057, failed on the models at slow_hot, the sideband's fit window and that fault, and bbdc2e7 carries the fixes (doc/failures.rst). The model figures are estimates.

| Figure | tt | slow_hot | slow_cold | fast_cold | Limit | Bench |
|---|---|---|---|---|---|---|
| frequency at code 4, Vctrl 0.6 V (GHz) | 24.084 | 23.848 | 23.970 | 24.217 | 24.00 to 24.25 at tt | osc |
| start-up (ns) | 6.00 | 9.02 | 6.37 | 5.00 | 30 or less | osc |
| tank amplitude per side (V) | 0.267 | 0.218 | 0.260 | 0.283 | 0.2 or more | osc |
| envelope ripple (%) | 0.27 | 0.60 | 0.36 | 0.18 | 2 or less | osc |
| output power, weaker side (dBm) | -3.29 | -6.86 | -3.60 | -1.65 | -6 or more | osc |
| buffer DC current, weaker side (mA) | 8.69 | 7.67 | 7.68 | 9.65 | 7.395 to 10.005 (8.7 within 15 %, project rows) | osc |
| supply power (mW) | 26.27 | 22.36 | 22.27 | 30.32 | 32 or less at tt | osc |
| band margin at the best code (MHz) | 35.7 (code 5) | 84.3 (code 3) | 96.5 (code 3) | 69.9 (code 6) | 0 or more | tune |
| code step (MHz) | 182.6 | 207.5 | 208.1 | 157.9 | | tune |
| largest terminal voltage (V) | 1.518 | 1.438 | 1.456 | 1.581 | 1.6 or less | tune |
| tuning model against transistors (%) | 0.102 | 0.061 | 0.129 | 0.092 | 0.5 or less | tuning_model |
| phase noise at 1 MHz (dBc/Hz, estimate) | -100.2 | -96.7 | -96.5 | -101.2 | -90 or less, stretch -97 at tt | noise_model |
| tail and bias share at 1 MHz (dBc/Hz, estimate) | -118.0 | -105.8 | -100.4 | -112.5 | -100 or less at tt (project row) | noise_model |
| smallest loaded Q, codes 0 to 7, Vctrl 0.1 to 1.1 V | 7.63 | 7.55 | 7.77 | 7.52 | 6 or more (project row) | tank |

The six mismatch samples at tt give band margins from 34.3 to 48.8 MHz at codes 4 and 5. One code spans about 680 MHz of Vctrl tuning, less than the 800 MHz of the first drawn core, because the redrawn core's wiring capacitance dilutes the varactors. The tail sideband rejection is 20.0 dB (sideband -69.4 dBc with the filter, -49.4 dBc without) against 12 dB, down from 40.6 dB on the first drawn core. The buffers hold their 8.7 mA design current within -11.8 % and +10.9 % at the four corners. The phase-noise shares at every corner, the supply current when disabled and the other figures are in the datasheet, doc/datasheet.rst, whose table of electrical characteristics is generated from the run by doc/characteristics.py and whose plots come from doc/plots.py.

The drawn core is 78.9 um by 148.0 um, 11,677 um2, with zero DRC errors and an LVS match (signoff/tidlo_core.toml), and doc/layout.rst gives its floorplan and the estimated resistance and loop inductance of its wiring. `make wiring`, the osc bench at tt with the core's resistance extracted, gave 24.177 GHz, 0.206 V per side, 2.825 mA of tail current and 8.33 mA a buffer, against 24.296 GHz, 0.266 V, 2.898 mA and 8.69 mA with capacitance only on the same drawing (commit 2701746, with a 181 pH coil). Frequency (-0.49 % against 0.3 %), swing (-22.6 % against 5 %) and buffer current (-4.1 % against 3 %) miss, and the wiring run stands in signoff/pending with the layout rules that the drawing does not yet meet. Its plot is doc/plots/tidlo_core_layout.png, made by `make plot`. The IP has no logic that acts during its run (the bank pins are static), so there is no logic bench or OpenROAD flow.

The clean-clone `.ci/run` of bbdc2e7 took 38 min 48 s on 8 cores with 270 min of user CPU, and that of c587057 42 min 6 s with 284 min, against the 30 min aim, which is missed and stands in signoff/pending. On a 2-core machine 270 min would take about 135 min, over the 120 min limit; this is estimated from the CPU time, not run. The core has 16 buffer and 14 bank-switch RF fingers against 10 and 7 on the first drawn core, and the tune walk's plateaus are 6 ns against 5.5 ns. The CPU time of each bench in the run of c587057, where it was read:

| Bench | Runs | CPU a run | Total |
|---|---|---|---|
| tune | 4 corners, 6 samples | 658 to 972 s | about 141 min |
| noise_model | 4 corners in bbdc2e7, tt in tidlo_core.toml and its fault | 542 to 750 s | about 55 min |
| tuning_model | 4 corners in bbdc2e7 | 372 to 502 s | about 29 min |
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

`make gds` draws the core into build/gds/tidlo_core.gds, `make plot` redraws its picture, and `make varactor` remakes the varactor and bank-unit tables in doc/varactor.rst. After a signoff run, `make plots` remakes the datasheet's plots and `make characteristics RUN="..."` its table, naming the run. The crossings of the corners (fast and hot at low supply, and slow or fast devices with the other passives) run outside CI, for example `signoff sim benches/crossings.toml osc --corner fast_hot_low`, and so does `make wiring`, the osc and wiring_loss benches at tt and slow_hot with the core's wiring resistance extracted. wiring_loss prints each net's share of the tank's conductance and of the pair's excess gain. doc/layout.rst gives the core's floorplan, the resistance, loss and loop inductance of its wiring, and each tank side's wiring capacitance.

## Files

| Path | Contents |
|---|---|
| circuits/ | hand-written SPICE, one block a file, and the lumped inductor models |
| layout/ | the core's layout script (gdstk and the kit's PCells) and its plot |
| benches/ | ngspice decks, the gm/ID characterisation deck, and the crossings and wiring configurations; the command benches are tidlo/tune.py, tidlo/sideband.py, tidlo/tank.py, tidlo/wiring_loss.py, tidlo/tuning_model.py and tidlo/noise_model.py |
| tidlo/ | netlist and raw-file readers, measurements, trim choice, gm/ID and varactor tables, osc figures, command benches, and the describing-function equations of the tuning model (tidlo/describing.py) |
| tests/ | pytest cases with inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | datasheet, layout notes, gm/ID and varactor tables, design review, failures, plots and the scripts that make the datasheet's plots and table |
