Design failures
===============

Each failure met while building krenca, with its cause and its fix. Figures name the
run that made them and say whether they come from the schematic or from the extracted
core (the project's extraction of the drawn core, with the bias network's schematic).

F1. nfet_01v8 needs too much gate voltage for the replica stack
---------------------------------------------------------------

*Seen:* a single-finger .noise and dc run of nfet_01v8 at L 0.15 um and gm/Id 8 at
tt, 27 C needed a Vgs of about 0.95 V. The replica stack sets vbsf = 2 Vgs, which
would sit above a 1.7 V supply.

*Cause:* the threshold of the kit's standard NMOS at minimum length, not the 0.6 V
the plan assumed.

*Fix:* every NMOS unit of the signal path (M1, M2, M3 and the two replica units) is
nfet_01v8_lvt, L 0.15 um, W 10 um in two 5 um fingers, near gm/Id 11. The unit
record below gives Vgs = 0.743 V at the unit current at tt. At ss, -40 C the Vgs is
about 0.81 V, so vbsf is about 1.6 V against 1.7 V: this is the tightest headroom
of the design and is watched in every corner run through rfout_v.

F2. Model bins that fail at a corner
------------------------------------

*Seen:* nfet_01v8 at L 0.18 um with 2 um fingers stopped the operating point at ss
(the bin's output-resistance parameter goes negative), and nfet_01v8_lvt with 2 um
fingers failed at ff.

*Cause:* the kit's bins for narrow fingers at those lengths are not valid at every
corner.

*Fix:* 5 um fingers (W 10, nf 2), which also keep the gate resistance low (F8).

F3. ``m=1`` on a res_high_po instance doubles the resistor parasitics of the deck
---------------------------------------------------------------------------------

*Seen:* with the kit's xschem symbol, which writes ``m=1`` after the resistor, the
parasitic capacitances of every res_high_po of the deck doubled in ngspice.

*Cause:* not traced inside ngspice; the netlists with and without ``m=1`` were
compared, and only the multiplier differed.

*Fix:* RF, RB and RBP override the symbol's format with one that writes no ``m=``.

F4. Two-tone floor from the board's dc block
--------------------------------------------

*Seen:* the first two-tone record read its IM3 lines off a floor: the dc block and
the bias filters still drift after the tones start, and a plain DFT of the window
spreads the drift into every line.

*Fix:* the tones and products are fitted jointly with a quadratic drift by least
squares (krenca.spectrum); the bench prints the floor as im3_floor_margin_db. Moving
reltol from 1e-6 to 1e-7 did not move the floor, which showed it was not the
simulator's tolerance.

F5. Two-tone floor from the kit's p-well to deep n-well diode
-------------------------------------------------------------

*Seen:* with the first-cut follower, ``signoff sim signoff/krenca.toml twotone
--corner tt`` printed iip3_dbm = -12.9 (a miss of the iip3 row), an IM3 slope of
0.22 between the two levels and a floor margin of -12 dB. The residue of the fit
was white, about 27 uV rms (-102 dBV lines), in a record whose IM3 lines at -45 dBm
lie near -130 dBV.

*Cause:* copies of that tt run in plain ngspice, changed one element at a time,
gave these floors:
unchanged -104 dBV; a 2.5 ps step -102 dBV; trapezoidal integration -102 dBV;
ideal resistors in place of res_high_po -102 dBV; the follower's
sky130_fd_pr__model__parasitic__diode_pw2dn removed -151 dBV; the same diode with
its series resistance set to zero -132 dBV; a fixed 10 fF capacitor in its place
-145 dBV. The kit's diode has a series resistance of 900e-12 ohm scaled by its area,
a near-zero resistor whose conductance of about 5e10 S turns each step's Newton
residue into a white error at rfout.

*Fix:* krenca_follower enters the junction as its capacitance: the kit's pw2dn area
and perimeter terms at the 1.05 V reverse bias of rfout, written with the kit's
corner parameter sw_pw_dnw_cj so that it follows the process corner (26 fF at tt
for the 7-unit island). The twotone bench at tt then gave iip3_dbm = -1.19,
slopes 2.99 and 3.03, and a floor margin of 19.5 dB. The diode's leakage (fA) is
left out. When the core is drawn, this junction comes from extraction.

F6. gm2/gm3 off the ratio set by the unit counts
------------------------------------------------

*Seen:* the block work measured gm2/gm3 = 4.61 instead of 1 + RF/Rs = 5 at tt.

*Cause:* an MP2 unit carries 0.19 mA, not 0.2 mA, at the drain voltage of rfout, so
the follower took the difference as extra current and M3 ran above the unit density
of M2.

*Fix:* the MP2 count is chosen for the follower current, not for a nominal 0.2 mA
a unit: 39 units leave I3 = 1.94 mA for 7 M3 units at tt (noise bench, i3_ma), the
density of an M2 unit. A sweep of the MP2 count from 26 to 32 units (copies of the tt
noise run in plain ngspice, without signoff's start-up settings, so read for
the trend only) showed the cancellation residual best near 29 units of
the 25-unit design and the noise figure best with slightly more follower current.

F7. No noise figure margin at slow and hot
------------------------------------------

*Seen:* with M2 25, M3 5 and MP2 28 units (10.5 mA), ``signoff sim
signoff/krenca.toml noise --corner ss_hot`` gave nf_max_db = 4.42 against 4.5.

*Cause:* the unit record (below) gives gamma = 1.63 for the NMOS unit, against the
plan's budget of 1. M2's channel noise is half of the output noise (contribution
record below), and it falls with gm2.

*Fix:* M2 35, M3 7 and MP2 39 units, back at the plan's currents (13.1 mA at tt,
tran bench). ss_hot then gave nf_max_db = 3.79, tt 3.23. S11 moved from -14.4 to
-12.3 dB at tt and the stability margin fell (mu_min 1.10 at ss_hot, at 10 GHz),
both still inside their rows.

