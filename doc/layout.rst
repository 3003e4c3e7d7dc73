Layout of the core
==================

The core, tidlo_core, is drawn by layout/tidlo_core.py from the kit's PCells
and gdstk wiring into build/gds/tidlo_core.gds (``make gds``, and ``make plot``
for doc/plots/tidlo_core_layout.png). It measures 78.9 um by 148.0 um, an
area of 11,677 um2 against the 20,000 um2 of the core_area row.

Floorplan
---------

The tank is carried by two TopMetal2 plates, tank_p on the left and tank_n on
the right of the vertical axis, 23.4 um wide and 2.2 um apart. Every tank
capacitor sits directly under its plate and climbs to it through TopVia2, so
that each RF loop closes between the two plates next to where it hangs. The
cross-coupled pair sits at the lower end of the plates and reaches them
through two TopMetal1 columns, which also join the top plates of the varactor
coupling capacitors. Above the pair, in this order along the axis, are the
varactor halves side by side with their coupling capacitors outboard, the
fixed capacitor across the gap, the two buffers side by side on one source
strap with their coupling capacitors outboard, the two neutralizing
capacitors (XCnp, XCnn) above the buffers, and the seven bank units, each
straddling the gap with its switch on the axis.

Each neutralizing capacitor sits above the buffer whose gate it serves, with
its bottom plate joined on Metal5 to that buffer's coupling capacitor and gate
resistor. Its top plate drops through TopVia1 to a Metal4 line that crosses
the axis to the other buffer's drain bar. The two lines run 0.3 um apart at
different heights, so each output's crossing has the same length and layers,
and they stay on Metal4, well below the tank plates.

The pair's gates run on a Metal1 bus (tank_n's fingers) and a Metal2 bus
(tank_p's fingers) into two solid columns of Metal1 to TopMetal1, one under
each plate, which also take the drain buses. Each gate pad has two rows of
three contacts. A substrate tap stands beside the pair, since the pair lies
beyond latch-up reach of the tail's tap. The tank pins are the outer
lower corners of the plates, beside the pair.

The tail sits below the pair on the axis. Its sources are strapped on Metal1
and Metal2 straight under the bottom plate of the 2f0 capacitor XCt, which
sits beside it, and the tail's drain bus and the capacitor's top plate run on
Metal3 to TopMetal1 over that strap. The sources therefore form the vsst port.
XCvc sits on the other side of the tail. s leaves the pair down the axis on
TopMetal2, and s, x and vsst are pinned on the lower edge. The DC pins (vdd,
vctrl, vbuf, b2, b1, b0) are lanes on the left edge, and vss is pinned on the
buffers' source strap, which carries almost all of the core's ground current.

The core is mirror-symmetric about the axis in its tank plates, pair,
varactors, fixed capacitor, buffers and bank switches. The bank's inverters
and gate resistors, the DC lanes, the tail's two neighbours (XCt and XCvc)
and the fixed capacitor's own plate are not.

The vias dominate the wiring resistance. The kit's extraction counts 9 ohm
for each of Via1 to Via4, 2.2 ohm for TopVia1 and 1.1 ohm for TopVia2, so
every RF connection is drawn with via arrays: six gate contacts and four
Via1 a pair finger, Metal2 and Metal3 along every pair finger and Metal4 along
its source, gate bars of the varactors and buffers doubled on Metal2 into via
columns as tall as the device, and the buffer and tail source strips on
Metal1 to Metal4.

DC paths
--------

Sheet resistances are the kit's typical values (Metal1 0.110, Metal2 to
Metal5 0.088, TopMetal1 0.018, TopMetal2 0.011 ohm per square) and vias are
counted as above. Where a strap collects current along its length, half that
length is counted. Current-density limits are those of the kit's technology
LEF (Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, Via1 to
Via4 0.4 mA a via).

.. list-table::
   :header-rows: 1
   :widths: 26 14 9 9 9 9 9 15

   * - Path
     - Layer
     - Width (um)
     - Length (um)
     - Squares
     - R (ohm)
     - Current (mA)
     - Drop (mV)
   * - tail sources to the capacitor's plate (vsst strap)
     - Metal1 and Metal2
     - 1.6
     - 7
     - 4.4
     - 0.21
     - 2.75
     - 0.59
   * - vsst strap up to the plate, 111 vias a level
     - Via1 to Via4
     - 18 x 1.6
     - 
     - 
     - 0.24
     - 2.75
     - 0.67
   * - capacitor plate to the vsst pin
     - Metal5
     - 37.2
     - 19
     - 0.51
     - 0.045
     - 2.75
     - 0.12
   * - buffers' source strap to the vss pin (each half)
     - Metal1 and Metal2
     - 3.0
     - 3.4
     - 1.13
     - 0.055
     - 8.7
     - 0.48
   * - tail fingers to the vsst pin, extracted
     - Metal1 to Metal5
     - 
     - 
     - 
     - 0.60
     - 2.75
     - 1.65
   * - buffer fingers to the vss pin (each half), extracted
     - Metal1 to Metal4
     - 
     - 
     - 
     - 0.46
     - 8.7
     - 4.0
   * - vdd lane and well tie line
     - Metal3, Metal4
     - 0.8, 0.6
     - 90, 32
     - 166
     - 14.6
     - leakage
     - < 0.02
   * - vctrl between the varactor halves
     - Metal3
     - 2.0
     - 6.8
     - 3.4
     - 0.30
     - 0
     - 0
   * - vctrl to XCvc and the pin
     - Metal4
     - 1.0
     - 90
     - 90
     - 7.9
     - 0
     - 0
   * - vbuf line and drops to the bias resistors
     - Metal4, Metal3
     - 1.0, 0.3
     - 39, 18
     - 99
     - 8.7
     - 0
     - 0
   * - b2, b1, b0 lanes
     - Metal3
     - 0.3
     - 60
     - 200
     - 17.6
     - 0
     - 0
   * - outp, outn drain bars (pin at the centre)
     - Metal3 and Metal4
     - 1.2
     - 2.2
     - 1.8
     - 0.08
     - 8
     - 0.3

