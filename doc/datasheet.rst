krenca datasheet
================

krenca is a wideband low-noise amplifier for SKY130 that covers 0.3 to 1.5 GHz at the
front of a multi-band receiver chip. It uses active noise cancellation (Bruccoleri): a
shunt-feedback common-source stage matches the 50 ohm source, an auxiliary
common-source stage senses the same input, and a source follower adds the two paths, so
the matching device's channel noise cancels at the output while its signal adds. It
draws 13.1 mA from 1.8 V and needs no trim.

Block diagram
-------------

::

                 +-------------------+   vx    +--------------------+
   rfin ---+---->| krenca_match      |-------->| krenca_follower    |---+
           |     | M1, RF, MP1       |         | M3, CC, RB         |   |
           |     +-------------------+         +--------------------+   |
           |     +-------------------+                                  +---> rfout
           +---->| krenca_aux        |----------------------------------+
                 | M2, MP2           |
                 +-------------------+
   ibias, pd --->  krenca_bias  ---> vbp (MP1, MP2 gates), vbsf (M3 gate, via RB)

krenca_match holds 12 units of M1 with the feedback resistor RF (res_high_po, 5.73 by
2.69 um) and 16 units of the PMOS load MP1. krenca_aux holds 35 units of M2 and 39 of
MP2. krenca_follower holds 7 units of M3 in deep n-well with its body on rfout, the
coupling capacitor CC and the gate resistor RB. Every NMOS unit is nfet_01v8_lvt at
L 0.15 um and W 10 um in two fingers, so gm2/gm3 = 1 + RF/Rs = 5 is set by the unit
counts. krenca_bias mirrors ibias into vbp through an RC filter and into a replica
stack that holds vbsf at two gate-source voltages, so that rfout sits near M1's gate
voltage. The three core leaves are drawn as one cell, krenca_core, the bias network as
krenca_bias, and the top cell krenca_lna places both with the wires between them.

Pins
----

krenca_lna is 244.7 x 59.5 um. Places are measured from its lower left corner, and its
LEF abstract is written by ``make layout`` (build/layout/krenca_lna.lef).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer and place
     - Function
   * - rfin
     - input
     - metal2, bottom edge, x 37.78 to 39.78 um
     - RF input from the pad, dc level set by the shunt feedback (dc-block it off chip)
   * - rfout
     - output
     - metal4, top edge, x 68.07 to 69.72 um
     - RF output to the mixer, 0.69 to 0.80 V dc over the corners (0.75 V at tt)
   * - ibias
     - input
     - metal4, right edge, y 8.8 to 17.8 um
     - bias reference, 100 uA into the pin
   * - pd
     - input
     - metal4, bottom edge, x 130.22 to 131.22 um
     - power-down, high is off (1.8 V CMOS level)
   * - vdd
     - supply
     - metal3, top edge, 4 um bus from x 92.90 um to the right edge
     - 1.7 to 1.9 V
   * - vss
     - supply
     - metal3, bottom edge, 4 um bus over the whole width
     - ground

Electrical characteristics
--------------------------

The table below is written by ``make datasheet`` from the whole run
``signoff run signoff/krenca.toml`` (``make signoff``, run folder
build/signoff/krenca/). In that run the core and the bias network are each the
project's extraction of its drawn layout (Magic's capacitance, with each finger's gate
resistance, the strap resistance budgets and each deep n-well island's junction), with
the top cell's extracted wiring capacitance of vbp and vbsf between them. Least, typical (tt) and worst are taken over the five
corners, and over the 30 samples of the fixed-seed mismatch run for nf_mismatch and
cancellation_mismatch. cancellation_mismatch has no limit, and its worst is the higher
end of the mean plus or minus 3 sigma, because a higher residual leaves more of M1's
noise at the output. The noise figures are estimates from .noise. model_gain
compares the model (model/krenca.sv in Icarus Verilog) with the same transistors at
1 GHz.

.. include:: datasheet_rows.rst

The same run prints these figures beside the rows:

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - tt
     - Greatest
   * - Follower current I3 (mA)
     - 1.77 (ss_cold)
     - 1.94
     - 2.07 (ff_cold)
   * - rfout dc level (V)
     - 0.692 (ff_hot)
     - 0.749
     - 0.796 (ss_cold)
   * - IM3 slope from -45 to -35 dBm (dB/dB)
     - 2.96 (ss_hot)
     - 2.99 to 3.02
     - 3.03 (ff_cold)
   * - Two-tone floor under the weaker IM3 line (dB)
     - 9.4 (ss_hot)
     - 16.8
     - 18.7 (ff_cold)
   * - Supply current in the transient (mA)
     - 12.23 (ss_cold)
     - 13.06
     - 13.58 (ff_cold)

