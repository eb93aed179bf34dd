# krenca

krenca is a wideband noise-cancelling low-noise amplifier for SKY130, for the front of
a multi-band receiver chip. It covers 0.3 to 1.5 GHz from a 50 ohm source through a
150 fF pad into a mixer input of 150 fF in parallel with 2 kohm, on a 1.7 to 1.9 V
supply from -40 to 85 C. The technique is active noise cancellation (Bruccoleri): a
shunt-feedback common-source stage sets the 50 ohm match, an auxiliary common-source
stage senses the input, and a source follower adds the two paths so that the matching
device's channel noise cancels while its signal adds. Cancellation needs
gm2/gm3 = 1 + RF/Rs = 5, which is set by unit-finger counts (35 units of M2 against 7
of M3).

```
                 +-------------------+   vx    +--------------------+
   rfin ---+---->| krenca_match      |-------->| krenca_follower    |---+
           |     | M1, RF, MP1       |         | M3, CC, RB         |   |
           |     +-------------------+         +--------------------+   |
           |     +-------------------+                                  +---> rfout
           +---->| krenca_aux        |----------------------------------+
                 | M2, MP2           |
                 +-------------------+
   ibias, pd --->  krenca_bias  ---> vbp (MP1, MP2 gates), vbsf (M3 gate, via RB)
```

M2's gate sits on rfin with M1's, so M2 mirrors M1's current through the common gate
voltage. The bias network's replica stack holds vbsf at two gate-source voltages, so
rfout sits at M1's gate voltage and M2 at M1's drain voltage at every corner. With pd
high every current branch is off.

## Pins

The top cell krenca_lna is 244.7 x 59.5 um. Places are measured from its lower left
corner.

| Pin | Direction | Layer | Place | Function |
| --- | --- | --- | --- | --- |
| rfin | in | metal2 | bottom edge, x 37.78 to 39.78 um | RF input from the pad, dc level set by the shunt feedback |
| rfout | out | metal4 | top edge, x 68.07 to 69.72 um | RF output to the mixer, about 0.75 V dc |
| ibias | in | metal4 | right edge, y 8.8 to 17.8 um | bias reference, 100 uA into the pin |
| pd | in | metal4 | bottom edge, x 130.22 to 131.22 um | power-down, high is off |
| vdd | supply | metal3 | top edge, a 4 um bus from x 92.90 um to the right edge | 1.7 to 1.9 V |
| vss | supply | metal3 | bottom edge, a 4 um bus the whole width | ground |

`make layout` writes the top cell's LEF abstract, build/layout/krenca_lna.lef (Magic's
`lef write -pinonly`: each pin's label area as its pin, all other metal as
obstruction), beside the GDS of every cell. Neither is committed.

## Results

Figures from `signoff run signoff/krenca.toml` (`make signoff`, runs in
build/signoff/krenca/), which ends in SIGNOFF PASS. The datasheet, doc/datasheet.rst,
gives least, typical and worst figures of every row with its plots. Both drawn blocks
are simulated as the project's own extractions of their layouts: Magic's capacitance,
with each finger's gate resistance, the strap resistance budgets and each deep n-well
island's junction added by krenca/extraction.py. The core (krenca_match, krenca_aux and
krenca_follower) and the bias network (krenca_bias) are each a listed cell with its
layout, and krenca_lna, the level above them, carries the wiring capacitance of vbp
and vbsf that the top cell's extraction gives. No row is simulated on a schematic. The
noise figure is an estimate from .noise. Worst over the five corners (tt; ss at 1.7 V,
85 C and -40 C with high resistors and capacitors; ff at 1.9 V, -40 C and at 1.7 V,
85 C with low ones) unless a corner is named.

| Row | Limit | Result | Where |
| --- | --- | --- | --- |
| nf, noise figure 0.3 to 1.5 GHz (.noise estimate) | at most 4.5 dB | 3.81 dB | ff_hot (tt 3.05) |
| nf_mismatch, at 1 GHz, 30 mismatch samples | at most 4.5 dB | 3.05 dB | tt, worst sample |
| nf_1g_typical (stretch) | at most 3.0 dB | 2.993 dB | tt |
| cancellation_mismatch, residual of M1's drain noise | no limit | -16.4 dB | tt, mean plus 3 sigma of 30 samples |
| gain, pad to output, 0.3 to 1.5 GHz | at least 13 dB | 14.09 dB | ff_hot |
| s11, 0.3 to 1.5 GHz | at most -8 dB | -11.27 dB | ff_cold |
| s11_stretch | at most -10 dB | -11.27 dB | ff_cold |
| iip3, tones at 1.0 and 1.1 GHz, -45 dBm | at least -12 dBm | -0.72 dBm | ff_cold |
| k, 10 MHz to 10 GHz | at least 1 | 1.090 | ss_hot, at 10 GHz |
| mu, 10 MHz to 10 GHz | at least 1 | 1.021 | ss_hot |
| supply_current | at most 18 mA | 13.1 mA | tt |
| function_typical, transient gain at 1 GHz from power-down | at least 13 dB | 15.6 dB | tt |
| function | at least 13 dB | 14.2 dB | ff_hot |
| startup, settling after pd falls | at most 2000 ns | 892 ns | ss_cold |
| power_down_current (own row) | at most 10 uA | 4.8 uA | ff_hot |
| model_gain, model against transistors at 1 GHz | at most 0.5 dB | 0.122 dB | ff_cold (tt 0.086) |

