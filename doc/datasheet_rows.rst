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
     - 2.27
     - 3.051
     - 3.807
     - 3.807 (ff_hot)
     - met
   * - nf_mismatch
     - Noise figure at 1 GHz in every sample of a fixed-seed mismatch run (estimate from .noise)
     - at most 4.5 dB
     - dB
     - 2.932
     - 2.994 (mean of 30 samples)
     - 3.047
     - 3.047 (tt sample 22)
     - met
   * - cancellation_mismatch (stretch)
     - Residual of the matching device's drain noise at the output at 1 GHz, mean and 3 sigma over the mismatch run
     - no limit
     - dB
     - -18.14
     - -17.27 (mean), 3 sigma 0.8683
     - -16.4
     - -16.4 (tt, 3sigma of 30 samples)
     - measured (stretch)
   * - nf_1g_typical (stretch)
     - Stretch goal: noise figure at 1 GHz, typical (estimate from .noise)
     - at most 3 dB
     - dB
     - 2.993
     - 2.993
     - 2.993
     - 2.993 (tt)
     - met (stretch)
   * - gain
     - Voltage gain from the pad to the output into the mixer load, worst from 0.3 to 1.5 GHz
     - at least 13 dB
     - dB
     - 14.09
     - 15.41
     - 16.42
     - 14.09 (ff_hot)
     - met
   * - s11
     - Input reflection at the pad, worst from 0.3 to 1.5 GHz
     - at most -8 dB
     - dB
     - -12.55
     - -12.04
     - -11.27
     - -11.27 (ff_cold)
     - met
   * - s11_stretch (stretch)
     - Stretch goal: input reflection at the pad, worst from 0.3 to 1.5 GHz
     - at most -10 dB
     - dB
     - -12.55
     - -12.04
     - -11.27
     - -11.27 (ff_cold)
     - met (stretch)
   * - iip3
     - Input third-order intercept from a two-tone transient at 1.0 and 1.1 GHz
     - at least -12 dBm
     - dBm
     - -0.7178
     - 0.1014
     - 2.834
     - -0.7178 (ff_cold)
     - met
   * - k
     - Rollett K, least from 10 MHz to 10 GHz with 50 ohm ports
     - at least 1
     -
     - 1.09
     - 1.136
     - 1.226
     - 1.09 (ss_hot)
     - met
   * - mu
     - Edwards-Sinsky mu, least from 10 MHz to 10 GHz with 50 ohm ports (unconditional stability of the shunt-feedback amplifier)
     - at least 1
     -
     - 1.021
     - 1.033
     - 1.055
     - 1.021 (ss_hot)
     - met
   * - supply_current
     - Supply current from a transient, typical
     - at most 18 mA
     - mA
     - 13.06
     - 13.06
     - 13.06
     - 13.06 (tt)
     - met
   * - function_typical
     - Whole circuit on transistors, gain at 1 GHz in a transient that starts in power-down, typical
     - at least 13 dB
     - dB
     - 15.6
     - 15.6
     - 15.6
     - 15.6 (tt)
     - met
   * - function
     - Whole circuit on transistors, gain at 1 GHz in a transient that starts in power-down
     - at least 13 dB
     - dB
     - 14.24
     - 15.6
     - 16.65
     - 14.24 (ff_hot)
     - met
   * - startup
     - Time from the release of power-down until the supply current and the output level have settled
     - at most 2000 ns
     - ns
     - 627
     - 737
     - 892
     - 892 (ss_cold)
     - met
   * - model_gain
     - Magnitude of the difference between the model's gain at 1 GHz and the transistors'
     - at most 0.5 dB
     - dB
     - 0.0469
     - 0.08646
     - 0.1218
     - 0.1218 (ff_cold)
     - met
   * - power_down_current (own)
     - Supply current with pd high, before release (leakage only, every current branch off)
     - at most 10 uA
     - uA
     - 0.0002656
     - 0.01935
     - 4.799
     - 4.799 (ff_hot)
     - met
