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

Every figure below is from the schematic (transistors with junction areas and estimated wire loads, kit resistors and MIM capacitors, inductors as Q = 10 models), made by `signoff run signoff/pa_driver.toml` in CI. Nothing is extracted yet, although the specification holds most rows on the extracted core. The worst corner is named.

| Row | Limit | Value | Corner | From |
|---|---|---|---|---|
| function_tt: OP1dB, linearizer on | at least 10 dBm | 13.3 dBm | tt | schematic |
| op1db: OP1dB, linearizer on | at least 10 dBm | 11.5 dBm | slow_hot | schematic |
| gain: small-signal gain | at least 12 dB | 20.0 dB | slow_hot | schematic |
| op1db_extension: OP1dB on less disabled | at least 2 dB | 3.7 dB | tt | schematic |
| pae: PAE at OP1dB | at least 15% | 23.2% | tt | schematic |
| quiescent_power | at most 60 mW | 48.0 mW | tt | schematic |
| quiescent_power_mismatch (10 samples) | at most 60 mW | 52.7 mW | tt, sample 4 | schematic |
| stability: lowest Rollett K, 0.1 to 10 GHz | at least 1 | 2.19 | slow_cold | schematic |
| thin_oxide: nfet_01v8 terminal voltage | at most 1.8 V | 1.46 V | tt | schematic |
| ampm (stretch): AM-PM to OP1dB | at most 5 deg | 2.5 deg | tt | schematic |
| imd3: IMD3, tones 9 dB below OP1dB | at most -28 dBc | not built | | model (pending) |
| model_agreement | at most 0.5 dB | not built | | model (pending) |

The transistor two-tone at tt (`make records-two-tone`, outside CI) gives -30.9 dBc. The specification judges IMD3 on the model, which is not built yet. `doc/design_notes.rst` has every corner's figures, the recorded runs and what is still missing.

![Compression at tt](doc/compression_tt.png)

![S-parameters at tt](doc/sparams_tt.png)

Both plots are written by `make plots` (`doc/plots.py`) from the tt runs of `make results`.

## Pins

| Pin | Kind | Function |
|---|---|---|
| rf_in | RF input | 50 ohm source, AC-coupled inside |
| rf_out | RF output | 50 ohm load, AC-coupled inside |
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | substrate and sources |
| ibias | bias input | 50 uA drawn out of the pin, which sits about 1.4 V below vdd |
| vctrl | analog input | linearizer gate bias, 1.3 V at every corner, no DC current while enabled |
| lin_disable | logic input | high (1.8 V logic) turns the linearizer off; a 100 kohm pull-down keeps an open pin enabled |

With lin_disable high, vctrl draws about 60 uA through the gate feed resistor.

## Use

| Command | What it does |
|---|---|
| `make` | runs the tt benches on the schematic and prints the results table |
| `make check` | runs the pytest tests, then `signoff run` on every configuration in `signoff/` |
| `make records` | the recorded runs outside CI (`records/README.md`) |
| `make plots` | the two PNG plots above |

CI runs `.ci/run`, which installs the Python packages of `requirements.txt` in a venv and runs `make check`.

## Tools

The project needs ngspice 45, the SKY130 PDK under `PDK_ROOT` (`sky130A`), Python 3.11 with the packages of `requirements.txt`, and `signoff`, the sign-off command installed on this machine. `signoff` simulates every bench at every corner of the specification and judges the figures. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in `signoff/pending`.

## Status

| View | Status |
|---|---|
| schematics (`spice/`) | first cut, every block as transistors and kit passives |
| benches (`bench/`) | sparams, compression, quiescent, at every corner of their rows |
| layout of the power stage, linearizer and bias | not drawn yet |
| behavioural model (AM-AM, AM-PM, IMD3) | not built yet |
| datasheet | not written yet |
| planted faults | one of three (the phase network drawn with one low-pass section) |

Open items are listed in `signoff/pending`, which CI prints.
