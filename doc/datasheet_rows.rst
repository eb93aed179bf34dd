.. made by python3 -m krenca.datasheet table from build/signoff/krenca/spec and signoff/krenca.toml

.. list-table::
   :header-rows: 1

   * - Row
     - Description
     - Limit
     - Unit
     - Least
     - Typical
     - Greatest
     - Worst
     - Status
   * - nf
     - Noise figure, worst from 0.3 to 1.5 GHz (estimate from .noise)
     - at most 4.5 dB
     - dB
     - 2.313
     - 3.081
     - 3.812
     - 3.812 (ff_hot)
     - met on the schematic
   * - nf_mismatch
     - Noise figure at 1 GHz in every sample of a fixed-seed mismatch run (estimate from .noise)
     - at most 4.5 dB
     - dB
     - 2.977
     - 3.026 (mean of 30 samples)
     - 3.073
     - 3.073 (tt sample 1)
     - met on the schematic
   * - cancellation_mismatch (stretch)
     - Residual of the matching device's drain noise at the output at 1 GHz, mean and 3 sigma over the mismatch run
     - no limit
     - dB
     - -18.28
     - -17.4 (mean), 3 sigma 0.879
     - -16.52
     - -18.28 (tt, 3sigma of 30 samples)
     - measured on the schematic (stretch)
   * - nf_1g_typical (stretch)
     - Stretch goal: noise figure at 1 GHz, typical (estimate from .noise)
     - at most 3 dB
     - dB
     - 3.028
     - 3.028
     - 3.028
     - 3.028 (tt)
     - missed on the schematic (stretch)
   * - gain
     - Voltage gain from the pad to the output into the mixer load, worst from 0.3 to 1.5 GHz
     - at least 13 dB
     - dB
     - 14.1
     - 15.44
     - 16.45
     - 14.1 (ff_hot)
     - met on the schematic
   * - s11
     - Input reflection at the pad, worst from 0.3 to 1.5 GHz
     - at most -8 dB
     - dB
     - -12.97
     - -12.37
     - -11.48
     - -11.48 (ff_cold)
     - met on the schematic
   * - s11_stretch (stretch)
     - Stretch goal: input reflection at the pad, worst from 0.3 to 1.5 GHz
     - at most -10 dB
     - dB
     - -12.97
     - -12.37
     - -11.48
     - -11.48 (ff_cold)
     - met on the schematic (stretch)
   * - iip3
     - Input third-order intercept from a two-tone transient at 1.0 and 1.1 GHz
     - at least -12 dBm
     - dBm
     - -0.4543
     - 0.3139
     - 2.995
     - -0.4543 (ff_cold)
     - met on the schematic
   * - k
     - Rollett K, least from 10 MHz to 10 GHz with 50 ohm ports
     - at least 1
     -
     - 1.189
     - 1.214
     - 1.282
     - 1.189 (ss_hot)
     - met on the schematic
   * - mu
     - Edwards-Sinsky mu, least from 10 MHz to 10 GHz with 50 ohm ports (unconditional stability of the shunt-feedback amplifier)
     - at least 1
     -
     - 1.042
     - 1.05
     - 1.068
     - 1.042 (ss_hot)
     - met on the schematic
   * - supply_current
     - Supply current from a transient, typical
     - at most 18 mA
     - mA
     - 13.33
     - 13.33
     - 13.33
     - 13.33 (tt)
     - met on the schematic
   * - function_typical
     - Whole circuit on transistors, gain at 1 GHz in a transient that starts in power-down, typical
     - at least 13 dB
     - dB
     - 15.62
     - 15.62
     - 15.62
     - 15.62 (tt)
     - met on the schematic
   * - function
     - Whole circuit on transistors, gain at 1 GHz in a transient that starts in power-down
     - at least 13 dB
     - dB
     - 14.25
     - 15.62
     - 16.68
     - 14.25 (ff_hot)
     - met on the schematic
   * - startup
     - Time from the release of power-down until the supply current and the output level have settled
     - at most 2000 ns
     - ns
     - 614
     - 722
     - 881
     - 881 (ss_cold)
     - met on the schematic
   * - model_gain
     - Magnitude of the difference between the model's gain at 1 GHz and the transistors'
     - at most 0.5 dB
     - dB
     - 0.05232
     - 0.09316
     - 0.1297
     - 0.1297 (ff_cold)
     - met on the schematic
   * - power_down_current (own)
     - Supply current with pd high, before release (leakage only, every current branch off)
     - at most 10 uA
     - uA
     - 0.0002635
     - 0.01918
     - 4.794
     - 4.794 (ff_hot)
     - met on the schematic
