# Recorded runs

These benches look at the linearizer and the chain around it in more detail than the specification table does. They are too slow or too specific for CI, so we run them by hand and commit what they print. `make records` runs them all, one simulation at a time, and each target below runs one bench at its corners with `signoff sim records/records.toml BENCH --corner C`. Every run appends its output to `records/results/BENCH.txt`, and a run that prints no figures stops make.

`records/records.toml` names the same drawn cells as `signoff/pa_driver.toml`, so the records simulate the extracted chain that is signed off: every leaf cell from its layout, the floorplan's runs between them, and the passive networks as schematics. The targets build the layouts, the merged power-stage extraction and the tied supply-bypass extraction first. The line that signoff prints under each entry names the cells that ran as schematics. Entries made before commit 757e13b name the gain stage and the supply bypass there, and carry no floorplan runs, and entries made before the records got the drawn cells name every cell.

| Target | Bench | Corners | Deck |
|---|---|---|---|
| `records-two-tone` | two_tone | all five | whole chain, two tones 20 MHz apart, linearizer on |
| `records-two-tone-spacing` | two_tone_2mhz | all five | the same, 2 MHz apart |
| `records-phase-network` | phase_network | tt | phase network with the linearizer as its load, AC |
| `records-envelope-step` | envelope_step | tt | whole chain, carrier with a stepped envelope |
| `records-vctrl-sweep` | vctrl_sweep | all five | whole chain, small-signal gain against vctrl |
| `records-lin-disable-open` | lin_disable_open | tt | whole chain with lin_disable left open |
| `records-ramp-rate` | compression | tt | the CI ramp at half its rate |
| `records-mismatch` | compression | tt, ten samples | the CI ramp over fixed-seed mismatch |
| `records-crossings` | sparams, quiescent, compression | the three crossings | the shortest benches at fast_hot_low, slow_hot_low_passives and fast_cold_high_passives |
| `records-linearizer-loss` | linearizer_loss | tt | the chain and a copy with the cold FET's gate at AC ground, one ramp in each linearizer state |
| `records-model` | model | all five | the model bench with the chain's ramp at every corner, set beside the latest transistor two-tone of the corner at the same output tone power |
| `records-power-up` | power_up | fast_cold | whole chain in the package, board supply ramped from zero in 100 ns |
| `records-package-substrate` | package | all five | the package bench with two coupled bonds a ground pin, at 1, 3, 5, 7, 10 and 27 ohm between the grounds |
| `records-package-bonds` | package | all five | the package bench with one, two and three coupled bonds a ground pin, at 1 and 27 ohm |
| `records-load-pull` | load_pull | tt, slow_hot | whole chain with an ideal load network at the drain, one ramp for each load |
| `records-package-variants` | package_variants | all five | the package bench with each package variation alone and in pairs |
| `records-ground-paths` | ground_paths | tt, slow_cold, fast_cold | whole chain in the package, grounds 1 Mohm apart, current in every ground lead at 2.44 GHz |
| `records-floorplan-drc` | KLayout, no bench | none | the kit's DRC deck over the whole floorplan |
| `records-diff-cross` | lin_gate_drive, sparams_diff, package_diff, compression_diff, quiescent_diff, h2_diff, each also as `_cross` | each row's own | the differential driver with each linearizer gate cross-driven through one MIM, and the product beside it |
| `records-diff-two-tone` | two_tone_diff | tt, fast_cold | differential chain, two antiphase tones 20 MHz apart, linearizer on |
| `records-diff-spectrum` | spectrum_diff | slow_cold, tt | differential chain in the package, one tone 3 dB past its input 1-dB point |

"All five" are the four corners of the specification and fast_hot_low (ff, 3.0 V, 85 C, passives low).

`make records-diff` runs the records of the differential driver (`spice/pa_driver_diff.spice`): the `records-diff-` targets of this table and of the section on the differential driver below. The first entries of each differential results file ran on the differential chain with a phase network in each half (commits cbdfdb5, cfd61f1, 53dc924 and f7cb3ee). The product then took the cross-driven linearizer gates (0743391), and every differential record but `records-diff-cross` ran again at 12c729d, appending the later entries. `records-diff-cross` compares the two circuits, so it is not run again.

