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
     - -1.22
     - +0.40 dB at -12 dBm
     - -5.4
   * - ss_hot
     - -0.55
     - +0.01 dB at -18 dBm
     - -7.7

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

The gain expands by up to 0.40 dB, at -12 dBm. The input 1 dB compression point is -5.4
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
     - -31.24
     - -1.22
     - +0.00
     - 15.63
     - +0.000
   * - -28
     - -29.24
     - -1.21
     - +0.00
     - 15.63
     - +0.000
   * - -26
     - -27.23
     - -1.21
     - +0.01
     - 15.63
     - +0.000
   * - -24
     - -25.22
     - -1.20
     - +0.02
     - 15.64
     - +0.000
   * - -22
     - -23.21
     - -1.18
     - +0.04
     - 15.65
     - +0.000
   * - -20
     - -21.18
     - -1.15
     - +0.06
     - 15.68
     - +0.000
   * - -18
     - -19.14
     - -1.11
     - +0.11
     - 15.71
     - +0.000
   * - -16
     - -17.06
     - -1.03
     - +0.18
     - 15.78
     - +0.001
   * - -14
     - -14.94
     - -0.92
     - +0.30
     - 15.88
     - +0.002
   * - -12
     - -12.84
     - -0.81
     - +0.40
     - 15.96
     - +0.006
   * - -10
     - -10.86
     - -0.84
     - +0.38
     - 15.82
     - +0.006
   * - -8
     - -9.18
     - -1.16
     - +0.06
     - 15.27
     - +0.004
   * - -6
     - -7.89
     - -1.87
     - -0.65
     - 14.15
     - +0.004
   * - -4
     - -7.02
     - -2.99
     - -1.78
     - 12.40
     - +0.001
   * - -2
     - -6.50
     - -4.49
     - -3.27
     - 10.16
     - +0.000
   * - 0
     - -6.24
     - -6.22
     - -5.01
     - 7.71
     - -0.004

Levels at ss_hot
----------------

Run at ss, 1.7 V, 85 C, res high, cap high, in
build/compression_extracted/ss_hot/spec/compression/ss_hot (log
build/compression_extracted.ss_hot.log).

The gain expands by up to 0.01 dB, at -18 dBm. The input 1 dB compression point is -7.7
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
     - -30.58
     - -0.55
     - +0.00
     - 15.72
     - +0.000
   * - -28
     - -28.58
     - -0.55
     - +0.00
     - 15.72
     - +0.000
   * - -26
     - -26.58
     - -0.55
     - +0.00
     - 15.72
     - +0.000
   * - -24
     - -24.58
     - -0.55
     - +0.00
     - 15.72
     - +0.000
   * - -22
     - -22.57
     - -0.55
     - +0.01
     - 15.71
     - +0.000
   * - -20
     - -20.57
     - -0.54
     - +0.01
     - 15.71
     - +0.000
   * - -18
     - -18.57
     - -0.54
     - +0.01
     - 15.70
     - -0.001
   * - -16
     - -16.57
     - -0.54
     - +0.01
     - 15.67
     - -0.001
   * - -14
     - -14.59
     - -0.56
     - -0.01
     - 15.62
     - +0.002
   * - -12
     - -12.67
     - -0.64
     - -0.09
     - 15.45
     - +0.002
   * - -10
     - -10.91
     - -0.88
     - -0.32
     - 15.06
     - +0.004
   * - -8
     - -9.43
     - -1.41
     - -0.85
     - 14.27
     - +0.003
   * - -6
     - -8.33
     - -2.30
     - -1.74
     - 12.96
     - +0.000
   * - -4
     - -7.57
     - -3.54
     - -2.99
     - 11.13
     - +0.000
   * - -2
     - -7.11
     - -5.09
     - -4.54
     - 8.97
     - -0.001
   * - 0
     - -6.83
     - -6.83
     - -6.28
     - 6.65
     - -0.005
