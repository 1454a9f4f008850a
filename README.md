# Fenmix

Fenmix is a trimmed 5.8 GHz up-conversion mixer IP for the ISM transmit path of a wearable patient monitor, built on IHP SG13G2 with the kit's npn13G2, rsil, rppd and cap_cmim. A 290 MHz IF from 50 ohm is converted with a 5.510 GHz LO at 0 dBm, and the upper sideband at 5.800 GHz is the wanted output. The IF and LO inputs are active baluns, the mixing core is a degenerated double-balanced Gilbert cell, and the output stage is a push-pull common-emitter/common-collector active balun whose follower and common-emitter paths carry equal emitter resistors, so common-mode LO cancels at the RF port. A 7-bit sign-magnitude current DAC at the IF balun loads nulls the DC offset that would otherwise leak LO to the output.

```
 if_in --> [if_balun] --if_p/if_n--> [gilbert_core] --mix_p/mix_n--> [output_balun] --ob_out--> [rf_match] --> rf_out
               ^  ^                        ^
 trim_* --> [trim_dac]          lo_p/lo_n  |
 lo_in  --> [lo_balun] --------------------+
 iref   --> [bias] --> vbn, vbp, vb_if, vb_lo, vb_ob, vb_dac (to every block)
```

## Results

The gilbert_core and output_balun cells are now drawn (doc/layout.rst), and every row of `signoff/fenmix.toml` runs on
their capacitance extraction. No whole sign-off run of the drawn design is recorded here yet. These figures come from
`signoff sim` runs on commit 6e255a9, with the core extracted and every other block a schematic:

| Figure | Limit | Figure on 6e255a9 | Run |
|---|---|---|---|
| Conversion gain at tt | 0 dB or more | 12.02 dB | conversion, tt |
| Gain at -20 C and 85 C, tt | spread 3 dB or less (project goal) | 12.56 and 11.18 dB, 1.39 dB apart | conversion, tt, --at temp |
| LO feedthrough after trim | -35 dBc or less | -35.4 dBc worst (fast_hot sample 2), -37.9 dBc worst at tt | trimmed, 10 samples a corner, taken from the CI run of 6e255a9 |
| DAC reach at the IF input | 6.3 mV or more | 7.50 mV (slow_cold) | same run |
| DAC smallest step | above 0 LSB | 0.36 LSB | same run |
| S22, 5.7 to 5.9 GHz | -8 dB or less | -22.9 dB | s22, tt |
| Supply current | 16 mA or less | 12.8 mA | conversion, tt |
| VCE over every unit | 0.4 to 1.5 V | 0.52 to 1.44 V | headroom, tt, both supply ends |
| Bias loop phase margin | 45 degrees or more | 75.2 degrees | stability, tt |
| Output noise at 5.80 GHz (stretch) | -155 dBm/Hz or less | -156.0 dBm/Hz (fast_hot) | noise, three corners |

The table below is the first cut's, from one sign-off run, `signoff run signoff/fenmix.toml` on commit 88787d6. It is a
schematic simulation with estimated wire loads, from before the core was drawn. Worst means the worst over the
corners tt, slow_cold and fast_hot (and both supply ends where the row says so).

| Figure | Limit | Worst | Range | Status |
|---|---|---|---|---|
| Wanted sideband at 5.800 GHz from -25 dBm IF, tt | -25 dBm or more | -12.4 dBm | | met |
| Conversion gain into 50 ohm | 0 dB or more | 11.0 dB (fast_hot) | 11.0 to 13.6 dB | met on the schematic |
| Conversion-gain spread over the corners | 3 dB or less | 2.63 dB | | met on the schematic |
| LO feedthrough after trim, 10 samples a corner | -35 dBc or less | -35.8 dBc (fast_hot sample 4) | -62.3 to -35.8 dBc | met on the schematic |
| LO feedthrough before trim, same samples | reported | -9.3 dBc | -41.0 to -9.3 dBc | reported |
| OIP3, two -31 dBm tones | -10 dBm or more | 3.4 dBm (fast_hot) | 3.4 to 5.4 dBm | met |
| S22, 5.7 to 5.9 GHz | -8 dB or less | -26.8 dB (slow_cold) | | met on the schematic |
| RF port reflection, 0.1 to 30 GHz | below 0 dB | -0.40 dB (at 0.1 GHz) | | met |
| Supply current, tt | 16 mA or less | 12.5 mA | | met |
| Highest VCE, full drive, both supply ends | 1.5 V or less | 1.41 V (fast_hot, 2.625 V) | | met |
| Lowest VCE of a conducting npn13G2 | 0.4 V or more | 0.446 V (quad, fast_hot) | | met (design review row) |
| Output balun common-mode rejection at 5.51 GHz | 20 dB or more | 34.9 dB (slow_cold) | 34.9 to 45.0 dB | met (design review row) |
| LO feedthrough at code 0 without mismatch | -40 dBc or less | -57.4 dBc | | met (design review row) |
| Bias tail-unit current after start-up | 237.5 to 262.5 uA | 247.9 uA | | met (start-up row) |
| IF-referred offset, mean +-3 sigma of 30 samples, slow_cold and fast_hot | inside +-6.3 mV | 6.10 mV (fast_hot) | | met (design review row, see below) |
| Output noise density at 5.80 GHz, .noise estimate | -155 dBm/Hz or less (stretch) | -153.5 dBm/Hz (slow_cold) | -154.9 to -153.5 | missed, stretch |
| Model agreement, model LO feedthrough | | | | not built yet, pending |