The post scripts are in `records/post/` and share the wrdata reader of `bench/post/compression.py`. Their tests are in `tests/test_records.py`, `tests/test_linearizer_loss.py` and `tests/test_spectrum.py`, and the two-tone and load-pull commands have `tests/test_two_tone_search.py` and `tests/test_load_pull.py`.

## Two tones

The two-tone bench is a command (`records/two_tone_search.py`) that builds its decks from the corner header and cells that signoff hands it. It first runs the CI compression deck at that corner and takes OP1dB from it, so each corner sets its own tone level. Two equal tones centred on 2.44 GHz then come from one 50 ohm source, and the available power per tone is searched (first guess from the single-tone gain 3 dB above one tone, then secant steps) until the mean output tone is within 0.1 dB of OP1dB less 9 dB. Five runs that miss fail the bench. Each run settles for 100 ns and keeps two envelope periods on a 12.5 ps grid, and `records/post/two_tone.py` takes exact-bin DFTs over that window.

| Figure | Meaning |
|---|---|
| `tone_out_dbm` | mean of the two output tones, dBm into 50 ohm |
| `imd3_dbc` | the worse of the two products below |
| `imd3_low_dbc` | lower product against the lower tone |
| `imd3_high_dbc` | upper product against the upper tone |
| `product_split_db` | the two products' difference |
| `gate_ripple_mv`, `vcas_ripple_mv`, `lin_drain_ripple_mv` | peak component at the tone spacing on `gate`, vcas and the linearizer drain |
| `tone_low_out_dbm`, `tone_high_out_dbm` | each output tone |
| `tone_in_dbm` | available source power per tone |
| `op1db_dbm`, `tone_target_dbm` | the corner's OP1dB and the tone target |
| `runs` | two-tone runs the search took |
| `window_ns` | length of the analysed window |

## Differential two tones

`records/two_tone_search.py --differential` runs the same search on the differential chain. The first run is the CI deck `bench/compression_diff.sp`, so the target is that corner's own differential OP1dB less 9 dB. The tones come in antiphase from two 50 ohm sources (100 ohm differential) into 50 ohm on each output pin, and every power is differential, into or behind 100 ohm. The figures are those of the single-ended table above. The envelope ripple at the tone spacing is common mode, so `gate_ripple_mv`, `vcas_ripple_mv` and `lin_drain_ripple_mv` are taken on the mean of the two halves (`gate_p` and `gate_n`, and so on).

## Differential spectrum

`records/spectrum_diff.py` first runs `bench/compression_diff.sp` at the corner for its input 1-dB point. It then drives the differential chain in the package (`bench/package.spice`, 27 ohm between the grounds) with one antiphase tone at 2.44 GHz whose available power is that ip1db plus 3 dB. The transient settles for 200 ns and keeps 200 ns on the compression ramp's 32-point grid (12.807377 ps), which is 488 carrier periods, and `records/post/spectrum.py` takes one FFT over that window. The step ceiling is 1.6 ps. At the ramp's 6.4 ps ceiling the single-ended chain in the package shows a numerical component near -68 dBc at f0/2, and none above -100 dBc at 1.6 ps.

Three signals are analysed: the differential output (`out`), and the common mode (v_p + v_n)/2 at the output (`out_cm`) and at the input pins (`in_cm`). The output and its common mode are taken against the differential output fundamental, and the input common mode against the differential fundamental at the input pins.

| Figure | Meaning |
|---|---|
| `out_h2_dbc`, `out_h3_dbc` | second and third harmonic, and the same with `out_cm_` and `in_cm_` |
| `out_half_dbc` | the component at f0/2 |
| `out_spur_dbc`, `out_spur_ghz` | the largest component that is neither dc nor a harmonic of f0, and its frequency (f0/2 counts) |
| `pin_dbm`, `pout_dbm` | available differential input power and differential output power at f0 |
| `tone_in_dbm`, `ip1db_dbm`, `op1db_dbm` | the set tone level and the corner's compression figures |
| `window_ns` | length of the analysed window |

## Phase network