.. figure:: plots/krenca_gain.png

   Gain from the pad to rfout at the five corners (both blocks extracted).

.. figure:: plots/krenca_s11.png

   Input reflection at the pad at the five corners (both blocks extracted).

.. figure:: plots/krenca_nf.png

   Noise figure from .noise at the five corners (both blocks extracted).

.. figure:: plots/krenca_stability.png

   Rollett K and Edwards-Sinsky mu with 50 ohm ports (both blocks extracted).

Linearity
---------

The iip3 row is taken from tones at 1.0 and 1.1 GHz at -45 dBm per tone. Longer records
are kept as make targets. ``make twotone-extracted`` sweeps the extracted core at tt from
-45 to -20 dBm per tone (doc/twotone_extracted.rst): IIP3 reads 0.10 dBm at -45 dBm and
-1.06 dBm at -20 dBm, and the IM3 slope grows from 3.0 to 3.29 above -30 dBm. The gain
rises 0.23 dB up to -20 dBm, where that record ends short of 1 dB of compression.
``make compression-extracted`` steps a single 1 GHz tone from -30 to 0 dBm on both
extracted blocks, at tt and at ss_hot (Compression of the extracted core). The gain
first expands, by up to 0.45 dB at -12 dBm at tt and 0.03 dB at ss_hot, and then
compresses. The input 1 dB compression point is -5.3 dBm at tt and -7.6 dBm at ss_hot,
the least of the five corners. The same record run at the other corners before the
bias network was drawn (extracted core, bias schematic, ``signoff sim
records/krenca_extracted_records.toml compression``) gave -6.8 dBm at ss_cold,
-5.2 dBm at ff_hot and -3.1 dBm at ff_cold, where the expansion is largest, 1.00 dB at
-10 dBm; those three were not run again.
``make model-records`` runs the same sweep on the model up to 0 dBm
(doc/twotone_model.rst). Its IM3 line lies within 0.2 dB of the extracted record up to
-30 dBm and 2.5 dB under it at -20 dBm, where the transistors' higher-order terms show.
The model's cubic term is positive at every corner, so the model has no compression
point, and its figures above -20 dBm describe the model alone.

.. figure:: plots/krenca_twotone.png

   Fundamental and IM3 against input level at tt (points: both blocks extracted;
   lines: model).

Power-down and start-up
-----------------------

With pd high every current branch is off, and the supply current is leakage, at most
4.8 uA (ff_hot) and under 0.1 uA at the other corners. The startup bench releases pd
and times the supply current and rfout to their settled levels: 627 ns (ff_hot) to
892 ns (ss_cold). While the bias filters charge, rfout rises above its operating level.
Its peak is 1.73 V at tt and 1.58 (ff_hot) to 1.83 V (ff_cold) over the corners, for
some hundreds of ns, and the mixer input must tolerate it. These figures come from the
same whole run (both blocks extracted).

.. figure:: plots/krenca_startup.png

   rfout and supply current after the release of pd at the five corners (both
   blocks extracted).

Model
-----

model/krenca.sv is a real-number SystemVerilog model for chip simulation in Icarus
Verilog 13 (``-g2012``). Every STEP (1 ps by default) it adds input-referred white
noise of density en to rfin, applies the inverting gain a1 with the cubic term c3, and
passes the result through one pole:

.. list-table::
   :header-rows: 1

   * - Port or parameter
     - Meaning
   * - rfin (input real)
     - signal voltage on the pad about its dc level (V)
   * - rfout (output real)
     - signal voltage on the output into the mixer load about its dc level (V)
   * - pd (input logic)
     - power-down, off unless driven low: rfout is 0 and the pole is cleared
   * - PARAMS
     - path of the parameter file (``-Ptop.PARAMS="path"`` with iverilog)
   * - STEP, SEED
     - time step in s (a whole number of fs) and the noise generator's fixed seed

