Layout of the core
==================

The core, tidlo_core, is drawn by layout/tidlo_core.py from the kit's PCells
and gdstk wiring into build/gds/tidlo_core.gds (``make gds``, and ``make plot``
for doc/plots/tidlo_core_layout.png). It measures 78.9 um by 150.1 um, an
area of 11,837 um2 against the 20,000 um2 of the core_area row. Every size
comes from the SIZES table at the head of the script, and the pair's
interdigitation pattern is computed from its finger count. The picture in
doc/plots/tidlo_core_layout.png was made by ``make plot`` at commit 3409d06.

Floorplan
---------

The tank is carried by two TopMetal2 rails, tank_p on the left and tank_n on
the right of the vertical axis, 4.8 um wide and 2.2 um apart. Each tank
capacitor keeps its TopVia2 array, and a TopMetal2 tab joins that array to
its rail, so that TopMetal2 covers 995 um2 a side instead of the 3,500 um2 of
the earlier 23.4 um plates. The tank pins are on the rails' lower ends,
beside the pair, with the two pins 7 um apart for the coil's leads.

The cross-coupled pair sits at the lower end of the rails and reaches them
through two TopMetal1 columns, which also join the top plates of the varactor
coupling capacitors. Above the pair, in this order along the axis, are the
varactor halves side by side with their coupling capacitors outboard, the
fixed capacitor across the gap, the two buffers side by side on one source
strap with their coupling capacitors outboard, the two neutralizing
capacitors (XCnp, XCnn) above the buffers, and the seven bank units, each
straddling the gap with its switch on the axis. The four MSB units, nearest
the buffers, have three switch fingers and the three others two, on the same
row pitch. Each unit's inverter stands 1 um left of the end of its gate
resistor, with its substrate tap beside it, which puts the tap 18.9 um (two
fingers) and 19.1 um (three fingers) from the far edge of the switch's
N+Activ, inside the 20 um of the kit's latch-up rule LU.b.

The pair's fingers follow a pattern whose left half is the one nearest to
common centroid and whose right half is its mirror with the two devices
swapped (ABBABAAB for four fingers a side). With an even count a side the
centroids coincide. With an odd count they cannot in one row, and five a
side leaves the centroids 0.1 finger pitch apart. The gates run on a Metal1
bus (tank_n's fingers) and a Metal2 bus (tank_p's fingers) into the two
columns, which also take the drain buses. Each gate pad has two rows of three
contacts. A substrate tap stands on either side of the pair, which lies beyond
latch-up reach of the tail's tap. The two drain risers that face each other
across the axis stand 0.25 um apart, since M3.e asks 0.24 um beside a Metal3
line wider than 0.39 um.

Each varactor row and each buffer has its gate bar under three rows of
contacts, doubled on Metal2 into a via column, and joined to a solid Metal1 to
Metal5 column 6 um wide under its coupling capacitor's bottom plate. The two
varactor rows of a half share one column. Each varactor row's vctrl bar
(Metal2 and Metal3) crosses the axis to the same row of the other half, so
the differential varactor current does not travel to the top strap. The bank
units' switch straps rise to their capacitors' bottom plates through via
stacks as large as the capacitors.

Each neutralizing capacitor sits above the buffer whose gate it serves, with
its bottom plate joined on Metal5 to that buffer's coupling capacitor and gate
resistor. Its top plate drops through TopVia1 to a Metal4 line that crosses
the axis to the other buffer's drain bar. The two lines run 0.3 um apart at
different heights, so each output's crossing has the same length and layers.

The tail sits below the pair on the axis. Its sources are strapped on Metal1
and Metal2 straight under the bottom plate of the 2f0 capacitor XCt, which
sits beside it, and the tail's drain bus and the capacitor's top plate run on
Metal3 to TopMetal1 over that strap. The sources therefore form the vsst port.
XCvc sits on the other side of the tail. s leaves the pair down the axis on
TopMetal2, and s, x and vsst are pinned on the lower edge. The DC pins (vdd,
vctrl, vbuf, b2, b1, b0) are lanes on the left edge, and vss is pinned on the
buffers' source strap, which carries almost all of the core's ground current.

