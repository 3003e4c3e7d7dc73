Tidlo datasheet
===============

Tidlo is a 24 GHz LC voltage-controlled oscillator IP for the local-oscillator path of a short-range radar transceiver on IHP SG13G2. It tunes over 24.00 to 24.25 GHz with one analog control (vctrl) and a static three-bit capacitor bank, and drives a differential output into 50 ohm per side.

An NMOS cross-coupled pair of sg13_lv devices sits on a centre-tapped tank to vdd. Inversion-mode PMOS varactors, coupled to the tank through cap_cmim capacitors, tune it from vctrl, and a bank of switched cap_cmim capacitors moves it in steps of about 160 to 230 MHz. The tail current comes from a long-channel NMOS mirror. Its noise near 2f0 is kept out of the pair by a 2f0 filter, a cap_cmim capacitor from the tail drain to ground and an inductor from that node to the pair's common source, which resonates with the source capacitance at 2f0. Open-drain NMOS buffers, AC coupled to the tank, drive the outputs. Each buffer's gate is neutralized by a small capacitor to the other buffer's drain, so that the drain swing on the pad does not load the tank through Cgd, and the buffers are biased from a replica of one buffer finger for 8.7 mA a side.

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

The crossings of the corners were run outside CI. With ss devices and bcs passives code 7 covers the band with 46.9 MHz of margin, and with ff devices and wcs passives code 2 covers it with 133.7 MHz (tune bench), and each keeps 50 MHz or more after the estimated wiring shift of 0.26 %. The output power is -5.26 dBm with ff devices at 105 C and 1.14 V, and -6.82 dBm with ss devices and bcs passives, which misses -6 dBm and is open (osc bench, commit 8dce0d0).

The IP has no logic that acts during its run, since the bank pins are static. There is therefore no logic bench and no OpenROAD flow.

Electrical characteristics
--------------------------

Every figure below comes from the clean-clone CI run of commit bbdc2e7. Each bench simulates the top level with tidlo_core extracted from its layout (Magic, capacitance only) and simulated finger by finger, tidlo_bias from its schematic, and the lumped inductor and feed-wire models. Typical is the tt corner. Minimum and maximum are taken over the four corners, and for the tune rows also over six mismatch samples at tt. The osc bench runs at bank code 4 and vctrl 0.6 V. The tuning and noise models are estimates, made at the code and vctrl of 24.125 GHz that the tuning model picks at each corner. The table is generated from the run's outputs by doc/characteristics.py (``make characteristics``).

.. include:: characteristics.rst

The drawn core's area is 11,510 um2 (tidlo_core's configuration in the same run).

The output power at slow_hot, -6.86 dBm, misses the specification's -6 dBm, because the tank swings least there (0.218 V per side) and the neutralized buffers' fundamental follows their gate swing. It is listed in signoff/pending with its attempts in doc/failures.rst. The buffers draw 7.67 to 9.65 mA a side over the corners, within 15 % of their 8.7 mA design value. The average Kvco is the frequency change of the best code from vctrl 0.1 to 1.1 V, divided by 1 V. The local Kvco is the tuning model's slope at the vctrl of 24.125 GHz, -1.46 to -1.70 GHz/V over the corners, and a loop designer adds the loop filter's noise through it. The tail sideband rejection compares the sideband at f0 + 250 MHz with the filter in place against the same circuit with the filter inductor shorted and the tail capacitor removed. On the redrawn core the sideband with the filter in place is -69.4 dBc and the rejection 20.0 dB, against 40.6 dB on the first drawn core, whose 2f0 return was estimated at 5 pH against 10 pH now.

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
     - 5
     - 23.678
     - 24.475
     - 124.6
     - 5
     - 0.484
   * - slow_hot
     - 3
     - 23.756
     - 24.557
     - 143.8
     - 3
     - 0.540
   * - slow_cold
     - 2
     - 23.758
     - 24.583
     - 142.2
     - 2
     - 0.621
   * - fast_cold
     - 6
     - 23.692
     - 24.486
     - 135.9
     - 6
     - 0.480

The six mismatch samples at tt chose code 4 or 5, with margins from 34.3 to 48.8 MHz.

Tuning
------

The tuning model drives the extracted core with differential sinusoids, finds its amplitude by energy balance and its frequency from the zero of the tank admittance with the coil's resistance, the feed inductance and the harmonic correction. Against the transistors at the model's code and five vctrl points it differs by 0.061 to 0.129 % over the corners (limit 0.5 %). The curves are the model's, an estimate.

.. figure:: plots/tuning_curves.png
   :width: 600

   Frequency of every bank code against vctrl at each corner, tuning model (estimate) on the extracted core, clean-clone CI run of commit bbdc2e7. The shaded band is 23.90 to 24.35 GHz.

Phase noise
-----------

The noise model takes the impulse sensitivity function from charge steps at 16 phases of the cycle at tank_p, s, x and the varactor gate, and each device's noise from .noise at the terminal voltages of those phases. Its estimate at 1 MHz offset and 24.125 GHz is -100.2 dBc/Hz at tt and -96.5 dBc/Hz at slow_cold, the worst corner, against -90 dBc/Hz, and it meets the -97 dBc/Hz stretch figure at tt. The pair takes the largest share at every corner but slow_cold, where the tail and bias share (-100.4 dBc/Hz) leads. Every figure of the noise model is an estimate.

.. figure:: plots/phase_noise.png
   :width: 600

   Phase noise against offset with its shares at tt and at the worst corner, noise model (estimate) on the extracted core, clean-clone CI run of commit bbdc2e7.

Start-up
--------

In simulation the tank envelope grows from a small noise current fed into tank_p, and it reaches 90 % of its final amplitude within 9.1 ns of the enable edge at every corner. The dots mark the start-up time that the osc bench reports.

.. figure:: plots/startup.png
   :width: 600

   Differential tank amplitude after en rises at 2 ns, osc bench at each corner (clean-clone CI run of commit bbdc2e7, extracted core).

Layout
------

The drawn core measures 78.9 um by 148.0 um, an area of 11,677 um2. It has zero DRC errors and matches its schematic in LVS in the same CI run. The inductors are not part of this area. doc/layout.rst gives the floorplan and the estimated resistance and loop inductance of the wiring, which the capacitance-only extraction does not see.

.. figure:: plots/tidlo_core_layout.png
   :width: 600

   The drawn core, tidlo_core.

The plots are regenerated with ``make plots BUILD=build/signoff`` after a signoff run, and ``make plots ONLY=startup`` remakes one of them. The layout plot is remade by ``make plot``.
