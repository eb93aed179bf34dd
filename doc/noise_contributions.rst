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
     - 0.47
     - 1.90
     - 3.66
   * - M2, auxiliary device
     - 49.43
     - 48.55
     - 47.33
   * - M3, follower
     - 10.13
     - 9.95
     - 9.70
   * - MP1, matching stage's load
     - 0.06
     - 0.22
     - 0.42
   * - MP2, auxiliary stage's load
     - 4.81
     - 4.66
     - 4.54
   * - RF, feedback resistor
     - 25.08
     - 25.17
     - 25.11
   * - RB, follower's bias resistor
     - 0.16
     - 0.01
     - 0.00
   * - gate resistors of M1
     - 0.05
     - 0.14
     - 0.26
   * - gate resistors of M2
     - 7.21
     - 6.94
     - 6.57
   * - gate resistors of M3
     - 1.45
     - 1.44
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
     - 0.15
     - 0.01
     - 0.01
   * - other
     - 0.00
     - 0.00
     - 0.00
   * - Sum
     - 100.00
     - 100.00
     - 100.00
   * - Noise figure (dB)
     - 2.94
     - 2.98
     - 3.03

Other holds 33 noise sources that fit no family. At 1.0 GHz the largest are rpd (2.8e-10
%), xdut.xcore.x37 (3e-30 %), xdut.xcore.x130 (7.9e-31 %).
