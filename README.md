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
krenca/extraction.py. The bias network krenca_bias is still a schematic, so signoff
labels every row "met on the schematic". The noise figure is an estimate from .noise.
Worst over the five corners (tt; ss at 1.7 V, 85 C and -40 C with high resistors and
capacitors; ff at 1.9 V, -40 C and at 1.7 V, 85 C with low ones) unless a corner is
named.

| Row | Limit | Result | Where |
| --- | --- | --- | --- |
| nf, noise figure 0.3 to 1.5 GHz (.noise estimate) | at most 4.5 dB | 3.81 dB | ff_hot (tt 3.08) |
| nf_mismatch, at 1 GHz, 30 mismatch samples | at most 4.5 dB | 3.07 dB | tt, worst sample |
| nf_1g_typical (stretch) | at most 3.0 dB | 3.03 dB, missed | tt |
| cancellation_mismatch, residual of M1's drain noise | no limit | -18.3 dB | tt, 3 sigma about the mean of 30 samples |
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
| missing_vx_via (krenca_core.toml) | no via between MP1's drain stub and the vx bus | lvs | none (the layout is refused) |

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

`signoff run signoff/krenca_core.toml` ends in SIGNOFF PASS: zero errors in the
kit's KLayout deck and in Magic's full rules, an LVS match in netgen, and the core's
own row core_gain_1g (gain at 1 GHz on Magic's extraction with the bias schematic) at
tt, ss_hot and ff_cold. Its planted fault missing_vx_via (no via between MP1's drain
stub and the vx bus) is caught by lvs.

The strap resistances that the layout script budgets, and that the extraction adds
in series, are 0.052 ohm for the common source of M1 and M2, 0.29 ohm for M2's drain,
0.20 ohm for the PMOS sources and 0.23 ohm for MP2's drain. The gate resistance of a
drawn 5 um finger is 206.5 ohm at tt (one licon at each head), so 8.6 ohm for M1,
2.95 ohm for M2 and 14.8 ohm for M3.

## Commands

`make` netlists the four schematics into build/ with xschem, draws and extracts the
core, and prints the typical characterisation, one line for each bench. `make test`
builds everything from source, runs the unit tests, runs `signoff run` whole on each
configuration in signoff/, prints each one's wall time and then signoff/pending.

| Target | What it does |
| --- | --- |
| `make` | netlists, extracts and runs every bench at tt |
| `make test` | netlists, extracts, unit tests, the model's bench, whole signoff runs, pending list (CI) |
| `make layout` | draws the core into build/layout/ (GDS and strap budget) |
| `make extract` | redraws, extracts with signoff and builds the project's extraction in build/extracted_own/ |
| `make layout-plot` | the layout picture of this page |
| `make model-check` | the model's self-checking bench in Icarus (part of `make test`) |
| `make twotone-extracted` | two-tone record on the extracted core at tt, -45 to -20 dBm (doc/twotone_extracted.rst) |
| `make compression-extracted` | single-tone compression record on the extracted core at tt and ss_hot, -30 to 0 dBm (doc/compression_extracted.rst) |
| `make model-records` | two-tone and single-tone sweep of the model at tt, -45 to 0 dBm, beside the extracted record (doc/twotone_model.rst) |
| `make datasheet` | the datasheet's plots and row table from the last whole run and both records |
| `make noise-contributions` | largest noise contributions at 0.3 and 1.5 GHz (record) |
| `make crossings` | ac, tran and startup at the crossings of the supply, temperature and passive ranges (record) |

The project needs `signoff`, the sign-off command installed on this machine, with
ngspice, xschem, Magic, Icarus Verilog and the SKY130 kit under PDK_ROOT (netgen and
KLayout run inside signoff's checks); `bash .ci/run` installs make, pytest and
matplotlib where they are missing. The last line of a signoff run is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN would mean that all that failed stands in
signoff/pending, the list of rows not met yet and of parts not built yet. Both
configurations now end in SIGNOFF PASS. The list holds one entry of the project's own,
the missed stretch goal nf_1g_typical, which gates nothing.

## Files

| Path | Contents |
| --- | --- |
| xschem/ | the four leaf cells, one block a file |
| spice/ | krenca_core (the three core leaves) and krenca_lna (core, bias and the wire loads between them) |
| layout/ | the core's Magic script and the layout picture's script |
| benches/ | ngspice testbenches: ac, noise, twotone, stability, tran, startup, core_ac for the core's own row, and model/ (the model bench's block decks) |
| model/ | the real-number model, its self-checking bench, and the tone and level benches that the model bench and record run |
| krenca/ | measurements run as the benches' post scripts (noise figure, IIP3, K and mu, settling), the model bench, the extraction generator, the records' pages and the datasheet's plots |
| tests/ | unit tests of the measurements, cases in tests/cases/, planted faults in tests/faults/ |
| signoff/ | krenca.toml (every locked row), krenca_core.toml (the drawn core's DRC, LVS and own row), the locked limits and the pending list |
| records/ | records run once outside CI (unit noise, noise contributions, replica headroom, crossings, extracted two-tone, extracted compression) |
| doc/ | the datasheet with its plots and row table, design review table, design failures with their records, the two-tone and compression records |
