Tidlo datasheet
===============

Tidlo is a 24 GHz LC voltage-controlled oscillator IP for the local-oscillator path of a short-range radar transceiver on IHP SG13G2. It tunes over 24.00 to 24.25 GHz with one analog control (vctrl) and a static three-bit capacitor bank, and drives a differential output into 50 ohm per side.

An NMOS cross-coupled pair of sg13_lv devices sits on a centre-tapped tank to vdd. Inversion-mode PMOS varactors, coupled to the tank through cap_cmim capacitors, tune it from vctrl, and a bank of switched cap_cmim capacitors moves it in steps of about 135 to 200 MHz, with a smaller step of about 50 MHz from code 3 to code 4. The tail current comes from a long-channel NMOS mirror. Its noise near 2f0 is kept out of the pair by a 2f0 filter, a cap_cmim capacitor from the tail drain to ground and an inductor from that node to the pair's common source, which resonates with the source capacitance at 2f0. Open-drain NMOS buffers, AC coupled to the tank, drive the outputs. Each buffer's gate is neutralized by a small capacitor to the other buffer's drain, so that the drain swing on the pad does not load the tank through Cgd, and the buffers are biased from a replica of one buffer finger for 8.7 mA a side.

The drawn part of the IP is the core (tidlo_core). The bias block is not drawn and is simulated from its schematic. The tank and filter inductors are lumped models with a Q of 12 at 24 GHz and 8 at 48 GHz, with estimated feed-wire inductance, and are not drawn.

Block diagram
-------------

::

                            vdd
                             | centre tap
                  tidlo_ltank (model, Q 12)
                    tank_p       tank_n
    +------------------ tidlo_core (drawn) -------------------+
    |  vctrl -> varactors        b2 b1 b0 -> capacitor bank     |
    |  cross-coupled pair, common source s                      |
    |  buffers ---------------------------------> outp, outn    |
    |  tail device (gate vtail), drain x                        |
    |  2f0 filter capacitor, x to vsst (tail sources)           |
    +-----------------------------------------------------------+
         s --- tidlo_lfilter (model, Q 8) --- x

    en, iref -> tidlo_bias -> vtail, vbuf

Pins
----

The IP's top level is the subcircuit tidlo, with its pins in the order below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - Positive supply, 1.14 to 1.26 V. The tank's centre tap returns here.
   * - vss
     - supply
     - Ground.
   * - en
     - input
     - Enable, CMOS level. High enables the bias and the oscillator. Low pulls the tail gate and the buffer bias to vss.
   * - iref
     - input
     - Reference current of 250 uA, sunk by the bias block's diode-connected NMOS.
   * - vctrl
     - input
     - Fine tuning, 0.1 to 1.1 V. The frequency falls as vctrl rises, so Kvco is negative.
   * - b2, b1, b0
     - input
     - Static bank code, code = 4 b2 + 2 b1 + b0. A set bit adds capacitance and lowers the frequency.
   * - outp, outn
     - output
     - Open drains of the output buffers, each into an external 50 ohm pull-up to vdd.

