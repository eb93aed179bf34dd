.. made by make model-records (python3 -m krenca.model_record) from build/model_records/spec/model/tt and build/signoff/krenca_extracted_records.sim.twotone_sweep/spec/twotone_sweep/tt

Two-tone sweep of the model
===========================

The figures come from the model (model/krenca.sv in Icarus Verilog), with the parameters
that the model bench took from the extracted core's block benches at tt (1.8 V, 27 C)
(signoff sim signoff/krenca.toml model --corner tt, in
build/model_records/spec/model/tt): gain_db 15.93, pole_hz 4.442e+09, noise_nv 0.4052,
cubic_per_v2 15.2. The noise is set to zero for this record, because over a 100 ns
window the model's noise lies above its IM3 line at the lowest levels. Two tones at 1.0
and 1.1 GHz of equal available power drive the pad, from -45 to 0 dBm per tone in 2.5 dB
steps. The available power reaches the pad through the input match that the model bench
measured at 1 GHz. Every line is fitted over 100 ns after 20 ns of settling.

Levels
------

Lines are given in dBm into the 2 kohm mixer load. IIP3 is computed from each level
alone with the IM3 line at 0.9 GHz. The single tone is at 1.0 GHz, and its gain fall is
taken below its gain at -45 dBm, so a negative fall is a rise in gain.

.. list-table::
   :header-rows: 1

   * - Level per tone (dBm)
     - 1.0 GHz (dBm)
     - IM3 at 0.9 GHz (dBm)
     - IIP3 (dBm)
     - Single tone (dBm)
     - Gain fall (dB)
   * - -45.0
     - -46.19
     - -136.80
     - 0.30
     - -46.19
     - 0.00
   * - -42.5
     - -43.69
     - -129.30
     - 0.30
     - -43.69
     - 0.00
   * - -40.0
     - -41.19
     - -121.80
     - 0.30
     - -41.19
     - 0.00
   * - -37.5
     - -38.69
     - -114.30
     - 0.30
     - -38.69
     - 0.00
   * - -35.0
     - -36.19
     - -106.80
     - 0.31
     - -36.19
     - 0.00
   * - -32.5
     - -33.68
     - -99.30
     - 0.31
     - -33.69
     - 0.00
   * - -30.0
     - -31.17
     - -91.80
     - 0.31
     - -31.19
     - -0.01
   * - -27.5
     - -28.65
     - -84.30
     - 0.32
     - -28.68
     - -0.01
   * - -25.0
     - -26.12
     - -76.80
     - 0.34
     - -26.17
     - -0.03
   * - -22.5
     - -23.56
     - -69.30
     - 0.37
     - -23.65
     - -0.04
   * - -20.0
     - -20.95
     - -61.80
     - 0.42
     - -21.11
     - -0.08
   * - -17.5
     - -18.27
     - -54.30
     - 0.51
     - -18.55
     - -0.14
   * - -15.0
     - -15.46
     - -46.80
     - 0.67
     - -15.94
     - -0.25
   * - -12.5
     - -12.43
     - -39.30
     - 0.93
     - -13.25
     - -0.44
   * - -10.0
     - -9.06
     - -31.80
     - 1.37
     - -10.42
     - -0.77
   * - -7.5
     - -5.20
     - -24.30
     - 2.05
     - -7.37
     - -1.33
   * - -5.0
     - -0.71
     - -16.80
     - 3.05
     - -3.96
     - -2.24
   * - -2.5
     - 4.49
     - -9.30
     - 4.40
     - -0.04
     - -3.65
   * - 0.0
     - 10.37
     - -1.80
     - 6.08
     - 4.51
     - -5.70

Compression
-----------

The model has no 1 dB compression point, because its cubic term is positive (c3 = 15.2
1/V^2): its gain rises with the level, by 5.70 dB at 0 dBm. A cubic term grows without
bound, while the circuit is held by its supply, so the model's figures above the
extracted record's levels describe the model alone. The extracted record has none up to
-20 dBm either, where its gain has changed by +0.22 dB.

Difference from the extracted record
------------------------------------

Each figure is the model's less the extracted record's, at the record's levels
(doc/twotone_extracted.rst, make twotone-extracted). Against the extracted record, the
model's IM3 line at 0.9 GHz differs by +0.04 dB at -45 dBm and by -2.46 dB at -20 dBm,
and its intercept by -0.01 and +1.24 dB. The model holds one cubic term, so its IM3 line
rises 3 dB for every dB of input at every level, while the extracted record's line at
0.9 GHz rises from 2.97 to 3.28 dB/dB, the steepest from -25 to -20 dBm.

.. list-table::
   :header-rows: 1

   * - Level per tone (dBm)
     - 1.0 GHz (dB)
     - IM3 at 0.9 GHz (dB)
     - IIP3 (dB)
   * - -45
     - +0.02
     - +0.04
     - -0.01
   * - -40
     - +0.02
     - +0.19
     - -0.09
   * - -35
     - +0.02
     - +0.18
     - -0.08
   * - -30
     - +0.02
     - -0.10
     - +0.06
   * - -25
     - +0.03
     - -1.06
     - +0.55
   * - -20
     - +0.03
     - -2.46
     - +1.24