The network is driven from an ideal AC source in place of the interstage node. The linearizer cell loads its output with vctrl at the bench value, and its drain is coupled back to the input through a copy of C_block, so the gate sees the same Miller capacitance as in the chain. The input impedance is taken from the network's own input current. At 2.44 GHz we expect close to 0 dB and close to 180 degrees from `gain_db` and `phase_deg`, which are out over in.

## Envelope step

The available power of a 2.44 GHz carrier steps from -25 dBm to -7.9 dBm, near the tt input 1-dB point, with a 1 ns edge at 60 ns. The post script averages each node that can follow the envelope over each carrier cycle and takes the output amplitude of each cycle. The nodes are the linearizer drain (`lin_drain`), its gate (`lin_gate`) and gate bias (`lin_gbias`), the cascode gate (`vcas`), the power-stage gate (`gate`) and its bias (`vbias_ps`), and the gain-stage gate (`gs_gate`) and its bias (`vbias_gs`). Times are measured from the midpoint of the source edge to the centre of the first cycle from which every later cycle stays in the band, so they resolve one carrier cycle (0.41 ns).

| Figure | Meaning |
|---|---|
| `NODE_step_mv` | node level over the last 20 ns less the level in the 10 ns before the step |
| `NODE_swing_mv` | largest distance of the node from its final level, before the step or after it |
| `NODE_settle_ns` | node level within a tenth of its swing from its final value |
| `out_settle_ns` | output amplitude within 0.1 dB of its final value |
| `lin_drain_final_mv`, `out_final_dbm`, `in_final_dbm` | levels over the last 20 ns |
| `step_ns` | midpoint of the source edge |

## Gain against vctrl

One deck alters the vctrl source from 1.0 to 1.8 V in 0.1 V steps and runs a one-point S-parameter analysis at 2.44 GHz at each value. `gain_db_vctrl_1p0` to `gain_db_vctrl_1p8` are |S21| in dB, and `gain_off_db` is |S21| with lin_disable high and vctrl back at the bench value.

## Linearizer loss

We define the loss at one available input power as the gain from the source to `gate` with lin_disable high less the same gain with lin_disable low. Both gains come from ramps like the CI compression bench (-30 to +3 dBm over 1.6 us, per-cycle DFT on the 32-point grid, the first 32 cycles skipped), so a positive loss is signal that the linearizer takes away. We read it at `gate` rather than at rf_out, because the output also carries the power stage's compression, which differs between the two states at the same input power.

The deck holds two copies of the chain driven from one source, each with its own pin drivers. `Xdut` is the product. `Xcold` is a copy of `pa_driver` written into the deck (`pa_driver_cold_gate`) with the phase network removed and `lin_gate` bypassed to vss by 100 pF, so the FET is a conventional cold FET whose gate is still biased from vctrl through its feed. Without the phase network the interstage node loses that load, so the copy has more gain of its own. Each copy is compared with its own disabled state.

| Figure | Meaning |
|---|---|
| `ip1db_dbm` | the product's input 1-dB point, linearizer on |
| `ss_loss_db`, `ss_loss_cold_db` | loss over the first ten analysed cycles (small signal) |
| `loss_ip1db_db`, `loss_ip1db_cold_db` | loss at the product's input 1-dB point |
| `op1db_dbm`, `op1db_cold_dbm` | OP1dB, linearizer on |
| `op1db_extension_db`, `op1db_extension_cold_db` | OP1dB on less OP1dB with lin_disable high |
| `loss_pin_m28_db` to `loss_pin_0_db` | loss at -28 to 0 dBm in 4 dB steps, and the same with `loss_cold_pin_` |

`python3 doc/plots.py linearizer_loss` draws `doc/linearizer_loss_tt.png` from the latest tt entry of `records/results/linearizer_loss.txt`.

## lin_disable left open

The deck holds two copies of the chain. `Xdut` has nothing on its lin_disable pin but the pull-down inside the linearizer, and `Xref` is driven low through 50 ohm as in the other benches. The pin level comes from a transient without RF, and `s21_difference_db` is the open copy's gain less the reference's, which should be zero.

## Power-up

