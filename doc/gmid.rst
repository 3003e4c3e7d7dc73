gm/ID and fT of the low-voltage devices
=======================================

Tidlo is a 24 GHz LC VCO on IHP SG13G2. This page gives the gm/ID, current
density and fT of the low-voltage ``sg13_lv_nmos`` and ``sg13_lv_pmos``
devices as a sizing reference for its transistors. The bench
``benches/gmid.sp`` sweeps VGS from 0.2 V to 1.2 V in 10 mV steps on a 10 um
wide, single-finger device of each type at lengths of 0.13, 0.25, 0.5 and
1.0 um, with VDS = 0.6 V and source and bulk tied together. The PMOS sees the
same voltages with the opposite sign.

The data were made by ``python3 -m tidlo.gmid`` at the typical corner
(``mos_tt``) and 27 C. The script writes the full sweep to
``build/gmid/gmid.csv``. Cgg is the total gate capacitance, including the
overlap and fringe parts, and fT is gm / (2 pi Cgg).

The table gives ID/W and fT at three gm/ID values, interpolated between sweep
points.

.. list-table::
   :header-rows: 2
   :widths: 10 10 12 12 12 12 12 12

   * - Device
     - L
     - ID/W (A/m)
     -
     -
     - fT (GHz)
     -
     -
   * -
     - (um)
     - 8 S/A
     - 12 S/A
     - 16 S/A
     - 8 S/A
     - 12 S/A
     - 16 S/A
   * - NMOS
     - 0.13
     - 45.2
     - 13.7
     - 5.13
     - 34.7
     - 16.8
     - 8.97
   * - NMOS
     - 0.25
     - 30.4
     - 10.5
     - 4.4
     - 15.2
     - 8.66
     - 5.41
   * - NMOS
     - 0.5
     - 17.7
     - 6.33
     - 2.77
     - 5.11
     - 3.07
     - 2.05
   * - NMOS
     - 1.0
     - 9.41
     - 3.42
     - 1.52
     - 1.47
     - 0.903
     - 0.62
   * - PMOS
     - 0.13
     - 17.2
     - 6.38
     - 2.81
     - 15.5
     - 8.99
     - 5.5
   * - PMOS
     - 0.25
     - 8.01
     - 3.01
     - 1.37
     - 4.11
     - 2.48
     - 1.61
   * - PMOS
     - 0.5
     - 4.26
     - 1.63
     - 0.754
     - 1.19
     - 0.737
     - 0.497
   * - PMOS
     - 1.0
     - 2.21
     - 0.852
     - 0.394
     - 0.324
     - 0.203
     - 0.139

At gm/ID = 12 S/A and L = 0.13 um, the NMOS reaches about 17 GHz and the PMOS
about 9 GHz. The fT of both devices falls steeply with length, to below 1 GHz
at L = 1.0 um.

.. figure:: plots/gmid.png
   :width: 900px

   ID/W (left, log scale) and fT (right) against gm/ID. Solid lines are the
   NMOS and dashed lines the PMOS.