The core is mirror-symmetric about the axis in its tank rails, pair,
varactors, fixed capacitor, buffers and the LSB units' bank switches. The MSB
units' three-finger switches are centred on the axis, but their source and
drain strips alternate from da on the left to db on the right. The bank's inverters
and gate resistors, the DC lanes, the tail's two neighbours (XCt and XCvc)
and the fixed capacitor's own plate are not.

DC paths
--------

Sheet resistances are the kit's typical values (Metal1 0.110, Metal2 to
Metal5 0.088, TopMetal1 0.018, TopMetal2 0.011 ohm per square) and vias are
counted as Magic counts them (see Wiring loss). Current-density limits are those of the kit's technology
LEF (Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, Via1 to
Via4 0.4 mA a via). The drops from the finger terminals are solved on the
resistance extraction of the wiring_loss run at tt (commit c7ec323), with
each finger's share of the current injected at its source terminal and the
pin held.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 16 16

   * - Path
     - Current (mA)
     - Budget (mV)
     - Drop, worst finger (mV)
     - Drop, mean (mV)
   * - tail source terminals to the vsst pin
     - 2.75
     - 2
     - 1.79
     - 1.67
   * - buffer source terminals to the vss pin, both buffers on
     - 17.4
     - 2
     - 5.81
     - 5.05
   * - buffer source terminals to the vss pin, one buffer alone
     - 8.7
     - 2
     - 5.74
     - 4.99

The tail's return meets the budget. The buffers' does not, and the redraw did
not change it. Each inner source strip of a buffer serves two fingers
(2.2 mA) through its 17 contacts (1.0 ohm), which alone drops 2.2 mV, and the
same strip (Metal1 to Metal4, 0.26 um) is rated 1.8 mA. Drawing each buffer
as four two-finger devices with their own source strips (S D S) would halve
the current a strip without adding a drain strip.

The straps themselves are as before: the vsst strap (Metal1 and Metal2,
1.6 um) and its 111 vias a level drop 1.26 mV up to the capacitor's plate,
the buffers' source strap (Metal1 and Metal2, 3.0 um) 0.48 mV to the vss
pin, and the vdd, vctrl, vbuf and bit lanes carry no more than leakage. The
vctrl path between the varactor halves is now the row bars themselves, 2.4 um
across the axis on Metal2 and Metal3.

RF loops
--------

The loop inductance along the rails is taken as that of coplanar strips,
0.64 pH/um for two 4.8 um rails 2.2 um apart, over the Manhattan path from
the top of the pair's drain columns to the centre of each capacitor. The
crossing of the axis at device level (through the gates, the vctrl bars, the
source strap or the bank switch) adds about 0.3 pH/um. A branch of
capacitance C behind a loop L looks like C / (1 - w^2 L C), and its shift is
converted to frequency through its share of the tank capacitance.

