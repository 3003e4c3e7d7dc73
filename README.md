# Tidlo

Tidlo is a 24 GHz LC voltage-controlled oscillator for the local-oscillator path of a short-range radar transceiver on IHP SG13G2. An NMOS cross-coupled sg13_lv pair drives a centre-tapped tank to VDD, tuned by inversion-mode PMOS varactors from vctrl and a three-bit cap_cmim bank. The tail noise at 2f0 is filtered by a cap_cmim capacitor across the tail device and an inductor to the pair's common source that resonates there at 2f0. Open-drain buffers drive 50 ohm per side.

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

Every row below is judged on the drawn core, extracted with Magic (capacitance only) and simulated finger by finger with pre_layout=0 and rfmode=1 on the RF devices. The bias block stays schematic. The figures come from `.ci/run` in a clean clone of this state, whose `signoff run signoff/tidlo.toml` ends in SIGNOFF OPEN, not PASS, because of the rows in signoff/pending, and whose `signoff run signoff/tidlo_core.toml` ends in SIGNOFF PASS.

| Figure | tt | slow_hot | slow_cold | fast_cold | Limit | Bench |
|---|---|---|---|---|---|---|
| frequency at code 4, Vctrl 0.6 V (GHz) | 24.035 | 23.895 | 23.936 | 24.108 | 24.00 to 24.25 at tt | osc |
| start-up (ns) | 5.8 | 7.9 | 6.1 | 5.0 | 30 or less | osc |
| tank amplitude per side (V) | 0.268 | 0.231 | 0.256 | 0.286 | 0.2 or more | osc |
| envelope ripple (%) | 0.14 | 0.17 | 0.13 | 0.13 | 2 or less | osc |
| output power, weaker side (dBm) | -4.70 | -8.24 | -5.36 | -2.72 | -6 or more | osc |
| supply power (mW) | 17.95 | 13.40 | 14.88 | 22.24 | 32 or less at tt | osc |
| disabled supply current (uA) | 0.59 | 4.19 | 0.00 | 0.08 | | osc |
| band margin at the best code (MHz) | 124.4 (code 5) | 143.8 (code 3) | 142.0 (code 2) | 135.5 (code 6) | 0 or more | tune |
| code step (MHz) | 118.6 | 135.3 | 134.7 | 102.1 | | tune |
| largest terminal voltage (V) | 1.490 | 1.413 | 1.416 | 1.558 | 1.6 or less | tune |
| tail sideband rejection (dB) | 36.95 | | | | 12 or more at tt | sideband |
| smallest loaded Q, codes 0 to 7, Vctrl 0.1 to 1.1 V | 6.86 | 6.90 | | 6.70 | 6 or more (project row) | tank |

The six mismatch samples at tt give band margins from 123.5 to 138.5 MHz at codes 4 and 5. One code spans about 800 MHz of Vctrl tuning. The output power at slow_hot misses the specification and stands in signoff/pending with its attempts in doc/failures.rst. The tuning and noise models and the datasheet are not built yet, and signoff/pending lists them. Both planted faults are caught (an LVS fault in the layout script and a mistyped tank-coil resistance caught by the loaded-Q row).

The drawn core is 228.8 um by 50.3 um, 11,510 um2, with zero DRC errors and an LVS match (signoff/tidlo_core.toml). Its plot is doc/plots/tidlo_core_layout.png, made by `make plot`. The IP has no logic that acts during its run (the bank pins are static), so there is no logic bench or OpenROAD flow.

The clean-clone `.ci/run` took 34 min 0 s on 8 cores with 207 min of user CPU, which misses the 30 min aim. The tune bench took 710 to 1150 s of CPU a run (ten runs), the osc bench about 8 min a corner, the sideband bench two chains of about 16 min side by side, and the tank bench about 30 s a corner. The runs behind the design review, the crossings and the CPU budget are in doc/design_review.rst.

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

`make gds` draws the core into build/gds/tidlo_core.gds, `make plot` redraws its picture, and `make varactor` remakes the varactor and bank-unit tables in doc/varactor.rst. The crossings of the corners (fast and hot at low supply, and slow or fast devices with the other passives) run outside CI, for example `signoff sim benches/crossings.toml osc --corner fast_hot_low`.

## Files

| Path | Contents |
|---|---|
| circuits/ | hand-written SPICE, one block a file, and the lumped inductor models |
| layout/ | the core's layout script (gdstk and the kit's PCells) and its plot |
| benches/ | ngspice decks, the gm/ID characterisation deck and the crossings configuration; the command benches are tidlo/tune.py, tidlo/sideband.py and tidlo/tank.py |
| tidlo/ | netlist and raw-file readers, measurements, trim choice, gm/ID and varactor tables, osc figures, command benches |
| tests/ | pytest cases with inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | gm/ID and varactor tables, design review, failures, plots |