The straps alone drop 1.38 mV on the tail's return and 0.48 mV on the
buffers'. The two extracted rows take the shared resistance from every source
terminal of the tail, or of one buffer, to its pin in the resistance
extraction of the wiring run (osc at tt with ``parasitics = "rc"``, run of
commit 2701746), which counts the finger straps, contacts and vias as well.
The tail's return is within the 2 mV budget with 1.65 mV, and the top's feed
to vss adds 0.11 mV. The buffers' return is not: 4.0 mV a side, most of it in
the fingers themselves, which the wiring run shows as 4 % less buffer
current. The vctrl strap between the halves, with its via
arrays (18 Via2 a row) and the two Metal3 risers, comes to about 1.2 ohm
against the 2 ohm budget. The current density is met on every strap above,
but not on the buffers' own finger straps: each 0.26 um source or drain strip
(Metal1 to Metal3, 1.3 mA) carries up to 2 mA at its end.

RF loops
--------

Loop inductance along the plates is taken as (mu0/pi) ln(d/g) per length,
0.59 pH/um for two 23.4 um plates 2.2 um apart and 3 um thick, along the
plate from the top of the pair's drain columns to the centre of each
capacitor. The crossing of the axis at device level (through the gates, the
vctrl strap, the source strap or the bank switch) adds about 0.3 pH/um. A
branch of capacitance C behind a loop L looks like C / (1 - w^2 L C), and its
shift is converted to frequency through its share of the tank capacitance.

The tank capacitance is taken from the coil and the frequency as
C = 1 / (w^2 L). With 231 pH of coil and feeds (185 pH coil, two 23 pH feeds)
at 24.084 GHz, the capacitance-only osc at tt (code 4, Vctrl 0.6 V, run of
commit 3891acf), it comes to 189 fF differential. The branch capacitances are
differential: 34 fF for the varactors at Vctrl 0.6 V, 30 fF for the buffer
branches (14 um coupling capacitor in series with the gate), 4.3 fF for XCfix
and 5.9 fF for each bank unit that is switched on. The neutralizing
capacitors hang between a buffer's gate and the other buffer's drain, not on
the tank, and are counted with the buffer branches.

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 12 12

   * - Branch
     - Run (um)
     - Crossing (um)
     - L (pH)
     - C gain (%)
     - Shift (%)
   * - varactors (XCvp, XCvn) through vctrl
     - 16.7
     - 13.6
     - 13.9
     - 1.10
     - -0.099
   * - buffer branches (XCbp, XCbn) through the source strap
     - 32.2
     - 13.6
     - 23.1
     - 1.61
     - -0.128
   * - fixed capacitor XCfix
     - 21.7
     - 7.5
     - 15.1
     - 0.15
     - -0.002
   * - bank unit 1 (Xbit2a)
     - 46.6
     - 5.3
     - 29.1
     - 0.39
     - -0.006
   * - bank unit 2 (Xbit2b)
     - 55.2
     - 5.3
     - 34.1
     - 0.46
     - -0.007
   * - bank unit 3 (Xbit2c)
     - 63.8
     - 5.3
     - 39.2
     - 0.53
     - -0.008
   * - bank unit 4 (Xbit2d)
     - 72.4
     - 5.3
     - 44.3
     - 0.60
     - -0.009
   * - bank unit 5 (Xbit1a)
     - 81.0
     - 5.3
     - 49.4
     - 0.67
     - -0.010
   * - bank unit 6 (Xbit1b)
     - 89.6
     - 5.3
     - 54.4
     - 0.74
     - -0.012
   * - bank unit 7 (Xbit0)
     - 98.2
     - 5.3
     - 59.5
     - 0.81
     - -0.013
   * - total at code 7
     - 
     - 
     - 
     - 
     - -0.29
   * - 2f0 return (x to XCt to the tail's sources)
     - 10
     - 
     - 6
     - 
     - 

The summed shift is 0.29 % at code 7 and 0.26 % at code 4, within the 0.5 %
that the frequency plan allows. The tank coil is chosen so that the
capacitance-only frequency at code 4 and Vctrl 0.6 V is 24.035 GHz raised by
the 0.26 % of code 4, 24.097 GHz. It gives 24.084 GHz, so the drawn silicon is
expected near 24.022 GHz.

The bank units stand 47 to 98 um of plate from the pair's drains and the
buffer capacitors 32 um, beyond the 25 um aimed at, because every unit has to
straddle the gap on the axis above the varactors and buffers.

The 2f0 return runs 10 um from the tail's drains to the capacitor with the x
bus (Metal3 and Metal4) 2 um beside the vsst strap, about 6 pH. At 48.25 GHz
that is +j1.8 ohm against the capacitor's -j1.70 ohm, so the shunt stays near
its series resonance.
