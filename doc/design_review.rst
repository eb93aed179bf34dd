Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements
and the plan. Each finding below was shown with a failing case. The table keeps the
case, its severity, the fix taken or the reason for none, and the test or run that
covers it now. A second review of the plan brought findings S1 and S2. Findings D1
to D3 came from the first simulations of this design and changed the plan. A review
of the built amplifier and of the drawing plan brought L1 to L8. A review of the drawn
core and of the plans for the whole drawing and the gain step brought B1 to B13. B7, B8
and B12 belong to the gain step and stay open with it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The follower, not M2, sets IIP3, because M3 carries nearly all of M2's signal
       current on a fifth of its bias. Tones at -25 dBm cut M3 off on the envelope
       peaks, which made the extrapolation invalid.
     - blocks iip3
     - Tones at -45 and -35 dBm per tone. The bench prints the IM3 slope between
       the two levels and the record's floor under the IM3 lines.
     - twotone bench (iip3 row, im3_slope_min, im3_slope_max, im3_floor_margin_db)
       at every corner
   * - R2
     - Gain at slow and hot, 1.5 GHz, had no margin once the output pole, the
       conductance at vx and gds3 were counted.
     - blocks gain
     - Gain budgeted with Gx and Go. Cascode on M2 or a longer unit finger was the
       next step below 14 dB there; the first cut gives 15.4 dB at ss_hot, so
       neither was needed.
     - ac bench (gain row) at every corner
   * - R3
     - pfet_01v8 has a threshold near 1.0 V, so vbp cannot carry the load currents
       and MP2's noise doubles.
     - degrades nf
     - MP1 and MP2 are pfet_01v8_lvt at L 0.5 um.
     - one .noise run of a PMOS unit at bias (doc/failures.rst, unit noise record);
       noise bench at every corner
   * - R4
     - The bias diode's noise reaches the output through the 16:1 vbp mirror and
       raises F at 0.3 GHz.
     - degrades nf at 0.3 GHz
     - vbp is filtered by a res_high_po into MIM at the mirror gates, pulled up by
       power-down on the capacitor side.
     - noise bench (nf row covers 0.3 GHz, nf_0p3g_db printed) and the record Noise
       contributions of the extracted core (``make noise-contributions``), where the
       bias network gives 0.15 % of the output noise power at 0.3 GHz
   * - R5
     - With gamma = 1 and the devices at 358 K, slow and hot at 1.5 GHz reaches 4.7
       to 5.3 dB at the nominal currents.
     - blocks nf
     - Noise budgeted at the corner's temperature. The unit record gives
       gamma = 1.63 for the NMOS unit, so the auxiliary and follower currents stay
       at the plan's values (35 M2 and 7 M3 units); ss_hot then reads 3.8 dB.
     - noise bench at ss_hot; unit noise record
   * - R6
     - The input capacitance is 1.1 to 1.4 pF, not 0.5 pF, so the S11 margin is
       about 2 dB.
     - degrades s11
     - S11 budgeted with both Miller terms, Rin centred slightly below 50 ohm.
     - ac bench (s11 row) at every corner
   * - R7
     - The follower current is the residue of two larger mirrored currents, so a
       resistor replica lets it run from 0.7 to 1.3 mA over corners.
     - degrades gain and iip3
     - Replica of two diode-connected unit fingers, the upper one with its body on
       its source, so that rfout = Vgs1.
     - noise bench prints i3_ma and rfout_v at every corner on the extracted core
       (the follower's supply is driven apart there, L3); tran prints rfout_v;
       cancellation figure over the mismatch run
   * - R8
     - One vbp line cannot bias MP2 at a high overdrive and the replica's PMOS at a
       low one.
     - degrades nf or iip3
     - The replica has its own wide PMOS source.
     - tran and startup benches at ss_cold
   * - R9
     - A dc-coupled 50 ohm port on rfout pulls 14 mA, so K and mu would describe
       another operating point.
     - blocks k and mu as evidence
     - Both ports dc-blocked; the mixer load stays on the pin.
     - stability bench prints idd_op_ma and rfout_v beside tran's idd_ma and
       rfout_v
   * - R10
     - A model block bench biased 7 mV apart from the whole circuit moves the 1 GHz
       gain by 0.5 dB.
     - degrades model_gain
     - Every block bench of the model takes its bias from the whole circuit's
       operating point at the same corner. The core bench's rfout then equals the
       whole circuit's within 0.04 mV. An ideal source on vbp still removes the
       signal that vbp carries at 1 GHz, which is worth 0.14 to 0.17 dB of gain.
     - model bench (model_gain row) at every corner: 0.052 (ss_hot) to 0.130 dB
       (ff_cold) in the whole run
   * - R11
     - The second piece of work does not fit in three hours.
     - schedule
     - The first piece carries the review's sizing and one run at every corner.
     - none (schedule)
   * - S1
     - The kit's MOS models have no gate resistance and extraction is capacitance
       only, so the nf row could pass while the amplifier misses 4.5 dB.
     - degrades nf
     - Unit fingers are 5 um wide, contacted at both ends. Before drawing,
       krenca_core carried the estimated gate resistance of M2 and M3; once drawn,
       the project's extraction carries every finger's (L5).
     - noise bench at every corner on the extracted core; design failures F8
   * - S2
     - A power-down that does not switch the amplifier off passed every row, because
       the start-up time then reads near zero.
     - degrades power-down
     - Own row power_down_current (at most 10 uA at every corner). The startup
       post script prints the power-down current first, and no settle_ns for a
       record that was already settled before release.
     - startup bench (startup and power_down_current rows); planted fault
       pd_switch_polarity (the ibias switch driven from the inverter output), which
       the power_down_current row must catch
   * - D1
     - nfet_01v8 at L 0.15 um needs about 0.95 V of Vgs at gm/Id 8 in this kit, not
       0.6 V, so vbsf = 2 Vgs would sit above the supply.
     - blocks function
     - Every NMOS unit is nfet_01v8_lvt (L 0.15, W 10, two 5 um fingers) near
       gm/Id 11, where Vgs is about 0.73 V typical.
     - tran and noise benches print rfout_v at ss_cold
   * - D2
     - vx and the follower's current cannot be reached from a bench around
       krenca_lna, so the cancellation residual and I3 could not be measured.
     - blocks cancellation_mismatch and R7
     - krenca_core has vx and vdd_follower as ports, joined inside krenca_lna. The
       noise bench places the core and bias network apart.
     - noise bench (cancel_db, i3_ma)
   * - D3
     - The kit's p-well to deep n-well diode on rfout raised the two-tone record's
       floor to about -102 dBV, so iip3 read -12.9 dBm at tt with an IM3 slope of
       0.2.
     - blocks iip3 as evidence
     - The junction is entered as its capacitance at the operating reverse bias,
       from the kit's parameters and with its process corner.
     - twotone bench (im3_floor_margin_db, slopes) at every corner; doc/failures.rst
       F5
   * - L1
     - Fast and hot at low supply (ff, 1.7 V, 85 C, passives low) was only a
       crossing, yet gave the least margin of nf (4.07 dB) and gain (13.99 dB).
     - degrades nf and gain
     - ff_hot is the fifth locked corner. Three recorded sizings; RF 2.69 um long
       was kept (design failures F12).
     - every row at ff_hot in CI: nf 3.81 dB and gain 14.10 dB there on the
       extracted core
   * - L2
     - The replica's PMOS source MPR1 is 10 mV beyond saturation at ss, 1.7 V,
       -40 C, where vbsf starts to follow the supply.
     - degrades gain and iip3 at the edge
     - No fix: 50 mV can't be had without losing rfout = Vgs1, because the
       saturation voltage is near its weak-inversion floor. The record shows the
       edge costs no row.
     - replica headroom record (dc sweep of vdd at ss_cold, design failures);
       every row at ss_cold
   * - L3
     - krenca_lna held a 0 V ammeter between vdd and the follower, an ideal source
       inside the IP.
     - blocks R7's evidence once drawn
     - krenca_lna joins vdd_follower to vdd by a wire. The drawn core keeps
       vdd_follower as its own labelled strap, and the noise bench drives it apart
       with krenca_lna's core-to-bias wire loads.
     - noise bench (i3_ma) at every corner on the extracted core
   * - L4
     - After release rfout rises to about 1.65 V for some 300 ns at ss_cold, and
       nothing printed it.
     - datasheet
     - The startup bench prints rfout_peak_v.
     - startup bench at every corner (1.58 to 1.83 V on the extracted core)
   * - L5
     - Once drawn, the gate resistors vanish from the simulated netlist and the
       noise figure reads low; a merged device line would give a value 70 times
       off.
     - degrades nf
     - krenca/extraction.py turns signoff's extraction into the project's own, with
       a resistor for every MOS line from its finger count (drawn finger width,
       poly sheet and head licons at the corner).
     - tests/test_extraction.py, which holds the drawn core's M1, M2 and M3 to the
       hand figures of F8 within 10 %; noise bench on the extracted core
   * - L6
     - CPW was an ideal capacitor in krenca_follower, which LVS refuses, and Magic
       extracts only a fixed overlap part of that junction.
     - blocks lvs; degrades the output pole
     - CPW left the leaf. The generator adds the kit's pw2dn junction of the drawn
       island at the corner, less Magic's 120 aF/um2 overlap. CC needed no split in
       the schematic, because signoff compares the merged MIM area.
     - lvs of krenca_core; twotone bench's floor margin on the extracted core
       (11.5 dB at ss_hot, 14.7 to 18.5 dB elsewhere)
   * - L7
     - The common source of M1 and M2 carries 12.6 mA, and capacitance-only
       extraction shows no strap resistance.
     - degrades gain and cancellation
     - The layout script computes each high-current strap's resistance beside it
       (common source 0.052 ohm) and writes a budget that the generator adds in
       series.
     - gain and cancellation on the extracted core at every corner
   * - L8
     - Once drawn, a fault patched into a core schematic moves no row, and an old
       extraction could be simulated.
     - blocks the faults
     - Both circuit faults sit in krenca_bias. The layout fault is a missing via in
       the drawn core, caught by lvs. ``make extract`` redraws and re-extracts on
       every call.
     - faults in signoff/krenca.toml (pd_switch_polarity, caught by
       power_down_current; mn1_count_slip, caught by gain, which moves the model's
       gain_db from 15.93 to 14.32 dB at tt) and signoff/krenca_core.toml
       (missing_vx_via), all caught in the whole run
   * - B1
     - All of MP1's drain current reached M1's drains through one 1.0 um metal2 line in
       the channel between the rows, 3.1 mA/um at tt against the kit's 2.8 mA/um at
       Tj 90 C. The script's current checks stopped at each piece's pins and used
       typical currents.
     - reliability (electromigration on vx)
     - The vx route is 1.5 um wide, and g3's route moved up to make room. One current
       check in the layout script holds every strap, via and route of every drawn cell
       at the dc branch currents of ff_cold (records/branch_currents.sp, rounded up)
       against the kit's average limits, prints every line and its ratio, and fails the
       build above 1.
     - the layout script's current check in ``make layout`` (worst ratio 0.774, the core's vx riser)
   * - B2
     - The datasheet printed -18.28 dB as the worst cancellation_mismatch, the lower end
       of mean and 3 sigma, where the residual is worse when higher.
     - datasheet figure untrue
     - Rows without a limit take their worst end from a direction of worse in the
       datasheet generator; cancellation_mismatch's is higher.
     - tests/test_datasheet.py (both orders of two unequal ends); doc/datasheet_rows.rst
   * - B3
     - The noise figure at 1 GHz, tt, read 3.03 dB on the extraction against the 3.0 dB
       stretch. One licon on each gate head gave 206.5 ohm a finger, and the vin buses
       0.35 ohm.
     - stretch missed
     - Two licons on every gate head of M1, M2 and M3 (170.2 ohm a finger), and both vin
       buses strapped on metal4, the lower one also over the vss strap (0.118 ohm, not
       the 0.1 ohm aimed at, because metal4 over the vx strap would couple vin to vx).
       The extraction generator reads licons a head for each model and length from the
       budget. The lower gate resistance of M3 took mu at ss_hot from 1.042 to 1.021.
     - nf_1g_typical on the extraction (2.993 dB at tt in the whole run on both extracted blocks); tests/test_extraction.py holds
       M1, M2 and M3 to 170.2 ohm a finger within 10 %
   * - B4
     - The noise contribution record was made on the schematic.
     - record out of date
     - ``make noise-contributions`` runs on the extraction at 0.3, 1.0 and 1.5 GHz and
       groups the devices by family from the netlist's structure.
     - doc/noise_contributions.rst
   * - B5
     - The replica sets vbsf, and 7 mV of offset moves I3 by about a third. Drawn tens of
       um from M1 and M3, a gradient adds such an offset.
     - degrades gain and cancellation once the bias is drawn
     - MR0 and MR1 are units of the core's own finger (two 5 um fingers, L 0.15 um,
       vertical), drawn with dummies at the bias network's edge that faces the core, on
       the core's finger span (y 6.315 to 11.315 um), 4 um past the end of the core's
       NMOS row. MR1 has its own island with its body on rep.
     - I3 and cancel_db of the noise bench on both extractions at every corner, and the
       mismatch run (cancellation_mismatch)
   * - B6
     - CBP is past the MIM generator's 30 x 30 um, and MR1's island needs a junction that
       the generator could not add.
     - blocks the bias drawing
     - CBP is two MIM halves of 22.63 um beside the bias network's vbp pin, their top
       plates joined on metal4. The extraction generator adds one junction for every
       island in a block's budget file (M3's on rfout, MR1's on rep), from the drawing's
       own area and perimeter, and the gate and strap terms of every bias device.
     - lvs of krenca_lna; tests/test_extraction.py on the real netlists of both blocks
   * - B7
     - Code 11 at -12 dB needs more than all of MP2, and its noise figure reaches 4.85 to
       5.1 dB at ff_hot against the 5.0 dB row.
     - blocks the step row at code 11
     - Belongs to the gain step: steps of 3 dB to -9 dB, budgeted at ff_hot.
     - open with the gain step
   * - B8
     - A switch between an active gate and its AC ground adds uncancelled noise at rfout.
     - blocks the step's noise rows and the locked nf row
     - Belongs to the gain step: each leg and segment has its own capacitor and bias
       resistor, with the switches on the resistor's far side and on the gate.
     - open with the gain step
   * - B9
     - With the top cell as the one listed cell, the noise bench loses vx and
       vdd_follower, and the model's block benches lose the core alone.
     - blocks model_gain as specified
     - The core and the bias network are each a listed leaf of signoff/krenca.toml with
       its layout and its own extraction. krenca_lna stays a SPICE level whose wire loads
       are the top cell's extracted wiring capacitance of vbp and vbsf (the flat top less
       both blocks). The top cell has its own analog configuration, signoff/krenca_lna.toml.
     - noise bench (vx probe, I3) and model bench on both extractions;
       tests/test_wire_loads.py holds the loads within 10 % of the real extraction
   * - B10
     - Once a block is drawn, a slip in one view only breaks LVS, and no row moves.
     - blocks the circuit faults
     - The layout script reads every unit count of the core and the bias network from
       the netlisted schematics. Both circuit faults are count slips in the bias
       network's schematic, built with ``make extract``.
     - faults mn0_count_slip (caught by supply_current) and mn1_count_slip (caught by
       gain, and it moves the model's gain_db) in signoff/krenca.toml
   * - B11
     - Redrawing the core's arrays twice would repeat old layout traps.
     - schedule
     - The row procedure (layout/rows.tcl) places a row of unit fingers from a pattern
       string; every row of the bias network uses it. The top cell places blocks and has
       no rows. The core moves onto it with the gain step.
     - none (schedule)
   * - B12
     - About 19 added follower units sit on rfout in power-down, where the leakage is
       already 4.8 uA at ff_hot.
     - may degrade power_down_current
     - Belongs to the gain step: their gates pulled to vss in power-down.
     - open with the gain step
   * - B13
     - The extracted two-tone record stopped at -20 dBm per tone and stated that there is
       no 1 dB compression point; a single tone to 0 dBm compresses near -5 dBm.
     - datasheet figure missing
     - A single-tone compression record on the extraction from -30 to 0 dBm, each level
       settled, at tt and at the corner of least compression point.
     - ``make compression-extracted``, doc/compression_extracted.rst
