.. made by make twotone-extracted (python3 -m krenca.sweep page) from build/signoff/krenca_extracted_records.sim.twotone_sweep/spec/twotone_sweep/tt

Two-tone sweep of the extracted core
====================================

The figures come from the extracted core, as the project's own extraction
(build/extracted_own/krenca_core.spice from make extract), with the bias network's
schematic, at tt, 1.8 V, 27 C. Two tones at 1.0 and 1.1 GHz of equal available power
drive the pad from the 50 ohm source at six levels from -45 to -20 dBm per tone
(records/twotone_sweep.sp). Every line is fitted over 5 to 25 ns of the transient.

Levels
------

Every line is given in dBm into the 2 kohm mixer load. IIP3 is computed from each level
alone, as the lower of the two sidebands' intercepts. The gain fall is that of the more
compressed fundamental below its gain at -45 dBm, so a negative fall is a rise in gain.

.. list-table::
   :header-rows: 1

   * - Level per tone (dBm)
     - 1.0 GHz (dBm)
     - 1.1 GHz (dBm)
     - IM3 at 0.9 GHz (dBm)
     - IM3 at 1.2 GHz (dBm)
     - IIP3 (dBm)
     - Gain fall (dB)
   * - -45
     - -46.23
     - -46.31
     - -136.43
     - -137.10
     - 0.10
     - 0.00
   * - -40
     - -41.22
     - -41.31
     - -121.58
     - -122.05
     - 0.18
     - 0.00
   * - -35
     - -36.22
     - -36.31
     - -106.56
     - -106.92
     - 0.17
     - -0.01
   * - -30
     - -31.21
     - -31.29
     - -91.27
     - -91.57
     - 0.03
     - -0.02
   * - -25
     - -26.16
     - -26.25
     - -75.28
     - -75.56
     - -0.44
     - -0.07
   * - -20
     - -20.98
     - -21.08
     - -58.86
     - -59.12
     - -1.06
     - -0.23

Compression
-----------

The gain of the fundamentals does not fall by 1 dB up to -20 dBm per tone, the highest
level of this record, so its 1 dB compression point lies above the record's range. The
record "Compression of the extracted core" (make compression-extracted) steps a single
tone to 0 dBm and gives the input 1 dB compression point.

IM3 slope
---------

The slope is the rise of an IM3 line per dB of input between adjacent levels, 3 where
the cubic law holds. Finding R1 of the design review expects the law to end near -24 dBm
per tone, where the follower cuts off on the envelope peaks. At -45 dBm the IM3 lines
stand 16.8 dB above the record's floor.

.. list-table::
   :header-rows: 1

   * - Levels (dBm per tone)
     - IM3 at 0.9 GHz (dB/dB)
     - IM3 at 1.2 GHz (dB/dB)
   * - -45 to -40
     - 2.97
     - 3.01
   * - -40 to -35
     - 3.00
     - 3.03
   * - -35 to -30
     - 3.06
     - 3.07
   * - -30 to -25
     - 3.20
     - 3.20
   * - -25 to -20
     - 3.28
     - 3.29
