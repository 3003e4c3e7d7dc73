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

Every row below is judged on the drawn core, extracted with Magic (capacitance only) and simulated finger by finger with pre_layout=0 and rfmode=1 on the RF devices. The bias block stays schematic. signoff's table labels the osc rows as met or missed on the schematic, although the cells.spice of those runs holds the extracted core beside the bias schematic. The figures come from the clean-clone CI run of commit 1d428e5, and the later runs of cafc180 and b4fa2db gave the same figures. In each run `signoff run signoff/tidlo.toml` ends in SIGNOFF OPEN, not PASS, because of output_power in signoff/pending, and `signoff run signoff/tidlo_core.toml` ends in SIGNOFF PASS. Since b4fa2db the tune walk's corner runs, with the rows stress_v and tuning_coverage_corners (the band margin at every corner), sit in signoff/tidlo_core.toml, while the locked tuning_coverage row judges the six mismatch samples at tt. The model figures are estimates.

| Figure | tt | slow_hot | slow_cold | fast_cold | Limit | Bench |
|---|---|---|---|---|---|---|
| frequency at code 4, Vctrl 0.6 V (GHz) | 24.035 | 23.895 | 23.936 | 24.108 | 24.00 to 24.25 at tt | osc |
| start-up (ns) | 5.78 | 7.89 | 6.12 | 4.98 | 30 or less | osc |
| tank amplitude per side (V) | 0.268 | 0.231 | 0.256 | 0.286 | 0.2 or more | osc |
| envelope ripple (%) | 0.13 | 0.14 | 0.11 | 0.11 | 2 or less | osc |
| output power, weaker side (dBm) | -4.70 | -8.24 | -5.36 | -2.72 | -6 or more | osc |
| supply power (mW) | 17.95 | 13.40 | 14.88 | 22.24 | 32 or less at tt | osc |
| band margin at the best code (MHz) | 124.6 (code 5) | 143.8 (code 3) | 142.2 (code 2) | 135.9 (code 6) | 0 or more | tune |
| code step (MHz) | 118.5 | 135.3 | 134.7 | 102.1 | | tune |
| largest terminal voltage (V) | 1.497 | 1.418 | 1.422 | 1.565 | 1.6 or less | tune |
| tail sideband rejection (dB) | 40.62 | | | | 12 or more at tt | sideband |
| tuning model against transistors (%) | 0.079 | 0.058 | 0.091 | 0.088 | 0.5 or less | tuning_model |
| code and Vctrl of 24.125 GHz (model) | 5, 0.484 V | 3, 0.540 V | 2, 0.621 V | 6, 0.480 V | | tuning_model |
| local Kvco at 24.125 GHz (GHz/V, model) | -1.88 | -1.81 | -1.74 | -1.92 | | tuning_model |
| phase noise at 1 MHz (dBc/Hz, estimate) | -98.5 | -95.5 | -96.3 | -100.2 | -90 or less, stretch -97 at tt | noise_model |
| tail and bias share at 1 MHz (dBc/Hz, estimate) | -107.1 | -104.1 | -102.3 | -109.1 | -100 or less at tt (project row) | noise_model |
| smallest loaded Q, codes 0 to 7, Vctrl 0.1 to 1.1 V | 6.86 | 6.90 | | 6.70 | 6 or more (project row) | tank |

The six mismatch samples at tt give band margins from 123.6 to 138.4 MHz at codes 4 and 5. One code spans about 800 MHz of Vctrl tuning. The output power at slow_hot misses the specification and stands in signoff/pending with its attempts in doc/failures.rst. The phase-noise shares at every corner, the supply current when disabled and the other figures are in the datasheet, doc/datasheet.rst, whose table of electrical characteristics is generated from the run by doc/characteristics.py and whose plots come from doc/plots.py. All three planted faults are caught: an LVS fault in the layout script, a mistyped tank-coil resistance caught by the loaded-Q row, and a tail gate filter resistor written ten times too long, caught by the tail-share row of the noise model.

The drawn core is 228.8 um by 50.3 um, 11,510 um2, with zero DRC errors and an LVS match (signoff/tidlo_core.toml). Its plot is doc/plots/tidlo_core_layout.png, made by `make plot`. The IP has no logic that acts during its run (the bank pins are static), so there is no logic bench or OpenROAD flow.

The clean-clone `.ci/run` of 1d428e5 took 34 min 13 s on 8 cores with 223 min of user CPU, because signoff started the four tune corners last. With those runs in the core's configuration, which runs beside the whole circuit's, the clean-clone `.ci/run` of b4fa2db took 27 min 51 s on 8 cores with 206 min of user CPU, inside the 30 min aim. On a 2-core machine that CPU would take about 103 min, against the 120 min limit; this is estimated from the CPU time, not run. The CPU time of each bench in the run of 1d428e5:

| Bench | Runs | CPU a run | Total |
|---|---|---|---|
| tune | 4 corners, 6 samples | 461 to 748 s | 97 min |
| noise_model | 4 corners, and tt in tidlo_core.toml and its fault | 481 to 640 s | 55 min |
| tuning_model | 4 corners | 339 to 455 s | 26 min |
| sideband | tt, two chains side by side | about 15 min a chain | 29 min |
| osc | 4 corners | about 5 min | about 20 min |
| tank | 3 corners, and its fault | about 30 s | about 3 min |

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

`make gds` draws the core into build/gds/tidlo_core.gds, `make plot` redraws its picture, and `make varactor` remakes the varactor and bank-unit tables in doc/varactor.rst. After a signoff run, `make plots` remakes the datasheet's plots and `make characteristics RUN="..."` its table, naming the run. The crossings of the corners (fast and hot at low supply, and slow or fast devices with the other passives) run outside CI, for example `signoff sim benches/crossings.toml osc --corner fast_hot_low`, and so does `make wiring`, the osc bench at tt with the core's wiring resistance extracted. doc/layout.rst gives the core's floorplan and the resistance and loop inductance of its wiring.

## Files

| Path | Contents |
|---|---|
| circuits/ | hand-written SPICE, one block a file, and the lumped inductor models |
| layout/ | the core's layout script (gdstk and the kit's PCells) and its plot |
| benches/ | ngspice decks, the gm/ID characterisation deck, and the crossings and wiring configurations; the command benches are tidlo/tune.py, tidlo/sideband.py, tidlo/tank.py, tidlo/tuning_model.py and tidlo/noise_model.py |
| tidlo/ | netlist and raw-file readers, measurements, trim choice, gm/ID and varactor tables, osc figures, command benches, and the describing-function equations of the tuning model (tidlo/describing.py) |
| tests/ | pytest cases with inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | datasheet, layout notes, gm/ID and varactor tables, design review, failures, plots and the scripts that make the datasheet's plots and table |
