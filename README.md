# Fenmix

Fenmix is a trimmed 5.8 GHz up-conversion mixer IP for the ISM transmit path of a wearable patient monitor, built on IHP SG13G2 with the kit's npn13G2, rsil, rppd and cap_cmim. A 290 MHz IF from 50 ohm is converted with a 5.510 GHz LO at 0 dBm, and the upper sideband at 5.800 GHz is the wanted output. The IF and LO inputs are active baluns, the mixing core is a degenerated double-balanced Gilbert cell, and the output stage is a push-pull common-emitter/common-collector active balun whose follower and common-emitter paths carry emitter resistors that balance the two paths, so common-mode LO cancels at the RF port. A 7-bit sign-magnitude current DAC at the IF balun loads nulls the DC offset that would otherwise leak LO to the output.

```
 if_in --> [if_balun] --if_p/if_n--> [gilbert_core] --mix_p/mix_n--> [output_balun] --ob_out--> [rf_match] --> rf_out
               ^  ^                        ^
 trim_* --> [trim_dac]          lo_p/lo_n  |
 lo_in  --> [lo_balun] --------------------+
 iref   --> [bias] --> vbn, vbp, vb_if, vb_lo, vb_ob, vb_dac (to every block)
```

## Results

The datasheet, doc/datasheet.rst, is the reference for a user of the IP. It gives the ports, the operating conditions,
every figure with its limit, worst value, corner and netlist, the trim procedure and the plots. Its figure table is
generated from a sign-off run folder by `make datasheet-table`, and its plots by `make plots` from the records under
doc/data/. The table below is the short form.

These figures come from the sign-off run of the drawn design, `signoff run signoff/fenmix.toml` inside `.ci/run` in a
fresh clone of commit 6e64f81 with an empty HOME. Its verdict is SIGNOFF OPEN: every row that is built is met except
two project rows listed in `signoff/pending` (the DAC's settling after its widest step, and the model's optimism against
the trimmed transistors), the start-up calibration's logic rows are not built yet, and both planted circuit faults are
caught. gilbert_core and output_balun are simulated from their capacitance extraction and the other blocks from their
schematics, so "extracted core" below means that netlist. Worst is the worst over tt, slow_cold and fast_hot, and over
both supply ends, both temperature ends or the ten mismatch samples a corner where the row says so.

