# 2.44 GHz class-AB PA driver in SKY130

This is the power amplifier driver of a short-range radio transmitter, built on the SKY130 PDK. A common-source gain stage drives a cascode power stage into 50 ohms. At the gain-stage drain a 5 V nfet sits in shunt as a cold-FET predistortion linearizer, and its gate is driven in antiphase with its drain through a lumped 180-degree LC network. The doubled gate-drain swing makes the FET's loss fall sooner as the drive rises, which holds the gain up while the power stage starts to compress.

The IP is ready to be bonded into a package. The power stage has its own supply and ground pins (vdd_ps, vss_ps), and each supply has an on-chip bypass whose damping leg holds the bond-wire resonance to a Q of about 2. The output network is a low-pass ladder with a second-harmonic trap at the drain, so both harmonics at OP1dB are near -43 dBc at tt, and the input match keeps S11 under -15 dB over the 2.400 to 2.4835 GHz band at every corner.

A differential version (`pa_driver_diff`, below) instances the same drawn cells twice on coupled loads. It gives 15.8 dBm of OP1dB into 100 ohm at the worst corner and is stable in the package at 1 ohm between the grounds, so it needs none of the single-ended floorplan's isolation.

```
             vdd                                         vdd_ps
              |                                            |
           L_load                                     drain choke
              |                                            |
rf_in --[input match]--> gain_stage --> interstage --C_dc--> gate --> power_stage --[trap, DC block, low-pass ladder]--> rf_out
                                         |      |                        ^
                                     C_block  [phase network, 180 deg]   | vcas, gate bias
                                         |      |                        |
                                   lin_drain  lin_gate                  bias <-- ibias
                                         |      |
                                  linearizer FET (shunt to vss) <-- vctrl, lin_disable

supply_bypass: vdd to vss, and vdd_ps to vss_ps
vss_ps: power stage, vcas bypass, output network
```

## Results

Every row is judged with all five leaf cells (gain stage, linearizer, power stage, bias and supply bypass) drawn and extracted by Magic (capacitance only), the floorplan's runs between the cells in the netlist, and the passive networks as schematics (kit resistors and MIM capacitors, inductors as Q = 10 models). The figures below come from the last full `signoff run signoff/pa_driver.toml`, at commit 63e61fb, with the power stage's cascode gate on its own 150 ohm feed, in which every row was met on the extracted netlists. The table names the worst corner.

The first twelve rows are the specification's (`signoff/pa_driver.limits.toml`, locked). The rest are the project's own (`signoff/pa_driver.toml`), for the harmonics, the input match and the IP in a package.

| Row | Limit | Value | Corner | From |
|---|---|---|---|---|
| function_tt: OP1dB, linearizer on | at least 10 dBm | 13.5 dBm | tt | extracted |
| op1db: OP1dB, linearizer on | at least 10 dBm | 11.6 dBm | slow_hot | extracted |
| gain: small-signal gain | at least 12 dB | 18.6 dB | slow_hot | extracted |
| op1db_extension: OP1dB on less disabled | at least 2 dB | 3.4 dB | tt | extracted |
| pae: PAE at OP1dB | at least 15% | 28.5% | tt | extracted |
| quiescent_power | at most 60 mW | 48.1 mW | tt | extracted |
| quiescent_power_mismatch (10 samples) | at most 60 mW | 52.2 mW | tt, sample 3 | extracted |
| stability: lowest Rollett K, 0.1 to 10 GHz | at least 1 | 12.6 | fast_cold | extracted |
| thin_oxide: nfet_01v8 terminal voltage | at most 1.8 V | 1.20 V | slow_cold | extracted |
| ampm (stretch): AM-PM to OP1dB | at most 5 deg | 0.5 deg | tt | extracted |
| imd3: IMD3, tones 9 dB below OP1dB | at most -28 dBc | -32.6 dBc | fast_cold | model with envelope memory, fitted on the extracted chain |
| model_agreement: model against the chain's ramp | at most 0.5 dB | 0.11 dB | tt | model against the extracted chain |
| harmonics: worse of H2 and H3 at OP1dB | at most -30 dBc | -32.6 dBc | fast_cold | extracted |
| input_match: worst S11, 2.400 to 2.4835 GHz | at most -10 dB | -16.7 dB | fast_cold | extracted |
| package_stability: lowest K in the package, three linearizer states | at least 1 | 2.53 | slow_cold | extracted, in the package |
| package_stability_delta: largest \|Delta\| in the package | under 1 | 0.909 | slow_cold | extracted, in the package |
| supply_impedance: peak at vdd, 0.1 to 3 GHz | at most 6.65 ohm | 6.32 ohm | tt | extracted, in the package |
| supply_impedance_ps: peak at vdd_ps, 0.1 to 3 GHz | at most 6.65 ohm | 5.77 ohm | tt | extracted, in the package |
| package_op1db: OP1dB in the package | at least 10 dBm | 11.5 dBm | slow_hot | extracted, in the package |