F8. Gate resistance missing from the netlists
---------------------------------------------

*Seen:* the kit's MOS models have no gate resistance and extraction is capacitance
only.

*Fix:* krenca_core adds noisy resistors in series with the gates of M2 (2.4 ohm for
70 fingers of 5 um contacted at both ends) and M3 (10.0 ohm for 14 fingers). In the
contribution record rg2 is 7.2 % of the output noise power at 0.3 GHz and 6.8 % at
1.5 GHz; rg3 is 1.2 %. M1's gate resistance is left out: to first order its noise
reaches M1's drain like M1's channel noise, which the auxiliary path cancels.

F9. Coupling capacitor larger than the layout generator's limit
---------------------------------------------------------------

*Seen:* CC is a 32 x 32 um cap_mim_m3_1; the kit's Magic generator draws at most
30 x 30 um.

*Fix (when the core is drawn):* two capacitors of half the area in parallel.

F10. The power-down fault voided its own row
--------------------------------------------

*Seen:* the first whole run with the planted fault pd_switch_polarity reported no
catch: every startup run of the faulted copy gave no value, because the post script
stopped on the settling time (the faulted amplifier never settles) before the
power-down current could count.

*Fix:* the startup post script prints idd_pd_ua first and leaves settle_ns out, with
its reason on stderr, when a record cannot be timed. The faulted copy then reads
251 uA in power-down at tt and fails the power_down_current row, and the startup row
fails on its missing figure.

F11. Two-tone floor from the time step at ss_cold
------------------------------------------------

*Seen:* the whole run after the follower ammeter was added printed
im3_floor_margin_db = 1.0 at ss_cold (20.4 dB in the run before it), although iip3
read -1.54 and -1.55 dBm at the two levels. The residue held lines 50 MHz either
side of the tones, so the record, not the amplifier, had moved.

*Cause:* the simulator's step choice. Copies of that ss_cold run gave 20.4 to
20.5 dB with reltol 1e-8, with a 2.5 ps step, or with the window moved 20 ns later,
and iip3 within 0.02 dB. reltol 1e-8 alone moved the other corners (tt fell to
11.8 dB), so it was not taken.

*Fix:* the twotone bench steps at 2.5 ps. ``signoff sim signoff/krenca.toml twotone``
at each corner then gave margins of 19.6 (tt), 15.8 (ss_hot), 20.5 (ss_cold) and
21.1 dB (ff_cold), with IM3 slopes from 2.98 to 3.03.

F12. Sizing toward the margins at ff_hot
----------------------------------------

*Seen:* the fifth corner (ff, 1.7 V, 85 C, resistors and capacitors low) left 0.43 dB
of noise figure margin and 0.99 dB of gain margin on the schematic, before the
extraction takes its share.