| Figure | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Wanted sideband at 5.800 GHz from -25 dBm IF | -25 dBm or more | -12.91 dBm | slow_cold | extracted core |
| Conversion gain into 50 ohm | 0 dB or more | 12.09 dB (12.09 to 12.40) | slow_cold | extracted core |
| Conversion-gain spread over the three corners (goal) | 3 dB or less | 0.31 dB | | extracted core |
| Conversion-gain spread over every supply and temperature corner (project goal) | 3 dB or less | 2.88 dB (10.59 to 13.47 dB) | slow, 85 C, 2.375 V against fast, -20 C, 2.625 V | extracted core |
| Conversion gain at -20 C and 85 C, tt | spread 3 dB or less (project goal) | 12.86 and 11.61 dB, 1.25 dB apart | tt, 85 C | extracted core |
| LO feedthrough after trim, 10 samples a corner | -35 dBc or less | -35.75 dBc (-63.17 to -35.75) | fast_hot sample 5 | extracted core |
| LO feedthrough before trim, same samples | reported | -13.56 dBc (highest) | fast_hot sample 7 | extracted core |
| Trim DAC reach at the IF input, every sample | 6.3 mV or more | 6.45 mV (6.45 to 6.74) | fast_hot sample 8 | extracted core |
| Trim DAC step at the IF input (reach / 63), every sample | 0.11 mV or less | 0.1070 mV | slow_cold sample 10 | extracted core |
| Trim DAC smallest step, every sample | above 0 LSB | 0.43 LSB | fast_hot sample 6 | extracted core |
| Trim DAC settling, 8 ns after the hardest steps | 0.1 LSB or less | 0.297 LSB, not met, in `signoff/pending` | slow_cold, -32 to +32 | extracted core |
| IF-pair balance shift, record window against settled | within +-1 uA | 0.29 uA | slow_cold | extracted core |
| OIP3, two -31 dBm tones | -10 dBm or more | -0.82 dBm | slow_cold | extracted core |
| S22, 5.7 to 5.9 GHz | -8 dB or less | -17.12 dB | slow_cold | extracted core |
| RF port reflection, 0.1 to 30 GHz | below 0 dB | -0.38 dB | fast_hot | extracted core |
| Supply current, tt | 16 mA or less | 15.23 mA | tt | extracted core |
| Highest VCE, full drive, both supply ends | 1.5 V or less | 1.462 V | fast_hot, 2.625 V | extracted core |
| Highest VCE, full drive, every supply and temperature corner (project row) | 1.5 V or less | 1.4703 V | fast, -20 C, 2.625 V | extracted core |
| Lowest VCE of a conducting npn13G2 (design review row) | 0.4 V or more | 0.4375 V | slow_cold, 2.375 V | extracted core |
| Output balun common-mode rejection at 5.51 GHz (design review row) | 20 dB or more | 26.3 dB | fast_hot | extracted core |
| LO feedthrough at code 0 without mismatch (design review row) | -40 dBc or less | -45.83 dBc | tt | extracted core |
| Bias tail-unit current after start-up | 237.5 to 262.5 uA | 255.1 uA | tt, 2.375 V | schematic (the bias block alone) |
| IF-referred offset, mean +-3 sigma of 30 samples | inside +-6.3 mV | 5.16 mV | fast_hot | extracted core |
| Bias loop phase margin | 45 degrees or more | 71.5 degrees | slow_cold | extracted core |
| Loop gain through a decoupled follower | -6 dB or less | -35.8 dB | tt | extracted core |
| Output noise at 5.80 GHz, .noise estimate (stretch) | -155 dBm/Hz or less | -157.1 dBm/Hz | fast_hot | extracted core |
| Model against transistors, conversion gain | 0.5 dB or less | 0.110 dB | slow_cold | model and extracted core |
| LO feedthrough after trim, model, 10 samples a corner | -35 dBc or less | -38.32 dBc | fast_hot sample 5 | model |
| LO feedthrough after trim, model (stretch) | -45 dBc or less | -38.32 dBc, missed | fast_hot sample 5 | model |
| Model LO after trim at the DAC's widest gap (project row) | -38 dBc or less | -43.20 dBc | fast_hot | model |
| Model less transistors, trimmed LO, same samples (project row) | -3 dB or more | -8.47 dB, not met, in `signoff/pending` | tt sample 2 | model and extracted core |
| Calibration logic: testbench, reset test, routed DRC, antenna and slack | as locked | not built yet, in `signoff/pending` | | |

The headline row is met on every one of the 30 samples, with 0.75 dB to spare on the worst and 27 of 30 under -38 dBc.
The margin target of -38 dBc for the worst sample is missed by 2.25 dB and stands in `signoff/pending` with its levers.
Three changes of an earlier step went into it, each recorded in doc/design_notes.rst: the DAC's step is flat over
temperature (0.102 to 0.107 mV at the IF input at every corner, against 0.16 to 0.20 mV at fast_hot before), vb_if is
driven by a follower, so the IF tone's start no longer shifts the IF pair's balance in the record window (+3.3 to
+4.5 uA before), and the IF balun's gain went from 4.5 to 6, so the LO terms that a trim at rest can't reach fall
against the wanted sideband. What is left on the worst samples is the emitter-node capacitance difference and the quad
pairs' steering difference, which the start-up calibration is meant to trim with the LO on. The worst sample moves with
every change that shifts the mismatch draws or the offsets against the DAC's steps. It read -35.23 to -36.08 dBc over
earlier runs, and eight dummy devices added before the core of commit 3365c77, with its circuit unchanged, put one
fast_hot sample at -34.26 dBc (trimmed bench at fast_hot, 10 samples, on a scratch copy; design notes), so the row holds
on these 30 draws with little room for others.