The tank capacitance is taken from the coil and the frequency as
C = 1 / (w^2 L). With 221 pH of coil and feeds (185 pH coil, two 18 pH feeds)
at 24.635 GHz, the capacitance-only osc at tt (code 4, Vctrl 0.6 V,
``signoff sim signoff/tidlo.toml osc --corner tt`` at commit c7ec323), it
comes to 189 fF differential. The branch capacitances are differential:
34 fF for the varactors at Vctrl 0.6 V, 30 fF for the buffer branches (14 um
coupling capacitor in series with the gate), 4.3 fF for XCfix and 5.9 fF for
each bank unit that is switched on. The neutralizing capacitors hang between
a buffer's gate and the other buffer's drain, not on the tank, and are
counted with the buffer branches.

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
     - 16.5
     - 11.2
     - 13.9
     - 1.13
     - -0.102
   * - buffer branches (XCbp, XCbn) through the source strap
     - 33.0
     - 13.6
     - 25.2
     - 1.81
     - -0.144
   * - fixed capacitor XCfix
     - 22.6
     - 7.5
     - 16.7
     - 0.17
     - -0.002
   * - bank unit 1 (Xbit2a)
     - 47.4
     - 5.3
     - 31.9
     - 0.45
     - -0.007
   * - bank unit 2 (Xbit2b)
     - 56.0
     - 5.3
     - 37.4
     - 0.53
     - -0.008
   * - bank unit 3 (Xbit2c)
     - 64.6
     - 5.3
     - 43.0
     - 0.61
     - -0.009
   * - bank unit 4 (Xbit2d)
     - 73.2
     - 5.3
     - 48.5
     - 0.68
     - -0.011
   * - bank unit 5 (Xbit1a)
     - 81.8
     - 5.3
     - 54.0
     - 0.76
     - -0.012
   * - bank unit 6 (Xbit1b)
     - 90.4
     - 5.3
     - 59.5
     - 0.84
     - -0.013
   * - bank unit 7 (Xbit0)
     - 99.0
     - 5.3
     - 65.0
     - 0.92
     - -0.014
   * - total at code 7
     -
     -
     -
     -
     - -0.32
   * - 2f0 return (x to XCt to the tail's sources)
     - 10
     -
     - 6
     -
     -

The summed shift is 0.32 % at code 7 and 0.28 % at code 4, within the 0.5 %
that the frequency plan allows. The 4.8 um rails raise the inductance per um
from the 0.59 pH/um counted for the plates, and the buffers and bank units
moved 0.8 um up for the taller gate contact rows, so the sum grew from 0.29 %.
The bank units stand 47 to 99 um of rail from the pair's drains and the
buffer capacitors 33 um, because every unit straddles the gap above the
varactors and buffers.

The 2f0 return runs 10 um from the tail's drains to XCt with the x bus
(Metal3 and Metal4) 2 um beside the vsst strap, about 6 pH, as before. At
48.25 GHz that is +j1.8 ohm against the capacitor's -j1.70 ohm, so the shunt
stays near its series resonance. The top's feeds (circuits/tidlo.spice) take
0.5 pH per drawn um plus 15 pH from the core edge: 18 pH for each tank pin,
now 5 um of rail and tab from the pair's drain columns, and unchanged 35 pH
on s, 24 pH on x and 10 pH on vsst. The vsst return was not shortened in
this drawing.

Wiring loss
-----------

A wire resistance R in series with a branch of capacitance C costs about
R (w C)^2, so the vias and contacts of the capacitive branches dominate.
Magic counts 9 ohm a cut of Via1 to Via4, 17 ohm a diffusion contact, 15 ohm
a poly contact, 2.2 ohm a TopVia1 and 1.1 ohm a TopVia2 cut, and an array of
N cuts as 1/N of one. The table gives each net's share of the tank's differential conductance at 24.125 GHz from the
wiring_loss bench of benches/wiring.toml (code 4, Vctrl 0.6 V), which shorts the extracted
resistors of one net at a time, first with the pair's gain removed as in the tank bench and then
with the pair whole. The last column is the pair's part, the second share less the first. The runs
are ``make wiring`` at commit 3002eb1 (tt and slow_hot). The slow_hot column is scaled by 1.30 for
the aluminium's resistance at 105 C. Shares below 0.001 mS are left out.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 18 18

   * - Net
     - tt (mS)
     - slow_hot (mS)
     - slow_hot x 1.30 (mS)
     - pair's part, tt (mS)
   * - tank_p
     - 0.0468
     - 0.0476
     - 0.0619
     - 0.0267
   * - tank_n
     - 0.0697
     - 0.0703
     - 0.0914
     - 0.0380
   * - gbp (buffer gate)
     - 0.0186
     - 0.0182
     - 0.0237
     - 0.0000
   * - gbn (buffer gate)
     - 0.0183
     - 0.0179
     - 0.0232
     - -0.0000
   * - gvp (varactor gate)
     - 0.0127
     - 0.0120
     - 0.0156
     - 0.0000
   * - gvn (varactor gate)
     - 0.0127
     - 0.0120
     - 0.0156
     - 0.0000
   * - vctrl
     - 0.0121
     - 0.0113
     - 0.0147
     - 0.0000
   * - outp
     - 0.0097
     - 0.0099
     - 0.0129
     - -0.0000
   * - outn
     - 0.0089
     - 0.0093
     - 0.0121
     - 0.0000
   * - s
     - -0.0027
     - -0.0021
     - -0.0028
     - 0.0554
   * - vsst
     - -0.0028
     - -0.0020
     - -0.0026
     - 0.0524
   * - x
     - -0.0003
     - -0.0003
     - -0.0004
     - 0.0064
   * - vss
     - 0.0008
     - 0.0050
     - 0.0064
     - -0.0026
   * - Xbit2a to Xbit2d (switched on), together
     - 0.0162
     - 0.0190
     - 0.0248
     - 0.0000
   * - all wiring
     - 0.2198
     - 0.2279
     - 0.2962
     - 0.1763
   * - tank without wiring
     - 3.6596
     - 3.6093
     -
     -
   * - share of the tank
     - 6.01 %
     - 6.31 %
     - 8.20 %
     -

The wiring adds 6.01 % of the tank's conductance at tt and 8.20 % at slow_hot once scaled,
against the 5 % budget. The drawing of commit c7ec323, with the 6 um buffers and 14 um coupling
capacitors of that commit, gave 4.66 % at tt and 6.39 % scaled at slow_hot, and the drawing of
commit 49648c7, before the redraw, 8.56 % at tt. The gain came from the contact rows and 6 um via
columns under the varactor and buffer gates (0.039 to 0.014 mS for each buffer gate, 0.037 to
0.010 mS for each varactor gate), the vctrl bars across the axis (0.029 to 0.012 mS) and the bank
units' via stacks (0.011 to 0.005 mS a unit that is switched on). Since then the 7 um buffers and
the twelve-finger tail raised tank_n's share from 0.044 to 0.070 mS and tank_p's from 0.043 to
0.047 mS. The cause of that asymmetry was not found.

With the pair whole the wiring takes 24 % of the pair's excess gain at tt (-1.286 mS of net
conductance with the wiring against -1.683 mS without) and 37 % at slow_hot (-0.616 against
-0.981 mS). Of the 0.396 mS lost at tt, 0.176 mS is the pair's own, in the resistance of s and vsst
(0.055 and 0.052 mS) and of the pair's fingers on the tank nets (0.065 mS). The wiring's resistive
shift of the tank's resonance is +0.05 %.

