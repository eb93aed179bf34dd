Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements
and the plan. Each finding below was shown with a failing case. The table keeps the
case, its severity, the fix taken or the reason for none, and the test or run that
covers it now. A second review of the plan brought findings S1 and S2. Findings D1
to D3 came from the first simulations of this design and changed the plan. A review
of the built amplifier and of the drawing plan brought L1 to L8.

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
