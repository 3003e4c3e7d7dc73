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

Every row below is judged on the drawn core, extracted with Magic (capacitance only) and simulated finger by finger with pre_layout=0 and rfmode=1 on the RF devices. The bias block stays schematic. The osc figures, the tt and fast_cold tune figures and the mismatch samples come from `make test` on this machine. The slow_hot and slow_cold tune figures and the sideband figure come from `signoff sim signoff/tidlo.toml BENCH --corner CORNER` after the last changes to the tune plateaus and the vsst feed, and the loaded Q from `signoff run signoff/tidlo_core.toml`. The final CI run is described below. Sign-off ends in SIGNOFF OPEN, not PASS, because of the rows in signoff/pending.

| Figure | tt | slow_hot | slow_cold | fast_cold | Limit | Bench |
|---|---|---|---|---|---|---|
| frequency at code 4, Vctrl 0.6 V (GHz) | 24.04 | 23.90 | 23.94 | 24.11 | 24.00 to 24.25 at tt | osc |
| start-up (ns) | 5.8 | 7.9 | 6.1 | 5.0 | 30 or less | osc |
| tank amplitude per side (V) | 0.269 | 0.231 | 0.256 | 0.286 | 0.2 or more | osc |
| envelope ripple (%) | 0.15 | 0.15 | 0.17 | 0.12 | 2 or less | osc |
| output power, weaker side (dBm) | -4.69 | -8.23 | -5.34 | -2.70 | -6 or more | osc |
| supply power (mW) | 17.95 | 13.40 | 14.88 | 22.24 | 32 or less at tt | osc |
| disabled supply current (uA) | 0.59 | 4.19 | 0.00 | 0.08 | | osc |
| band margin at the best code (MHz) | 130.6 (code 5) | 140.5 (code 3) | 135.5 (code 2) | 143.1 (code 6) | 0 or more | tune |
| largest terminal voltage (V) | 1.491 | 1.414 | 1.417 | 1.559 | 1.6 or less | tune |
| tail sideband rejection (dB) | 36.95 | | | | 12 or more at tt | sideband |
| smallest loaded Q, codes 0 to 7, Vctrl 0.1 to 1.1 V | 6.86 | 6.90 | | 6.70 | 6 or more (project row) | tank |

The six mismatch samples at tt give band margins from 126.3 to 140.1 MHz. The code step is 102 to 135 MHz and one code spans about 800 MHz of Vctrl tuning. The output power at slow_hot misses the specification and stands in signoff/pending with its attempts in doc/failures.rst. The tuning and noise models and the datasheet are not built yet, and signoff/pending lists them.

The drawn core is 228.8 um by 50.3 um, 11,510 um2, with zero DRC errors and an LVS match (signoff/tidlo_core.toml). Its plot is doc/plots/tidlo_core_layout.png, made by `make plot`. The schematic and the extracted core at tt are compared in doc/design_review.rst. The IP has no logic that acts during its run (the bank pins are static), so there is no logic bench or OpenROAD flow.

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
