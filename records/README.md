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
| `records-diff-two-tone` | two_tone_diff | tt, fast_cold | differential chain, two antiphase tones 20 MHz apart, linearizer on |
| `records-diff-spectrum` | spectrum_diff | slow_cold, tt | differential chain in the package, one tone 3 dB past its input 1-dB point |

"All five" are the four corners of the specification and fast_hot_low (ff, 3.0 V, 85 C, passives low).

`make records-diff` runs the records of the differential driver (`spice/pa_driver_diff.spice`), which are the two `records-diff-` targets so far.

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


## Floorplan DRC

`make records-floorplan-drc` runs the kit's KLayout deck (`sky130A_mr.drc` with feol, beol and offgrid, one thread) on `build/layout/floorplan.gds`, every cell in place, and appends the commit, the number of items and the count of each rule that has any to `records/results/floorplan_drc.txt`. A missing or cut-off report stops make. The floorplan is no cell of a signoff configuration, so this run is its DRC.