The largest share left is the pair itself. In the resistance extraction the
pair's drain terminals lie 4.3 to 5.5 ohm from the tank pin and its gate
terminals 3.8 to 5.0 ohm, in the six gate contacts (2.5 ohm a finger), the
Via1 and Via2 columns on the 0.26 um strips, the six Via3 cuts at each drain
bus and the Metal1 gate bus. Larger gate pads with twelve contacts, taller
gate buses and wider drain risers cut those resistances by a third but gave
no net gain, because the added coupling between the pads, buses and risers
lowered the resonance by 320 MHz and the loss by only 0.07 %.

With the resistance extracted the oscillator loses more than these shares
suggest, since the bench removes the pair's gain. The osc bench at tt
(code 4, Vctrl 0.6 V) on the drawing of commit f8b5600, with the 23 pH feeds
of that commit, gave the figures below (``signoff sim benches/wiring.toml osc
--corner tt`` against ``signoff sim signoff/tidlo.toml osc --corner tt``).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Capacitance only
     - With resistance
     - Change
     - Limit
   * - frequency (GHz)
     - 24.117
     - 24.023
     - -0.39 %
     - 0.3 %
   * - swing (V)
     - 0.269
     - 0.228
     - -15.3 %
     - 5 %
   * - tail current (mA)
     - 2.899
     - 2.832
     - -2.3 %
     - 3 %
   * - buffer current (mA)
     - 8.687
     - 8.367
     - -3.7 %
     - 3 %
   * - output power (dBm)
     - -3.30
     - -4.94
     - -1.64 dB
     -

At slow_hot the same bench with resistance, on the drawing of commit c7ec323
with the 18 pH feeds (``signoff sim benches/wiring.toml osc --corner
slow_hot``), gave 24.281 GHz, 0.137 V of swing, -11.15 dBm a side, 13.2 ns of
start-up, 1.49 % of ripple and 7.43 mA a buffer. That is short of the
0.2 V and -6 dBm that the wiring run is held to, and hardly better than the
0.134 V and -11.26 dBm of the earlier drawing, although the bench's share
fell from 8.6 to 4.7 % at tt. Most of the swing that the resistance costs is
therefore lost outside the capacitive branches that the wiring_loss bench
measures. The capacitance-only osc at slow_hot was not run on this drawing.

