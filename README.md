# 2.44 GHz class-AB PA driver in SKY130

This is the power amplifier driver of a short-range radio transmitter, built on the SKY130 PDK. A common-source gain stage drives a cascode power stage into 50 ohms. At the gain-stage drain a 5 V nfet sits in shunt as a cold-FET predistortion linearizer, and its gate is driven in antiphase with its drain through a lumped 180-degree LC network. The doubled gate-drain swing makes the FET's loss fall sooner as the drive rises, which holds the gain up while the power stage starts to compress.

```
             vdd                                          vdd
              |                                            |
           L_load                                       L_drain
              |                                            |
rf_in --[input match]--> gain_stage --> interstage --C_dc--> gate --> power_stage --[output match]--> rf_out
                                         |      |                        ^
                                     C_block  [phase network, 180 deg]   | vcas, gate bias
                                         |      |                        |
                                   lin_drain  lin_gate                  bias <-- ibias
                                         |      |
                                  linearizer FET (shunt to vss) <-- vctrl, lin_disable
```

## Results

Every row of the specification that holds on the extracted core is judged with the power stage, the linearizer and the bias drawn and extracted by Magic (capacitance only), and with the gain stage and the passive networks as schematics (transistors with junction areas and estimated wire loads, kit resistors and MIM capacitors, inductors as Q = 10 models). The figures below come from `signoff run signoff/pa_driver.toml` in CI, which names the worst corner. Its table says "met on the schematic" for these rows because the gain stage is not drawn.

| Row | Limit | Value | Corner | From |
|---|---|---|---|---|
| function_tt: OP1dB, linearizer on | at least 10 dBm | 13.5 dBm | tt | extracted core |
| op1db: OP1dB, linearizer on | at least 10 dBm | 11.6 dBm | slow_hot | extracted core |
| gain: small-signal gain | at least 12 dB | 19.2 dB | slow_hot | extracted core |
| op1db_extension: OP1dB on less disabled | at least 2 dB | 4.7 dB | tt | extracted core |
| pae: PAE at OP1dB | at least 15% | 25.2% | tt | extracted core |
| quiescent_power | at most 60 mW | 48.0 mW | tt | extracted core |
| quiescent_power_mismatch (10 samples) | at most 60 mW | 52.2 mW | tt, sample 10 | extracted core |
| stability: lowest Rollett K, 0.1 to 10 GHz | at least 1 | 1.86 | slow_cold | extracted core |
| thin_oxide: nfet_01v8 terminal voltage | at most 1.8 V | 1.27 V | tt | extracted core |
| ampm (stretch): AM-PM to OP1dB | at most 5 deg | 0.8 deg | tt | extracted core |
| imd3: IMD3, tones 9 dB below OP1dB | at most -28 dBc | -31.0 dBc | fast_cold | model, fitted on the extracted core |
| model_agreement: model against the chain's ramp | at most 0.5 dB | 0.32 dB | tt | model against the extracted core |

With every row met, `signoff run signoff/pa_driver.toml --release` was run once at commit 2855e83 and ended in SIGNOFF PASS (release bars, report marked as a release). The open items of `signoff/pending` are the project's own model comparisons, not rows of the specification.

Each drawn cell also has its own configuration (`signoff/power_stage.toml`, `signoff/linearizer.toml`, `signoff/bias.toml`) with zero DRC errors, an LVS match and one row of the project's own on the extracted cell.

The model (`bench/model.py`, equations in `model/pa_model.py`) is refitted at every corner from two block benches that meet at the power stage's gate, and prints IMD3 for two tones at 2.43 and 2.45 GHz, each 9 dB below the model's own OP1dB. At tt it also runs the whole chain's ramp and prints the agreement. The transistor two-tone (`make records-two-tone`, outside CI, schematic) sets each corner's tone level from that corner's own compression run. Its worse product is -39.9 dBc at tt and -28.5 dBc at fast_cold, the worst of the five corners. Set beside it on the same netlist (`make records-model`), the model lies within 1.5 dB of the worse product at two of five corners. Where memory splits the products (slow_hot, fast_hot_low) it is optimistic, and at tt it is 1.8 dB pessimistic. These corners, and the model's error at the two-tone peak, are listed in `signoff/pending`. `doc/design_notes.rst` has every corner's figures on both netlists, the recorded runs and what is still missing. The datasheet is `doc/datasheet.rst`.

![Compression at tt](doc/compression_tt.png)

![S-parameters at tt](doc/sparams_tt.png)

![IMD3 against tone power](doc/imd3_tt.png)

These plots are written by `make plots` (`doc/plots.py`) from the tt runs of `make results`, with the drawn core extracted, and from the recorded transistor two-tone. The datasheet has the rest. The layouts below are written by `make layout-plots` (`doc/layout_plots.py`, KLayout's Python module).

| power_stage | linearizer | bias |
|---|---|---|
| ![power_stage](doc/layout_power_stage.png) | ![linearizer](doc/layout_linearizer.png) | ![bias](doc/layout_bias.png) |

## Pins

| Pin | Kind | Function |
|---|---|---|
| rf_in | RF input | 50 ohm source, AC-coupled inside |
| rf_out | RF output | 50 ohm load, AC-coupled inside |
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | substrate and sources |
| ibias | bias input | 50 uA drawn out of the pin, which sits about 1.4 V below vdd |
| vctrl | analog input | linearizer gate bias, 1.2 V at every corner, no DC current while enabled |
| lin_disable | logic input | high (1.8 V logic) turns the linearizer off; a 100 kohm pull-down keeps an open pin enabled |

With lin_disable high, vctrl draws about 57 uA through the gate feed resistor.

## Use

| Command | What it does |
|---|---|
| `make` | runs the tt benches on the chain with the drawn core extracted and prints the results table |
| `make layout` | builds the GDS of each drawn cell in `build/layout` from its Magic script in `layout/` |
| `make check` | runs the pytest tests, builds the layouts, then `signoff run` on every configuration in `signoff/` |
| `make records` | the recorded runs outside CI (`records/README.md`) |
| `make plots` | the PNG plots of the README and the datasheet (needs the venv's Python on `PATH`, as in CI) |
| `make layout-plots` | the three layout PNGs above |

CI runs `.ci/run`, which installs the Python packages of `requirements.txt` in a venv and runs `make check`.

## Tools

The project needs ngspice 45, Magic, the SKY130 PDK under `PDK_ROOT` (`sky130A`), Python 3.11 with the packages of `requirements.txt`, KLayout's Python module for the layout plots (`PYTHON_EXE`), and `signoff`, the sign-off command installed on this machine. `signoff` simulates every bench at every corner of the specification and judges the figures. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in `signoff/pending`.

## Status

| View | Status |
|---|---|
| schematics (`spice/`) | every block as transistors and kit passives, corners closed on the transistor two-tone (`doc/design_notes.rst`) |
| benches (`bench/`) | sparams, compression, quiescent, at every corner of their rows; one short bench for each drawn cell |
| layout (`layout/`) | power stage, linearizer and bias drawn in Magic Tcl, DRC clean, LVS matched, extracted into the chain; the gain stage is not drawn |
| behavioural model (AM-AM, AM-PM, IMD3) | two fitted sections at every corner, imd3 and model_agreement met; off its budget at the two-tone peak and off the transistor two-tone at three corners (listed) |
| datasheet | `doc/datasheet.rst`, with the plots of `make plots` |
| planted faults | three: the phase network drawn with one low-pass section and the phase network fed from `gate` (circuit), a via left out of the linearizer's vctrl feed (layout) |

Open items are listed in `signoff/pending`, which CI prints.