The LO feedthrough margin is under 1 dB on the schematic. What remains after trim is capacitance mismatch at the quad's
emitter nodes, which the trim can't reach (doc/design_notes.rst).

The offset Monte Carlo (`make offset-mc` on commit 88787d6, 200 samples a corner, recorded in doc/offset_mc.rst) gives 1.41 mV of
sigma at slow_cold and 1.86 mV at fast_hot at the IF input, so 3 sigma is 5.6 mV or less against the +-6.3 mV trim range,
and no sample of the 400 falls outside it. The offset row in the table is a short form of the same run. Its figure comes
from `signoff sim signoff/fenmix.toml offset --corner fast_hot --samples 30`, run after the sign-off run of the table, and CI
repeats it at every landing. Its margin is 0.2 mV.

## Running it

The main job is the sign-off of the whole mixer:

```
signoff run signoff/fenmix.toml
```

Its last line is the verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, part and fault of the specification that is not met or not built yet, each with its reason.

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

`JOBS=N` sets the number of ngspice runs at once for the last two.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vcc, gnd | supply | 2.375 to 2.625 V. gnd is the only ground and the substrate |
| if_in | input | 290 MHz, -25 dBm nominal, 50 ohm on chip to vb_if. Drive it AC-coupled |
| lo_in | input | 5.510 GHz, 0 dBm, 50 ohm on chip (two 25 ohm halves) to vb_lo. Drive it AC-coupled |
| rf_out | output | 5.800 GHz into 50 ohm, AC-coupled by rf_match |
| iref | input | 100 uA into the pin. The pin sits at 1.5 to 1.8 V over the corners, so a source from vcc needs about 0.6 V of compliance |
| trim_sign, trim_mag0 to trim_mag5 | input | Static CMOS levels, 0 or vcc. Code = (-1)^sign x magnitude. trim_sign low pulls the DAC current from if_p, high from if_n. About 0.14 mV a step referred to if_in at tt and PTAT. In the whole mixer the full scale reaches 7.50 mV or more at slow_cold, 8.58 mV at tt and 9.89 mV at fast_hot (dac_reach row, 30 trimmed samples on the extracted core, commit 44e1c72) |

Every npn13G2 stays between 0.4 V and 1.5 V of VCE at both supply ends and every corner under full drive. The headroom bench reports both extremes over all 257 units, the extracted core's shorted dummies included.

## Files

| Path | Contents |
|---|---|
| ip/ | One subcircuit a block: bias, if_balun, lo_balun, trim_dac, gilbert_core, output_balun, rf_match, and the top level fenmix |
| layout/ | The gdstk script that draws gilbert_core and output_balun (core.py), the kit PCell maker, and the one-device kit probe |
| benches/ | Whole-mixer benches (conversion, two_tone, s22, noise) and the shared fixture; block benches under benches/blocks/; the crossing corners in benches/crossings.toml |
| fenmix/ | Spectrum extraction, the production trim search, the headroom, trimmed, offset and stability benches, loop-gain analysis, the extracted-netlist readers, sizing and the error budget |
| tools/ | The device-table generator (data/npn13g2_tables.csv), the layout PNG maker and the long runs (offset Monte Carlo, crossings, trim yield, trim drift) |
| signoff/ | The sign-off configurations (fenmix, gilbert_core, output_balun), the locked limits, and the pending list |
| tests/ | Tests of the spectrum extraction, the trim search, the loop gain, the asymmetry reader and the extracted netlist; test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | The design review table, design notes, layout description with its PNGs, and the records of the long runs |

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

The same run took 8.2 minutes on 8 cores. The time of each bench, summed over its runs, was:

| Bench | Runs | CPU minutes |
|---|---|---|
| trimmed | 30 | 54.1 |
| two_tone | 3 | 2.6 |
| conversion | 3 | 1.4 |
| headroom | 6 | 0.6 |
| s22, noise, output_balun_cmrr, bias_startup | 15 | 0.2 |
| offset (added after this run) | 60 | about 1.5 |
| Total | 57 | 58.9 |

On a 2-core machine the whole check takes about half an hour, within CI's two hours.