The deck uses the package's pin drivers (`bench/package.spice`) with `supply_start` set to 0, so the board supply ramps from 0 V to the corner's vdd in 100 ns and then stays there. rf_in and rf_out each have 50 ohm to ground, ibias and vctrl are on from the start, and lin_disable is low. The transient runs for 600 ns. We watch the power stage's thin-oxide input device: its gate and its drain (mid) against vss_ps, and gate to mid. We run it at fast_cold, where the supply is highest.

| Figure | Meaning |
|---|---|
| `thin_oxide_max_v` | largest of the three voltages over the whole run |
| `thin_oxide_ramp_v`, `thin_oxide_after_v` | the same during the 100 ns ramp, and after it |
| `gate_final_v`, `mid_final_v` | gate and mid against vss_ps at the end of the run |

The run does not judge overshoot or ringing on the supplies. A 100 ns ramp rings by millivolts whatever the damping, so the damping is judged by the `supply_impedance` rows instead.

## Load-pull

The load-pull is a command (`records/load_pull.py`) like the two-tone search. It replaces `output_match` with an ideal network and sweeps the carrier load at the power-stage drain over a grid of R + jX, running the whole chain with the linearizer on and the ideal pin drivers of `bench/pins.spice`. Each load gets one ramp from -25 to +3 dBm of available power over 1.2 us, and OP1dB and PAE come from the compression bench's per-cycle analysis. The default grid is R of 60, 75, 100 and 130 ohm by X of 0, 30 and 60 ohm, and `--r` and `--x` take other lists.

The ideal network feeds the drain through 200 nH and shorts the second and third harmonics with series traps of 100 ohm characteristic impedance and 0.5 ohm loss. The carrier load is a series tank with a loaded Q of 5 and an ideal transformer to the 50 ohm load, so rf_out still carries the delivered power. The traps are capacitive at the carrier, so the series branch is computed to give the drain exactly R + jX with them in place. A shunt inductor that cancelled them instead rang with the feed near 11 MHz and spoiled the DC power.

| Figure | Meaning |
|---|---|
| `r60_x30_op1db_dbm`, `r60_x30_pae_pct` and so on | OP1dB and PAE for each load (here 60 + j30 ohm) |
| `best_op1db_dbm`, `best_op1db_r_ohm`, `best_op1db_x_ohm` | the highest OP1dB and its load |
| `best_pae_pct`, `best_pae_r_ohm`, `best_pae_x_ohm` | the highest PAE and its load |

The network in `spice/output_match.spice` was sized to the flat top of the tt and slow_hot entries.

## Package variants

The package bench (`bench/package.sp` with `bench/package.spice`) runs again under the bench name `package_variants`, so that its entries go to a file of their own. Each variation is a parameter of `bench/package.spice`, and its default is the package that the rows are signed off in.

| Parameter | Default | Variation | What changes |
|---|---|---|---|
| `supply_side_by_side` | 0 | 1 | the vdd and vdd_ps bonds run side by side at one bond pitch (k 0.48 at 125 um) |
| `ground_side_by_side` | 0 | 1 | the nearest vss and vss_ps bonds run side by side at one bond pitch (k 0.38 at 125 um) |
| `bond_pitch` | 125u | 1e-4 | every coupling at 100 um pitch (0.43 and 0.28 between ground bonds, 0.53 between supply bonds if they are side by side) |
| `die_attach` | 0 (open) | 1, 10 | a conductive attach under a bulk of 1 or 10 ohm cm, each ground group to the paddle through its spreading resistance |
| `r_substrate` | 27 | 15 | the resistance between vss and vss_ps |

The target runs the package as it is, then each variation alone (the attach at both resistivities), then every pair, one point a run, at the corners in `RECORDS_CORNERS`. A figures line names its variation by the `--at` values that signoff prints after the corner, and a line without them is the package as it is. `make records-package-variants RECORDS_CORNERS=slow_cold` runs one corner. The figures are those of the `package` bench (`kmin`, `kmin_freq_ghz`, `delta_max` and the rest).

The spreading resistances of the attach (`r_attach_vss` and `r_attach_vss_ps` in `bench/package.spice`) are the substrate bound of the design notes taken from each tap group to the back of a 250 um die, with the tap radii of the drawn floorplan: 11.7 and 13.4 ohm at 1 ohm cm, 89.8 and 101.8 ohm at 10 ohm cm. Entries before commit 757e13b used fixed values for tap radii of 100 and 80 um (9.3 and 13.0 ohm, 72.7 and 99.0 ohm).