The package rows run the package model below, at 27 ohm between the grounds, in the same `signoff run`.

### Known issues

Read these before bonding the IP.

- The package rows assume the package of the next section: two downbonds on each ground pin (25 um gold, 460 um long, 125 um pitch, k = 0.38 between neighbours), vss and vss_ps on edges at right angles, and 27 ohm or more between the grounds. The 27 ohm is a lower bound for the floorplan rule of the datasheet (vss taps within 100 um of one centre, the power stage's within 80 um of another, 800 um apart) on a bulk of 1 ohm cm or more, and the drawn floorplan gives 29.8 ohm. With 1 ohm between the grounds K falls to 0.28 at slow_cold, and with one bond a ground pin to 0.66 at slow_cold even at 27 ohm (`make records-package-substrate`, `make records-package-bonds`, extracted, commit 757e13b).
- The vdd and vdd_ps pins must not sit side by side. Alone that leaves K 1.20 at slow_cold, and together with the ground pins side by side, a 100 um bond pitch or 15 ohm between the grounds it falls to 0.61 to 0.83. The ground pins may sit side by side, the pitch may be 100 um, and a conductive die attach on a bulk of 1 ohm cm or more raises K (2.77 at slow_cold), so each is allowed with the supply pins apart (`make records-package-variants`, every variation alone and in pairs at five corners, extracted, commit 757e13b).
- K in the package is thinnest at slow_cold, 2.52 at 2.46 GHz, with the linearizer enabled and vctrl still at 0 V, and the largest \|Delta\| is 0.910 (`signoff run`, 757e13b).
- The second harmonic at fast_cold is -32.5 dBc against the -30 dBc row, 2.5 dB of margin, because the trap's MIM moves with the capacitor corner (`signoff run`, 757e13b).
- The vdd peak at fast_cold is 7.09 ohm, over the 6.65 ohm that the row holds at tt (`signoff run`, 757e13b).
- The two IMD3 products of the transistors are not symmetric. At 20 MHz spacing they split by 3.4 dB (slow_hot), 4.8 dB (fast_cold) and 6.4 dB (fast_hot_low), and by 0.1 and 0.9 dB at tt and slow_cold, because bias nodes and the linearizer drain's self-bias follow the envelope (`make records-two-tone`, extracted, commit 757e13b). The worse product meets -28 dBc at every corner, -32.5 dBc at fast_cold. At 2 MHz they split by 0.3 to 1.7 dB, within the 2 dB target at every corner (`make records-two-tone-spacing`).
- The model that judges the imd3 row carries a first-order envelope memory. It is within 1.5 dB of the worse transistor product at slow_cold, fast_cold and fast_hot_low, 2.6 dB pessimistic at tt and 2.2 dB optimistic at slow_hot, and it does not reproduce the split (`make records-model`, commit 757e13b).
- 9 to 14 % of the load current returns through the vss bonds even with the grounds kept apart. It is the power stage's gate current, which leaves the vss group through C_dc and comes back through the board (`make records-ground-paths`).
- Not run: the package benches at the crossings, coupling between a supply bond and a ground bond, and the load-pull with the real output network.

A release run (`signoff run signoff/NAME.toml --release`) was made on every configuration at commit 734930a, on the present circuit, and each ended in SIGNOFF PASS: `pa_driver` (every row on the extracted chain, the floorplan's runs rebuilt and equal, all three faults caught), `gain_stage`, `linearizer`, `power_stage`, `bias` and `supply_bypass`. Its figures are those of the table above, to the last digit. The items left in `signoff/pending` are the project's own, not rows of the specification: the model against the transistor two-tone at tt and slow_hot, the product split at 20 MHz and the model's error at the two-tone peak. Each is out of reach after three recorded attempts, and its reason names its best figure and where the attempts are recorded. The release before this one was at commit 2855e83, on the circuit before the package work.

Each drawn cell also has its own configuration (`signoff/gain_stage.toml`, `signoff/linearizer.toml`, `signoff/power_stage.toml`, `signoff/bias.toml`, `signoff/supply_bypass.toml`) with zero DRC errors, an LVS match and one row of the project's own on the extracted cell: the gain stage's drain capacitance at 2.44 GHz, the linearizer's on-resistance, the cascode gate swing, the mirror gain and the bypass's real part at 0.55 GHz.

The model (`bench/model.py`, equations in `model/pa_model.py`) is refitted at every corner from two block benches that meet at the power stage's gate and from the chain's gain after a step in drive, which gives a first-order envelope memory. It prints IMD3 for two tones at 2.43 and 2.45 GHz, each 9 dB below the model's own OP1dB, and the products at 2 MHz spacing. At tt it also runs the whole chain's ramp and prints the agreement. The transistor two-tone (`make records-two-tone` and `make records-two-tone-spacing`, outside CI) sets each corner's tone level from that corner's own compression run. On the extracted chain (commit 757e13b) its worse product at 20 MHz is -39.3 dBc at tt and -32.5 dBc at fast_cold, the worst of the five corners. Set beside it on the same netlist (`make records-model`), the model lies within 1.5 dB of the worse product at three corners and misses at tt (+2.6 dB) and slow_hot (-2.2 dB). Those two corners, the product split and the model's error at the two-tone peak are listed in `signoff/pending`. `doc/design_notes.rst` has every corner's figures, the recorded runs and what is still missing. The datasheet is `doc/datasheet.rst`.

### In the package

The package benches (`package`, `package_compression`) put the IP between an ideal board supply and the board ground through bond wires (`bench/package.spice`):

| Connection | Model |
|---|---|
| vdd, vdd_ps | one bond each, 1 nH and 0.1 ohm |
| vss, vss_ps | two downbonds each, 0.30 nH and 0.05 ohm a bond, with k = 0.38 between them; the two pins on edges at right angles |
| vss to vss_ps | 27 ohm of substrate, the lower bound for the datasheet's floorplan |
| rf_in, rf_out | no bond, 50 ohm source and load on the board ground |

The locked benches keep the ideal supply, because the specification names no package. The package bench sweeps three linearizer states (enabled, lin_disable high, and enabled with vctrl at 0 V). In the package K is 2.52 at slow_cold and 3.36 or more at the other corners, and OP1dB moves by 0.21 dB at most (fast_cold).

![Compression at tt](doc/compression_tt.png)

![S-parameters at tt](doc/sparams_tt.png)

![S-parameters at tt in the package](doc/package_sparams_tt.png)

![Harmonics at tt](doc/harmonics_tt.png)

![IMD3 against tone power](doc/imd3_tt.png)

These plots are written by `make plots` (`doc/plots.py`) from the tt runs of `make results`, with the drawn core extracted, and from the recorded transistor two-tone. The datasheet has the rest. The layouts below are written by `make layout-plots` (`doc/layout_plots.py`, KLayout's Python module).

| power_stage | linearizer | bias |
|---|---|---|
| ![power_stage](doc/layout_power_stage.png) | ![linearizer](doc/layout_linearizer.png) | ![bias](doc/layout_bias.png) |

| gain_stage | supply_bypass |
|---|---|
| ![gain_stage](doc/layout_gain_stage.png) | ![supply_bypass](doc/layout_supply_bypass.png) |

The floorplan places the cells in their two ground groups, 800 um apart, and draws the runs between them (the interstage run from the gain-stage drain to C_dc beside the power stage, the short run on `gate`, the drain run, the trap's return and the two bias lines). Each run enters the chain's netlist from its drawn length and width and from Magic's capacitance (`spice/floorplan_runs.spice`, written by `make layout`).

![floorplan](doc/layout_floorplan.png)

## Pins

The top-level subcircuit is `pa_driver` in `spice/pa_driver.spice`, with its ports in this order.

| Pin | Kind | Function |
|---|---|---|
| rf_in | RF input | 50 ohm source, AC-coupled inside |
| rf_out | RF output | 50 ohm load, AC-coupled inside |
| vdd | supply | 3.0 to 3.6 V, gain-stage load, bias mirror and one supply bypass |
| vss | ground | input match, gain stage, linearizer, phase network, bias and substrate |
| vdd_ps | supply | 3.0 to 3.6 V, the same supply as vdd on the board, power-stage drain feed through the output network's choke and one supply bypass |
| vss_ps | ground | power-stage sources and bulk, vcas bypass and the output network's returns |
| ibias | bias input | 50 uA drawn out of the pin, which sits about 1.4 V below vdd |
| vctrl | analog input | linearizer gate bias, 1.2 V at every corner, no DC current while enabled |
| lin_disable | logic input | high (1.8 V logic) turns the linearizer off, and a 100 kohm pull-down keeps an open pin enabled |

With lin_disable high, vctrl draws about 57 uA through the gate feed resistor.

## The differential version

`pa_driver_diff` (`spice/pa_driver_diff.spice`) is two halves of the single-ended chain, instanced from the same drawn cells, driven from 50 ohm a side in antiphase into 50 ohm a side (100 ohm differential), as from a differential upconverter into an off-chip balun. The two halves' carrier currents cancel in the shared supply, ground and bias nodes, so the bonds carry only common-mode and even-harmonic current and the ground loop of the single-ended driver is gone for the signal. It gives 4.0 to 4.3 dB more OP1dB from the same supply, and its second harmonic cancels at the differential output.

```
rf_in_p --[input match, gain stage, C_dc, power stage, output match]--> rf_out_p
                         |  interstage_p                  | drain_p
                  L_load pair (k 0.7)              drain choke pair (k 0.85)
                   tap: 15 ohm to vdd                tap: vdd_ps
                         |  interstage_n                  | drain_n
rf_in_n --[input match, gain stage, C_dc, power stage, output match]--> rf_out_n

each half: linearizer at interstage, its gate driven through 1.32 pF from the other half's interstage
           (the antiphase signal, so no phase network), cascode gate fed through 150 ohm
shared: bias (vbias_gs, vbias_ps, vcas), vctrl, lin_disable, one supply bypass on each supply
grounds: each half's vss and vss_ps reach the pins on the axis through the drawn straps
```

The halves share their inductive loads as centre-tapped coupled pairs (`spice/inductor_pair.spice`). The differential mode sees L(1 + k) a side and resonates in the band, and the common mode sees L(1 - k), so its load at the carrier is small and the common-mode gain is about 30 dB below the differential gain. Each half's loss is set so that the differential inductance keeps Q = 10. The gain-stage pair's common-mode resonance sits near 2.4 f0, and 15 ohm in its centre tap damps it. The drain chokes' tap carries both power stages' current, so it is damped by coupling alone.

Each linearizer's gate is driven from the other half's interstage node through one 1.32 pF MIM. That node already carries the antiphase signal, so the differential version needs neither phase network (four 17.9 nH inductors fewer), and the gate swings 0.48 dB over its drain at 166 degrees, against 0.40 dB at 163 degrees through a phase network (tt, AC). Every RF-bypassed bias node is local to its half. The power stage's cascode gate has its own 150 ohm feed from the shared vcas reference inside the drawn cell, and the differential version adds 4 pF of local bypass a half at the cell's `cascode_gate` port, 8 pF in all. The two power stages abut on one source strap across the axis, with the ground pins on the axis, so the differential return current crosses almost no metal.

| Pin | Kind | Function |
|---|---|---|
| rf_in_p, rf_in_n | RF input | 100 ohm differential (50 ohm a side), AC-coupled inside |
| rf_out_p, rf_out_n | RF output | 100 ohm differential load, AC-coupled inside |
| vdd | supply | 3.0 to 3.6 V, the gain-stage load pair's tap, the bias and one supply bypass |
| vss | ground | both halves' input match, gain stage and linearizer, and the bias, each through its strap |
| vdd_ps | supply | 3.0 to 3.6 V, the drain choke pair's tap and one supply bypass |
| vss_ps | ground | both power stages on one source strap, the cascode bypasses and the output networks' returns |
| ibias | bias input | 50 uA drawn out of the pin, as for pa_driver; the one bias cell feeds both halves |
| vctrl | analog input | both linearizers' gate bias, 1.2 V |
| lin_disable | logic input | high turns both linearizers off |

The differential floorplan (`layout/floorplan_diff.tcl`) mirrors the drawn cells about one axis, with the bias and both supply bypasses on it. Its runs and straps go to `spice/floorplan_diff_runs.spice` (written by `make layout`, with mutual inductance between the halves' parallel runs), which the `rebuilt` check holds equal to the build. Its DRC with the kit's KLayout deck has no item (`make records-floorplan-diff-drc`).

![differential floorplan](doc/layout_floorplan_diff.png)

![Differential S-parameters at tt](doc/diff_sparams_tt.png)

The S-parameter plot is drawn by `make plots` (`diff_sparams`) from the tt run of `sparams_diff`, here at commit 0743391 on the extracted cells. Dashed lines are the common mode.

### Results of the differential version

The rows are the project's own (`signoff/pa_driver.toml`), judged with the drawn cells extracted and the differential floorplan's runs and straps in the netlist. The figures come from `signoff sim` of each differential bench at each of its corners on the circuit with the cross-driven linearizer gates: the compression and H2 rows from the ramp that starts at -35 dBm (commit 46749f5), the others at 0743391. `.ci/run` on a clean clone at 075a6d3 gave the same figures in its whole `signoff run signoff/pa_driver.toml`, with every row of both tables met and every fault caught. The table names the worst corner.

| Row | Limit | Value | Corner | From |
|---|---|---|---|---|
| diff_op1db: OP1dB into 100 ohm differential | at least 15 dBm | 15.78 dBm | slow_hot | extracted |
| diff_gain: differential gain \|Sdd21\| | at least 12 dB | 22.5 dB | slow_hot | extracted |
| diff_extension: OP1dB on less disabled | at least 2 dB | 4.17 dB | tt | extracted |
| diff_pae: PAE at OP1dB, both halves | at least 30% | 33.8% | tt | extracted |
| diff_quiescent: DC power | at most 120 mW | 95.4 mW | tt | extracted |
| diff_rejection: \|Sdd21\| over \|Scc21\|, three linearizer states | at least 20 dB | 29.9 dB | slow_cold | extracted |
| diff_stability: lowest K of both modes in the package, 1 and 27 ohm | at least 1 | 2.70 (common mode) | fast_cold, 1 ohm | extracted, in the package |
| diff_stability_delta: largest \|Delta\| of both modes | under 1 | 0.881 | fast_cold | extracted, in the package |
| diff_harmonics: H3 differential, H2 of each port's common mode | at most -30 dBc | -40.0 dBc | fast_cold | extracted |
| diff_h2_mismatch: H2 differential, ten mismatch samples | at most -40 dBc | -88.1 dBc | tt, sample 5 | extracted |
| diff_thin_oxide: nfet_01v8 terminal voltage | at most 1.8 V | 1.31 V | slow_cold | extracted |

The stability rows run the package of `bench/package.spice` (two coupled bonds a ground pin) at 1 and at 27 ohm between the grounds, so the differential version needs no floorplan rule for the substrate. The differential mode's K is 5.99 or more. The records of the differential version (`make records-diff`) cover one bond a ground pin, the supply and ground pins side by side, the straps twice as long as drawn and the common mode left open or shorted by the user's balun, at five corners (`records/README.md`). The mismatch H2 row holds one drive level, the nominal input 1-dB point at tt, because ten full ramps would not fit CI. A behavioural model of the differential chain is not built yet.

## Use

| Command | What it does |
|---|---|
| `make` | runs the tt benches (the package bench included) in one `signoff sim` on five cores (`JOBS=N` sets another count) on the extracted chain and prints the results table |
| `make layout` | builds the GDS of each drawn cell and of the floorplan in `build/layout` from its Magic script in `layout/`, and the runs' netlist in `build/floorplan` |
| `make check` | runs the pytest tests, builds the layouts, then `signoff run` on every configuration in `signoff/` |
| `make records` | the recorded runs outside CI (`records/README.md`); `make records-diff` runs those of the differential version |
| `make plots` | runs `make results`, then draws the PNG plots of the README and the datasheet |
| `make layout-plots` | the layout PNGs above |

`make` and `make check` build a venv in `build/venv` from `requirements.txt` first and put it first on `PATH`, so signoff's post scripts use the same packages. CI runs `.ci/run`, which installs make, patch and python3-venv where they are missing, prints `signoff/pending` and runs `make check`.

## Tools

The project needs ngspice 45, Magic, the SKY130 PDK under `PDK_ROOT` (`sky130A`), Python 3.11 with venv (the packages of `requirements.txt` are installed by make), KLayout's Python module for the layout plots (`PYTHON_EXE`), and `signoff`, the sign-off command installed on this machine. `signoff` simulates every bench at every corner of the specification and judges the figures. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in `signoff/pending`.

## Status

| View | Status |
|---|---|
| schematics (`spice/`) | every block as transistors and kit passives, split supplies and grounds, supply bypass on each supply, output network with trap and ladder, lossy input match; the differential version from the same cells on coupled load and choke pairs |
| benches (`bench/`) | sparams, compression and quiescent at every corner of their rows, package and package_compression at every corner, with coupled bond wires on the supply and ground pins, and one short bench for each drawn cell; for the differential version the mixed-mode S-parameters on ideal pins and in the package, the compression ramp, the quiescent power and the mismatch H2 |
| layout (`layout/`) | every leaf cell drawn in Magic Tcl, DRC clean, LVS matched and extracted into the chain; the floorplan drawn with its runs, DRC clean as a whole (`make records-floorplan-drc`), the runs in every netlist; the differential floorplan with its runs and straps, DRC clean (`make records-floorplan-diff-drc`) |
| behavioural model (AM-AM, AM-PM, IMD3) | two fitted sections and a first-order envelope memory at every corner, imd3 and model_agreement met. Within 1.5 dB of the transistor two-tone at three of five corners, and off its budget at the two-tone peak (listed). Single-ended only: no model of the differential chain yet. |
| records (`records/`) | run on the extracted core of the present circuit, except the load-pull, which is on the schematic with an ideal output network. |
| datasheet | `doc/datasheet.rst`, with the plots of `make plots` |
| planted faults | five: the phase network drawn with one low-pass section, the phase network fed from `gate`, the supply bypass's damping capacitor on the ground sheet in drawing and schematic alike, and the differential gain-stage pair's dot reversed (circuit), and a via left out of the linearizer's vctrl feed (layout) |

Open items are listed in `signoff/pending`, which CI prints.
