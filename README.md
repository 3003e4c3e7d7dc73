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

Every row below is judged on the drawn core, extracted with Magic (capacitance only) and simulated finger by finger with pre_layout=0 and rfmode=1 on the RF devices. The bias block stays schematic. signoff's table labels the osc rows as met or missed on the schematic, although the cells.spice of those runs holds the extracted core beside the bias schematic. The figures come from the clean-clone CI run of commit 217e2af, in which `signoff run signoff/tidlo.toml` ended in SIGNOFF OPEN, because of tail_sideband_rejection in signoff/pending, and `signoff run signoff/tidlo_core.toml` ended in SIGNOFF PASS, with all three planted faults caught. The model figures are estimates, and the phase-noise estimate leaves out the low-frequency noise of the buffer bias (vbuf).

| Figure | tt | slow_hot | slow_cold | fast_cold | Limit | Bench |
|---|---|---|---|---|---|---|
| frequency at code 4, Vctrl 0.6 V (GHz) | 24.078 | 23.845 | 23.955 | 24.208 | 24.00 to 24.25 at tt | osc |
| start-up (ns) | 5.81 | 8.08 | 6.25 | 4.96 | 30 or less | osc |
| tank amplitude per side (V) | 0.294 | 0.255 | 0.288 | 0.305 | 0.2 or more | osc |
| envelope ripple (%) | 0.49 | 0.76 | 0.61 | 0.28 | 2 or less | osc |
| output power, weaker side (dBm) | -2.15 | -5.06 | -2.45 | -0.75 | -6 or more | osc |
| buffer DC current, weaker side (mA) | 8.95 | 7.85 | 7.92 | 9.99 | 7.395 to 10.005 (8.7 within 15 %, project rows) | osc |
| supply power (mW) | 27.22 | 23.06 | 23.12 | 31.51 | 32 or less at tt | osc |
| band margin at the best code (MHz) | 40.4 (code 4) | 49.2 (code 2) | 59.0 (code 2) | 46.9 (code 6) | 0 or more | tune |
| average code step, codes 0 to 4 (MHz) | 140.7 | 160.0 | 160.6 | 121.3 | | tune |
| largest terminal voltage (V) | 1.529 | 1.450 | 1.466 | 1.590 | 1.6 or less | tune |
| tuning model against transistors (%) | 0.143 | 0.141 | 0.141 | 0.114 | 0.5 or less | tuning_model |
| phase noise at 1 MHz (dBc/Hz, estimate) | -97.2 | -95.6 | -93.8 | -101.3 | -90 or less, stretch -97 at tt | noise_model |
| tail and bias share at 1 MHz (dBc/Hz, estimate) | -109.8 | -106.3 | -98.6 | -120.0 | -107 or less at tt (project row) | noise_model |
| smallest loaded Q, codes 0 to 7, Vctrl 0.1 to 1.1 V | 7.82 | 7.83 | | 7.49 | 6 or more (project row) | tank |

The six mismatch samples at tt give band margins from 24.0 to 50.5 MHz, at code 4 and once at code 5. The four MSB units have three switch fingers and the others two, so at tt the step from code 3 to code 4 is 51 MHz, the steps from code 4 to 6 are 160 and 164 MHz, and codes 0 to 3 step by 171 MHz on average. One code spans about 660 MHz of Vctrl tuning, short of the 550 MHz of span less step that 50 MHz of margin at every corner needs, and the tuning_span row stands in signoff/pending. The tail sideband rejection is 5.63 dB (sideband -55.7 dBc with the filter, -50.1 dBc without) against 12 dB and stands in signoff/pending with its cause open (doc/failures.rst). output_power is met at every corner on the capacitance-only extraction (-5.06 dBm at slow_hot). The buffers hold their 8.7 mA design current within -9.8 % and +14.8 % at the four corners. The tank bench does not run at slow_cold. The phase-noise shares at every corner, the supply current when disabled and the other figures are in the datasheet, doc/datasheet.rst, whose table of electrical characteristics is generated from the run by doc/characteristics.py and whose plots come from doc/plots.py.

The crossings run outside CI from benches/crossings.toml. On commit dbe67b0, whose circuit and layout are those of the CI run, ss devices with bcs passives give a band margin of 18.7 MHz at code 7 and -5.60 dBm or more at every code and Vctrl inside 24.00 to 24.25 GHz (band_power), and ff devices with wcs passives give 118.1 MHz at code 1 with a largest terminal voltage of 1.598 V.

The drawn core is 78.9 um by 150.1 um, 11,837 um2, with zero DRC errors and an LVS match (signoff/tidlo_core.toml), and doc/layout.rst gives its floorplan, the resistance, loss and loop inductance of its wiring and each tank side's wiring capacitance. `make wiring` on commit 3002eb1, osc and wiring_loss with the core's resistance extracted, gave the figures below beside the capacitance-only ones of the clean-clone CI run of the same commit. The wiring adds 6.01 % of the tank's conductance at tt and 8.20 % at slow_hot once scaled for the metal at 105 C, against 5 %, and takes 24 % and 37 % of the pair's excess gain. The misses stand in signoff/pending as wiring_run. Its plot is doc/plots/tidlo_core_layout.png, made by `make plot`. The IP has no logic that acts during its run (the bank pins are static), so there is no logic bench or OpenROAD flow.

| Figure | tt, capacitance only | tt, with resistance | slow_hot, capacitance only | slow_hot, with resistance | Limit with resistance |
|---|---|---|---|---|---|
| frequency (GHz) | 24.081 | 23.975 (-0.44 %) | 23.848 | 23.740 | within 0.3 % at tt |
| tank amplitude per side (V) | 0.294 | 0.247 (-16 %) | 0.255 | 0.194 | within 5 % at tt, 0.2 V at slow_hot |
| output power (dBm) | -2.15 | -3.84 | -5.06 | -7.59 | -6 at slow_hot |
| tail current (mA) | 3.156 | 3.079 (-2.4 %) | 3.001 | 2.936 | within 3 % at tt |
| buffer current (mA) | 8.95 | 8.55 (-4.5 %) | 7.85 | 7.56 | within 3 % at tt |

The clean-clone `.ci/run` of 217e2af took 46 min 46 s on 8 cores with 316 min of user CPU, against the 30 min aim, which is missed and stands in signoff/pending. A second clean-clone run, of 10bb56a beside the project, gave the same figures in 55 min 7 s with 358 min of user CPU, most of the difference in the faults' runs (1021 s against 696 s). The clean-clone run of 3002eb1 beside the project took 55 min 22 s with 354 min of user CPU, while `make wiring` (four jobs) ran beside it for its first 20 min. On a 2-core machine 316 to 358 min would take about 160 to 180 min, over the 120 min limit; this is estimated from the CPU time, not run. The core has 74 RF fingers (8 pair, 32 varactor, 16 buffer and 18 bank-switch fingers). The CPU time of each bench in the run of 3002eb1, read from the benches' own cpu_s figures (in the run of 217e2af: tune 682 to 1091 s, about 143 min; noise_model 634 to 821 s; tuning_model 409 to 557 s):

| Bench | Runs | CPU a run | Total |
|---|---|---|---|
| tune | 4 corners, 6 samples | 846 to 1295 s | about 166 min |
| noise_model | 4 corners and tt in tidlo_core.toml | 753 to 891 s | about 68 min, without its fault's run (649 s) |
| tuning_model | 4 corners | 409 to 568 s | about 33 min |
| sideband, osc, tank | | not printed | |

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