*Attempts:* three sizings, each run with the noise, ac and stability benches at tt,
ss_hot and ff_hot and the tran bench at tt (``signoff sim signoff/krenca.toml BENCH
--corner C`` on copies of the project, schematic with the estimated wire loads and
gate resistors of that time):

.. list-table::
   :header-rows: 1

   * - Sizing
     - nf ff_hot
     - gain ff_hot
     - nf tt at 1 GHz
     - s11 worst of three
     - mu ss_hot
     - idd tt
   * - as built: M2 35, M3 7, MP2 39, RF L 2.245 um
     - 4.07 dB
     - 13.99 dB
     - 3.18 dB
     - -12.34 dB
     - 1.097
     - 13.1 mA
   * - 1: M2 45, M3 9, MP2 50, RF L 2.245 um
     - 3.70 dB
     - 14.09 dB
     - 2.87 dB
     - -10.73 dB
     - 1.052
     - 15.7 mA
   * - 2: M2 38, M3 7, MP2 42, RF L 2.69 um
     - 3.71 dB
     - 14.45 dB
     - 2.88 dB
     - -11.83 dB
     - 1.068
     - 13.8 mA
   * - 3: M2 35, M3 7, MP2 39, RF L 2.69 um
     - 3.80 dB
     - 14.32 dB
     - 2.96 dB
     - -12.41 dB
     - 1.085
     - 13.1 mA

*Kept:* attempt 3. More auxiliary units (1) buy noise figure but barely move the gain,
because the gain is set by 1 + RF/Rs and by Go against gm3, and they cost S11 and mu.
A longer RF (2 and 3) raises the gain at every corner. Every attempt lowered mu at
ss_hot, so none kept that margin whole; attempt 3 costs the least of it (0.012) and
no S11 or current, and it leaves the unit counts, and so the drawing, as they were.
``make crossings`` was run again on it, on the extracted core (crossings record).

F13. signoff reads resistor and capacitor values as numbers
-----------------------------------------------------------

*Seen:* the first extraction with corner terms wrote the junction as
``'8.41e-11*sw_pw_dnw_cj-9.64e-15'`` and the gate resistors as
``'(rp1*2.78+rcp1/2)/2'``; every bench then stopped with "cannot read the value".

*Cause:* signoff counts the extraction's ideal resistors and capacitors as wiring and
reads their values as plain numbers.

*Fix:* each element carries its typical value, and an ngspice ``scale`` expression
with the kit's corner parameter that is 1 at typical. The generator's tests evaluate
both at typical and at moved parameters.

F14. Wide-metal spacing where the pieces were joined
----------------------------------------------------

*Seen:* the first assembly of the three pieces gave Magic and KLayout errors: met2.3a
and m2.3ab beside the follower's drain pin, met3.3d and m3.3cd between vss and vin,
and via2 enclosure (m3.4) at every channel via.

*Cause:* a 6 um wide riser on the 1 um follower pin, and the vss join that merged the
passives' rail with the nmos strap, made metal more than 3 um wide in both
directions, which needs 0.28 um (m2) and 0.4 um (m3) to unrelated metal; the nmos
piece had drawn vin 0.3 um from its 2.55 um strap. The channel vias were painted to
the edge of their metal.

*Fix:* a 2.5 um riser, the vss rail joined to the strap in 2 um tabs, and via arrays
inset by 0.1 um. Both decks then report zero errors.

F15. LVS refused the follower's ideal junction capacitor
--------------------------------------------------------

*Seen:* the first lvs of krenca_core failed with "the schematic holds ideal elements,
which can't be drawn: xfollower/CPW".

*Fix:* CPW left krenca_follower. The project's extraction adds the junction from the
drawn island (80.3 um2, 36.1 um): the kit's pw2dn capacitance at 1.05 V with the
corner's sw_pw_dnw_cj, less the 120 aF/um2 of pwell over dnwell that Magic's
technology file already extracts as a fixed overlap. That is 22.5 fF added at tt.

F16. Magic 8.3.629 drops the high-poly marker after a full DRC
--------------------------------------------------------------

*Seen:* in the passive piece's checks, a ``gds write`` after a ``drc(full)`` check or
an earlier ``gds write`` in the same session lost layer 86/20, so RF and RB read back
as res_generic_po and later extractions lost them.

