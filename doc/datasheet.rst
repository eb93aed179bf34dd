krenca datasheet
================

krenca is a wideband low-noise amplifier for SKY130 that covers 0.3 to 1.5 GHz at the
front of a multi-band receiver chip. It uses active noise cancellation (Bruccoleri): a
shunt-feedback common-source stage matches the 50 ohm source, an auxiliary
common-source stage senses the same input, and a source follower adds the two paths, so
the matching device's channel noise cancels at the output while its signal adds. It
draws 13.3 mA from 1.8 V and needs no trim.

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
voltage. The three core leaves are drawn as one cell, krenca_core; krenca_bias is a
schematic.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - rfin
     - input
     - RF input from the pad, dc level set by the shunt feedback (dc-block it off chip)
   * - rfout
     - output
     - RF output to the mixer, 0.69 to 0.79 V dc over the corners (0.75 V at tt)
   * - ibias
     - input
     - bias reference, 100 uA into the pin
   * - pd
     - input
     - power-down, high is off (1.8 V CMOS level)
   * - vdd
     - supply
     - 1.7 to 1.9 V
   * - vss
     - supply
     - ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.7 to 1.9 V
   * - Temperature
     - -40 to 85 C
   * - Band
     - 0.3 to 1.5 GHz
   * - Source
     - 50 ohm through a 1 nF dc block and a 150 fF pad
   * - Load
     - mixer input of 150 fF in parallel with 2 kohm
   * - Bias
     - 100 uA into ibias

The figures hold at five corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.7
     - 85
     - high
   * - ss_cold
     - ss
     - 1.7
     - -40
     - high
   * - ff_cold
     - ff
     - 1.9
     - -40
     - low
   * - ff_hot
     - ff
     - 1.7
     - 85
     - low

Electrical characteristics
--------------------------

