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

## Status

The first transistor cut is in circuits/ and does not oscillate yet. The RF variant of the kit's MOS model (rfmode=1) takes away the negative conductance of the pair at 24 GHz (doc/failures.rst). Every specification row is therefore open and listed in signoff/pending, which CI prints.

| Figure | Value | Source |
|---|---|---|
| tail current, tt | 3.14 mA | schematic, operating point of the osc bench circuit |
| buffer current, tt | 4.25 mA per side | schematic, same operating point |
| pair gm, tt | 12.5 mS per device | schematic, same operating point |
| oscillation | none at tt | schematic, osc bench at tt (`make osc`) |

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
| benches/ | ngspice decks and the gm/ID characterisation deck |
| tidlo/ | raw-file reader, measurements, trim choice, gm/ID tables, osc figures |
| tests/ | pytest cases, with inputs in tests/cases/ |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | gm/ID tables, design review, failures |