Stretch rows are printed and gate nothing. Both stretch goals are met, nf_1g_typical
by 0.007 dB. model_gain compares the model in Icarus Verilog with the transistors of
the same run. The two-tone bench's floor lies 9.4 dB (ss_hot) or more under the weaker
IM3 line, and its IM3 slopes between -45 and -35 dBm run from 2.96 to 3.03. The noise
bench reads the follower's current I3 from 1.77 (ss_cold) to 2.07 mA (ff_cold). The
thinnest margins are mu, 1.021 at ss_hot near 10 GHz, and the stretch noise figure.

`signoff run signoff/krenca_lna.toml` ends in SIGNOFF PASS too: zero errors in the
kit's KLayout deck and in Magic's full rules on the top cell, an LVS match in netgen,
the LEF check, and the top cell's own rows, its area (14559 um2 against 20000) and its
gain at 1 GHz on its extraction (lna_gain_1g) at tt, ss_hot and ff_cold.

At 1 GHz on both extracted blocks at tt (`make noise-contributions`,
doc/noise_contributions.rst), M2 gives 49 % of the output noise power, RF 25 %, M3
10 % and M2's gate resistors 7 %, while M1, whose channel noise cancels, gives 1.9 %.
The bias network gives 0.13 % at 0.3 GHz.

A single 1 GHz tone on both extracted blocks (`make compression-extracted`,
doc/compression_extracted.rst) expands the gain by up to 0.45 dB (at -12 dBm) before it
compresses. The input 1 dB compression point is -5.3 dBm at tt and -7.6 dBm at ss_hot,
the least of the five corners.

After pd falls, rfout rises above its operating level while the bias filters charge.
The startup bench prints that peak (no limit applies): 1.73 V at tt, and from 1.58 V
(ff_hot) to 1.83 V (ff_cold) over the corners. The mixer input sees it for some
hundreds of ns before rfout settles near 0.75 V.

## Model

`model/krenca.sv` is a real-number SystemVerilog model for chip simulation in Icarus
Verilog (-g2012): input-referred white noise from a seeded generator, an inverting gain
with a cubic term, and one pole, with power-down. The model bench
(`python3 -m krenca.model`, a command bench of signoff/krenca.toml over krenca_core and
krenca_bias) takes its parameters at each corner from block benches of the extracted
core, biased at the whole circuit's operating point: the gain plateau and its -3 dB
pole from a small-signal sweep, the noise density at 1 GHz from .noise, and the cubic
term with its sign from a two-tone transient at -35 dBm. It writes them as
krenca.params in its run folder, runs the model with a 1 GHz tone, and prints
gain_error_db against the whole circuit's gain at 1 GHz. In the whole run above (both
blocks extracted) the parameters at tt are 15.90 dB, 4.44 GHz, 0.403 nV/sqrt(Hz) and
c3 = +15.9 1/V^2, and the model's gain error is 0.086 dB (model 15.69 dB against the
transistors' 15.60 dB). The block bench's ideal bias source on vbp reads the gain
high, because vbp carries some signal at 1 GHz in the whole circuit.

`make model-check` runs the model's own bench, model/krenca_check.sv, against
parameters of known answer (tests/cases/model_known.params): the gain of a tone, the
-3 dB point, the IM3 of the cubic term, the noise density and power-down, each within
a stated tolerance, and two parameter files (one absent, one lacking pole_hz) that must
stop it. The model bench's decks run with signoff's ngspice start-up file
(ngbehavior=hsa). Run by hand without it, they read another bias.

## Faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy. Each
patch's first lines say that it is a deliberate test bug. Both circuit faults are count
slips in the bias network's schematic, which the layout script reads, so that a slip
lands in both views, and signoff builds them with `make extract`.

| Fault | Slip | Caught by | Model figure that moves |
| --- | --- | --- | --- |
| mn0_count_slip | MN0's bus written [3:0], MN2's count, so every mirror copies twice the reference | supply_current (23.6 mA at tt) | not needed |
| mn1_count_slip | MN1's bus written [7:0], the reference MN0's count, so the vbp diode gets half its current | gain (12.48 dB at ff_hot) | gain_db falls from 15.90 to 14.27 dB at tt, and the noise density rises from 0.403 to 0.512 nV/sqrt(Hz) |
| missing_vx_via (krenca_lna.toml) | no via between MP1's drain stub and the vx bus | lvs | none (the layout is refused) |

