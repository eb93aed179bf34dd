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

| Pin | Direction | Function |
| --- | --- | --- |
| rfin | in | RF input from the pad, dc level set by the shunt feedback |
| rfout | out | RF output to the mixer, about 0.75 V dc |
| ibias | in | bias reference, 100 uA into the pin |
| pd | in | power-down, high is off |
| vdd | supply | 1.7 to 1.9 V |
| vss | supply | ground |

## Results

Figures from `signoff run signoff/krenca.toml` (`make signoff`, runs in
build/signoff/krenca/), which ends in SIGNOFF PASS. The datasheet, doc/datasheet.rst,
gives least, typical and worst figures of every row with its plots. The
core (krenca_match, krenca_aux and krenca_follower) is simulated as the project's own
extraction of its drawn layout: Magic's capacitance, with each finger's gate
resistance, the strap resistance budgets and the follower's well junction added by
krenca/extraction.py. The bias network krenca_bias is simulated from its schematic, so signoff
labels every row "met on the schematic". The noise figure is an estimate from .noise.
Worst over the five corners (tt; ss at 1.7 V, 85 C and -40 C with high resistors and
capacitors; ff at 1.9 V, -40 C and at 1.7 V, 85 C with low ones) unless a corner is
named.

| Row | Limit | Result | Where |
| --- | --- | --- | --- |
| nf, noise figure 0.3 to 1.5 GHz (.noise estimate) | at most 4.5 dB | 3.81 dB | ff_hot (tt 3.08) |
| nf_mismatch, at 1 GHz, 30 mismatch samples | at most 4.5 dB | 3.07 dB | tt, worst sample |
| nf_1g_typical (stretch) | at most 3.0 dB | 3.03 dB, missed | tt |
| cancellation_mismatch, residual of M1's drain noise | no limit | -16.5 dB | tt, mean plus 3 sigma of 30 samples |
| gain, pad to output, 0.3 to 1.5 GHz | at least 13 dB | 14.10 dB | ff_hot |
| s11, 0.3 to 1.5 GHz | at most -8 dB | -11.48 dB | ff_cold |
| s11_stretch | at most -10 dB | -11.48 dB | ff_cold |
| iip3, tones at 1.0 and 1.1 GHz, -45 dBm | at least -12 dBm | -0.45 dBm | ff_cold |
| k, 10 MHz to 10 GHz | at least 1 | 1.19 | ss_hot, at 10 GHz |
| mu, 10 MHz to 10 GHz | at least 1 | 1.042 | ss_hot |
| supply_current | at most 18 mA | 13.3 mA | tt |
| function_typical, transient gain at 1 GHz from power-down | at least 13 dB | 15.6 dB | tt |
| function | at least 13 dB | 14.2 dB | ff_hot |
| startup, settling after pd falls | at most 2000 ns | 881 ns | ss_cold |
| power_down_current (own row) | at most 10 uA | 4.8 uA | ff_hot |
| model_gain, model against transistors at 1 GHz | at most 0.5 dB | 0.130 dB | ff_cold (tt 0.093) |

Stretch rows are printed and gate nothing. model_gain compares the model in Icarus
Verilog with the transistors of the same run. The two-tone bench's floor lies 11.5 dB
(ss_hot) or more under the weaker IM3 line, and its IM3 slopes between -45 and
-35 dBm run from 2.95 to 3.03. The noise bench reads the follower's current I3 from
1.78 (ss_cold) to 2.12 mA (ff_cold). The thinnest margin is mu, 1.042 at ss_hot near
10 GHz.

At 1 GHz on the extracted core at tt (`make noise-contributions`), M2 gives 47 % of
the output noise power, RF 25 %, M3 10 % and M2's gate resistors 8 %, while M1, whose
channel noise cancels, gives 1.8 %. The bias network gives 0.15 % at 0.3 GHz.

After pd falls, rfout rises above its operating level while the bias filters charge.
The startup bench prints that peak (no limit applies): 1.73 V at tt, and from 1.58 V
(ff_hot) to 1.83 V (ff_cold) over the corners, on the extracted core. The mixer input
sees it for some hundreds of ns before rfout settles near 0.75 V.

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
gain_error_db against the whole circuit's gain at 1 GHz. In the whole run above
(extracted core, bias schematic) the parameters at tt are 15.93 dB, 4.44 GHz,
0.405 nV/sqrt(Hz) and c3 = +15.2 1/V^2, and the model's gain error is 0.093 dB. The block bench's ideal bias source on vbp accounts for 0.14 to 0.17 dB of
that error, because vbp carries some signal at 1 GHz in the whole circuit.

