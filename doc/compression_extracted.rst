.. made by make compression-extracted (python3 -m krenca.compression page) from build/compression_extracted/tt/spec/compression/tt, build/compression_extracted/ss_hot/spec/compression/ss_hot

Compression of the extracted core
=================================

The figures come from the extracted core, as the project's own extraction
(build/extracted_own/krenca_core.spice from make extract), with the bias network's
schematic, at tt and ss_hot. One tone at 1 GHz drives the pad from the 50 ohm source
through the 1 nF board block and the 150 fF pad, and krenca_lna drives the mixer load of
150 fF in parallel with 2 kohm (records/compression.sp). One transient steps the
available power from -30 to 0 dBm in 2 dB steps, so every level starts from the state
that the level below it left. Each level is held for 150 ns from -30 dBm, 300 ns from
-10 dBm and 450 ns from -4 dBm.

Compression
-----------

The gain is the tone's power at 1 GHz into the 2 kohm mixer load less the available
power of the source, so it is the transducer gain, and the gain change is taken from its
value at -30 dBm. The input 1 dB compression point is the input level at which the gain
has fallen 1 dB below that value, linear between levels. The voltage gain from the pad
to rfout, as the gain row gives it, is listed beside it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at -30 dBm (dB)
     - Largest expansion
     - Input P1dB (dBm)
   * - tt
     - -1.23
     - +0.45 dB at -12 dBm
     - -5.3
   * - ss_hot
     - -0.57
     - +0.03 dB at -16 dBm
     - -7.6

Settling
--------

Each level is fitted over the last 20 ns of its step, and again over 20 ns ending 100 ns
earlier, each time with a quadratic drift and the second and third harmonics. The
settling column is the late gain less the early one. Under a large tone rfout's dc level
climbs and the gain follows it for some hundreds of ns, so a level whose gain moved by
more than 0.02 dB between the two fits is unsettled, and an unsettled level fails the
run.

Levels at tt
------------

Run at tt, 1.8 V, 27 C, in build/compression_extracted/tt/spec/compression/tt (log
build/compression_extracted.tt.log).

The gain expands by up to 0.45 dB, at -12 dBm. The input 1 dB compression point is -5.3
dBm.

.. list-table::
   :header-rows: 1

   * - Input (dBm)
     - Output (dBm)
     - Gain (dB)
     - Gain change (dB)
     - Pad to rfout (dB)
     - Settling (dB)
   * - -30
     - -31.26
     - -1.23
     - +0.00
     - 15.60
     - +0.000
   * - -28
     - -29.25
     - -1.23
     - +0.00
     - 15.60
     - +0.000
   * - -26
     - -27.25
     - -1.22
     - +0.01
     - 15.61
     - +0.000
   * - -24
     - -25.23
     - -1.21
     - +0.02
     - 15.62
     - +0.000
   * - -22
     - -23.22
     - -1.19
     - +0.04
     - 15.63
     - +0.001
   * - -20
     - -21.18
     - -1.16
     - +0.07
     - 15.66
     - +0.001
   * - -18
     - -19.13
     - -1.11
     - +0.12
     - 15.71
     - +0.002
   * - -16
     - -17.04
     - -1.02
     - +0.21
     - 15.78
     - +0.003
   * - -14
     - -14.91
     - -0.89
     - +0.34
     - 15.90
     - +0.005
   * - -12
     - -12.81
     - -0.78
     - +0.45
     - 15.97
     - +0.007
   * - -10
     - -10.84
     - -0.81
     - +0.42
     - 15.83
     - +0.004
   * - -8
     - -9.17
     - -1.14
     - +0.09
     - 15.28
     - +0.004
   * - -6
     - -7.88
     - -1.86
     - -0.63
     - 14.14
     - +0.004
   * - -4
     - -7.02
     - -2.99
     - -1.76
     - 12.35
     - +0.001
   * - -2
     - -6.53
     - -4.51
     - -3.28
     - 10.06
     - -0.001
   * - 0
     - -6.28
     - -6.26
     - -5.04
     - 7.59
     - -0.006

Levels at ss_hot
----------------

Run at ss, 1.7 V, 85 C, res high, cap high, in
build/compression_extracted/ss_hot/spec/compression/ss_hot (log
build/compression_extracted.ss_hot.log).

The gain expands by up to 0.03 dB, at -16 dBm. The input 1 dB compression point is -7.6
dBm.

.. list-table::
   :header-rows: 1

   * - Input (dBm)
     - Output (dBm)
     - Gain (dB)
     - Gain change (dB)
     - Pad to rfout (dB)
     - Settling (dB)
   * - -30
     - -30.60
     - -0.57
     - +0.00
     - 15.70
     - +0.000
   * - -28
     - -28.60
     - -0.57
     - +0.00
     - 15.70
     - +0.000
   * - -26
     - -26.59
     - -0.57
     - +0.00
     - 15.70
     - +0.000
   * - -24
     - -24.59
     - -0.57
     - +0.01
     - 15.70
     - +0.000
   * - -22
     - -22.59
     - -0.56
     - +0.01
     - 15.70
     - +0.000
   * - -20
     - -20.58
     - -0.55
     - +0.02
     - 15.70
     - +0.000
   * - -18
     - -18.57
     - -0.55
     - +0.02
     - 15.69
     - +0.001
   * - -16
     - -16.57
     - -0.54
     - +0.03
     - 15.67
     - +0.001
   * - -14
     - -14.58
     - -0.55
     - +0.02
     - 15.61
     - +0.001
   * - -12
     - -12.66
     - -0.64
     - -0.06
     - 15.45
     - +0.000
   * - -10
     - -10.90
     - -0.87
     - -0.30
     - 15.06
     - +0.003
   * - -8
     - -9.43
     - -1.40
     - -0.83
     - 14.27
     - +0.002
   * - -6
     - -8.32
     - -2.30
     - -1.73
     - 12.95
     - +0.001
   * - -4
     - -7.58
     - -3.55
     - -2.98
     - 11.11
     - +0.001
   * - -2
     - -7.13
     - -5.11
     - -4.54
     - 8.92
     - -0.002
   * - 0
     - -6.87
     - -6.86
     - -6.29
     - 6.59
     - -0.005