The gain spread and the highest VCE are also held at every pairing of a supply end and a temperature end with typical,
slow and fast devices, which the locked corners do not reach because they pair slow devices with -20 C and fast ones
with 85 C. The gain falls with the HBT's beta, which is lowest at 85 C with slow HBTs, mostly because the core's input
loads the IF balun's R_c and Q4's base current drops across its bias resistor. The IF balun runs at 1.3 times the core's
tail unit current with R_c and R_e 1.3 times lower, and Q4's bias resistor is 1 kohm, so the spread over the twelve
pairings is 2.88 dB and Q4 reaches 1.4703 V at most, with fast devices at -20 C and 2.625 V.

`make trim-yield CORNER=fast_hot` on commit f28af33 (an earlier circuit: R_L at 120 ohm, and the IF balun, trim DAC and
output balun before their rescale) gave a figure for 98 of 100 samples, all 98 under -35 dBc (worst -36.01 dBc, 91 under
-38 dBc). Two samples did not converge, one in the model's noise deck and one in the trim search, so the tool refused to
write its record, and doc/trim_yield.rst still holds the earlier design's. Neither was run again on the IF balun's
rescale. `make trim-drift` (doc/trim_drift.rst, commit 98ce1f3) shows what the flat step costs in pin mode: ten tt
samples trimmed at 27 C read -44.26 dBc worst there, but -31.31 dBc at -20 C and -30.74 dBc at 85 C with the code held,
so a part that changes temperature must be trimmed again. `make crossings` (doc/crossings.rst, commit
f28af33) gives every figure a verdict. Its misses are listed in `signoff/pending`: the quad at 0.391 V with the passives
slow, the transistors fast and 85 C, mended by R_L at 112 ohm in f0b46ba (0.425 V there), the LO at code 0 without
mismatch at -39.9 and -39.8 dBc at two hot crossings, and a block bench of the DAC whose operating point failed at one.
The crossings were not run again on the IF balun's rescale.

The model (fenmix/model.py) takes its parameters from operating points, AC runs, DC sweeps and one short transient of the
IF path at LO rest on the whole-mixer fixture, at the corner and sample judged (fenmix/parameters.py). It reproduces the
transistors' conversion gain within 0.11 dB at every corner, and it reads the IF tone's shift of the IF-pair balance in
the record window (which its LO term uses) and in a settled window, printing both. Against the trimmed transistors it is
up to 8.5 dB optimistic on single samples (5 of 30 beyond 3 dB), so read its feedthrough of one part as a guide.