The figures come from the whole run's fault runs, and the model figures of
mn1_count_slip from `signoff sim signoff/krenca.toml model --corner tt` on a patched copy
(both blocks extracted).

## Layout

![krenca_lna layout](doc/plots/krenca_lna_layout.png)

The whole amplifier is drawn. `layout/krenca.tcl`, the layout script that `make layout`
runs in Magic, draws the core, the bias network and the top cell with the kit's device
generators and straight wires, each into its own GDS, and ends with one current check
(below). It reads every unit count from the netlisted schematics, so that a sizing
slip lands in the schematic and the drawing alike. The pictures are drawn from the
GDS by `make layout-plot`.

### Top cell

`layout/krenca_lna.tcl` places krenca_core at the origin and krenca_bias 4 um to its
right on the same bottom edge. It reads every pin of both blocks from its label and
stops the build if a pin is not on the edge that its route expects.

| Net | Route | Layer, width |
| --- | --- | --- |
| rfin | the core's vin pin straight down under the vss bus to the bottom edge | metal2, 2 um |
| rfout | the core's rfout pin between the rows straight up over the PMOS row to the top edge | metal4, 1.65 um |
| vbp | the right end of the core's vbp line, over its vdd riser and the follower tie, to the bias network's vbp pin on CBP's top plate | metal4, 0.6 um |
| vbsf | the core's vbsf pin, down and along over the vss bus, up to the bias network's vbsf pin | metal4, 0.6 um |
| vdd | a bus over both blocks, a drop onto the core's vdd pin, a tie down the core's empty right side to its vdd_follower pin, and a tab into the bias network's rail | metal3 and metal4, 4 um bus |
| vss | a bus under both blocks with tabs into their vss rails | metal3, 4 um |

vbp and vbsf run beside neither rfin nor rfout. vbsf crosses rfin once, at right
angles with the vss bus between them, and rfout crosses the core's vbp line once, at
right angles on metal4 over its metal3. A vss line of metal4 stands between the vbsf
channel and the vin strap of the NMOS row. The script budgets the supply routes from
the pin's edge to each block's pin and stops the build at 0.1 ohm: vdd has 0.038 ohm
to the core's vdd pin, 0.063 ohm to the follower's drain and 0.002 ohm to the bias
network, and vss has 0.003 ohm to the core and 0.004 ohm to the bias network.

The wire loads cw_vbp and cw_vbsf in spice/krenca_lna.spice, 5.0 and 19.7 fF, are the
capacitance that the flat extraction of krenca_lna finds on each bias line, less what
the extractions of the core and the bias network alone find on it (`python3 -m
krenca.wire_loads` after `make extract`). tests/test_wire_loads.py holds them within
10 % of the extractions. Most of vbsf's load is its channel over the vss bus.

### Current check

The script holds every strap, via and route of every cell at the dc branch currents of
ff_cold, the corner of most current (records/branch_currents.sp, rounded up: M1 and MP1
3.25 mA, M2 9.55 mA, MP2 7.85 mA, M3 2.1 mA), against the kit's average limits at Tj
90 C (2.8 mA/um on metal1 and metal2, 6.8 mA/um on metal3 and metal4, 0.29 to 0.48 mA
a cut). It prints every line with its ratio to the limit and stops the build above 1.
The worst ratio is 0.774, on the core's vx riser and the vx route between the rows,
both 1.5 um of metal2 carrying MP1's current.

### Core

![krenca_core layout](doc/plots/krenca_core_layout.png)

The core is 108.0 x 50.5 um (5456 um2), drawn by `layout/krenca_core.tcl`. M1 and M2
interleave in one row of shared-diffusion fingers, mirrored about M3's p-well island in
deep n-well, so the centroids of M1, M2 and M3 coincide. MP1 and MP2 interleave in a
second common-centroid row above, in an n-well with a tap ring. RF, RB and CC (two MIM
halves of 22.63 um) sit on the left. The channel between the rows carries vx, g3,
rfout, vdd_follower and vdd. Every gate head of M1, M2 and M3 has two licons, and both
vin buses are strapped on metal4, the lower one also over the vss strap.

The strap resistances that the layout script budgets, and that the extraction adds in
series, are 0.052 ohm for the common source of M1 and M2, 0.29 ohm for M2's drain,
0.118 ohm for the vin buses, 0.20 ohm for the PMOS sources and 0.23 ohm for MP2's
drain. The gate resistance of a drawn 5 um finger is 170.2 ohm at tt (two licons at
each head), so 7.1 ohm for M1, 2.4 ohm for M2 and 12.2 ohm for M3.

### Bias network