*Fix:* the layout script writes the GDS once, right after drawing, and every check
(Magic's and KLayout's DRC, extraction) runs on that GDS in a session of its own.

F17. Pin spans read while a cell was selected
---------------------------------------------

*Seen:* once the assembly read the pieces' pins from their labels, both decks
reported errors at negative coordinates.

*Cause:* ``findlabel`` left the box where it was while a ``select top cell`` from
the size query was still active, so every nmos and pmos pin read as the passive
piece's outline.

*Fix:* the selection is cleared and the box emptied before each label is found, and a
pin whose span stays empty stops the script.

F18. A count slip in the follower's mirror was caught by no row
---------------------------------------------------------------

*Seen:* the first candidate for the second circuit fault wrote MPR1's bus as [15:0]
(the 16 of its 16:3 ratio taken as the count). With the patch, ``signoff sim
signoff/krenca.toml`` on a patched copy read I3 at 1.01 mA (tt) and 0.91 mA (ff_hot),
yet the gain rose to 16.06 dB at tt and the noise figure reached only 4.37 dB at
ff_hot, so every row still held.

*Cause:* a smaller I3 raises the follower's output resistance, which lifts the gain
into the mixer load by more than the lost cancellation takes from it. The weaker
cancellation cost 0.36 dB of noise figure at tt and 0.56 dB at ff_hot, the two corners
run with the noise bench.

*Fix:* the slip was placed in the vbp mirror instead. MN1's bus written [7:0] (the
reference MN0's count) halves the load currents of M1 and M2. The gain row catches it
(12.52 dB at ff_hot on the same copy, ac bench), and the noise figure reaches 4.51 dB
at ss_hot.

F19. Icarus 13 refused the model's parameter file name from a bench
------------------------------------------------------------------

