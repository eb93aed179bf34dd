.. made by make model-records (python3 -m krenca.model_record) from build/model_records/spec/model/tt and build/signoff/krenca_extracted_records.sim.twotone_sweep/spec/twotone_sweep/tt

Two-tone sweep of the model
===========================

The figures come from the model (model/krenca.sv in Icarus Verilog), with the parameters
that the model bench took from the extracted core's block benches at tt (1.8 V, 27 C)
(signoff sim signoff/krenca.toml model --corner tt, in
build/model_records/spec/model/tt): gain_db 15.9, pole_hz 4.439e+09, noise_nv 0.4027,
cubic_per_v2 15.94. The noise is set to zero for this record, because over a 100 ns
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
     - -46.21
     - -136.38
     - 0.08
     - -46.21
     - 0.00
   * - -42.5
     - -43.71
     - -128.88
     - 0.08
     - -43.71
     - 0.00
   * - -40.0
     - -41.21
     - -121.38
     - 0.09
     - -41.21
     - 0.00
   * - -37.5
     - -38.71
     - -113.88
     - 0.09
     - -38.71
     - 0.00
   * - -35.0
     - -36.20
     - -106.38
     - 0.09
     - -36.21
     - 0.00
   * - -32.5
     - -33.70
     - -98.88
     - 0.09
     - -33.71
     - 0.00
   * - -30.0
     - -31.19
     - -91.38
     - 0.10
     - -31.20
     - -0.01
   * - -27.5
     - -28.67
     - -83.88
     - 0.11
     - -28.70
     - -0.01
   * - -25.0
     - -26.13
     - -76.38
     - 0.12
     - -26.18
     - -0.03
   * - -22.5
     - -23.57
     - -68.88
     - 0.15
     - -23.66
     - -0.05
   * - -20.0
     - -20.96
     - -61.38
     - 0.21
     - -21.13
     - -0.08
   * - -17.5
     - -18.27
     - -53.88
     - 0.30
     - -18.56
     - -0.15
   * - -15.0
     - -15.44
     - -46.38
     - 0.47
     - -15.95
     - -0.26
   * - -12.5
     - -12.39
     - -38.88
     - 0.75
     - -13.25
     - -0.46
   * - -10.0
     - -8.98
     - -31.38
     - 1.20
     - -10.40
     - -0.81
   * - -7.5
     - -5.07
     - -23.88
     - 1.90
     - -7.32
     - -1.39
   * - -5.0
     - -0.52
     - -16.38
     - 2.93
     - -3.87
     - -2.34
   * - -2.5
     - 4.74
     - -8.88
     - 4.31
     - 0.09
     - -3.80
   * - 0.0
     - 10.67
     - -1.38
     - 6.03
     - 4.71
     - -5.92

Compression
-----------

The model has no 1 dB compression point, because its cubic term is positive (c3 = 15.94
1/V^2): its gain rises with the level, by 5.92 dB at 0 dBm. A cubic term grows without
bound, while the circuit is held by its supply, so the model's figures above the
extracted record's levels describe the model alone. The extracted record has none up to
-20 dBm either, where its gain has changed by +0.23 dB.

Difference from the extracted record
------------------------------------

Each figure is the model's less the extracted record's, at the record's levels
(doc/twotone_extracted.rst, make twotone-extracted). Against the extracted record, the
model's IM3 line at 0.9 GHz differs by +0.05 dB at -45 dBm and by -2.52 dB at -20 dBm,
and its intercept by -0.02 and +1.27 dB. The model holds one cubic term, so its IM3 line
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
     - +0.05
     - -0.02
   * - -40
     - +0.02
     - +0.20
     - -0.09
   * - -35
     - +0.02
     - +0.18
     - -0.08
   * - -30
     - +0.02
     - -0.11
     - +0.06
   * - -25
     - +0.02
     - -1.09
     - +0.56
   * - -20
     - +0.02
     - -2.52
     - +1.27