![krenca_bias layout](doc/plots/krenca_bias_layout.png)

The bias network is 132.6 x 47.7 um (6322 um2), drawn by `layout/krenca_bias.tcl` as
rows of unit fingers with the row procedure of `layout/rows.tcl`, which places a row
from a pattern string (an owner letter for each unit, D for a dummy) with its gate
bars, its stripes down to metal3 tracks and its tap ring or deep n-well island. MN0,
MN1 and MN2 interleave in one common-centroid row with a dummy at each end. The 76 units
of MPR0 and MPR1 fill two rows stacked face to face, each a common centroid of half of
each device. MPD and the switches have rows of their own geometry, with MI0 drawn as
two 1 um units. MR0 and MR1 are units of the core's own finger (two 5 um fingers at
L 0.15 um) on the core's finger span, at the edge that faces the end of the core's
NMOS row, and MR1 sits in its own p-well island in deep n-well with its body on rep.
CBP is two MIM halves of 22.63 um beside the vbp pin, their top plates joined on
metal4. RBP is a resistor of four legs (the generator's l of 9.69 um, which Magic
extracts as L 34.99 um). Its budget gives the straps over 1 ohm in series with a
device that sets a bias: 3.70 ohm at MR0's source, 3.29 ohm at MR1's and 5.87 ohm at
MPD's.

## Commands

`make` netlists the four leaf schematics into build/ with xschem, draws and extracts every
cell, and prints the typical characterisation, one line for each bench. `make test`
builds everything from source, runs the unit tests, runs `signoff run` whole on each
configuration in signoff/, prints each one's wall time and then signoff/pending.

| Target | What it does |
| --- | --- |
| `make` | netlists, extracts and runs every bench at tt |
| `make test` | netlists, extracts, unit tests, the model's bench, whole signoff runs, pending list (CI) |
| `make layout` | draws the core, the bias network and the top cell into build/layout/ (GDS, budgets and the top cell's LEF) |
| `make extract` | redraws, extracts the core, the bias network and the flat top cell with signoff, and builds both blocks' own extractions in build/extracted_own/ |
| `make layout-plot` | the layout pictures of this page |
| `make model-check` | the model's self-checking bench in Icarus (part of `make test`) |
| `make twotone-extracted` | two-tone record on the extracted blocks at tt, -45 to -20 dBm (doc/twotone_extracted.rst) |
| `make compression-extracted` | single-tone compression record on the extracted blocks at tt and ss_hot, -30 to 0 dBm (doc/compression_extracted.rst) |
| `make model-records` | two-tone and single-tone sweep of the model at tt, -45 to 0 dBm, beside the extracted record (doc/twotone_model.rst) |
| `make datasheet` | the datasheet's plots and row table from the last whole run and both records |
| `make noise-contributions` | noise contributions by family on the extracted blocks at tt, 0.3, 1.0 and 1.5 GHz (doc/noise_contributions.rst) |
| `make crossings` | ac, tran and startup at the crossings of the supply, temperature and passive ranges (record in doc/failures.rst) |

The project needs `signoff`, the sign-off command installed on this machine, with
ngspice, xschem, Magic, Icarus Verilog and the SKY130 kit under PDK_ROOT (netgen and
KLayout run inside signoff's checks); `bash .ci/run` installs make, pytest and
matplotlib where they are missing. The last line of a signoff run is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN would mean that all that failed stands in
signoff/pending, the list of rows not met yet and of parts not built yet. Both
configurations end in SIGNOFF PASS, and the list is empty.

## Files

| Path | Contents |
| --- | --- |
| xschem/ | the four leaf cells, one block a file |
| spice/ | krenca_core (the three core leaves) and krenca_lna (core, bias and the wire loads between them) |
| layout/ | the main Magic script (krenca.tcl), the row procedure, the core's, the bias network's and the top cell's scripts, and the layout picture's script |
| benches/ | ngspice testbenches: ac, noise, twotone, stability, tran, startup, lna_ac for the top cell's own row, and model/ (the model bench's block decks) |
| model/ | the real-number model, its self-checking bench, and the tone and level benches that the model bench and record run |
| krenca/ | measurements run as the benches' post scripts (noise figure, IIP3, K and mu, settling), the model bench, the extraction generator, the wire loads between the blocks, the records' pages and the datasheet's plots |
| tests/ | unit tests of the measurements, cases in tests/cases/, planted faults in tests/faults/ |
| signoff/ | krenca.toml (every locked row), krenca_lna.toml (the top cell's DRC, LVS, LEF and own rows), the locked limits and the pending list |
| records/ | records run once outside CI (unit noise, noise contributions, branch currents, replica headroom, crossings, extracted two-tone, extracted compression) |
| doc/ | the datasheet with its plots and row table, design review table, design failures with their records, the two-tone, compression and noise contribution records |
