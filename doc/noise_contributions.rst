.. made by make noise-contributions (python3 -m krenca.contributions page) from build/signoff/krenca_extracted_records.sim.noise_contributions/spec/noise_contributions/tt

Noise contributions of the extracted core
=========================================

The figures come from the extracted core, as the project's own extraction
(build/extracted_own/krenca_core.spice from make extract), with the bias network's
schematic, at tt, 1.8 V, 27 C. One .noise run from the 50 ohm source to rfout (signoff
sim records/krenca_extracted_records.toml noise_contributions, deck
records/noise_contributions.sp, 0.3 to 1.5 GHz in 0.1 GHz steps) gives each device's
output noise. The source resistor is noiseless in the run, and its 4kTR at 290 K is
added by definition to give the noise figure, as in the noise bench. The devices are
grouped by the nets they touch: a transistor by its polarity and the ports that its
drain, gate and source reach, and a gate resistor by the transistor that it feeds.
Everything inside the krenca_bias instance counts as bias, and the dummy fingers and the
testbench's own resistors fall under other.

Shares
------

Each column gives the families' shares of the output noise power at one frequency, in
percent, and the noise figure that they make up. The noise factor is 1 plus the
circuit's output noise over the source's, so each family adds its share of F - 1. The
shares must add up to the simulator's total output noise within 0.1 %, or the record
fails.

.. list-table::
   :header-rows: 1

   * - Family
     - 0.3 GHz (%)
     - 1.0 GHz (%)
     - 1.5 GHz (%)
   * - M1, matching device
     - 0.50
     - 1.94
     - 3.71
   * - M2, auxiliary device
     - 49.53
     - 48.64
     - 47.40
   * - M3, follower
     - 10.19
     - 10.00
     - 9.75
   * - MP1, matching stage's load
     - 0.06
     - 0.23
     - 0.43
   * - MP2, auxiliary stage's load
     - 4.82
     - 4.66
     - 4.54
   * - RF, feedback resistor
     - 24.98
     - 25.07
     - 25.01
   * - RB, follower's bias resistor
     - 0.16
     - 0.01
     - 0.00
   * - gate resistors of M1
     - 0.06
     - 0.15
     - 0.26
   * - gate resistors of M2
     - 7.13
     - 6.86
     - 6.49
   * - gate resistors of M3
     - 1.44
     - 1.43
     - 1.42
   * - gate resistors of MP1 and MP2
     - 0.20
     - 0.20
     - 0.20
   * - strap resistors
     - 0.79
     - 0.79
     - 0.79
   * - bias network (krenca_bias)
     - 0.13
     - 0.01
     - 0.00
   * - other
     - 0.00
     - 0.00
     - 0.00
   * - Sum
     - 100.00
     - 100.00
     - 100.00
   * - Noise figure (dB)
     - 2.96
     - 2.99
     - 3.05

Other holds 33 noise sources that fit no family. At 1.0 GHz the largest are rpd (4.2e-07
%), xdut.xcore.x37 (2.3e-30 %), xdut.xcore.x178 (2.2e-30 %).