*Seen:* with ``parameter string PARAMS`` in the model, a bench passing its own string
parameter down (``krenca #(.PARAMS(PARAMS))``) stopped at elaboration with "Unable to
bind variable PARAMS". A runtime error of the first model bench's stand-in was printed
by vvp with exit status 0.

*Cause:* Icarus Verilog 13 can't override a string-typed parameter with another
parameter (its issue 1442), and vvp's status does not carry every runtime error.

*Fix:* the model's PARAMS is left untyped, while the benches keep theirs typed and get
the path with ``-P``. The model bench reads vvp's output as well as its status, and an
error or fatal line fails the run.

F20. The model's block decks read another bias outside signoff
--------------------------------------------------------------

*Seen:* the model bench's decks, run by hand with plain ngspice, gave vbsf 1.4545 V in
place of 1.477 V and a pole near 6.5 GHz in place of 4.4 GHz at tt.

*Cause:* signoff runs every simulation with its own ngspice start-up file, which sets
``ngbehavior=hsa`` among other settings. The decks run by hand lacked it. Which of its
settings moves the bias was not traced.

*Fix:* none in the decks. The figures are those of the run under signoff, and the
README says that the decks need signoff's start-up file.

F21. A current check that could not stop the build
--------------------------------------------------

*Seen:* with the current check moved into the main layout script, a test run with
M1's ff_cold current raised to 5.25 mA printed a ratio of 1.25 on the vx riser, and
``make layout`` still ended with status 0 and a GDS.

*Cause:* Magic run on a script with -dnull ends with status 0 after a Tcl error. The
core's earlier checks only stopped the build because their error came before the
budget file was written, which the Makefile tests for.

*Fix:* the main script runs inside a ``catch`` and ends Magic with ``exit 1`` and the
error on any Tcl error, so every check in the script fails the build.

F22. Gate bars drawn across the diffusion of the row procedure's first rows
-------------------------------------------------------------------------

*Seen:* the first test rows of the row procedure (nfet_01v8, W 5, L 2) showed
"Transistor width < 0.42um" between the units in Magic's full rules. The poly bars
lay at 2.11 to 2.44 um, inside the fingers' diffusion, where 2.61 to 2.94 um was
meant.

*Cause:* the finger width was given as the integer 5, and Tcl's ``expr`` divides two
integers as integers, so W/2 was 2.

*Fix:* the procedure takes W and L as doubles before any arithmetic.

F23. A device drawn with one gate head moved off its centre
-----------------------------------------------------------

*Seen:* with gate contacts at the top head only (``topc 1 botc 0``), the kit's MOS
generator drew the fingers' diffusion about 0.3 um below the placement point, so the
row's stripes and bars missed their contacts.

*Cause:* the generator centres the device's bounding box, not its diffusion, on the
placement point, and one contacted head makes the box lopsided.

*Fix:* every unit of the row procedure has contacted heads at both ends, which keeps
the diffusion centred and matches the core's units. The lower heads get poly and li
bars, so that the short heads of L 0.15 merge.

F24. A metal4 join with no via3 cuts
------------------------------------

*Seen:* in an extraction of a test row, a diode unit's drain track and gate track came
out as two nets although a metal4 strap joined them over via3 areas.

*Cause:* the via3 areas were 0.3 um tall. Magic generates cuts only where a via3 area
holds a 0.2 um cut with its 0.06 um border, 0.32 um, and it gives no error for an
area too small.

*Fix:* the join's via3 areas are 0.4 um tall on 0.5 um tracks. The core's metal4 strap
on the vin buses was checked the same way: its GDS holds 6988 via3 cuts.

F25. A bent resistor read 0.35 um too long
------------------------------------------

*Seen:* the first lvs of krenca_bias read RBP, the generator's bent resistor of four
legs at l 9.695 um, as L 35.36 um against the schematic's 35. Test cells with legs of
8.0, 8.75, 9.69 and 9.70 um read 28.23, 31.23, 34.99 and 35.03 um.

*Cause:* on Magic's 5 nm grid the extracted length is nx l less 1.2567 um for each
bend. Half of 9.695 um lies off that grid, and the length came out 0.35 um (one
resistor width) longer than that rule gives. Where the generator's rounding adds it
was not traced.

*Fix:* the layout script rounds l to 10 nm, so RBP has legs of 9.69 um and reads
34.99 um.

F26. Lone short gates under the minimum metal1 area
---------------------------------------------------

*Seen:* the first DRC of krenca_bias reported m1.6 (0.083 um2) at the two dummies of
the nmos switch row (W 1 um, L 0.15 um), in both decks.

*Cause:* the row procedure draws the metal1 bar under a run of gates as long as the
run, 0.33 um for one gate of L 0.15 um, and 0.23 um high.

*Fix:* the row procedure lengthens that bar to 0.37 um where the run is shorter.

Records
=======

Replica headroom record
-----------------------

``signoff sim records/krenca_records.toml replica_headroom --corner ss_cold`` (deck
records/replica_headroom.sp), schematic, ss at -40 C with resistors and capacitors
high, vdd swept from 1.6 to 1.9 V. The margin is MPR1's source-drain voltage less its
saturation voltage, read on a twin unit at the same terminal voltages.

.. list-table::
   :header-rows: 1

   * - vdd
     - rfout
     - I3
     - MPR1 Vsd
     - margin
   * - 1.60 V
     - 0.761 V
     - 1.49 mA
     - 0.052 V
     - -0.044 V
   * - 1.70 V
     - 0.796 V
     - 1.77 mA
     - 0.107 V
     - 0.011 V
   * - 1.75 V
     - 0.803 V
     - 1.83 mA
     - 0.149 V
     - 0.053 V
   * - 1.80 V
     - 0.806 V
     - 1.86 mA
     - 0.196 V
     - 0.100 V
   * - 1.90 V
     - 0.811 V
     - 1.92 mA
     - 0.293 V
     - 0.197 V

At 1.7 V MPR1 is 11 mV beyond saturation. Its source-drain voltage is fixed at
vdd - 2 Vgs, 0.107 V there, so the margin can only grow by lowering its saturation
voltage, which already sits in weak inversion. A single MPR1 unit at the same 267 uA,
ss and -40 C (a plain ngspice run of the kit's model) gave 0.102 V of saturation
voltage at 64 units and 0.060 V at 256 units, 46 mV of margin for four times the
width (2560 um2 of gate), and weak inversion sets a floor near 3 kT/q. The 50 mV can't
be had at a reasonable size without losing rfout = Vgs1. The edge costs no row: from
1.7 to 1.8 V rfout moves 10 mV and I3 5 %, while in saturation above 1.8 V it moves
5 mV and 3 % for each 0.1 V, and ss_cold meets every row on the extracted core.

Unit noise record
-----------------

``signoff sim records/krenca_records.toml unit_noise --corner tt`` (deck
records/unit_noise.sp), tt, 27 C, 1 GHz, drain held through a noiseless 1 ohm
sense resistor:

.. list-table::
   :header-rows: 1

   * - Device and bias
     - gm
     - gds
     - S_id (A^2/Hz)
     - gamma = S_id / (4 k T gm)
     - Plan's budget
   * - NMOS unit, nfet_01v8_lvt L 0.15 W 10 nf 2, 0.267 mA, Vds 0.73 V
       (Vgs 0.743 V)
     - 2.78 mS
     - 172 uS
     - 7.52e-23
     - 1.63
     - gamma 1 at gm/Id 8
   * - MP2 unit, pfet_01v8_lvt L 0.5 W 5, 0.19 mA, Vsd 1.07 V (Vsg 1.21 V)
     - 0.474 mS
     - 28.9 uS
     - 6.26e-24
     - 0.80
     - gamma 0.8 at gm/Id about 3

The NMOS unit is noisier than budgeted (R5): its gm/Id is 10.4 and its gamma 1.63.
That is why the auxiliary and follower currents stay at the plan's values (F7). MP2
meets its budget (R3).

Largest noise contributions
---------------------------

``make noise-contributions`` (``signoff sim records/krenca_records.toml
noise_contributions --corner tt``, deck records/noise_contributions.sp), schematic,
tt, share of the output noise power. This record was made before the drawing, with RF
2.245 um long and the lumped gate resistors rg2 and rg3 of that schematic. The record
Noise contributions of the extracted core replaces it. It runs the same bench on the
extracted core, with every finger, gate resistor and strap grouped by family, at 0.3,
1.0 and 1.5 GHz.

.. list-table::
   :header-rows: 1

   * - Source
     - 0.3 GHz
     - 1.5 GHz
   * - M2 channel
     - 51.2 %
     - 49.9 %
   * - RF (body 17.1 %, contact heads 7.1 %)
     - 24.2 %
     - 24.2 %
   * - M3 channel
     - 10.6 %
     - 10.3 %
   * - rg2, M2's gate resistance
     - 7.2 %
     - 6.8 %
   * - MP2 channel
     - 4.9 %
     - 4.7 %
   * - M1 channel (cancelled)
     - 0.2 %
     - 2.5 %
   * - rg3, M3's gate resistance
     - 1.2 %
     - 1.2 %
   * - bias filter resistor RBP
     - 0.1 %
     - below 0.05 %

M1's own channel noise is cancelled to 0.2 % at 0.3 GHz; its residue grows to 2.5 %
at 1.5 GHz, where the capacitance at vin and vx shifts the phase of the two paths.
The bias diode's noise (R4) is filtered below 0.1 %.

Crossings record
----------------

``make crossings`` (records/krenca_crossings.toml), run on both drawn blocks (the
project's extractions of the core and of the bias network, after two licons on every
gate head of the core and the vin buses on metal4): ac, tran and startup at the
crossings of the specification's ranges. Every row held:

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain_min_db
     - s11_max_db
     - tran gain_1g_db
     - idd_ma
     - rfout_v
     - settle_ns
     - idd_pd_ua
     - rfout_peak_v
   * - ss, 1.7 V, -40 C, res and cap low
     - 15.64
     - -11.50
     - 15.81
     - 12.23
     - 0.796
     - 662
     - 0.0003
     - 1.65
   * - ff, 1.7 V, 85 C, res and cap low (also the locked corner ff_hot)
     - 14.09
     - -11.95
     - 14.24
     - 13.15
     - 0.692
     - 627
     - 4.80
     - 1.58
   * - ss, 1.8 V, 27 C, res and cap low
     - 15.27
     - -11.94
     - 15.45
     - 12.76
     - 0.788
     - 672
     - 0.0018
     - 1.74
   * - ff, 1.8 V, 27 C, res and cap high
     - 15.32
     - -11.87
     - 15.50
     - 13.38
     - 0.708
     - 843
     - 0.25
     - 1.70

Fast and hot at the low supply stays the tightest case: 1.1 dB of gain margin, and
4.8 uA of power-down leakage from the wide low-threshold devices against the 10 uA of
the power_down_current row. The tran bench no longer reads I3 (krenca_lna has no
ammeter); the noise bench prints it at every corner.