On the final circuit (commit 3002eb1, with the 190 pH coil, 5 um bank bias resistors,
three-finger MSB switches and twelve 17 um tail fingers) ``make wiring`` gave 23.975 GHz,
0.247 V, -3.84 dBm, 3.079 mA of tail current and 8.55 mA a buffer at tt, and 23.740 GHz,
0.194 V, -7.59 dBm, 10.6 ns of start-up and 7.56 mA a buffer at slow_hot. Against the
capacitance-only figures of the clean-clone CI run of the same commit (24.081 GHz, 0.294 V, 3.156 mA and 8.95 mA at tt,
0.255 V and -5.06 dBm at slow_hot) the frequency moves by -0.44 %, the swing by -16 %, the tail
current by -2.4 % and the buffer current by -4.5 % at tt. Only the tail current is within its
limit, and slow_hot stays short of 0.2 V and -6 dBm.

Wiring capacitance
------------------

The table lists each tank side's extracted wiring capacitance to every other
net, from ``signoff extract signoff/tidlo_core.toml tidlo_core`` (capacitance
only) at commit f8b5600, beside the same count of the earlier drawing with
23.4 um plates (commit 49648c7). The ten bank nets of a side (its switch
plate, bitb and gate in each unit) are summed.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Net
     - tank_p, 23.4 um plates (fF)
     - tank_p, rails (fF)
     - tank_n, 23.4 um plates (fF)
     - tank_n, rails (fF)
   * - s
     - 20.67
     - 20.66
     - 22.12
     - 22.12
   * - vss
     - 21.28
     - 17.17
     - 21.90
     - 17.53
   * - other tank side
     - 15.89
     - 15.94
     - 15.89
     - 15.94
   * - own varactor gate
     - 2.60
     - 2.72
     - 2.89
     - 3.08
   * - other varactor gate
     - 0.05
     - 0.07
     - 0.26
     - 0.38
   * - own buffer gate
     - 2.01
     - 1.72
     - 2.03
     - 1.74
   * - other buffer gate
     - 0.02
     - 0.02
     - 0.03
     - 0.04
   * - outp
     - 0.61
     - 0.56
     - 0.23
     - 0.23
   * - outn
     - 0.22
     - 0.22
     - 0.61
     - 0.57
   * - vctrl
     - 0.72
     - 0.70
     - 0.80
     - 0.84
   * - vdd
     - 0.48
     - 0.23
     - 0.21
     - 0.22
   * - vtail
     - 0.43
     - 0.43
     - 0.56
     - 0.56
   * - vbuf
     - 0.12
     - 0.09
     - 0.95
     - 0.93
   * - vsst
     - 0.02
     - 0.02
     - 0.54
     - 0.50
   * - x
     - 0.02
     - 0.02
     - 0.47
     - 0.44
   * - bank units (sum)
     - 5.00
     - 3.35
     - 4.58
     - 3.28
   * - b0, b1, b2
     - 0.56
     - 0.00
     - 0.00
     - 0.00
   * - unconnected pieces
     - 0.32
     - 0.11
     - 0.21
     - 0.07
   * - total
     - 71.01
     - 64.04
     - 74.28
     - 68.45

To the differential mode, the coupling between the sides counts in full and
the rest by half, so the wiring adds 41.1 fF to the tank against
44.3 fF before. The rails removed 7 fF a side to vss. The gate
columns under the coupling capacitors added capacitance on the varactor and
buffer gates, which took back about 180 MHz of the 226 MHz that the rails
gave to the wiring_loss bench's resonance. Most of what is left lies in the
pair, where each finger's source and drain straps (Metal1 to Metal3, and
Metal4 on the source) run 0.25 um apart for 7 um. Drain straps on Metal1 and
Metal2 only, with Metal3 from the top of the finger, removed 5.5 fF a side
and raised the resonance by 0.85 %, but raised the wiring's share at tt from
4.66 to 6.00 % (drain terminals 9 ohm from the pin instead of 5), so the
drawing keeps Metal3 along the drains.

The wiring capacitance on s is 51.8 fF, as before the redraw, since the
pair's source straps, the s bus and the axis line to the pin are unchanged.
The 2f0 filter inductor therefore needs no retrim.