The table below is written by ``make datasheet`` from the whole run
``signoff run signoff/krenca.toml`` (``make signoff``, run folder
build/signoff/krenca/). In that run the core is the project's extraction of its drawn
layout (Magic's capacitance, with each finger's gate resistance, the strap resistance
budgets and the follower's well junction) and krenca_bias is its schematic with the
wire loads between the two. signoff words the status of every row "on the schematic"
because of that bias schematic. Least, typical (tt) and worst are taken over the five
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
     - 1.78 (ss_cold)
     - 1.97
     - 2.12 (ff_cold)
   * - rfout dc level (V)
     - 0.694 (ff_hot)
     - 0.750
     - 0.795 (ss_cold)
   * - IM3 slope from -45 to -35 dBm (dB/dB)
     - 2.95 (ss_hot)
     - 2.99 to 3.02
     - 3.03 (ff_cold)
   * - Two-tone floor under the weaker IM3 line (dB)
     - 11.5 (ss_hot)
     - 15.0
     - 18.5 (ff_cold)
   * - Supply current in the transient (mA)
     - 12.50 (ss_cold)
     - 13.33
     - 13.92 (ff_cold)

.. figure:: plots/krenca_gain.png

   Gain from the pad to rfout at the five corners (extracted core, bias schematic).

.. figure:: plots/krenca_s11.png

   Input reflection at the pad at the five corners (extracted core, bias schematic).

.. figure:: plots/krenca_nf.png

   Noise figure from .noise at the five corners (extracted core, bias schematic).

.. figure:: plots/krenca_stability.png

   Rollett K and Edwards-Sinsky mu with 50 ohm ports (extracted core, bias schematic).

Linearity
---------

The iip3 row is taken from tones at 1.0 and 1.1 GHz at -45 dBm per tone. Longer records
are kept as make targets. ``make twotone-extracted`` sweeps the extracted core at tt from
-45 to -20 dBm per tone (doc/twotone_extracted.rst): IIP3 reads 0.31 dBm at -45 dBm and
-0.82 dBm at -20 dBm, and the IM3 slope grows from 3.0 to 3.28 above -30 dBm. The gain
rises 0.22 dB up to -20 dBm, where that record ends short of 1 dB of compression.
``make compression-extracted`` steps a single 1 GHz tone from -30 to 0 dBm on the
extracted core with the bias schematic, at tt and at ss_hot (Compression of the
extracted core). The gain first expands, by up to 0.40 dB at -12 dBm at tt and 0.01 dB
at ss_hot, and then compresses. The input 1 dB compression point is -5.4 dBm at tt and
-7.7 dBm at ss_hot, the least of the five corners. The same record run at the other
corners (``signoff sim records/krenca_extracted_records.toml compression``) gave
-6.8 dBm at ss_cold, -5.2 dBm at ff_hot and -3.1 dBm at ff_cold, where the expansion is
largest, 1.00 dB at -10 dBm.
``make model-records`` runs the same sweep on the model up to 0 dBm
(doc/twotone_model.rst). Its IM3 line lies within 0.2 dB of the extracted record up to
-30 dBm and 2.5 dB under it at -20 dBm, where the transistors' higher-order terms show.
The model's cubic term is positive at every corner, so the model has no compression
point, and its figures above -20 dBm describe the model alone.

.. figure:: plots/krenca_twotone.png

   Fundamental and IM3 against input level at tt (points: extracted core, bias
   schematic; lines: model).

Power-down and start-up
-----------------------

With pd high every current branch is off, and the supply current is leakage, at most
4.8 uA (ff_hot) and under 0.1 uA at the other corners. The startup bench releases pd
and times the supply current and rfout to their settled levels: 614 ns (ff_hot) to
881 ns (ss_cold). While the bias filters charge, rfout rises above its operating level.
Its peak is 1.73 V at tt and 1.58 (ff_hot) to 1.83 V (ff_cold) over the corners, for
some hundreds of ns, and the mixer input must tolerate it. These figures come from the
same whole run (extracted core, bias schematic).

.. figure:: plots/krenca_startup.png

   rfout and supply current after the release of pd at the five corners (extracted
   core, bias schematic).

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
     - 15.93
     - 4.44
     - 0.405
     - 15.2
     - 3.03
     - 0.32
     - 0.093
   * - ss_hot
     - 16.09
     - 3.65
     - 0.493
     - 6.8
     - 3.62
     - 3.23
     - 0.052
   * - ss_cold
     - 17.04
     - 4.03
     - 0.327
     - 17.3
     - 2.27
     - -0.06
     - 0.091
   * - ff_cold
     - 15.51
     - 5.69
     - 0.320
     - 21.1
     - 2.37
     - -0.48
     - 0.130
   * - ff_hot
     - 14.51
     - 5.03
     - 0.487
     - 11.5
     - 3.75
     - 1.28
     - 0.089

The model's noise figure and IIP3 are computed from its parameters with the input
match that the block bench measured at 1 GHz. At tt they read 3.03 dB and 0.32 dBm,
against 3.03 dB (nf_1g_typical) and 0.31 dBm (iip3) on the transistors.

To simulate it with a parameter file::

    iverilog -g2012 -Ptop.PARAMS=\"build/model_tt/spec/model/tt/krenca.params\" -o top.vvp top.sv model/krenca.sv
    vvp -n top.vvp

A missing or garbled parameter file stops the simulation with $fatal. ``make
model-check`` runs the model's own bench (model/krenca_check.sv): gain and -3 dB point
of a tone, IM3 of the cubic term and noise density against known answers, power-down,
and two parameter files that must stop it.

Layout
------

.. figure:: plots/krenca_core_layout.png

   krenca_core as drawn by layout/krenca_core.tcl (``make layout-plot``).

krenca_core is 108.0 x 50.5 um (5456 um2). M1 and M2 interleave in one row of
shared-diffusion fingers, mirrored about M3's p-well island in deep n-well, so their
centroids coincide. MP1 and MP2 interleave in a second common-centroid row above. RF,
RB and CC sit on the left. Every port is labelled on metal3 (vx on metal2) in the top
cell. ``signoff run signoff/krenca_core.toml`` finds zero DRC errors in the kit's
KLayout deck and in Magic's full rules, and an LVS match in netgen.

Known limits
------------

- The noise figure is an estimate from .noise, because ngspice has no periodic noise
  analysis.
- krenca_bias is not drawn, so its wire loads to the core (6 fF a line) are estimates.
- nf_1g_typical, the stretch goal of 3.0 dB at 1 GHz at tt, is missed at 3.03 dB after
  three recorded sizing attempts. It gates nothing.
- mu is the thinnest stability margin, 1.042 at ss_hot. K and mu are least at 10 GHz,
  the end of the row's sweep, and still falling there.
- The replica's PMOS source MPR1 is 11 mV beyond saturation at ss, 1.7 V, -40 C. The
  replica headroom record shows that the edge costs no row.
- rfout peaks at up to 1.83 V for some hundreds of ns after pd is released.
- The power-down leakage reaches 4.8 uA at ff_hot.
- vbp carries signal at 1 GHz, about 22 dB under the pad's, because CBP does not hold
  it at that frequency. The model's block bench drives vbp from an ideal source, so the
  model reads 0.14 to 0.17 dB more gain from that alone. The single pole falls 0.04 to
  0.09 dB short of the core's own roll-off at 1 GHz, and the two terms leave the
  model's error at 0.05 to 0.13 dB.
- The model holds one cubic term. It follows the extracted IM3 line within 0.2 dB up to
  -30 dBm per tone and falls under it above, and it neither compresses nor limits at
  the supply. The sign of c3 is read from the phase of the IM3 line, which is least
  certain at ss_hot: the cosine of its phase is 0.19 on the side used (0.53 on the
  other), against 0.86 to 0.93 elsewhere.
