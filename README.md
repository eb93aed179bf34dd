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

Figures from `signoff run signoff/krenca.toml` (runs in build/signoff/krenca/), all on
the schematic with estimated wire loads and gate resistances; no layout exists yet.
The noise figure is estimated from .noise. Worst over the four corners (tt; ss at
1.7 V, 85 C and -40 C with high resistors and capacitors; ff at 1.9 V, -40 C with low
ones) unless a corner is named.

| Row | Limit | Result | Where |
| --- | --- | --- | --- |
| nf, noise figure 0.3 to 1.5 GHz (.noise estimate) | at most 4.5 dB | 3.79 dB | ss_hot (tt 3.23) |
| nf_mismatch, at 1 GHz, 30 mismatch samples | at most 4.5 dB | 3.26 dB | tt, worst sample |
| nf_1g_typical (stretch) | at most 3.0 dB | 3.18 dB, missed | tt |
| cancellation_mismatch, residual of M1's drain noise | no limit | -18.9 dB | tt, mean and 3 sigma of 30 samples |
| gain, pad to output, 0.3 to 1.5 GHz | at least 13 dB | 15.0 dB | ff_cold |
| s11, 0.3 to 1.5 GHz | at most -8 dB | -11.5 dB | ff_cold |
| s11_stretch | at most -10 dB | -11.5 dB | ff_cold |
| iip3, tones at 1.0 and 1.1 GHz, -45 dBm | at least -12 dBm | -1.7 dBm | ff_cold |
| k, 10 MHz to 10 GHz | at least 1 | 1.31 | ss_hot, at 10 GHz |
| mu, 10 MHz to 10 GHz | at least 1 | 1.10 | ss_hot |
| supply_current | at most 18 mA | 13.1 mA | tt |
| function_typical, transient gain at 1 GHz from power-down | at least 13 dB | 15.4 dB | tt |
| function | at least 13 dB | 15.0 dB | ff_cold |
| startup, settling after pd falls | at most 2000 ns | 817 ns | ss_cold |
| power_down_current (own row) | at most 10 uA | 0.085 uA | ss_hot |
| model_gain | at most 0.5 dB | not measured | the model is not written yet |

Stretch rows are printed and gate nothing. The rows that the specification binds on the
extracted core (nf, nf_mismatch, gain, s11, k and mu) are met here on the schematic
only, and stay listed in signoff/pending until the core is drawn and extracted.

## Commands

`make` netlists the four schematics into build/ with xschem and prints the typical
characterisation, one line for each bench. `make test` builds everything from source,
runs the measurement tests, runs `signoff run` whole on each configuration in
signoff/, prints its wall time and then signoff/pending.

| Target | What it does |
| --- | --- |
| `make` | netlists and runs every bench at tt |
| `make test` | netlists, unit tests, whole signoff run, pending list (CI) |
| `make noise-contributions` | largest noise contributions at 0.3 and 1.5 GHz (record) |
| `make crossings` | ac, tran and startup at the crossings of the supply, temperature and passive ranges (record) |

The project needs `signoff`, the sign-off command installed on this machine, with
ngspice, xschem and the SKY130 kit under PDK_ROOT; `bash .ci/run` installs make and
pytest where they are missing. The last line of a signoff run is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in
signoff/pending, the list of rows not met yet and of parts not built yet.

## Files

| Path | Contents |
| --- | --- |
| xschem/ | the four leaf cells, one block a file |
| spice/ | krenca_core and krenca_lna, with wire loads and gate resistances |
| benches/ | ngspice testbenches: ac, noise, twotone, stability, tran, startup |
| krenca/ | measurements run as the benches' post scripts: noise figure, IIP3, K and mu, settling |
| tests/ | unit tests of the measurements, cases in tests/cases/, planted faults in tests/faults/ |
| signoff/ | configuration, the locked limits and the pending list |
| records/ | records run once outside CI (unit noise, noise contributions, crossings) |
| doc/ | design review table and design failures with their records |