`make model-check` runs the model's own bench, model/krenca_check.sv, against
parameters of known answer (tests/cases/model_known.params): the gain of a tone, the
-3 dB point, the IM3 of the cubic term, the noise density and power-down, each within
a stated tolerance, and two parameter files (one absent, one lacking pole_hz) that must
stop it. The model bench's decks run with signoff's ngspice start-up file
(ngbehavior=hsa). Run by hand without it, they read another bias.

## Faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy. Each
patch's first lines say that it is a deliberate test bug.

| Fault | Slip | Caught by | Model figure that moves |
| --- | --- | --- | --- |
| pd_switch_polarity | the ibias power-down switch driven from the inverter output | power_down_current | none (the amplifier is off) |
| mn1_count_slip | MN1's bus written [7:0], the reference MN0's count, so the vbp diode gets half its current | gain (12.52 dB at ff_hot) | gain_db falls from 15.93 to 14.32 dB at tt, and the noise density rises from 0.405 to 0.513 nV/sqrt(Hz) |
| missing_vx_via (krenca_lna.toml) | no via between MP1's drain stub and the vx bus | lvs | none (the layout is refused) |

The mirror-count figures come from `signoff sim signoff/krenca.toml ac` and `model` at tt
and ff_hot on a patched copy (extracted core, bias schematic).

## Layout

![krenca_core layout](doc/plots/krenca_core_layout.png)

The core is 108.0 x 50.5 um (5456 um2). `layout/krenca_core.tcl` draws it in Magic
with the kit's device generators and straight wires (the picture is drawn from its
GDS by `make layout-plot`, layout/plot_layout.py). M1 and M2 interleave in one row of
shared-diffusion fingers, mirrored about M3's p-well island in deep n-well, so the
centroids of M1, M2 and M3 coincide. MP1 and MP2 interleave in a second
common-centroid row above, in an n-well with a tap ring. RF, RB and CC (two MIM
halves of 22.63 um) sit on the left. The channel between the rows carries vx, g3,
rfout, vdd_follower and vdd. Every port is labelled on metal3 (vx on metal2) in the
top cell.

The strap resistances that the layout script budgets, and that the extraction adds
in series, are 0.052 ohm for the common source of M1 and M2, 0.29 ohm for M2's drain,
0.20 ohm for the PMOS sources and 0.23 ohm for MP2's drain. The gate resistance of a
drawn 5 um finger is 206.5 ohm at tt (one licon at each head), so 8.6 ohm for M1,
2.95 ohm for M2 and 14.8 ohm for M3.

![krenca_bias layout](doc/plots/krenca_bias_layout.png)

The bias network is 132.6 x 47.7 um (6322 um2). `layout/krenca_bias.tcl` draws it as
rows of unit fingers with the row procedure of `layout/rows.tcl`, and reads every
unit count from the netlisted schematic. MN0, MN1 and MN2 interleave in one
common-centroid row with a dummy at each end. The 76 units of MPR0 and MPR1 fill two
rows stacked face to face, each a common centroid of half of each device, so that
their gate tracks meet. MPD and the switches have rows of their own geometry, with
MI0 drawn as two 1 um units. MR0 and MR1 are units of the core's own finger (two 5 um
fingers at L 0.15 um) on the core's finger span, y 6.315 to 11.315 um, at the edge
that faces the core, and MR1 sits in its own p-well island in deep n-well with its
body on rep. CBP is two MIM halves of 22.63 um whose top plates are joined on metal4
under them. RBP is a resistor of four legs (the generator's l of 9.69 um, which Magic
extracts as L 34.99 um). The metal3 tracks under the bottom rows lie on common
levels and join from row to row, and metal4 straps tie the pmos rows to them.