The parameter file holds gain_db, pole_hz, noise_nv and cubic_per_v2. The model bench
(``signoff sim signoff/krenca.toml model --corner C``, python3 -m krenca.model) writes
one for each corner in its run folder as krenca.params. It takes the whole circuit's
operating point, biases the extracted core alone with vbp and vbsf at those voltages,
and takes the gain plateau and its -3 dB pole from a small-signal sweep, the noise at
1 GHz referred to the pad from .noise, and c3 with its sign from a two-tone transient
at -35 dBm. The model's gain at 1 GHz follows from gain_db and pole_hz. The whole run
gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_db
     - pole (GHz)
     - noise (nV/sqrt(Hz))
     - c3 (1/V^2)
     - model NF (dB)
     - model IIP3 (dBm)
     - gain error at 1 GHz (dB)
   * - tt
     - 15.90
     - 4.44
     - 0.403
     - 15.9
     - 2.99
     - 0.10
     - 0.086
   * - ss_hot
     - 16.07
     - 3.65
     - 0.488
     - 7.1
     - 3.58
     - 3.02
     - 0.047
   * - ss_cold
     - 17.00
     - 4.04
     - 0.323
     - 17.9
     - 2.22
     - -0.21
     - 0.085
   * - ff_cold
     - 15.48
     - 5.66
     - 0.320
     - 22.3
     - 2.35
     - -0.74
     - 0.122
   * - ff_hot
     - 14.49
     - 5.00
     - 0.487
     - 12.5
     - 3.74
     - 0.91
     - 0.083

The model's noise figure and IIP3 are computed from its parameters with the input
match that the block bench measured at 1 GHz. At tt they read 2.99 dB and 0.10 dBm,
against 2.99 dB (nf_1g_typical) and 0.10 dBm (iip3) on the transistors.

To simulate it with a parameter file::

    iverilog -g2012 -Ptop.PARAMS=\"build/model_tt/spec/model/tt/krenca.params\" -o top.vvp top.sv model/krenca.sv
    vvp -n top.vvp

A missing or garbled parameter file stops the simulation with $fatal. ``make
model-check`` runs the model's own bench (model/krenca_check.sv): gain and -3 dB point
of a tone, IM3 of the cubic term and noise density against known answers, power-down,
and two parameter files that must stop it.

Layout
------

.. figure:: plots/krenca_lna_layout.png

   krenca_lna as drawn by layout/krenca.tcl (``make layout-plot``): the core on the
   left, the bias network on the right.

krenca_lna is 244.7 x 59.5 um (14559 um2). The core, krenca_core, is 108.0 x 50.5 um:
M1 and M2 interleave in one row of shared-diffusion fingers, mirrored about M3's p-well
island in deep n-well, so their centroids coincide, and MP1 and MP2 interleave in a
second common-centroid row above. RF, RB and CC sit on the left. The bias network,
krenca_bias, is 132.6 x 47.7 um, drawn in rows of unit fingers, with the replica MR0
and MR1 of the core's own unit at its edge next to the end of the core's NMOS row and
CBP beside its vbp pin. The top cell's vdd and vss buses run along its top and bottom
edges. ``signoff run signoff/krenca_lna.toml`` finds zero DRC errors in the kit's
KLayout deck and in Magic's full rules on the top cell, an LVS match in netgen, and
passes the LEF check.

Known limits
------------

- The noise figure is an estimate from .noise, because ngspice has no periodic noise
  analysis.
- nf_1g_typical, the stretch goal of 3.0 dB at 1 GHz at tt, is met at 2.993 dB, with
  0.007 dB to spare.
- mu is the thinnest stability margin, 1.021 at ss_hot. K and mu are least at 10 GHz,
  the end of the row's sweep, and still falling there.
- The replica's PMOS source MPR1 is 11 mV beyond saturation at ss, 1.7 V, -40 C. The
  replica headroom record shows that the edge costs no row.
- rfout peaks at up to 1.83 V for some hundreds of ns after pd is released.
- The power-down leakage reaches 4.8 uA at ff_hot.
- vbp carries signal at 1 GHz, about 22 dB under the pad's, because CBP does not hold
  it at that frequency. The model's block bench drives vbp from an ideal source, so the
  model reads more gain from that alone (0.14 to 0.17 dB when it was traced, on the
  extracted core with the bias schematic), while its single pole falls short of the
  core's own roll-off at 1 GHz. Together they leave the model's error at 0.05 to
  0.12 dB in the last whole run.
- The model holds one cubic term. It follows the extracted IM3 line within 0.2 dB up to
  -30 dBm per tone and falls under it above, and it neither compresses nor limits at
  the supply. The sign of c3 is read from the phase of the IM3 line, which is least
  certain at ss_hot, where c3 is smallest (7.1 1/V^2).