The drawn core has these pins as well, which the top level connects:

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Pin
     - Connection in the top level
   * - tank_p, tank_n
     - Ends of the tank inductor, through 23 pH of feed wire each.
   * - s, x
     - Ends of the 2f0 filter inductor (pair's common source and tail drain), through 35 pH and 24 pH of feed wire.
   * - vtail, vbuf
     - Tail gate and buffer gate bias from the bias block.
   * - vsst
     - Tail sources and the ground plate of the 2f0 filter capacitor, tied to vss through 10 pH.

Absolute maximum ratings
------------------------

The kit rates every terminal pair of an sg13_lv device at 1.6 V (VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX in its model cards). Every device of the IP is sg13_lv, so the rating bounds both the supply and the swing inside the IP. The tank drains peak at vdd plus the single-ended tank amplitude against a grounded bulk.

.. list-table::
   :header-rows: 1
   :widths: 50 14 36

   * - Parameter
     - Maximum
     - Note
   * - Voltage across any two terminals of an IP device
     - 1.6 V
     - Kit rating of sg13_lv
   * - vdd, or any pin, against vss
     - 1.6 V
     - Follows from the device rating

Recommended operating conditions
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.14
     - 1.20
     - 1.26
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - Reference current into iref
     -
     - 250
     -
     - uA
   * - vctrl
     - 0.1
     -
     - 1.1
     - V
   * - Load on outp and outn, pull-up to vdd
     -
     - 50
     -
     - ohm

The IP is characterised at four corners, each with the kit's process corner for MOS devices and its resistor, capacitor and bipolar corners as listed. The drawn core's own configuration runs the tank bench and the tune walk at all four corners and the noise model at tt.

.. list-table::
   :header-rows: 1
   :widths: 20 14 12 12 20

   * - Corner
     - MOS
     - vdd (V)
     - Temp (C)
     - Passives
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - slow_hot
     - ss
     - 1.14
     - 105
     - wcs
   * - slow_cold
     - ss
     - 1.14
     - -40
     - wcs
   * - fast_cold
     - ff
     - 1.26
     - -40
     - bcs

The crossings of the corners were run outside CI on commit dbe67b0. With ss devices and bcs passives code 7 reaches down to 23.881 GHz, a band margin of 18.7 MHz with capacitance only (tune bench). Over every code and vctrl whose frequency lies inside 24.00 to 24.25 GHz the weaker output there is -5.60 dBm or more, the lowest at code 7 and 24.00 GHz (band_power bench). With ff devices and wcs passives code 1 covers the band with 118.1 MHz of margin, and the largest terminal voltage is 1.598 V. After the estimated 0.67 % wiring shift of silicon the next code up takes over, with about 52 MHz of margin at the first crossing (code 6) and 110 MHz at the second (code 0). With ff devices at 105 C and 1.14 V the output power is -3.94 dBm at code 4 and vctrl 0.6 V, 24.141 GHz (osc bench).

The IP has no logic that acts during its run, since the bank pins are static. There is therefore no logic bench and no OpenROAD flow.

Electrical characteristics
--------------------------

Every figure below comes from the clean-clone CI run of commit 217e2af. Each bench simulates the top level with tidlo_core extracted from its layout (Magic, capacitance only) and simulated finger by finger, tidlo_bias from its schematic, and the lumped inductor and feed-wire models. Typical is the tt corner. Minimum and maximum are taken over the four corners, and for the tune rows also over six mismatch samples at tt. The osc bench runs at bank code 4 and vctrl 0.6 V. The tuning and noise models are estimates, made at the code and vctrl of 24.125 GHz that the tuning model picks at each corner. The table is generated from the run's outputs by doc/characteristics.py (``make characteristics``).

.. include:: characteristics.rst

The drawn core's area is 11,837 um2 (tidlo_core's configuration in the same run).

The output power at slow_hot is -5.06 dBm with a tank swing of 0.255 V per side, within the specification's -6 dBm on the capacitance-only extraction. With the core's wiring resistance extracted it falls to -7.59 dBm (doc/layout.rst). The buffers draw 7.85 to 9.99 mA a side over the corners, within 15 % of their 8.7 mA design value. The average Kvco is the frequency change of the best code from vctrl 0.1 to 1.1 V, divided by 1 V. The local Kvco is the slope at the vctrl of 24.125 GHz, -1.33 to -1.57 GHz/V over the corners in the noise model, and a loop designer adds the loop filter's noise through it. The tail sideband rejection compares the sideband at f0 + 250 MHz with the filter in place against the same circuit with the filter inductor shorted and the tail capacitor removed. In this run the sideband is -55.7 dBc with the filter in place and -50.1 dBc without, a rejection of 5.63 dB against the specification's 12 dB, where the redrawn core of bbdc2e7 gave 20.0 dB. The row is listed in signoff/pending and its cause is open (doc/failures.rst).