## Ground paths

`records/ground_paths.sp` holds a copy of the top level (`pa_driver_ground_paths`) with a 0 V source in the ground lead of every block, of the floorplan's runs at each end, and in the three runs from the vss group into the power stage (`gate`, `vbias_ps` and `vcas`). It is a diagnostic copy and the product netlist is not changed. The chain sits in the package of `bench/package.spice` with the grounds 1 Mohm apart, a 50 ohm source at rf_in and a 50 ohm load, linearizer on, and one AC point at 2.44 GHz is taken.

Every current is divided by the load current. At the pins the currents are taken from the board into the chip, so the ratios of all pins add up to one. A ground lead is taken from the ground net into the block. `_share` is the magnitude of the ratio, and `_inphase` its part in phase with the load current, which is the part that adds up.

| Figure | Meaning |
|---|---|
| `vss_bonds_share`, `vss_ps_bonds_share` | the three bonds of each ground pin together |
| `vdd_bond_share`, `vdd_ps_bond_share` | each supply bond |
| `rf_in_return_share` | the rf_in current, which returns to the board through the source |
| `bias_pins_share` | vctrl, lin_disable and ibias together |
| `unaccounted` | the worst of what the pin ratios leave over from one and what the leads on each ground leave over from its bonds |
| `input_match_vss_share` to `bypass_vss_share` | ground lead of each block on vss (the floorplan runs' leads enter `unaccounted` only) |
| `power_stage_vss_ps_inphase` to `bypass_ps_vss_ps_inphase` | ground lead of each block on vss_ps |
| `gate_run_share`, `bias_runs_share` | current from the vss group into the power stage's gate, and into its bias and cascode gate |

signoff prints at most 30 figures on a line, so the small paths are lumped and the vss_ps leads are given by their in-phase part alone.


## Cross-driven linearizer gate

In the differential driver the other half's interstage node already carries the antiphase signal, so we tried driving each linearizer gate from there through one MIM in place of its own phase network. `records/pa_driver_diff_cross.spice` is a copy of `spice/pa_driver_diff.spice` with both phase networks removed, `lin_gate_p` fed from `interstage_n` and `lin_gate_n` from `interstage_p`, each through a `sky130_fd_pr__cap_mim_m3_1` of 25.5 um a side (1.32 pF at tt). The gate keeps its 40 kohm feed from vctrl inside the linearizer, and the interstage tank is the product's. The copy defines `pa_driver_diff` itself, because the bench bodies instance that name and probe its nodes by name. The decks `records/*_diff_cross.sp` are the bench decks with the copy included in place of the product, and `make records-diff-cross` runs them and the product's decks from the same configuration into `records/results/diff_cross.txt`.

The MIM was sized from `lin_gate_drive`, which takes one AC point at the carrier and then one differential compression ramp with the linearizer on, and compares each gate with its own drain. On the product at tt the gate swings 0.40 dB above its drain at 163 degrees (AC) and 0.32 dB at 167 degrees at the input 1-dB point. The first value was sized for an estimated 38 fF of gate load with Miller, and the variant's AC point gave 28 fF, a divider of 0.979 and 0.48 dB at 166 degrees. That is within 0.1 dB and 3.2 degrees of the product, so the value was kept and no retune was run. At its own input 1-dB point the variant's gate is 0.41 dB above its drain at 170 degrees. Without the phase network's load of about 1.4 kohm on each interstage node the interstage swing rises by 2 dB at tt, and so does the gain.

| Figure | Meaning |
|---|---|
| `ac_gate_drain_p_db`, `ac_gate_drain_p_deg` | lin_gate_p over lin_drain_p at the carrier AC point, phase from 0 to 360 degrees |
| `ac_gate_interstage_p_db`, `ac_gate_interstage_p_deg` | lin_gate_p over interstage_p at the same point |
| `ss_gate_drain_p_db`, `ss_gate_drain_p_deg` | gate over drain on the ramp, mean of the ten reference cycles |
| `p1db_gate_drain_p_db`, `p1db_gate_drain_p_deg` | the same at the input 1-dB point |
| `p1db_gate_p_mv`, `p1db_drain_p_mv` | peak fundamental of the gate and the drain at the input 1-dB point |
| `ip1db_dbm`, `op1db_dbm` | the ramp's 1-dB point, differential |

The `_n` figures are the same for half N. The post script is `records/post/lin_gate_drive.py`, tested in `tests/test_lin_gate_drive.py`.

The table gives the figures of `make records-diff-cross`, run as its three parts (`records-diff-cross-variant` and `records-diff-cross-product` side by side, then `records-diff-cross-h2`), against every differential row at its own corners, with the package rows at 1 and 27 ohm between the grounds. The first H2 run of the variant stopped make, because a run of samples alone prints only its mismatch line, which the figures check did not accept then. The check now accepts it, and the rerun gave the same figures.

| Row | Limit | Corner | Product | Cross-driven |
|---|---|---|---|---|
| diff_op1db | at least 15 dBm | tt | 17.17 | 17.24 |
| | | slow_hot | 15.36 | 15.59 |
| | | slow_cold | 16.92 | 16.80 |
| | | fast_cold | 16.86 | 17.34 |
| diff_extension | at least 2 dB | tt | 3.00 | 3.44 |
| diff_pae | at least 30 % | tt | 32.0 | 32.5 |
| diff_harmonics | at most -30 dBc | tt | -44.6 | -44.4 |
| | | slow_hot | -46.6 | -46.5 |
| | | slow_cold | -45.1 | -44.4 |
| | | fast_cold | -41.0 | -40.4 |
| diff_thin_oxide | at most 1.8 V | tt, slow_hot, slow_cold, fast_cold | 1.213, 1.222, 1.230, 1.152 | 1.234, 1.252, 1.227, 1.165 |
| diff_gain | at least 12 dB | tt | 22.46 | 24.43 |
| | | fast_cold | 24.84 | 26.66 |
| diff_rejection | at least 20 dB | tt | 30.18 | 31.94 |
| | | fast_cold | 31.29 | 32.85 |
| diff_stability | K at least 1 | slow_cold, 1 and 27 ohm | 3.42, 4.99 | 3.58, 5.08 |
| | | fast_cold, 1 and 27 ohm | 2.57, 4.76 | 2.70, 5.66 |
| diff_stability_delta | below 1 | slow_cold, 1 and 27 ohm | 0.854, 0.854 | 0.861, 0.861 |
| | | fast_cold, 1 and 27 ohm | 0.881, 0.881 | 0.881, 0.881 |
| diff_quiescent | at most 120 mW | tt | 95.4 | 95.4 |
| diff_h2_mismatch | at most -40 dBc, worst of ten samples | tt | -85.4 | -88.8 |

The cross-driven variant holds every differential row at the row's corners in this run, with the MIM as a kit schematic device. The product is unchanged, so its phase networks stay in `spice/pa_driver_diff.spice`.

The variant's small-signal gain on the ramp is 2.3 to 3.5 dB higher than the product's (25.0 against 22.7 dB at tt, 27.2 against 23.7 dB at slow_cold), so its input 1-dB point is 1.9 to 3.6 dB lower and its output 1-dB point within 0.5 dB of the product's. Note that `h2_diff` drives both chains at the product's tt input 1-dB point (-4.51 dBm), which is 2.2 dB past the variant's own, so the variant's samples are 1.9 to 2.5 dB compressed there (the product's 0.4 to 1.0 dB).

## Floorplan DRC

`make records-floorplan-drc` runs the kit's KLayout deck (`sky130A_mr.drc` with feol, beol and offgrid, one thread) on `build/layout/floorplan.gds`, every cell in place, and appends the commit, the number of items and the count of each rule that has any to `records/results/floorplan_drc.txt`. A missing or cut-off report stops make. The floorplan is no cell of a signoff configuration, so this run is its DRC.

## Differential driver

The differential driver (`spice/pa_driver_diff.spice`) is recorded with its own S-parameter benches, `bench/sparams_diff.sp` on ideal pins and `bench/package_diff.sp` in the package, each sweeping 0.1 to 10 GHz in the three linearizer states. The four ports are converted to mixed mode with scikit-rf, so the differential two-port has 100 ohm ports and the common-mode two-port 25 ohm ports. `make records-diff` runs the five targets below, and each line of figures also carries those of `bench/post/sparams_diff.py` (`dd21_db`, `cc21_db`, `rejection_db`, `kmin_dd`, `kmin_cc`, `delta_max` and the rest).

| Target | Bench | Corners | Deck |
|---|---|---|---|
| `records-diff-common-mode` | diff_common_mode, diff_common_mode_package, diff_damping, diff_damping_package | all five | the product on ideal pins and in the package at 1 ohm, then the damping choices that were not built |
| `records-diff-mismatch` | diff_mismatch | tt, ten samples | `bench/sparams_diff.sp` over fixed-seed mismatch |
| `records-diff-balun` | diff_balun | all five | the package at 1 and 27 ohm, each mode with the other mode's ports open and shorted |
| `records-diff-package-variants` | diff_package_variants | all five | the package with one bond a ground pin, and with both pin pairs side by side, at 1 and 27 ohm |
| `records-diff-straps` | diff_straps | all five | the package at 1 and 27 ohm with every ground strap twice as long as drawn |

### Common mode and damping

The common mode of the gain-stage loads sees l (1 - k) of `Xload`, which resonates with the interstage node near 2.4 f0, and 15 ohm in its tap damps it. The drain chokes' tap carries the power stages' current, so their common mode is held down by the coupling of `Xchoke` alone. `records/diff_damping.spice` is a copy of the top level (`pa_driver_diff_damping`) whose damping is set with `--at`, and its defaults are the product.

| Parameter | Default | Variation | What changes |
|---|---|---|---|
| `tap_short` | 0 | 1 | 1 mohm across `XRtap` in place of the 15 ohm tap; the resistor body and its capacitance stay |
| `choke_k` | 0.85 | 0.7, 0 | the drain chokes' coupling, with each half's l set to keep l (1 + k) at 8.0 nH, so the differential mode is unchanged |

| Figure | Meaning |
|---|---|
| `cc21_peak_db`, `cc21_peak_ghz` | largest \|Scc21\| over 0.1 to 10 GHz with the linearizer on, and its frequency on the 20 MHz grid |
| `cc21_2f0_db` | \|Scc21\| at 4.88 GHz, linearizer on |

### Mismatch

The `diff_rejection_mismatch` row in `records/records.toml` holds the rejection to 20 dB over ten fixed-seed samples at tt. signoff prints the spread of every figure and the worst sample, and the target then appends each sample's `dd21_db`, `cc21_db` and `rejection_db` from its `post.log`.

### Common mode left open or shorted

A balun at either port may leave the common mode open or short it. `records/post/balun.py` takes the mixed-mode four-port of each state, ends the other mode's two ports in a reflection of +1 (open) or -1 (short), and gives the K and \|Delta\| of the two-port that is left. In a netlist whose halves are exact mirrors no mode converts, so every termination leaves each mode's two-port as it was, and `conversion_max_db` (the largest \|Sdc\| or \|Scd\| over the band and the states, -300 dB when there is none) shows how far that holds.

| Figure | Meaning |
|---|---|
| `kmin_dd_cc_open`, `kmin_dd_cc_short` | lowest K of the differential two-port, common-mode ports open or shorted, over the band and the three states |
| `kmin_cc_dd_open`, `kmin_cc_dd_short` | the same for the common-mode two-port with the differential ports open or shorted |
| `delta_dd_cc_open_max` and so on | largest \|Delta\| of each of the four |
| `kmin_dd_terminated`, `kmin_cc_terminated` | the lower of each mode's two terminations |
| `conversion_max_db` | largest mode conversion |

### Package variants and straps

`diff_package_variants` is `bench/package_diff.sp` under its own name, with `ground_bonds=1`, and with `supply_side_by_side=1` and `ground_side_by_side=1` together (see the package variants above). `diff_straps` is the same bench on a copy of the floorplan's runs in which `records/long_straps.py` doubles the L and R of every `strap_*` subcircuit. The target writes the copy to `build/records/floorplan_diff_runs_long_straps.spice` before it runs, and `records/diff_straps.sp` includes it in place of `spice/floorplan_diff_runs.spice`.