| Pin | Layer | Place (um, the cell's own) |
| --- | --- | --- |
| ibias | metal4 | right edge, y 4.3 to 13.3 |
| pd | metal4 | bottom edge, x 18.17 to 19.17 |
| vbp | metal4 | left edge, y 31.4 to 32.0, on CBP's top plate |
| vbsf | metal3 | left edge, y 1.6 to 2.1 |
| vdd | metal3 | top rail, y 46.16 to 47.66 |
| vss | metal3 | bottom rail, y 0 to 1.2 |

Magic's full rules and the kit's KLayout deck report no error in its GDS, and netgen
matches it with build/krenca_bias.spice. These are signoff's drc and lvs checks, run
on a configuration that holds this cell alone and is not kept in signoff/. The
benches still simulate the bias network's schematic. Its budget gives the straps
over 1 ohm in series with a device that sets a bias: 3.70 ohm at MR0's source,
3.29 ohm at MR1's and 5.87 ohm at MPD's.

### Top cell

`layout/krenca_lna.tcl` draws the top cell krenca_lna, which places krenca_core at the
origin and krenca_bias 4 um to its right with the same bottom edge, and writes its GDS
and its LEF abstract (`lef write -pinonly`, each pin's label area as the pin and all
other metal as obstruction). It reads every pin of both blocks from its label, and
stops the build if a block's pin is not on the edge that its route expects: vbp on the
bias network's left edge, vbsf on its left or bottom edge, ibias and pd on its right
or bottom edge, vdd along its top and vss along its bottom. With a bias network of
60 x 50 um the cell is 172.0 x 59.5 um (10237 um2), from y = -4.5 to 55.0 um in the
core's coordinates.

| Net | Route | Layer, width |
| --- | --- | --- |
| rfin | the core's vin pin straight down under the vss bus to the bottom edge | metal2, 2 um |
| rfout | the core's rfout pin between the rows straight up over the PMOS row to the top edge | metal4, 1.65 um |
| vbp | the right end of the core's vbp line, over its vdd riser and the follower tie, to the bias network's vbp pin | metal4, 0.6 um |
| vbsf | the core's vbsf pin, down and along over the vss bus, up to the bias network's vbsf pin | metal4, 0.6 um |
| vdd | a bus over both blocks, a drop onto the core's vdd pin, a tie down the core's empty right side to its vdd_follower pin, and a tab into the bias network's rail | metal3 and metal4, 4 um bus |
| vss | a bus under both blocks with tabs into their vss rails | metal3, 4 um |

vbp and vbsf run beside neither rfin nor rfout. vbsf crosses rfin once, at right
angles with the vss bus between them, and rfout crosses the core's vbp line once, at
right angles on metal4 over its metal3. A vss line of metal4 stands between the vbsf
channel and the vin strap of the NMOS row, which the channel would otherwise face on
metal4 along the whole row. The layout script budgets the supply routes from the pin's
edge to each block's pin and stops the build at 0.1 ohm: vdd has 0.038 ohm to the
core's vdd pin, 0.063 ohm to the follower's drain and 0.002 ohm to the bias network,
and vss has 0.003 ohm to the core and 0.004 ohm to the bias network. In the current
check at ff_cold (the bias network taken as 1 mA) the buses are the worst of the top
cell's routes, at ratios 0.52 (vdd) and 0.51 (vss).

| Pin | Layer | Place in the top cell |
| --- | --- | --- |
| rfin | metal2 | bottom edge, x 37.78 to 39.78 um |
| rfout | metal4 | top edge, x 68.07 to 69.72 um |
| ibias | metal3 | the bias network's pin at the right edge, or metal4 down to the bottom edge |
| pd | metal3 | as ibias |
| vdd | metal3 | the top bus, from x 92.90 um to the right edge |
| vss | metal3 | the bottom bus, the whole width |

The wire loads cw_vbp and cw_vbsf in spice/krenca_lna.spice are the capacitance that
the flat extraction of krenca_lna finds on each bias line, less what the extractions
of the core and the bias network alone find on it (`python3 -m krenca.wire_loads` after
`make extract`). tests/test_wire_loads.py holds them within 10 % of the extractions.
The committed 5.4 fF (vbp) and 19.6 fF (vbsf) were extracted with a stand-in for the
bias network that carries its pins and rails only, so they will move when it is
drawn. Most of vbsf's load is its channel over the vss bus.

With that stand-in, `signoff run signoff/krenca_lna.toml --only drc,lef` finds zero
errors in the kit's KLayout deck and in Magic's full rules, and passes the LEF. LVS,
the extraction, the row lna_gain_1g and the planted fault missing_vx_via need the
bias network's layout, and `make extract` needs signoff/krenca.toml to list it beside
the core. Against a schematic with an empty bias network, netgen matches the core's
112 devices and the six ports, and the fault leaves vx unmatched.

## Commands

`make` netlists the four schematics into build/ with xschem, draws and extracts the
core, and prints the typical characterisation, one line for each bench. `make test`
builds everything from source, runs the unit tests, runs `signoff run` whole on each
configuration in signoff/, prints each one's wall time and then signoff/pending.

| Target | What it does |
| --- | --- |
| `make` | netlists, extracts and runs every bench at tt |
| `make test` | netlists, extracts, unit tests, the model's bench, whole signoff runs, pending list (CI) |
| `make layout` | draws the core and the bias network into build/layout/ (GDS and budgets) |
| `make extract` | redraws, extracts with signoff and builds the project's extraction in build/extracted_own/ |
| `make layout-plot` | the layout pictures of this page |

| `make layout` | draws the core, the bias network and the top cell into build/layout/ (GDS, budgets and the top cell's LEF) |
| `make extract` | redraws, extracts the core, the bias network and the flat top cell with signoff, and builds the core's own extraction in build/extracted_own/ |
| `make layout-plot` | the layout picture of this page |
| `make model-check` | the model's self-checking bench in Icarus (part of `make test`) |
| `make twotone-extracted` | two-tone record on the extracted core at tt, -45 to -20 dBm (doc/twotone_extracted.rst) |
| `make compression-extracted` | single-tone compression record on the extracted core at tt and ss_hot, -30 to 0 dBm (doc/compression_extracted.rst) |
| `make model-records` | two-tone and single-tone sweep of the model at tt, -45 to 0 dBm, beside the extracted record (doc/twotone_model.rst) |
| `make datasheet` | the datasheet's plots and row table from the last whole run and both records |
| `make noise-contributions` | noise contributions by family on the extracted core at tt, 0.3, 1.0 and 1.5 GHz (doc/noise_contributions.rst) |
| `make crossings` | ac, tran and startup at the crossings of the supply, temperature and passive ranges (record) |

The project needs `signoff`, the sign-off command installed on this machine, with
ngspice, xschem, Magic, Icarus Verilog and the SKY130 kit under PDK_ROOT (netgen and
KLayout run inside signoff's checks); `bash .ci/run` installs make, pytest and
matplotlib where they are missing. The last line of a signoff run is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN would mean that all that failed stands in
signoff/pending, the list of rows not met yet and of parts not built yet. The whole
run of signoff/krenca.toml ends in SIGNOFF PASS, and signoff/krenca_lna.toml waits for
the bias network's layout. The list holds one entry of the project's own,
the missed stretch goal nf_1g_typical, which gates nothing.

## Files

| Path | Contents |
| --- | --- |
| xschem/ | the four leaf cells, one block a file |
| spice/ | krenca_core (the three core leaves) and krenca_lna (core, bias and the wire loads between them) |
| layout/ | the Magic scripts of the core and the bias network, their row procedure, and the layout pictures' script |
| benches/ | ngspice testbenches: ac, noise, twotone, stability, tran, startup, core_ac for the core's own row, and model/ (the model bench's block decks) |

| layout/ | the main Magic script (krenca.tcl), the row procedure, the core's, the bias network's and the top cell's scripts, and the layout picture's script |
| benches/ | ngspice testbenches: ac, noise, twotone, stability, tran, startup, lna_ac for the top cell's own row, and model/ (the model bench's block decks) |
| model/ | the real-number model, its self-checking bench, and the tone and level benches that the model bench and record run |
| krenca/ | measurements run as the benches' post scripts (noise figure, IIP3, K and mu, settling), the model bench, the extraction generator, the wire loads between the blocks, the records' pages and the datasheet's plots |
| tests/ | unit tests of the measurements, cases in tests/cases/, planted faults in tests/faults/ |
| signoff/ | krenca.toml (every locked row), krenca_lna.toml (the top cell's DRC, LVS, LEF and own rows), the locked limits and the pending list |
| records/ | records run once outside CI (unit noise, noise contributions, replica headroom, crossings, extracted two-tone, extracted compression) |
| doc/ | the datasheet with its plots and row table, design review table, design failures with their records, the two-tone, compression and noise contribution records |