At each corner one bank code covers 23.90 to 24.35 GHz over the vctrl range. The table gives the code with the largest margin as the tune bench chose it, and the code and vctrl of 24.125 GHz as the tuning model found them.

.. list-table::
   :header-rows: 1
   :widths: 16 10 18 18 14 12 12

   * - Corner
     - Code
     - f at vctrl 1.1 V (GHz)
     - f at vctrl 0.1 V (GHz)
     - Margin (MHz)
     - Model code
     - vctrl of 24.125 GHz (V)
   * - tt
     - 4
     - 23.860
     - 24.523
     - 40.4
     - 4
     - 0.543
   * - slow_hot
     - 2
     - 23.851
     - 24.516
     - 49.2
     - 2
     - 0.543
   * - slow_cold
     - 2
     - 23.841
     - 24.522
     - 59.0
     - 2
     - 0.622
   * - fast_cold
     - 6
     - 23.751
     - 24.397
     - 46.9
     - 6
     - 0.461

The six mismatch samples at tt chose code 4, once code 5, with margins from 24.0 to 50.5 MHz. Every corner but slow_cold and five of the six samples keep less than the 50 MHz that the frequency plan asks, because one code's span less the largest code step is short of 550 MHz (signoff/pending).

Tuning
------

The tuning model drives the extracted core with differential sinusoids, finds its amplitude by energy balance and its frequency from the zero of the tank admittance with the coil's resistance, the feed inductance and the harmonic correction. Against the transistors at the model's code and five vctrl points it differs by 0.114 to 0.143 % over the corners (limit 0.5 %). The curves are the model's, an estimate.

.. figure:: plots/tuning_curves.png
   :width: 600

   Frequency of every bank code against vctrl at each corner, tuning model (estimate) on the extracted core, clean-clone CI run of commit 217e2af. The shaded band is 23.90 to 24.35 GHz.

Phase noise
-----------

The noise model takes the impulse sensitivity function from charge steps at 16 phases of the cycle at tank_p, s, x and the varactor gate, and each device's noise from .noise at the terminal voltages of those phases. Its estimate at 1 MHz offset and 24.125 GHz is -97.2 dBc/Hz at tt and -93.8 dBc/Hz at slow_cold, the worst corner, against -90 dBc/Hz. The estimate leaves out the low-frequency noise of the buffer bias (vbuf), which moves the frequency through the buffers' gate capacitance. With it counted, the -97 dBc/Hz stretch figure at tt is missed. The tank takes the largest share at tt and slow_hot, the pair at fast_cold, and the tank and the tail and bias block equal shares at slow_cold. The tail and bias share is -109.8 dBc/Hz at tt and -98.6 dBc/Hz at slow_cold, where the model's code is 2. Every figure of the noise model is an estimate.

.. figure:: plots/phase_noise.png
   :width: 600

   Phase noise against offset with its shares at tt and at the worst corner, noise model (estimate) on the extracted core, clean-clone CI run of commit 217e2af.

Start-up
--------

In simulation the tank envelope grows from a small noise current fed into tank_p, and it reaches 90 % of its final amplitude within 8.1 ns of the enable edge at every corner. The dots mark the start-up time that the osc bench reports.

.. figure:: plots/startup.png
   :width: 600

   Differential tank amplitude after en rises at 2 ns, osc bench at each corner (clean-clone CI run of commit 217e2af, extracted core).

Layout
------

The drawn core measures 78.9 um by 150.1 um, an area of 11,837 um2. It has zero DRC errors and matches its schematic in LVS in the same CI run. The inductors are not part of this area. doc/layout.rst gives the floorplan, the wiring's loss by net from the wiring_loss bench, its capacitance on each tank side and the estimated loop inductance, which the capacitance-only extraction does not see.

.. figure:: plots/tidlo_core_layout.png
   :width: 600

   The drawn core, tidlo_core.

The plots are regenerated with ``make plots BUILD=build/signoff`` after a signoff run, and ``make plots ONLY=startup`` remakes one of them. The layout plot is remade by ``make plot``.
