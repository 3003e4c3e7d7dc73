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

The schematic oscillates at every corner of the specification, at bank code 4 and Vctrl 0.6 V. Every figure below comes from the schematic with estimated wire loads and feed inductance (no layout is drawn yet), from `signoff sim signoff/tidlo.toml BENCH --corner CORNER` on the circuit as committed.

| Figure | tt | slow_hot | slow_cold | fast_cold | Limit | Bench |
|---|---|---|---|---|---|---|
| frequency (GHz) | 24.12 | 23.87 | 23.80 | 24.37 | 24.00 to 24.25 at tt | osc |
| start-up (ns) | 11.2 | 15.4 | 11.9 | 10.1 | 30 or less | osc |
| tank amplitude per side (V) | 0.309 | 0.234 | 0.297 | 0.327 | 0.2 or more | osc |
| envelope ripple (%) | 0.087 | 0.128 | 0.081 | 0.097 | 2 or less | osc |
| output power, weaker side (dBm) | -4.12 | -8.55 | -4.65 | -2.35 | -6 or more | osc |
| supply power (mW) | 21.8 | 16.7 | 18.3 | 26.4 | 32 or less at tt | osc |
| disabled supply current (uA) | 0.31 | 2.44 | 0.00 | 0.04 | | osc |

The output power at slow_hot misses the specification and stands in signoff/pending, with its attempts in doc/failures.rst. The tuning, sideband and stress figures are in doc/design_review.rst with the runs that made them. The tuning and noise models, the drawn core and the datasheet are not built yet, and signoff/pending lists them.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, and ngspice with the IHP SG13G2 kit under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off.

Run the oscillator at typical and print its figures:

```
make setup osc
```

Set up and run the tests (pytest, then `signoff run` on every configuration in signoff/):

```
make setup test
```

## Files

| Path | Contents |
|---|---|
| circuits/ | hand-written SPICE, one block a file, and the lumped inductor models |
| benches/ | ngspice decks and the gm/ID characterisation deck; the command benches are tidlo/tune.py, tidlo/sideband.py and tidlo/tank.py |
| tidlo/ | raw-file reader, measurements, trim choice, gm/ID tables, osc figures, command benches |
| tests/ | pytest cases, with inputs in tests/cases/ |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | gm/ID tables, design review, failures |