The drawn cells pass the kit's DRC with zero errors and match LVS in their own configurations (`signoff run
signoff/gilbert_core.toml`, SIGNOFF PASS, and `signoff run signoff/output_balun.toml`, SIGNOFF OPEN on a tool item
described in `signoff/pending`). Every drawn track and via array carries its fast_hot current within the kit's current
density limits, which tests/test_current_density.py checks on the GDS. Substrate taps run beside every row of HBTs,
and the tail ground rail is fed at its centre. doc/layout.rst describes the floorplan, the matching, the track sizes,
the tail ground rail and one run with wire resistance extracted.

| Cell | Own row | Layout |
|---|---|---|
| gilbert_core | wiring asymmetry, 0.220 fF for the largest of eight differences, against 0.3 fF | doc/gilbert_core.png |
| output_balun | common-mode rejection, 30.2 dB worst (fast_hot, whole-mixer configuration) | doc/output_balun.png |

![gilbert_core](doc/gilbert_core.png)

![output_balun](doc/output_balun.png)

## Running it

The main job is the sign-off of the whole mixer. One command builds what it reads (the drawn core's GDS and the device
tables) and then signs off:

```
make mixer-signoff
```

It runs `signoff run signoff/fenmix.toml` after the build, and its last line is the verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, part and fault of the specification that is not met or not built yet, each with its reason.

The test command builds everything from source (device tables, sizing, error budget), runs the tests, and runs the sign-off on every configuration in `signoff/`:

```
make check
```

`.ci/run` installs what the project needs and calls `make check`. While you design, run one bench at one corner, for example `signoff sim signoff/fenmix.toml conversion --corner tt`. The block benches under `benches/blocks/` run the same way from `benches/blocks/blocks.toml`, which CI does not run.

The long runs stay outside CI and rewrite their records in doc/:

| Target | Record | Run |
|---|---|---|
| `make offset-mc` | doc/offset_mc.rst | 200-sample offset Monte Carlo at slow_cold and fast_hot |
| `make crossings` | doc/crossings.rst | block and whole-mixer benches at the crossings of supply, temperature and process |
| `make trim-yield CORNER=fast_hot` | doc/trim_yield.rst | 100 trimmed samples at one corner, the fraction under -35 dBc |
| `make trim-drift` | doc/trim_drift.rst | ten samples trimmed at 27 C, read at -20 C and 85 C with the code held |
| `make record-s22` | doc/data/s22.csv | s22 bench at tt, slow_cold and fast_hot, 5.0 to 6.6 GHz, extracted core, a few CPU seconds |
| `make record-conversion` | doc/data/conversion.csv | conversion bench and its deck at seven IF powers from -35 to -5 dBm at tt, extracted core, about 10 CPU minutes |
| `make record-two-tone` | doc/data/two_tone.csv | two_tone bench and its deck at four tone powers from -37 to -19 dBm a tone at tt, extracted core, about 9 CPU minutes |
| `make record-trimmed` | doc/data/trimmed_samples.csv | trimmed bench, 10 samples at each corner, extracted core, about 50 CPU minutes |
| `make model-gain-power` | doc/model_gain_power.rst | model gain from -40 dBm IF to past the 1 dB compression point at the three corners, checked by transistor transients at three powers a corner |
| `make model-two-tone` | doc/model_two_tone.rst | model two-tone OIP3 from -45 to -20 dBm a tone beside the cubic-term OIP3, checked by transistor two-tone transients at three powers a corner |
| `make model-gain-frequency` | doc/model_gain_frequency.rst | model gain from 100 to 500 MHz IF with the parameters measured again at each IF, checked by transistor transients at three IF frequencies a corner |
| `make model-trim-temperature` | doc/model_trim_temperature.rst | model feedthrough of ten tt samples trimmed at 27 C, from -20 to 85 C with the code held, checked by trimmed transients of three samples at three temperatures |

`JOBS=N` sets the number of ngspice runs at once for trim-yield, trim-drift and the four record targets, which run 3 at
once by default. The datasheet's plots are drawn by `make plots` from the records under doc/data/ alone, and it fails, naming
the file and its target, when a record is missing. `make datasheet-table RUN=FOLDER` writes the datasheet's figure table
from a sign-off run folder (build/signoff/fenmix by default). `make model-sweeps` runs the four model sweeps, which also
write their curves and check points to doc/data/ for `make plots`, and `JOBS=N` sets their runs at once as well.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vcc, gnd | supply | 2.375 to 2.625 V. gnd is the only ground and the substrate |
| if_in | input | 290 MHz, -25 dBm nominal, 50 ohm on chip to vb_if. Drive it AC-coupled |
| lo_in | input | 5.510 GHz, 0 dBm, 50 ohm on chip (two 25 ohm halves) to vb_lo. Drive it AC-coupled |
| rf_out | output | 5.800 GHz into 50 ohm, AC-coupled by rf_match |
| iref | input | 100 uA into the pin. The pin sits at 1.5 to 1.8 V over the corners, so a source from vcc needs about 0.6 V of compliance |
| trim_sign, trim_mag0 to trim_mag5 | input | Static CMOS levels, 0 or vcc. Code = (-1)^sign x magnitude. trim_sign low pulls the DAC current from if_p, high from if_n. About 0.105 mV a step referred to if_in, flat over temperature. In the whole mixer the full scale of the smaller sign lies between 6.45 and 6.74 mV over 30 trimmed samples at tt, slow_cold and fast_hot, so every step is 0.102 to 0.107 mV (dac_reach and dac_step rows, sign-off run of `.ci/run` on commit 6e64f81, extracted core) |

Under full drive every npn13G2 stays at or below 1.5 V of VCE at both supply ends and both temperature ends with typical, slow and fast devices, and at 0.4 V or more at both supply ends of the three locked corners. The headroom bench reports both extremes over all 322 units, the extracted core's shorted dummies included.

## Files

| Path | Contents |
|---|---|
| ip/ | One subcircuit a block: bias, if_balun, lo_balun, trim_dac, gilbert_core, output_balun, rf_match, and the top level fenmix |
| layout/ | The gdstk script that draws gilbert_core and output_balun (core.py), the kit PCell maker, and the one-device kit probe |
| benches/ | Whole-mixer benches (conversion, two_tone, s22, noise) and the shared fixture; block benches under benches/blocks/; the crossing corners in benches/crossings.toml |
| fenmix/ | Spectrum extraction, the production trim search, the headroom, trimmed, offset, stability, DAC settling and IF balance shift benches, loop-gain analysis, the extracted-netlist readers, sizing, the error budget, the behavioural model (model.py), its parameter runs on the fixture (parameters.py) and the model and model_trim benches |
| tools/ | The device-table generator (data/npn13g2_tables.csv), the layout PNG maker, the long runs (offset Monte Carlo, crossings, trim yield, trim drift, model sweeps), the wire-resistance current reader (rc_currents.py), the datasheet records (record_s22.py, record_conversion.py, record_two_tone.py, record_trimmed.py, with records.py), the plots (plots.py) and the datasheet figure table (datasheet_table.py) |
| signoff/ | The sign-off configurations (fenmix, gilbert_core, output_balun), the locked limits, and the pending list |
| tests/ | Tests of the ngspice run checks, the spectrum extraction, the trim search, the loop gain, the asymmetry reader, the drawn core's current density, the DAC settling and IF balance readers, the extracted netlist, the model and its parameter parsing, and the datasheet figure table; test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | The datasheet with its figure table and plots, the design review table, design notes, layout description with its PNGs, the records of the long runs, and the datasheet's records under doc/data/ |

## Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. It runs every bench at every corner, runs DRC, LVS and extraction on the drawn cells, and holds each figure to the specification |
| ngspice 45 | Every simulation, through signoff or through the project's Python scripts |
| KLayout | The kit's DRC and LVS decks and PCells, through signoff and `$PYTHON_EXE` (layout/pcells.py) |
| IHP SG13G2 kit | Under `$PDK_ROOT/ihp-sg13g2`, with its ngspice models, OSDI files, the npn13G2 cell and the PCells |
| Python 3.11 | numpy, pytest, matplotlib and gdstk, installed from `requirements.txt` |
| make | The build, test and long-run targets |

## Sign-off time

The whole of `.ci/run` on commit 6e64f81, in a fresh clone with an empty HOME, took 30.7 minutes on 8 cores and 169.5 CPU
minutes of user time (from `time`), of which the tests took 5.1 minutes and the spec check of `signoff run
signoff/fenmix.toml` 23.2 minutes. Two to four record simulations of the datasheet shared the cores during its first 25
minutes, so the wall times are longer than an unloaded run's. The trimmed bench, which also measures the model's figure
for each of its 30 samples, is most of the sign-off's time, then model_trim (30 runs), two_tone and conversion, which
now also runs at the twelve pairings of supply and temperature ends. The two planted circuit faults took 119 s together,
and the drawn cells' own configurations take under a minute each.
