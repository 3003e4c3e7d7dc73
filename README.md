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

The schematic oscillates at every corner of the specification, at bank code 4 and Vctrl 0.6 V. Every figure below comes from the schematic with estimated wire loads and feed inductance (no layout is drawn yet), from `signoff run signoff/tidlo.toml` in a clean clone of the circuit as committed. `signoff sim signoff/tidlo.toml BENCH --corner CORNER` gave the same figures. Sign-off ends in SIGNOFF OPEN, not PASS, because of the rows in signoff/pending.

| Figure | tt | slow_hot | slow_cold | fast_cold | Limit | Bench |
|---|---|---|---|---|---|---|
| frequency (GHz) | 24.12 | 23.87 | 23.80 | 24.37 | 24.00 to 24.25 at tt | osc |
| start-up (ns) | 11.2 | 15.4 | 11.9 | 10.1 | 30 or less | osc |
| tank amplitude per side (V) | 0.309 | 0.234 | 0.297 | 0.327 | 0.2 or more | osc |
| envelope ripple (%) | 0.087 | 0.128 | 0.081 | 0.097 | 2 or less | osc |
| output power, weaker side (dBm) | -4.12 | -8.55 | -4.65 | -2.35 | -6 or more | osc |
| supply power (mW) | 21.8 | 16.7 | 18.3 | 26.4 | 32 or less at tt | osc |
| disabled supply current (uA) | 0.31 | 2.44 | 0.00 | 0.04 | | osc |
| band margin at the best code (MHz) | -119 (code 4) | -115 (code 3) | -108 (code 3) | -148 (code 6) | 0 or more | tune |
| largest terminal voltage (V) | 1.514 | 1.411 | 1.450 | 1.590 | 1.6 or less | tune |
| tail sideband rejection (dB) | 29.2 | | | | 12 or more at tt | sideband |

The output power at slow_hot and the tuning coverage miss the specification and stand in signoff/pending, with their attempts in doc/failures.rst. One code spans only about 350 MHz of Vctrl tuning at tt, so no code covers the 450 MHz window. The six mismatch samples at tt give band margins from -168 to -80 MHz. The runs behind the design review are in doc/design_review.rst. The tuning and noise models, the drawn core and the datasheet are not built yet, and signoff/pending lists them.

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
