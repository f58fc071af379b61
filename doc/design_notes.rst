Design notes
============

These notes keep what the simulations taught us: each failure with its cause and fix, each attempt
at a missed limit, and the recorded runs that sit outside CI. A figure says where it comes from.
"Extracted" means the chain with every leaf cell (gain stage, linearizer, power stage, bias and
supply bypass) drawn and extracted by Magic with capacitance only, the floorplan's runs between
the cells, and the passive networks as schematics, from ``signoff run signoff/pa_driver.toml`` or
``signoff sim signoff/pa_driver.toml``. Before commit 757e13b "extracted" meant only the power
stage, the linearizer and the bias, with the gain stage, the supply bypass and no runs as
schematics. The recorded runs of ``records/records.toml`` simulate the same netlist as sign-off.
"Schematic" means every block as its hand-written netlist, from ``signoff sim ... --schematic`` or
the recorded runs made before the records got the drawn cells. Each figure comes from the commit
that adds it to these notes, or the commit it names.

The circuit as it stands
------------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Main sizes
     - Operating point at tt
   * - input_match
     - 0.72 pF series, 5.5 nH shunt leg with 12.9 ohm (res_high_po) to a 7.3 pF return bypass
     - gain-stage gate at its bias
   * - gain_stage
     - nfet_g5v0d10v5 100/0.5 um in 20 fingers, 1 kohm gate feed
     - 3.0 mA, gate 1.17 V
   * - interstage
     - L_load 6.9 nH, C_dc 0.55 pF, C_block 0.45 pF, and the floorplan's interstage and gate runs
       (0.71 nH, 3.0 ohm, 74 fF, and a 20 um run on ``gate``)
     - ``interstage`` at vdd
   * - phase_network
     - two high-pass tees, Z0 = 275 ohm (17.9 nH, 0.237 pF, 0.118 pF in the middle)
     - no DC path
   * - linearizer
     - nfet_g5v0d10v5 10/0.5 um, 1.57 kohm drain return, 2 x 20 kohm gate feed, 2/0.5 um disable
       switch
     - vctrl = 1.2 V, R_on = 880 ohm (device alone, 5 mV on the drain)
   * - power_stage
     - nfet_01v8 700/0.15 um under nfet_g5v0d10v5 800/0.5 um, 5 kohm gate feed, 4 pF cascode bypass
       in eight units, on vdd_ps and vss_ps
     - 11.3 mA, gate 0.80 V, cascode gate 1.95 V, cascode source 0.76 V
   * - output_match
     - 8 nH drain choke, 218 ohm trap at 4.88 GHz (7.04 nH, two 0.30 pF in series with a 47 kohm
       DC divider), 12.8 pF DC block, low-pass ladder of 4.91 nH, 0.92 pF and 4.16 nH
     - drain at vdd_ps, about 68 + j37 ohm at the drain
   * - bias
     - pfet_g5v0d10v5 mirror in 12.5 uA units, replicas 40:1 and 140:1, two-diode cascode reference
     - 0.24 mA in all
   * - supply_bypass, one on vdd and one on vdd_ps
     - 31 pF undamped, 89 pF in series with 4.0 ohm (res_high_po) as the damping leg
     - no DC current
   * - floorplan runs (``spice/floorplan_runs.spice``)
     - interstage, ``gate``, drain, trap return, vbias_ps and vcas, each L and R from its drawn size
       and C from Magic
     - no DC current but the bias lines' microamps

The quiescent power is 48.1 mW at tt (``quiescent`` bench).

Figures at the four corners
---------------------------

Every figure below comes from ``signoff run signoff/pa_driver.toml`` at commit 757e13b (every cell
extracted, the floorplan's runs in the netlist, ideal supply, SIGNOFF PASS), with C_block at
0.45 pF and the model with its envelope memory. The package figures are in the sections on the
package. The linearizer is on unless the name says ``off``. The compression figures come from one
1.6 us ramp for each linearizer state. The circuit with only the power stage, the linearizer and
the bias drawn, and no runs, gave the figures of commit 8ec99ed, quoted where they are compared.

.. list-table:: extracted, commit 757e13b
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - s21_db
     - 21.36
     - 18.56
     - 22.47
     - 23.55
   * - kmin (both states)
     - 17.4
     - 25.2
     - 16.8
     - 12.6
   * - s11_band_db (worst, 2.400 to 2.4835 GHz), s22_db
     - -20.7, -7.2
     - -23.1, -5.7
     - -20.9, -6.2
     - -16.7, -10.0
   * - op1db_dbm
     - 13.53
     - 11.59
     - 13.46
     - 13.92
   * - op1db_off_dbm
     - 10.12
     - 9.22
     - 10.68
     - 9.36
   * - op1db_extension_db
     - 3.40
     - 2.36
     - 2.77
     - 4.56
   * - psat_dbm
     - 15.15
     - 13.70
     - 15.39
     - 16.01
   * - pae_pct
     - 28.4
     - 21.1
     - 29.1
     - 30.7
   * - ampm_deg
     - 0.5
     - 2.1
     - 3.4
     - 6.0
   * - gain_expansion_db
     - 0.75
     - 0.34
     - 0.45
     - 0.77
   * - thin_oxide_max_v
     - 1.19
     - 1.17
     - 1.20
     - 1.16
   * - h2_dbc, h3_dbc at OP1dB
     - -43.2, -43.2
     - -37.1, -45.9
     - -34.9, -45.7
     - -32.5, -44.7
   * - drain_peak_v
     - 5.45
     - 4.47
     - 4.73
     - 6.35
   * - model imd3_dbc
     - -37.1
     - -39.5
     - -33.7
     - -32.8

The quiescent power is 48.1 mW at tt (3.00 mA in the gain stage, 11.33 mA in the power stage,
0.24 mA in the bias), and 46.8 to 52.0 mW over the ten mismatch samples. The model agrees with the
chain's ramp within 0.11 dB at tt. Against commit 8ec99ed, drawing the last two cells and adding the
runs (with L_load and C_dc retuned, in "Every cell drawn and the floorplan") lowered the gain by 0.5
to 0.6 dB at every corner, OP1dB by 0.13 to 0.21 dB and PAE at tt from 29.9 to 28.4 %, and the
extension at tt from 3.54 to 3.40 dB. The lost gain is the interstage run's 3 ohm in series with
C_dc. K without the package is lowest near the band, at 12.6 or more.

At commit 5df27a7 (C_block 0.9 pF), against the circuit before the package work, the new output
network lifted the gain by 0.9 to 2.2 dB and PAE at tt from 25.2 to 29.8 %, because its drain load
sits nearer the load-pull's optimum. OP1dB moved by -0.27 dB (slow_cold) to +0.38 dB (fast_cold).
The extension at tt fell from 4.71 to 3.68 dB, and AM-PM at slow_cold and fast_cold was 5.8 and
6.8 degrees (3.6 and 9.3 before). The gain's second peak near 4.5 to 5 GHz is
gone (\|S21\| at 4.88 GHz is -12.0 dB at tt and +0.8 dB at fast_cold, against 15.8 and 17.3 dB
before).

The expansion is 0.77 dB or less at every corner, inside the plan's +1 dB budget.
The drain swings to 6.4 V at fast_cold. The cascode (nfet_g5v0d10v5) takes that, and each MIM
on the drain side sees 4.4 V or less (the output network, below). No row judges the cascode's
drain stress.

How the linearizer behaves on transistors
-----------------------------------------

The square-law table in the plan predicts that the conductance falls at large signal only when the
drain DC is free. On transistors the picture is less clean. We swapped the 40 kohm drain return
for 400 ohm and for 2 kohm in a scratch copy of attempt 2 below (1000 um input device, 100 ns
ramp). The enabled state still expanded
by 1.2 to 1.6 dB and its OP1dB fell by only 0.5 to 0.8 dB, while the disabled state compressed
2 dB earlier. The antiphase gate, on the other hand, matters a great deal. In the same copy, with the gate held at
AC ground (a conventional cold FET) OP1dB with the linearizer on fell by 0.6 dB and the extension
from 3.1 to 1.7 dB, and with the gate driven in phase the extension was negative. The planted
fault relies on that last case. On the closed circuit, ``make records-linearizer-loss``
(schematic, tt) gives an extension of 4.12 dB with the driven gate and 2.60 dB with the gate at AC
ground, and at -16 dBm of input the driven gate has shed half of its 3.20 dB small-signal loss
while the gate at AC ground still takes 3.05 of 3.86 dB.

With lin_disable high the FET gate sits near 0.12 V and still swings in antiphase, so the FET
conducts at the troughs once twice the swing exceeds its threshold. The disabled state therefore
compresses a little earlier than a chain with no FET at all. In the same copy and a 100 ns ramp this
was 0.3 to 0.8 dB at OP1dB, and
it shrinks at slower ramps because the drain DC then has time to pump up and turn the FET off.
The extension row compares with the disabled state, as the specification asks, so this is part of
what it measures.

Failures and their fixes
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - thin_oxide at 2.32 V in the first cut (400 um input device, cascode gate 2.63 V, whole
       ramp)
     - The cascode source rose to 1.9 V when the input device cut off, and the gate swung 1 V.
     - Lower cascode reference (a 1.8 V diode under the cascode replica), so the cascode source
       sits near 0.76 V. C_dc divides the swing at ``gate`` to about a third of the interstage at small signal.
   * - Compression figures moved by 0.5 dB (disabled state) between a 100 ns and a 200 ns ramp
     - The disabled FET's drain DC settles through 40 kohm and the FET's weak conduction near
       the troughs, far slower than a carrier cycle.
     - The ramp is 1.6 us. Halving its rate (3.2 us) moves OP1dB by 0.01 dB and the disabled
       OP1dB by 0.04 dB (``make records-ramp-rate``).
   * - The small-signal reference of the disabled state read 0.2 dB low
     - The first analysed cycles (8 to 17) still held the start-up of the bias networks, which
       settle in about 20 cycles, so OP1dB with lin_disable high read high.
     - The post script skips 32 cycles. The extension at tt rose from 3.06 to 3.69 dB, and the
       planted fault still gives 0.06 dB.
   * - AM-PM moved by 0.5 degree with the step ceiling
     - Linear interpolation onto the 12.8 ps grid of a waveform solved on the same grid.
     - The ceiling is 6.4 ps. A 3.2 ps ceiling moves AM-PM by a further 0.13 degree and OP1dB by
       0.002 dB.
   * - ngspice's ``wrs2p`` writes no Touchstone file here ("No Rbase vector given")
     - Not investigated further.
     - The S-parameter deck writes the real and imaginary parts with ``wrdata``, and the post
       script writes the Touchstone files with scikit-rf.
   * - An inductor inside a leaf cell was simulated as 0.02 H
     - signoff rewrites a leaf cell's ``l=20n`` into micrometres, as for a MOS length.
     - Inductors stay in the passive networks, outside the leaf cells, as the plan has it.
   * - A 1200 um nfet_g5v0d10v5 has no model
     - ngspice bins on the total width, and the widest bin ends at 1010 um.
     - Every device stays under 1000 um total width.
   * - A 0.35 um wide res_high_po, 1.47 um long, meant as a 1.5 kohm drain return, was 2.43 kohm
     - The heads of a narrow high-poly resistor add about 1.5 kohm, which the sheet resistance alone
       leaves out.
     - The return is 1.41 um wide (heads about 0.28 kohm), 1.57 kohm from a kit run. The attempts
       below give each return as simulated.
   * - The chain's compression transient took 14.5 minutes with the extracted power stage, against
       45 s on the schematic
     - Magic extracts the 140 input and 80 cascode fingers as 220 separate devices.
     - ``layout/merge_fingers.py`` merges the parallel fingers of the extraction into one device
       each (widths, junction areas and perimeters summed, ``nf`` counted) and keeps every
       capacitor. ``signoff/pa_driver.toml`` simulates that netlist, which signoff matches against
       the schematic. The transient now takes under 2 minutes. The merged devices are binned as
       the schematic's, while separate 5 um fingers gave up to 3.6 % more idle current in the power
       stage's own bench, because the models bin on width.
   * - Without the estimated wire loads the linearizer schematic moved AM-PM at tt from 2.5 to
       4.75 degrees (circuit before the corner closure)
     - The interstage had been tuned with the 10 fF estimates at the linearizer's nodes.
     - The corner closure below retuned the branch. AM-PM at tt is now 1.0 degree on the schematic
       and 0.8 degree extracted.
   * - The power stage's own row (cascode gate swing over gate swing, 0.2 to 0.6) read 0.19 at
       slow_cold
     - The window was set for the 2 pF bypass, and the 4 pF bypass halves the cascode gate swing.
     - The window is 0.1 to 0.5. The cell gives 0.19 to 0.25, a missing bypass 1.7 or more, and an
       open strap or a missing transistor 0.05 or less.
   * - The two IMD3 products split by up to 8.7 dB at 20 MHz spacing (extracted, packaged circuit)
     - Envelope memory. The linearizer drain's self-bias lags the envelope with C_block at 0.9 pF,
       and the linearizer gate and the power-stage gate follow it through their 40 kohm and
       5 kohm feeds.
     - C_block 0.45 pF, which brings the split to 1.6 to 5.7 dB, and a memory term in the model.
       The 2 dB target is not met (symmetric products, below).
   * - A diagnostic two-tone run by hand gave -50.4 dBc at tt where the record has -46.8 dBc
     - The deck ran without signoff's ngspice settings, and ``ngbehavior=hsa`` changes how the kit's
       device parameters are read.
     - Scratch decks carry the ``.spiceinit`` that ``signoff sim`` writes.
   * - ``make records-model`` stopped with "printed no figures" after the memory term was added
     - The bench printed 31 figures, and ``signoff sim`` shows 30 on its line and ends it with
       "and 1 more", which the records' figure check does not read.
     - The bench prints 30 figures (the 2 MHz worse product was dropped, its two products stay).
   * - The first extraction of the drawn gain stage found 20 devices on 20 gate nets
     - With gate contacts on one side only, the generator gives each finger a gate pad of its own.
     - ``layout/gain_stage.tcl`` draws a metal1 bar across every pad, fed from the 1 kohm feed at
       its left end.
   * - res_high_po units of 0.5 um failed Magic's P+ poly.1a check in the supply bypass (26 errors)
     - At 0.5 um the generator draws a resistor body 0.34 um long, under the 0.35 um of the rule.
     - The units are 0.51 um long in layout and schematic alike, which raises the damping
       resistance by about 0.5 %.
   * - With the drawn supply bypass the package bench's lowest K at tt fell from 3.68 at 2.56 GHz
       to 2.26 at 10 GHz
     - The cell has no substrate tap, so Magic leaves the resistor bodies and 1.0 pF of plate
       capacitance on a floating substrate, which signoff ties to node 0. In the package bench
       node 0 is the board ground behind the bonds.
     - ``layout/tie_substrate.py`` ties that net to the cell's own ground, and the chain simulates
       the result (``extracted =`` in ``signoff/pa_driver.toml``). K is 3.77 at tt again.
   * - The undamped-bypass fault could no longer fail once the bypass was drawn
     - The patch changed the schematic only, and the chain simulates the extraction.
     - The patch draws the two legs' bottom plates as one sheet and writes the schematic to match,
       and the fault rebuilds the extraction before its run.
   * - A supply bypass drawn with the 1p41 resistor width, 13 units or units twice as long failed
       ``signoff extract`` with a size message
     - LVS compares resistor widths and lengths after merging parallel units. We had taken it to
       compare no resistor body, and only the third terminal is left out.
     - Nothing to mend. The cell's own row caught all three copies too (real part 3.02, 2.93 and
       2.37 ohm at tt, the last only at slow_hot with 2.46 ohm), so it stays as a second check.
   * - Magic put 0.64 pF between the vbias_ps and interstage runs, where they cross over 0.6 by
       6 um, and about 1 pF between the vcas and drain runs
     - The same crossing drawn alone gives 0.39 fF, so Magic's coupling between long runs on
       different metals is wrong here. We did not trace it further.
     - The runs are extracted without coupling, so each run's capacitance goes to the substrate.
       The crossings would add well under 1 fF each.
   * - The interstage run took the extension at tt from 3.54 to 2.66 dB and AM-PM from 0.7 to
       2.8 degrees
     - The run's 0.71 nH is in series with C_dc, so ``gate`` saw more of the interstage swing, and
       its 37 fF at the gain stage pulled the tank down.
     - C_dc 0.55 pF and L_load 6.9 nH ("Every cell drawn and the floorplan", below).
   * - ``signoff sim --at bond_pitch=...`` stopped with "the deck of bench package never uses
       {bond_pitch}"
     - signoff finds a parameter only at the start of a braced expression, and the pitch was used
       only inside ``wire_m``.
     - The pitch enters through ``.param d_next={bond_pitch}``, which gives the same figures.
   * - The package bench stopped with "Undefined parameter [r_spread]"
     - ngspice refuses a function call inside the conditional of a ``.param``.
     - The spreading resistance is a parameter of its own, and the conditional picks it.

Attempts at the extension row
-----------------------------

The op1db_extension row (at least 2 dB at tt) was the hardest one. Each attempt below was one set
of tt runs.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Attempt
     - Change
     - Result
   * - 1
     - 800 um input device at 8 mA, C_dc 1.8 pF
     - 0.7 dB at a 100 ns ramp. The power stage compressed hard, within 0.5 dB of Psat, so the
       linearizer had nothing to work against.
   * - 2
     - 1000 um input, low cascode reference, C_dc 0.6 pF, power stage at 10.8 mA
     - 2.9 to 3.3 dB at a 100 ns ramp, but only 2.07 dB at 1.6 us once the ramp was slow enough.
   * - 3
     - 700 um input at 11.3 mA (strong inversion), gain stage cut to 3 mA to keep the power,
       L_load retuned to 7.8 nH
     - 3.06 dB at 1.6 us, and 3.69 dB once the start-up cycles were left out of the reference
       (see above). A current-limited stage in strong inversion leaves class A gradually,
       so its gain falls well before Psat and the linearizer's 3 dB of loss deviation can make it
       up. Narrower devices gave more (3.7 dB at 600 um) but lowered K toward 2.

The stretch row for AM-PM (5 degrees at tt) was missed in the first cut at 7.1 degrees. Most of it
came from the interstage node, where the linearizer's falling conductance turns into phase when
the node is off resonance. Retuning L_load (6.6 nH to 7 nH, then 7.8 nH with the final power
stage) brought it to 2.5 degrees.

Corner closure
--------------

With the circuit of the first review, the transistor two-tone (each output tone at the corner's
own OP1dB less 9 dB) gave -30.4 dBc at tt, -31.7 dBc at slow_cold (products -41.0 and -31.7 dBc)
and -26.3 dBc at fast_cold (-26.3 and -28.4 dBc). AM-PM reached 18.4 degrees at fast_cold and
the gain expanded by 2.4 dB at tt. The plan's budgets are -31 dBc for the worse product, products
within 1 dB, 10 degrees and +1 dB at every corner.

We looked for the cause before changing sizes. An AC run with a current injected at
``interstage`` puts the node's resonance at 2.36 GHz at tt, 2.45 GHz at fast_cold and 2.26 GHz at
both slow corners, with about 300 ohm at resonance (loaded Q near 2.6), because the MIMs move by
11 % at the cap corners. Splitting the fast_cold ramp at ``gate`` showed the driver turning the
phase by +20.6 degrees up to -9.5 dBm of input while the power stage added -3.6 degrees, and with
the linearizer disabled the driver moved by only +4.2 degrees. So most of the AM-PM came from the
linearizer branch. As the cold FET leaves triode, the branch's susceptance through C_block falls,
and at fast_cold the node sits on resonance, where nothing cancels that. At tt the node is 3 %
below the carrier, and the phase of the falling conductance cancels most of it. A 2 MHz two-tone
at fast_cold gave -26.9 and -27.2 dBc, so most of the miss was static.

Each attempt below was a set of schematic runs at the corners named, in a copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Attempt
     - Change
     - Result
   * - 1
     - Drain return 40 kohm to 3.9 kohm (0.35 x 2.94 um), to cut the self-bias time constant.
       Alongside on the old circuit: vctrl 1.4 V, L_load 8.1 nH, C_block 0.9 pF alone, a
       6.9 kohm return.
     - fast_cold -27.4 / -30.7 dBc, AM-PM 14.8 degrees. tt -34.1 dBc, slow_cold -33.0 dBc,
       expansion at tt 1.75 dB. Of the others only L_load 8.1 nH helped (16.3 degrees at
       fast_cold), and it doubled AM-PM at tt.
   * - 2
     - Attempt 1 with C_block 0.9 pF, so the branch's susceptance changes less, and vctrl 1.2 V,
       so the FET has less to give. Alongside: L_load 8.1 nH, a 7 um cold FET, the cascode
       reference at four times the current, a 2 x 5 kohm gate feed.
     - fast_cold -30.4 / -41.4 dBc, AM-PM 8.9 degrees, and -34.0 / -35.3 dBc at 2 MHz. tt
       -37.3 dBc, slow_cold -32.5 dBc, slow_hot -35.2 dBc. OP1dB at slow_hot fell to 10.98 dBm,
       too close to the limit before extraction. None of the others did better at fast_cold.
   * - 3
     - A return whose time constant with C_block is 1.5 ns or less, and a larger cascode bypass
       for OP1dB. Returns of 2.43, 1.94 and 1.57 kohm, bypasses of 2, 4 and 8 pF, vctrl of 1.15,
       1.2, 1.25 and 1.3 V.
     - With 2.43 kohm and 2 pF, fast_cold gave -31.0 dBc but slow_hot only 10.77 dBm. The bypass
       lifts OP1dB by about 1 dB at 4 pF and 1.5 dB at 8 pF, and costs 1 to 2 dB of IMD3 at
       fast_cold. Kept: 1.57 kohm (1.41 ns), 4 pF, 1.2 V, giving -28.6 / -33.0 dBc at fast_cold
       and 11.6 dBm at slow_hot. vctrl 1.25 and 1.3 V gave -27.9 and -27.3 dBc at fast_cold.

The kept circuit changed the plan's linearizer section, so the change was reviewed before it was
drawn (``doc/design_review.rst``, rows T1 to T4). After the three attempts the corners stand as
follows, from ``make records-two-tone`` and ``make records-two-tone-spacing`` (schematic). Each
corner sets its tone level from its own compression run, and the mean output tone is within
0.1 dB of OP1dB less 9 dB. The two tones differ by up to 0.65 dB (fast_cold), which is the chain's
gain slope and memory, so a single tone can be 0.35 dB off its target.

.. list-table::
   :header-rows: 1

   * - Corner
     - OP1dB
     - tone out
     - IMD3 lower / upper
     - ripple at gate, vcas, lin_drain
   * - tt
     - 13.32 dBm
     - 4.31 dBm
     - -39.9 / -41.0 dBc
     - 2.5, 3.4, 119 mV
   * - slow_hot
     - 11.55 dBm
     - 2.54 dBm
     - -44.9 / -36.6 dBc
     - 2.1, 2.7, 88 mV
   * - slow_cold
     - 13.81 dBm
     - 4.79 dBm
     - -33.9 / -32.0 dBc
     - 2.5, 3.5, 108 mV
   * - fast_cold
     - 13.36 dBm
     - 4.31 dBm
     - -28.5 / -33.0 dBc
     - 1.9, 3.0, 123 mV
   * - fast_hot_low
     - 10.64 dBm
     - 1.62 dBm
     - -31.9 / -36.6 dBc
     - 1.6, 1.9, 105 mV
   * - fast_cold, 2 MHz
     - 13.36 dBm
     - 4.31 dBm
     - -30.6 / -31.2 dBc
     - 0.3, 4.1, 123 mV
   * - slow_hot, 2 MHz
     - 11.55 dBm
     - 2.48 dBm
     - -44.9 / -41.9 dBc
     - 0.4, 1.8, 87 mV

The worse product meets the -31 dBc budget at every corner but fast_cold, where it is -28.5 dBc.
That is a missed budget, not a miss of the -28 dBc row, which the model judges. AM-PM is within
10 degrees at every corner (9.8 degrees at fast_cold on the schematic, 9.3 extracted). The
expansion misses +1 dB by 0.1 dB at tt (1.11 dB schematic, 1.08 dB extracted) and at fast_cold
extracted (1.03 dB). The products lie within 1 dB of each other only at tt (1.06 dB, just over).
At 2 MHz spacing they come together (0.6 dB at fast_cold, 3.1 dB at slow_hot against 8.4 dB at
20 MHz), so the split is memory at the envelope rate. Its source is not found yet. The power-stage
gate feed is not it: a copy with a 20 kohm feed (four times the time constant) gave -30.9 dBc
against -31.0 dBc, with a smaller split. A copy with an 8 pF cascode bypass changed the static
curve too much to tell. The review of the change (T2) showed that the lin_drain ripple follows the
envelope within 4 degrees in both the old and the new circuit, so the 40 kohm return never set its
time constant. The smaller return works as a static correction, because it halves the drain's DC
lift.

Crossings
---------

The shortest bench of each block ran once at the crossings that the specification's ranges allow,
from ``make records-crossings`` (schematic). slow_cold is a CI corner already.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, K
     - Quiescent
     - OP1dB, extension
     - AM-PM, thin oxide
   * - fast_hot_low (ff, 3.0 V, 85 C, passives low)
     - 16.3 dB, 5.48
     - 42.6 mW
     - 10.64 dBm, 4.05 dB
     - 7.6 degrees, 1.13 V
   * - slow_hot_low_passives (ss, 3.0 V, 85 C, passives low)
     - 17.6 dB, 6.48
     - 43.3 mW
     - 10.78 dBm, 2.12 dB
     - 5.6 degrees, 1.15 V
   * - fast_cold_high_passives (ff, 3.6 V, -40 C, passives high)
     - 24.3 dB, 2.02
     - 54.5 mW
     - 14.50 dBm, 6.46 dB
     - 6.0 degrees, 1.25 V

No block stops working at a crossing and no row of the locked table would fail there. The thinnest
margins are OP1dB at fast_hot_low (0.64 dB, before extraction) and the extension at
slow_hot_low_passives (0.12 dB over 2 dB, although that row is held at tt only), because low
passives and a slow or hot device both pull the interstage off the carrier. A first run of
``make records-crossings`` also drew ten mismatch samples at fast_hot_low, because the target did
not yet pass ``--samples 0``. They gave OP1dB from 10.46 to 10.77 dBm, and that run is not kept in
``records/results``.

After the package work ``make records-crossings`` ran again, on the extracted core of the packaged
circuit (ideal supply):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, K, band S11
     - Quiescent
     - OP1dB, extension
     - AM-PM, thin oxide, worse harmonic
   * - fast_hot_low
     - 18.2 dB, 18.8, -14.0 dB
     - 42.6 mW
     - 11.56 dBm, 4.15 dB
     - 5.3 degrees, 1.11 V, -33.8 dBc
   * - slow_hot_low_passives
     - 19.6 dB, 18.8, -13.3 dB
     - 43.4 mW
     - 11.62 dBm, 2.25 dB
     - 3.6 degrees, 1.12 V, -34.5 dBc
   * - fast_cold_high_passives
     - 23.0 dB, 14.5, -19.5 dB
     - 54.6 mW
     - 14.37 dBm, 5.63 dB
     - 7.7 degrees, 1.18 V, -34.0 dBc

Every row, locked or the project's own, would hold at the crossings. The thinnest margins are now
the extension at slow_hot_low_passives (0.25 dB over 2 dB, a row held at tt only) and the band S11
at slow_hot_low_passives (3.3 dB under -10 dB). The stretch AM-PM row (5 degrees, tt only) would miss
at fast_cold_high_passives with 7.7 degrees. The package benches were not run at the crossings.

With C_block at 0.45 pF (symmetric products, below) ``make records-crossings`` ran once more
(commit 8ec99ed, extracted core, ideal supply):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, K, band S11
     - Quiescent
     - OP1dB, extension
     - AM-PM, thin oxide, worse harmonic
   * - fast_hot_low
     - 18.7 dB, 18.5, -14.3 dB
     - 42.6 mW
     - 11.45 dBm, 3.83 dB
     - 6.6 degrees, 1.11 V, -33.9 dBc
   * - slow_hot_low_passives
     - 20.0 dB, 18.5, -13.5 dB
     - 43.4 mW
     - 11.56 dBm, 2.02 dB
     - 4.4 degrees, 1.12 V, -34.6 dBc
   * - fast_cold_high_passives
     - 23.0 dB, 14.4, -19.6 dB
     - 54.6 mW
     - 14.43 dBm, 5.64 dB
     - 6.1 degrees, 1.19 V, -33.9 dBc

The extension at slow_hot_low_passives is now 2.02 dB, 0.02 dB over the 2 dB that the row holds
at tt only, so the smaller C_block spent most of that margin. Every other figure in decibels moved
by 0.5 dB or less, and AM-PM by 1.3 degrees or less.

Mismatch
--------

``make records-mismatch`` ran the compression bench on ten fixed-seed samples at tt (schematic).
OP1dB spreads from 13.27 to 13.37 dBm (sigma 0.04 dB), the extension from 4.00 to 4.15 dB and PAE
from 24.2 to 24.9 %, so the mirrors' mismatch moves the class-AB currents too little to matter
here. The extracted chain's quiescent power spreads from 45.3 to 52.2 mW over the ten samples of
the ``quiescent_power_mismatch`` row.

With C_block at 0.45 pF the same run on the extracted core (commit 8ec99ed) gives OP1dB from 13.64
to 13.79 dBm (sigma 0.05 dB), the extension from 3.48 to 3.64 dB and PAE from 29.5 to 30.2 %.

The drawn core
--------------

Each cell is one Magic Tcl script in ``layout/``, built by ``make layout`` into ``build/layout``.
Each has its own configuration of kind analog with one row of the project's own, and ``signoff run``
on it passes DRC (KLayout and Magic), LVS and its row on the extracted cell at four corners.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring
     - Own row
     - Extracted, at tt / slow_hot / slow_cold / fast_cold
   * - power_stage
     - 5586 um2
     - 0.67 pF
     - cascode gate swing over gate swing, 0.1 to 0.5
     - 0.221, 0.215, 0.193, 0.247
   * - linearizer
     - 342 um2
     - 12 fF
     - drain to vss with the FET on, 300 to 900 ohm
     - 562, 699, 617, 430 ohm
   * - bias
     - 2107 um2
     - 196 fF
     - supply current over bench current, 4.48 to 4.8
     - 4.635, 4.572, 4.524, 4.691

The power stage faces its input and cascode finger rows across the ``mid`` strap, with the source
and drain on 6 um straps of metal 1 to 3 sized by the kit's current-density figures for 80 mA peak
and 30 mA average at 90 C, and the eight bypass units beside the cascode gate. The cascode gate is
fed from the vcas port through its own 150 ohm res_high_po, which sits under the bypass units, so
that two stages on one vcas reference keep separate gate nodes. The vcas port is a metal2 strip
that reaches 0.6 um past the ring's north side, where the floorplan's metal3 run lands on it 1.2 um
clear of the bypass's bottom plates. The linearizer puts the cold FET, the switch and the 1.57 kohm
return inside one guard ring, with the return right under the FET's drain, and the feed and
pull-down resistors as straight segments beside it. The bias interleaves its twenty mirror units
symmetrically about the row's centre with a dummy at each end. The planted layout fault leaves out
the via where vctrl meets its feed resistor, and the linearizer's LVS catches it.

The model
---------

The model has two memoryless sections that meet at the actual ``gate`` voltage. The command bench
``model`` (``bench/model.py``, equations in ``model/pa_model.py``) runs four decks at the corner it
is given, through the header and cells that signoff hands it:

.. list-table::
   :header-rows: 1

   * - Deck
     - What it does
   * - ``bench/model_impedance.sp``
     - AC at 2.44 GHz: the driver's output impedance at ``gate`` with the power stage removed,
       the power stage's input impedance, and the output match seen from the drain
   * - ``bench/model_driver.sp``
     - the compression ramp from rf_in to ``gate``, with the power stage of the same corner as
       the load and its drain on the output match's impedance at the carrier (a series R and L
       behind a choke)
   * - ``bench/model_power.sp``
     - a ramp into ``gate`` through a series R, L and 1 pF equal to the driver's output
       impedance at the carrier, into the power stage, the output match and 50 ohm; the ramp is
       set from the gate levels of the driver deck
   * - ``bench/model_chain.sp``
     - the whole chain's own ramp, linearizer on, at tt only (beside the other decks, as a
       second process)

Each section's complex gain (output phasor over input phasor, cycle by cycle after the 32 start-up
cycles) is fitted in dB and degrees against the input level in dBV by a least-squares cubic spline
with a knot every 1 dB. A fit with more than 0.05 dB or 0.3 degree rms residual fails the bench.
Read from the waveforms of the first tt run by a short script outside the project, the
residuals were under 0.001 dB and 0.003 degree. The bench does not print them. The cascade gives the model's own OP1dB,
and two equal tones are then set so that each output tone lies 9 dB below it. IMD3 is read from the
spectrum of the cascade's output over one beat period of the two-tone envelope, each product
against its own tone, and the worse of the two is printed. A static model gives equal products.

Figures on the extracted core, from ``signoff run signoff/pa_driver.toml`` at commit 5df27a7, with
the output network, input match and supply bypass of the package work:

.. list-table::
   :header-rows: 1

   * - Corner
     - IMD3
     - Model OP1dB
     - Chain OP1dB
     - Driver output impedance
   * - tt
     - -42.7 dBc
     - 13.56 dBm
     - 13.70 dBm
     - 83.6 + j23.3 ohm
   * - slow_hot
     - -44.8 dBc
     - 11.63 dBm
     - 11.69 dBm
     - 97.4 + j51.7 ohm
   * - slow_cold
     - -35.9 dBc
     - 13.45 dBm
     - 13.62 dBm
     - 104.9 + j47.3 ohm
   * - fast_cold
     - -33.5 dBc
     - 13.78 dBm
     - 14.21 dBm
     - 76.9 - j8.4 ohm

The chain's OP1dB is the compression bench's. The imd3 row is met at every corner with 5.5 dB to
spare at fast_cold. At tt the cascade differs from the chain's own ramp by at most 0.27 dB in
output power and 4.2 degrees in phase change, up to 2 dB past the input 1-dB point, so the
model_agreement row is met. Before the package work (commit 66eb1dc) the same figures were -36.5,
-40.7, -33.5 and -31.0 dBc, and 0.32 dB of agreement.

Agreement at the two-tone peak
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan budgets the cascade at 0.1 dB and 0.5 degree at the two-tone peak (chain output 3 dB
below OP1dB). It missed this with 0.32 dB and 2.4 degrees at tt (extracted, before the package
work), and with the new output network it misses it with 0.27 dB and 2.1 degrees (commit 5df27a7,
driver section within 0.074 dB and 0.10 degree, power section 0.31 dB and 4.2 degrees). The rows
are met, so this is a missed budget. It stands in ``signoff/pending`` because it is a figure we have
not met. The analysis below was made on the circuit before the package work.

We split the error first. The bench sets each section against the chain's own ``gate`` phasor
(driver_error_db, power_error_db and their phase figures, up to 2 dB past the input 1-dB point).
At tt the driver section is within 0.021 dB and 0.18 degree, so the power stage's input
capacitance changing with drive is held (S1). The power section is off by 0.32 dB and 3.8
degrees, so all the error is there. The chain's output over its ``gate`` voltage rises above the
power deck's at the same ``gate`` level from about -21 dBm of input, and its phase falls behind.
We then read the ``gate`` waveforms of the chain and power decks of that run with a short
script outside the project (per-cycle DFT at the carrier and its harmonics). The ``gate`` DC is
the same in both to 1 mV. The harmonics are not. At 0.03 V on ``gate`` the chain carries a second harmonic
31.5 dB below the fundamental against 37.1 dB in the power deck, because the gain stage's own
second harmonic reaches ``gate`` through C_dc. At 0.5 V the third harmonic is 29.8 dB down in the
chain and 24.5 dB in the power deck.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change (model decks only unless said)
     - Error at the peak, tt, extracted
     - Result
   * - 1
     - The source is a series R, L and 1 pF equal to the driver's output impedance at the carrier.
     - 0.32 dB, 2.4 degrees (whole span 0.32 dB, 3.8 degrees)
     - kept
   * - 2
     - The source is the interstage network itself (L_load and C_dc from the kit models), fed by
       a current with a shunt R and C that completes the driver's output impedance at the
       carrier, so that ``gate`` sees the real network at the harmonics.
     - 0.27 dB, 2.7 degrees (whole span 0.28 dB, 4.1 degrees)
     - No gain in phase. The third harmonic at ``gate`` came closer (26.5 against 24.5 dB
       down at 0.5 V), and the second stayed low (38.5 dB down at 0.03 V). Reverted.
   * - 3
     - Diagnosis only, with the source of attempt 1: an ideal series trap at 4.88 GHz
       (3.546 nH, 0.3 pF) on ``gate`` in the chain, the driver deck and the power deck.
     - 0.006 dB, 0.10 degree (whole span 0.06 dB, 0.7 degree)
     - The budget is met once ``gate`` has no second harmonic, so the driver's second harmonic
       is the cause. The trap also moves the chain (gain 1.3 dB lower, OP1dB 13.18 dBm, model
       IMD3 -39.1 dBc), so it is a circuit change and was not kept.

A memoryless section referred to the fundamental at ``gate`` cannot carry a harmonic that comes
from the previous stage. The remedy that the runs support is a second-harmonic short at ``gate``
in the interstage. A real trap was built in the package work and met the 0.3 dB condition on gain
and OP1dB, but it broke the package's stability, so it is not kept (in the package, second-harmonic
trap at gate).

Model against the transistor two-tone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make records-two-tone`` and ``make records-model`` now run on the extracted core, the netlist of
sign-off (``records/records.toml`` lists the drawn cells). The model bench reads the latest
transistor two-tone of the corner from ``records/results/two_tone.txt`` and prints the model's IMD3
at the same output tone power, with the chain's ramp at each corner. These runs are on the circuit
of commit 5df27a7, one clone of the project for each corner, and their output is in
``records/results``.

.. list-table::
   :header-rows: 1

   * - Corner
     - OP1dB, tone out
     - Transistor lower / upper
     - Model
     - Model less worse product
     - Agreement, whole span
     - At the peak
   * - tt
     - 13.70, 4.69 dBm
     - -46.8 / -38.2 dBc
     - -41.6 dBc
     - -3.4 dB (listed)
     - 0.27 dB, 4.2 deg
     - 0.27 dB, 2.1 deg
   * - slow_hot
     - 11.69, 2.59 dBm
     - -42.6 / -35.8 dBc
     - -45.1 dBc
     - -9.3 dB (listed)
     - 0.07 dB, 4.4 deg
     - 0.07 dB, 2.3 deg
   * - slow_cold
     - 13.62, 4.60 dBm
     - -34.6 / -32.4 dBc
     - -35.4 dBc
     - -3.0 dB (listed)
     - 0.12 dB, 5.4 deg
     - 0.12 dB, 2.9 deg
   * - fast_cold
     - 14.21, 5.18 dBm
     - -31.3 / -37.4 dBc
     - -32.1 dBc
     - -0.8 dB
     - 0.30 dB, 0.47 deg
     - 0.29 dB, 0.47 deg
   * - fast_hot_low
     - 11.56, 2.55 dBm
     - -34.3 / -41.5 dBc
     - -36.8 dBc
     - -2.5 dB (listed)
     - 0.23 dB, 0.54 deg
     - 0.21 dB, 0.47 deg

The worse transistor product meets the plan's -31 dBc budget at every corner now, the closest at
fast_cold (-31.3 dBc, against -28.7 dBc on the extracted core before the package work). OP1dB at
fast_hot_low is 11.56 dBm, against 10.64 dBm on the schematic before. The products still split, by
2.2 dB (slow_cold) to 8.7 dB (tt), more than before at tt. The model lies between the two products
at tt, fast_cold and fast_hot_low, below both at slow_hot and slow_cold, and within 1.5 dB of the
worse one only at fast_cold. At the other four corners it is 2.5 to 9.3 dB
optimistic, and they are listed in ``signoff/pending`` with both figures (S3). Before the package
work the model was within the bound at slow_cold and fast_cold on the schematic and 2.3 dB
optimistic at fast_cold on the extracted core. With the new output network the split at tt grew
from 1.1 dB (schematic, before) to 8.7 dB. These are the static model's figures at C_block 0.9 pF.
The memory's nodes, the change to C_block and the model's memory term are in "Symmetric products"
below.

The first ``make records-model`` at slow_cold failed: the chain's record ended one carrier cycle
later than the driver deck's, 0.003 dB past the driver section's fitted range, and the bench
compared the whole record. It now compares the chain over the compared span only (up to 2 dB past
the input 1-dB point), which the agreement figures already used, and the rerun is the entry kept
beside the failed one.

Slips the imd3 row absorbs
~~~~~~~~~~~~~~~~~~~~~~~~~~

To choose the planted fault we ran the model bench on copies with one slip each (extracted core,
fast_cold unless said). None of them moved IMD3 past -28 dBc, because the row takes the tones
from the model's own OP1dB, so a slip that costs power mostly moves the reference with it.

.. list-table::
   :header-rows: 1

   * - Slip
     - Model IMD3
     - Model OP1dB
   * - none
     - -31.0 dBc
     - 13.15 dBm
   * - L_load 8.7 nH instead of 7.8 nH
     - -30.6 dBc
     - 13.98 dBm
   * - L_load 6.8 nH and 9.8 nH (tt)
     - -35.0 and -38.0 dBc
     - 13.06 and 12.99 dBm
   * - C_block 12.2 um square (0.3 pF)
     - -30.3 dBc
     - 12.16 dBm
   * - C_block 29.9 um square (1.8 pF)
     - -31.0 dBc
     - 13.35 dBm
   * - C_dc 12.3 and 27.3 um square
     - -33.6 and -35.8 dBc
     - 8.25 and 13.13 dBm
   * - output match choke 4.3 nH, or its capacitor 26.5 um square
     - -31.3 and -31.8 dBc
     - 13.39 and 13.89 dBm
   * - second shunt inductor of the phase network 7.9 nH
     - -34.2 dBc
     - 10.13 dBm
   * - gain stage 10 um wide
     - -35.6 dBc
     - 1.15 dBm
   * - C_block from ``gate`` instead of ``interstage`` (tt)
     - -35.5 dBc, agreement 0.10 dB
     - 11.70 dBm
   * - gain stage 1 um long (tt)
     - no figure: the chain's input 1-dB point moves to +1.1 dBm and the ramp stops short of it
       plus 2 dB, so the bench fails
     -

The planted fault (``tests/faults/phase_network_from_gate.patch``) feeds the phase network from
``gate`` in the top level. The model's block benches wire the sections themselves, so the cascade
keeps the intended circuit while the chain moves, and the model_agreement row reads 1.79 dB at tt.
This is the failure R5 asked the row to catch: a chain that no longer matches the blocks its model
was fitted from.

With the model in, every row of the specification is met, and ``signoff run
signoff/pa_driver.toml --release`` at commit 2855e83 ended in SIGNOFF PASS.

In the package
--------------

Every row of the specification was met with an ideal supply and ground, so the IP was not yet
usable as a radio team would bond it. The package model (``bench/package.spice``) puts one bond
of 1 nH and 0.1 ohm on each supply pin and three parallel bonds of 0.3 nH and 0.05 ohm on each
ground pin (downbonds to an exposed pad), with an ideal board supply. The source and load return
to the board ground and the RF pins have no bond. The two grounds are one substrate on the chip,
so the bench joins vss and vss_ps through 1 ohm, the worse case for isolation, until the gain
stage and the bypass are drawn and the tap rings give a real figure. Two benches use it:
``package`` (S-parameters in both linearizer states and the chip-side impedance of each supply, at
every corner) and ``package_compression`` (the compression ramp, at tt and slow_hot). The locked
benches keep the ideal supply. This section keeps the figures of that first package model. The
model with coupled bonds that replaced it is in "Stable in a real package", below.

Finding the loop
~~~~~~~~~~~~~~~~

Before any size changed we ran the S-parameters of the circuit as it was, with vss and vss_ps
joined and 0.15 nH under them (ideal vdd, no bypass). K fell to -0.81 (tt), -0.91 (slow_hot),
-1.05 (slow_cold) and -0.55 (fast_cold), all at 4.6 to 4.9 GHz. The out-of-band peak of \|S21\| rose
from 17.7 to 21.1 dB at tt (linearizer disabled) and \|S22\| reached +5.8 dB. The same 0.15 nH under
the small-signal blocks alone (vss) left K at 2.57 (tt) and 1.95 (slow_cold), and under the power
stage alone (vss_ps) gave -0.20 and -0.36. So the loop closes through the power stage's own ground
current, and sharing that ground with the gain stage makes it worse. In a scratch copy an ideal
100 ohm trap at 4.88 GHz at the drain made K worse (-3.21 at tt), an ideal low-pass after the
series capacitor gave -1.17 with \|S22\| up to +14 dB, and both together -1.75.

Supply bypass
~~~~~~~~~~~~~

``supply_bypass`` sits on each supply, vdd to vss and vdd_ps to vss_ps. The carrier currents of
L_load and the drain choke return through its undamped leg (31 pF, 1.9 ohm at the carrier), so
that leg carries no resistor. The damping leg (89 pF in series with 4.0 ohm, 25 res_high_po units
of 100 ohm) takes the bond resonance near 0.55 GHz to a Q of about 2. The loop is one supply bond
and three ground bonds in parallel, 1.1 nH, against 120 pF, so its characteristic impedance is
3.0 ohm and a Q of 2 allows a peak of 6.65 ohm, the limit of the ``supply_impedance`` rows. A sweep
of the damping resistor with ideal parts put its minimum near 4 ohm (5.87 ohm peak against 5.91 ohm
at 4.6 ohm). Each supply takes 66 MIM units of 30 um, about 59,400 um2. The kit gives the MIM model
from 0 to 5.0 V across the plates, which covers the 3.6 V supply.

.. list-table:: chip-side supply impedance in the package (extracted, commit 5df27a7)
   :header-rows: 1

   * - Corner
     - vdd at the carrier, peak
     - vdd_ps at the carrier, peak
   * - tt
     - 1.93 ohm, 5.87 ohm at 0.54 GHz
     - 1.95 ohm, 5.46 ohm at 0.55 GHz
   * - slow_hot
     - 1.86 ohm, 5.63 ohm
     - 1.85 ohm, 5.28 ohm
   * - slow_cold
     - 1.84 ohm, 5.59 ohm
     - 1.83 ohm, 5.23 ohm
   * - fast_cold
     - 1.96 ohm, 6.54 ohm
     - 2.00 ohm, 6.00 ohm

The row is held at tt. At fast_cold the vdd peak is 6.54 ohm, within the same 6.65 ohm, and the
carrier figure of vdd_ps is 2.00 ohm, at the plan's 2 ohm budget.

A planted fault (``tests/faults/supply_bypass_undamped.patch``) wires the damping capacitor straight
to the ground strap, a slip that leaves the resistor out of the leg. It gives a 40.9 ohm peak on vdd
and 30.6 ohm on vdd_ps at 0.45 GHz (tt), and the ``supply_impedance`` row fails.

Attempts at package_stability
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt below is a set of ``package`` runs (S-parameters, worst linearizer state), the later
ones on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Attempt
     - Change
     - Result
   * - 1
     - The circuit as it was, vss and vss_ps joined under 0.15 nH (finding the loop, above).
     - K -0.81 to -1.05 near 4.6 to 4.9 GHz at every corner.
   * - 2
     - Split grounds, three bonds on each ground pin, 1 ohm of substrate, ``supply_bypass`` on each
       supply. Alongside: one and two bonds a ground pin, undamped legs of 15 to 62 pF, damping of
       2.5 to 6.7 ohm and 178 pF, the vdd bypass returned to vss_ps, the substrate from 1 mohm to
       10 ohm.
     - K 1.22 (tt), 1.45 (slow_hot), 0.72 (slow_cold, 2.18 GHz, linearizer disabled), 1.03
       (fast_cold). One bond a ground pin gave 0.50 and 0.25 (tt, slow_cold), two gave 0.85 and
       0.48. No bypass variant passed 0.87 at slow_cold without breaking the carrier budget. The
       substrate needs 5 ohm or more (1.07), and isolated grounds give 2.26. At 2.18 GHz the package
       brings S12 from -65 to -38 dB, and \|S11\| and \|S22\| are -3.7 and -2.8 dB on the low skirt of
       the band, which leaves K's numerator almost nothing.
   * - 3
     - The input match with a lossy shunt leg (below), which holds S11 low on the band's skirts.
     - K 2.06 (tt), 2.05 (slow_hot), 1.70 (slow_cold), 1.64 (fast_cold), now near 4.5 to 5 GHz or
       at the top of the sweep. A second-harmonic trap at ``gate`` (review case M1) on top of it
       took K to 0.27 (slow_cold), 0.85 (tt) and 0.69 (fast_cold) near 4.8 to 5.4 GHz with \|S22\|
       above 0 dB, so that trap was left out.
   * - 4
     - The output network with its trap and ladder (below), on top of attempt 3.
     - K 1.83 (tt, 2.48 GHz), 2.12 (slow_hot), 1.19 (slow_cold, 2.38 GHz), 1.64 (fast_cold), all
       with the linearizer disabled. The largest \|Delta\| is 0.876 (fast_cold). Kept.

In attempt 2's circuit an ideal trap at the drain had lowered K (-0.96 at slow_cold), and an ideal
trap with a low-pass gave 0.21, both returned to vss_ps. With the new input match and the real
network K is 1.19 there. The output network was not run in the package without the new input
match, so the two changes are not told apart. slow_cold keeps the thinnest margin, as the review
expected.

.. list-table:: in the package (extracted, commit 5df27a7)
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - kmin, at
     - 1.83, 2.48 GHz
     - 2.12, 2.36 GHz
     - 1.19, 2.38 GHz
     - 1.64, 2.62 GHz
   * - delta_max
     - 0.856
     - 0.871
     - 0.857
     - 0.876
   * - s21_db (without the package)
     - 22.23 (21.78)
     - 19.65 (19.12)
     - 23.90 (23.02)
     - 23.40 (23.50)
   * - package OP1dB (without)
     - 13.59 (13.70) dBm
     - 11.55 (11.69) dBm
     - not run
     - not run

The package moves gain by -0.1 to +0.9 dB and OP1dB by -0.14 dB at most, inside the plan's 1 dB.
In the package at tt PAE is 29.1 % and the harmonics -42.8 and -43.3 dBc.

Output network
~~~~~~~~~~~~~~

The old output match was a high-pass L (3.4 nH choke, 2.66 pF series), which gave H2 of -12.7 dBc
and H3 of -22.2 dBc at OP1dB at tt. The new network keeps the drain capacitance (about 0.73 pF) as
the first shunt element of a low-pass ladder (series 4.91 nH, shunt 0.92 pF, series 4.16 nH)
behind a 12.8 pF DC block, and puts a series trap resonant at 4.88 GHz from the drain to vss_ps.
At 218 ohm the trap is small beside the drain at the carrier and still inductive enough at 3f0
not to undo the ladder. The 8 nH choke keeps its 12 ohm of series loss off the carrier.

The drain load was taken from a load-pull (``make records-load-pull``, schematic, whole chain with
an ideal load network: carrier load R + jX, 0.5 ohm traps at 2f0 and 3f0, an ideal transformer to
50 ohm). The best OP1dB is 15.18 dBm at tt (75 + j30 ohm) and 13.67 dBm at slow_hot (100 + j30
ohm), and the region from 75 to 100 ohm and j30 to j60 ohm is flat within about 0.2 dB. The network
presents about 68 + j37 ohm, on that flat top.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Attempt
     - Change
     - Result (extracted)
   * - 1
     - 75 + j30 ohm, 8 nH choke, a trap near 100 ohm, series-shunt-series ladder
     - tt OP1dB 13.95 dBm, PAE 30.9 %, H2 -41.4 dBc, H3 -32.3 dBc (the -35 dBc budget missed);
       slow_hot 11.89 dBm, H3 -35.3 dBc
   * - 2
     - 218 ohm trap with larger ladder inductors, about 68 + j37 ohm
     - tt 13.75 dBm, H2 -43.5 dBc, H3 -42.8 dBc
   * - 3
     - A resistive load near 64 + j11.5 ohm, for AM-PM
     - AM-PM at fast_cold worse (8.6 degrees), tt OP1dB 13.07 dBm and PAE 23.5 %. Rejected.
   * - 4
     - Attempt 2 with a DC divider on the stacked trap capacitor
     - within 0.03 dB of attempt 2. Kept.

The kit's MIM model holds from 0 to 5.0 V across the plates. The drain peaks at 6.4 V at
fast_cold (``drain_peak_v``), so we read the voltage across each drain-side MIM in a copy of the
compression deck that saved the network's inner nodes. The trap's capacitor sees 8.8 V, so it is
two units in series. With no DC path the upper unit held 6.1 V and the lower 2.7 V, so two
res_high_po resistors of about 47 kohm (35 uA) divide the DC and each unit sees 4.4 V. The DC
block and the ladder's shunt capacitor see 3.5 V.

The trap detunes with the MIM corner (about 5.27 GHz at cap low and 4.57 GHz at cap high), so H2
keeps only 1.7 dB of margin at fast_cold (-31.7 dBc).

Input match
~~~~~~~~~~~

The gate's own input, through the gain stage's Miller capacitance, spans 478 to 3034 ohm and 206 to
304 fF over the corners and linearizer states. That spread, more than the bandwidth, is what the
match has to cover. The candidates were cascaded in Python onto the S-parameters of each corner's
extracted chain taken with the port on the gain-stage gate, which agreed with the bench within
0.1 dB, and the choice was then run on the bench.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Attempt
     - Change
     - Result, worst band S11
   * - 1
     - Lossless series C and shunt L, retuned
     - -8.65 dB (fast_cold, disabled), -7.8 dB with crossed cap corners
   * - 2
     - Attempt 1 with a shunt C at rf_in
     - -8.6 dB
   * - 3
     - A series resistor in the shunt leg (12.9 ohm, a leg Q of about 3.5)
     - -15.5 dB (fast_cold) on the bench, about -12 dB with crossed cap corners in the cascade.
       Kept.
   * - 4
     - A band-pass form (series L and C, shunt R and C at the gate)
     - -13 dB, and 7 to 8 dB less gain at 4.3 to 5.2 GHz, but the gain at 1 GHz rose from -19 to
       about +1 dB

The resistor costs noise figure, which no row asks for in a PA driver, and it wins back gain that
the old match lost to mismatch. The match also brings the band's low skirt down, which is what
lifted K in the package (attempt 3 above).

Second-harmonic trap at gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Review case M1 asks for a trap at ``gate`` only if it moves neither gain nor OP1dB by more than
0.3 dB. Scratch AC runs on the extracted core (tt unless named) tried these traps. H2/f0 is the
second harmonic at ``gate`` against the fundamental for a current into ``interstage``, -3.7 dB with
no trap at tt.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Attempt
     - Trap
     - Result
   * - 1
     - 0.3 pF, 3.546 nH
     - gain -1.9 dB, K 0.42 at 5.3 GHz without the package
   * - 2
     - attempt 1 with L_load 5.87 nH and a larger C_dc
     - K 0.29 (tt), -0.61 (slow_cold)
   * - 3
     - 0.6 pF, 1.77 nH, retuned
     - K -1.4 to -2.4 at every corner
   * - 4
     - 0.3 pF with 3.0 or 5.9 ohm in series
     - K 0.62 or 1.36 (tt), H2/f0 only -1.5 or -5.3 dB
   * - 5
     - 0.15 pF, 7.09 nH
     - gain -1.0 dB, H2/f0 -13.3 dB; retuned, slow_hot -0.56 dB and K 1.20 at slow_cold
   * - 6
     - 0.1 pF, 7.0 nH
     - gain within 0.1 dB, H2 9 dB lower at tt but 2 dB higher at the slow corners
   * - 7
     - 0.12 pF, 8.86 nH, L_load 6.9 nH, C_dc 0.71 pF
     - gain and OP1dB within 0.13 dB at tt and slow_hot, H2/f0 -13.2 dB at tt, model peak error
       0.34 dB and 0.28 degree, extension at tt down to 3.41 dB, K 1.49 at slow_cold without the
       package and 0.27 in the package

Attempt 7 met the 0.3 dB condition, but it broke ``package_stability`` at three corners, so no
trap is kept at ``gate``. The model's power deck would also have needed the same trap on its
``gate`` (with it, in a scratch copy, the peak error came to 0.087 dB and 0.064 degree).

Power-up
~~~~~~~~

``make records-power-up`` ramps the board supply from 0 to 3.6 V in 100 ns at fast_cold with the
package in place (extracted). The largest voltage across the power stage's nfet_01v8 (gate, mid and
gate to mid, against vss_ps) is 0.86 V, during the ramp and after it, and the gate settles at
0.75 V. Review finding P4 keeps this run for thin-oxide stress only, because a 100 ns ramp rings by
millivolts whatever the damping.

Stable in a real package
------------------------

The package of the section above modelled three parallel downbonds as one inductor of a third of
0.3 nH. Parallel bonds couple, so three bonds at 125 um pitch are about 0.17 nH and two about
0.21 nH. The package model now has one inductor a bond with its 0.05 ohm, and K elements between
the bonds of one pin. A 25 um gold bond of 460 um is 0.30 nH (ln(2l/r) - 1 form), and the mutual
inductance of two parallel wires gives k = 0.38 at one pitch and 0.24 at two. vss sits on the input
edge of the die and vss_ps on the edge next to the output, at right angles, so their bonds share no
flux. Two bonds a ground pin are the default. The supply bonds stay at 1 nH and 0.1 ohm.

``package`` now sweeps three states: enabled, lin_disable high, and enabled with vctrl at 0 V (the
chain before the radio sets vctrl). ``package.kmin`` and ``package.delta_max`` take the worst of
the three. The deck also drives rf_in and writes the current in the vss bonds and in the load, so
the bench prints the share of the load current that returns through vss, at the carrier in each
state (``vss_return_on`` and so on) and at the lowest K in the worst state (``vss_return_kmin``).

The ngspice trap below turned up on the way: the disabled compression ramp in the package started
with the power-stage gate at 1.76 V and gave an OP1dB of -0.16 dBm. After a transient, ngspice's
operating point is wrong in a circuit with coupled inductors. A scratch deck at slow_cold showed it
with two or three bonds, and not with the coupling set to 1e-6 or with a ``reset`` before the
second run. ``bench/compression_ramp.spice`` now resets the circuit before the disabled ramp.
With that, the disabled OP1dB in the package at slow_cold is 9.73 dBm.

Finding the loop
~~~~~~~~~~~~~~~~

``make records-package-substrate`` runs the package with two coupled bonds at 1, 3, 5, 7, 10 and
27 ohm between the grounds at five corners (extracted core, ``records/results/package.txt``).

.. list-table:: lowest K in the package, two coupled bonds a ground pin (extracted)
   :header-rows: 1

   * - Substrate
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot_low
   * - 1 ohm
     - 0.53
     - 0.65
     - 0.18
     - 0.46
     - 1.23
   * - 3 ohm
     - 0.53
     - 0.62
     - 0.16
     - 0.49
     - 1.32
   * - 5 ohm
     - 0.69
     - 0.77
     - 0.26
     - 0.65
     - 1.59
   * - 7 ohm
     - 0.93
     - 1.03
     - 0.45
     - 0.87
     - 1.98
   * - 10 ohm
     - 1.36
     - 1.50
     - 0.77
     - 1.27
     - 2.64
   * - 27 ohm
     - 3.70
     - 4.18
     - 2.52
     - 3.37
     - 6.14

Up to 10 ohm every minimum sits in or near the band (2.36 to 2.70 GHz), in the state with vctrl
at 0 V, and the disabled state is within 0.03 of it. The enabled state is well above them (0.50 at
slow_cold, 1 ohm), because the cold FET's loss lowers the gain by 2.2 to 3.5 dB. The vctrl at 0 V
state is the disabled state's gain with the enabled state's gate network, so the two nearly
coincide. At 1 ohm 33 to 39 % of the load current returns through the vss bonds at the carrier
(``vss_return_on``), and at 27 ohm 10 to 18 %. With the grounds 1 Mohm apart (a run while
designing, slow_cold, tt and fast_cold) it is still 7 to 12 %, so that part does not pass through
the substrate. It is the power stage's gate current, traced by run in "Where the vss share of the
load current flows" below. With the grounds 27 ohm apart the lowest K at tt, slow_hot
and slow_cold stays in the band (2.44 to 2.58 GHz), and at fast_cold and fast_hot_low it moves out
of band, to 6.3 to 6.8 GHz. So the loop is the
one the review described: the power stage's return current builds a voltage on the vss bonds, in
series with the input, whose source returns to the board. The substrate resistance is the lever
that cuts it, and it costs no gain.

Substrate between the grounds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The isolation is the floorplan's. Every substrate tap on vss (the gain stage, the linearizer and
the bias, each in its own guard ring) lies within 100 um of one centre, every tap on vss_ps (the
power stage's guard ring, 152 x 36 um, 78 um from its centre to a corner) within 80 um of another,
and the two centres are 800 um apart or more. The supply bypasses and the passive networks carry
no substrate tap. The datasheet
states this rule.

Magic extracts no substrate resistance, so we bound it from below. Take the p-type bulk with a
conductivity sigma under a p-well of sheet conductance g at the surface, and give each group's
taps the whole half-ball of its radius r (a larger electrode can only lower the resistance). The
radial potential from that half-ball to a half-sphere of radius R about the same centre, with the
two half-balls apart (R1 + R2 no more than the spacing) and the rest of the die held at one
potential, is an admissible trial field. Its dissipation bounds the conductance from above, so the
resistance is at least the sum of two shell integrals. On a half-sphere of radius r the bulk has
area 2 pi r^2 and the p-well a band of 2 pi r times its depth, so::

    R >= sum over both groups of 1 / (2 pi g) ln[ R (sigma r + g) / (r (sigma R + g)) ]

The kit gives the p-well as 4.4 kohm/sq (Magic's extraction table) and no figure for the bulk. We
take half the well figure, 2.2 kohm/sq, and 1 ohm cm for the bulk, a tenth of the 10 ohm cm
or more that is usual for a lightly doped p-type bulk. With R1 = R2 = 400 um the vss group gives 11.6 ohm and the power stage 15.4 ohm, so
the substrate is 27 ohm or more. The nwells and junctions on the way only add resistance at DC.
The bound does not hold for a wafer with a heavily doped bulk under an epitaxial layer. A
conductive die attach leaves it in place and adds a path from each ground group to the paddle,
which the package variants below run. ``records/results/package.txt`` keeps 1 ohm beside every
figure. The drawn floorplan (below) keeps the rule with 86.2 and 78.3 um, which gives 29.8 ohm.

``bench/package.spice`` runs every package row at 27 ohm. Deep n-well under the vss cells was not
needed, so the linearizer and bias layouts are unchanged.

Bond counts
~~~~~~~~~~~

``make records-package-bonds`` runs one, two and three coupled bonds a ground pin, at 1 ohm and at
27 ohm (extracted core).

.. list-table:: lowest K in the package by bond count (extracted)
   :header-rows: 1

   * - Bonds a ground pin, substrate
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot_low
   * - one, 1 ohm
     - 0.16
     - 0.25
     - -0.10
     - 0.11
     - 0.70
   * - two, 1 ohm
     - 0.53
     - 0.65
     - 0.18
     - 0.46
     - 1.23
   * - three, 1 ohm
     - 0.82
     - 0.98
     - 0.40
     - 0.73
     - 1.66
   * - one, 27 ohm
     - 1.36
     - 1.43
     - 0.70
     - 1.35
     - 2.88
   * - two, 27 ohm
     - 3.70
     - 4.18
     - 2.52
     - 3.37
     - 6.14
   * - three, 27 ohm
     - 5.09
     - 6.11
     - 3.85
     - 3.99
     - 7.07

One bond a ground pin fails at slow_cold even with the grounds apart, so the datasheet asks for two
or more.

The fix and the rows
~~~~~~~~~~~~~~~~~~~~

The floorplan's isolation, the cheapest lever, met the target alone, so no size changed. The gain
stage has no source degeneration and keeps its 3 mA, and the enabled gain at slow_hot stays at
19.1 dB (ideal supply), above the 17.5 dB the low-power mode needs. model_agreement and the
locked rows are therefore as before.

.. list-table:: package rows, two coupled bonds a ground pin, 27 ohm between the grounds (extracted)
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - kmin, at, state
     - 3.70, 2.58 GHz, vctrl 0 V
     - 4.18, 2.44 GHz, vctrl 0 V
     - 2.52, 2.46 GHz, vctrl 0 V
     - 3.37, 6.34 GHz, enabled
   * - delta_max
     - 0.847
     - 0.855
     - 0.839
     - 0.876
   * - vdd at the carrier, peak (ohm)
     - 1.91, 6.41
     - 1.84, 6.04
     - 1.83, 6.01
     - 1.93, 7.27
   * - vdd_ps at the carrier (ohm)
     - 1.94
     - 1.83
     - 1.82
     - 2.00
   * - package OP1dB, extension
     - 13.67 dBm, 4.13 dB
     - 11.62 dBm, 3.25 dB
     - 13.57 dBm, 3.84 dB
     - 14.13 dBm, 4.54 dB

The package figures come from ``make records-package-substrate`` (27 ohm), and OP1dB from
``signoff sim signoff/pa_driver.toml package_compression`` at each corner, both at commit f59798b
(extracted). ``package_op1db`` now runs at every corner. In the package PAE at OP1dB is 29.0 % at tt
and 21.1 % at slow_hot, and the worse harmonic is -32.3 dBc (H2, fast_cold).

The vdd peak rose from 5.87 to 6.41 ohm at tt, because vss no longer borrows the vss_ps bonds
through 1 ohm and the supply loop is now one supply bond with two coupled ground bonds (1.21 nH).
The row keeps its 6.65 ohm. At fast_cold, where the row does not apply and the MIM corner is low,
the peak is 7.27 ohm, a Q of 2.3 on the new loop. A scratch copy with the damping resistor at 23
and 21 units (4.35 and 4.76 ohm) lowered that peak to 7.05 and 6.88 ohm, and raised the vdd_ps
carrier figure at fast_cold to 2.08 and 2.16 ohm, over the plan's 2 ohm. The 25 units stay.

The records of this step ran on the extracted core at commit 51c68e2, whose circuit is the final
one. ``make records-two-tone`` gives -38.2 dBc at tt and -31.3 dBc at fast_cold for the worse
product, and ``make records-model`` puts the model 3.4 dB (tt) and 0.8 dB (fast_cold) optimistic
against it, the same as before because the circuit did not change. ``make records-power-up`` in the
new package gives a thin-oxide stress of 0.86 V at fast_cold.

With C_block at 0.45 pF (symmetric products, below) ``make records-package-substrate`` and
``make records-package-bonds`` ran again on the extracted core (commit 8ec99ed). K moved by 0.05 at
most against the figures above, which are those of C_block at 0.9 pF.

Symmetric products
------------------

On the extracted core of the packaged circuit the two IMD3 products split by 2.2 dB (slow_cold) to
8.7 dB (tt) at 20 MHz spacing, and much less at 2 MHz. A split that changes with the spacing is
envelope memory: a node whose level follows the envelope with a lag moves the gain within the beat,
and the lag turns the lower and upper products in opposite directions. We looked for the node by
run before changing any size.

Finding the node
~~~~~~~~~~~~~~~~

``records/envelope_step.sp`` now saves every node whose level can follow the envelope, and its post
script prints each node's step, its swing (its largest distance from the final level) and the time
it takes to stay within a tenth of that swing. The step is from -25 dBm to -7.9 dBm of input at
2.44 GHz. These runs are on the extracted core at commit c857ff2, with C_block at 0.9 pF.

.. list-table:: step, swing and settling after the envelope step, mV and ns
   :header-rows: 1

   * - Node
     - tt
     - slow_hot
     - fast_cold
   * - lin_drain (linearizer drain)
     - 387, 387, 2.8
     - 259, 259, 2.8
     - 467, 467, 2.8
   * - lin_gate (linearizer gate)
     - -0.1, 22.8, 8.1
     - -0.2, 23.6, 2.0
     - -0.1, 15.1, 12.7
   * - gbias (linearizer gate bias)
     - 0.0, 12.2, 7.7
     - -0.1, 10.0, 7.7
     - 0.0, 11.8, 9.4
   * - vcas (cascode gate)
     - -20.4, 20.4, 18.0
     - -7.7, 7.7, 57.7
     - -43.4, 43.4, 34.0
   * - gate (power-stage gate)
     - 0.1, 10.7, 29.9
     - -0.1, 7.4, 33.1
     - 0.0, 13.2, 25.8
   * - vbias_ps (power-stage bias)
     - 0.0, 1.7, 31.1
     - 0.0, 1.1, 34.8
     - 0.0, 1.9, 27.0
   * - gs_gate (gain-stage gate)
     - -0.1, 7.2, 1.6
     - -0.1, 8.5, 1.2
     - -0.2, 5.5, 2.0
   * - vbias_gs (gain-stage bias)
     - -0.1, 0.7, 4.0
     - -0.1, 0.5, 1.6
     - -0.2, 0.9, 20.4

The linearizer drain lifts by 260 to 470 mV and settles in 2.8 ns. The cascode gate falls by 8 to
43 mV, because its diode reference rectifies the carrier that reaches it, and it settles in 18 to
58 ns. The gates of the linearizer and of the power stage take no DC step, but they kick by 11 to
24 mV and come back in 8 to 33 ns, as the charge in their nonlinear gate capacitance follows the
envelope through their 40 kohm and 5 kohm feeds.

Settling alone does not say which node splits the products, so a diagnostic two-tone changed one
node at a time. It is a scratch deck outside the project. It takes the extracted core of each
corner as signoff writes it and drives each tone at the input level of that corner's record
(tt -18.04 dBm, slow_hot -16.87 dBm, slow_cold -18.80 dBm, fast_cold -19.23 dBm, fast_hot_low
-16.24 dBm), at 20 MHz spacing. A held node gets an ideal source at its own operating-point voltage
through 10 ohm and an ideal 200 nH inductor, which is about 10 + j25 ohm at 20 MHz and 3 kohm at
the carrier, so its source resistance at the envelope rate is low and its RF load is not. The
linearizer drain is never held (a DC hold there would turn its expansion into compression), so its
self-bias is made faster instead by a smaller C_block. The table gives the split and, in brackets,
the worse product, both in dB and dBc.

.. list-table::
   :header-rows: 1

   * - Node held, or change
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot_low
   * - none (the circuit as drawn)
     - 8.7 (-38.2)
     - 6.8 (-35.8)
     - 2.2 (-32.4)
     - 6.1 (-31.3)
     - 7.2 (-34.3)
   * - linearizer disabled
     - 0.6 (-26.3)
     - 1.2 (-28.2)
     - 1.0 (-27.1)
     - 0.3 (-24.3)
     - 0.5 (-26.6)
   * - cascode gate (vcas)
     - 10.9 (-38.5)
     - 7.2 (-36.1)
     - 2.3 (-32.8)
     - 6.9 (-31.6)
     - 7.1 (-34.4)
   * - power-stage bias (vbias_ps)
     - 9.3 (-38.2)
     - 7.3 (-35.8)
     - 2.3 (-32.5)
     - 6.2 (-31.4)
     - 7.2 (-34.3)
   * - power-stage gate (gate)
     - 20.4 (-41.4)
     - 6.4 (-38.3)
     - 1.8 (-34.4)
     - 4.8 (-32.4)
     - 4.5 (-35.1)
   * - linearizer gate (lin_gate)
     - 1.4 (-40.9)
     - 5.9 (-35.4)
     - 2.1 (-31.7)
     - 4.4 (-29.9)
     - 5.2 (-33.4)
   * - linearizer gate bias (gbias)
     - 9.5 (-38.3)
     - 6.8 (-35.8)
     - 2.2 (-32.3)
     - 5.9 (-31.2)
     - 6.8 (-34.2)
   * - gain-stage bias (vbias_gs)
     - 8.7 (-38.2)
     - 6.8 (-35.8)
     - 2.2 (-32.4)
     - 6.1 (-31.3)
     - 7.2 (-34.3)
   * - gain-stage gate (gs_gate)
     - 8.7 (-38.2)
     - 6.8 (-35.8)
     - 2.2 (-32.4)
     - 6.2 (-31.3)
     - 7.0 (-34.3)
   * - power-stage drain
     - 8.8 (-38.2)
     - 7.1 (-35.9)
     - 2.2 (-32.5)
     - 6.2 (-31.2)
     - 7.2 (-34.2)
   * - interstage node
     - 3.6 (-38.9)
     - 5.2 (-35.6)
     - 1.7 (-31.9)
     - 5.3 (-30.6)
     - 5.6 (-33.7)
   * - cascode source (mid)
     - 11.3 (-36.6)
     - 5.9 (-35.0)
     - 2.5 (-30.9)
     - 4.8 (-32.1)
     - 7.4 (-34.8)
   * - all seven bias and gate nodes
     - 1.7 (-45.7)
     - 6.4 (-38.0)
     - 1.8 (-33.7)
     - 3.5 (-30.9)
     - 3.2 (-34.3)
   * - C_block 0.45 pF
     - 3.1 (-40.9)
     - 5.8 (-37.0)
     - 1.6 (-33.1)
     - 3.6 (-29.4)
     - 4.7 (-32.7)
   * - C_block 0.225 pF
     - 3.5 (-38.1)
     - 4.8 (-38.5)
     - 1.3 (-33.9)
     - 2.2 (-26.9)
     - 2.8 (-30.1)
   * - all seven, C_block 0.45 pF
     - 21.0 (-43.7)
     - 4.9 (-39.7)
     - 1.1 (-34.6)
     - 2.1 (-29.6)
     - 2.1 (-33.0)
   * - all seven, C_block 0.225 pF
     - 5.5 (-38.0)
     - 4.1 (-41.8)
     - 0.8 (-35.5)
     - 1.3 (-27.7)
     - 1.3 (-30.9)
   * - linearizer gate feed 2 + 2 kohm
     - 7.0 (-40.0)
     - 8.3 (-36.5)
     - 2.4 (-33.0)
     - 6.2 (-32.2)
     - 7.5 (-35.2)
   * - power-stage gate feed 1.5 kohm
     - 14.2 (-39.0)
     - 8.8 (-36.5)
     - 2.6 (-33.3)
     - 6.2 (-32.0)
     - 6.5 (-34.7)

With the linearizer disabled the products lie within 1.2 dB of each other at every corner. The
split therefore belongs to the enabled chain, where the linearizer cancels most of the static IM3
and leaves the memory part in view. No single node carries it at every corner. At tt holding the
linearizer gate takes the split from 8.7 to 1.4 dB, at fast_cold and fast_hot_low holding the
power-stage gate takes it from 6.1 to 4.7 dB and from 7.2 to 4.5 dB, and at slow_hot no held node
brings it under 6.4 dB. A smaller C_block lowers it at every corner. The output tone moves
by up to 1 dB between rows, because a held node also moves the gain, so small differences in the
worse product mean little. At slow_hot the smallest split of any row is 4.1 dB, with every bias
and gate node held by an ideal source and C_block at a quarter. No fix with kit parts at these
nodes can do better than their ideal hold, so the 2 dB target is out of reach at slow_hot in this
architecture, and what is left there is in none of the nodes we tried. At tt the split swings
widely from row to row (1.4 dB with the linearizer gate held, 1.6 dB with every node held, 21 dB
with every node held and C_block halved), because the lower product sits in a deep null, so a
single tt figure says little about a fix.

The first diagnostic runs left out signoff's ngspice settings (``ngbehavior=hsa`` and the others
in the ``.spiceinit`` that ``signoff sim`` writes). Without them the same deck gave -50.4 and
-39.1 dBc at tt where the record has -46.8 and -38.2 dBc, because the setting changes how the kit's
device parameters are read. Every run in the table was made again with signoff's settings, and the
base row matches the records to 0.01 dB. A scratch deck run by hand must carry those settings.

Attempts at the split
~~~~~~~~~~~~~~~~~~~~~

Each attempt is a change of values in the extracted netlist (a drawn resistor's length, a mirror's
unit count) or of C_block, which sits in the schematic interstage, run through the records' own
two-tone search at each corner's OP1dB less 9 dB. The power-stage and linearizer resistors are
drawn, so we tried them this way before any redraw. Each cell gives the split and, in brackets,
the worse product at 20 MHz spacing.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Change
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot_low
   * - none (C_block 0.9 pF)
     - 8.7 (-38.2)
     - 6.8 (-35.8)
     - 2.2 (-32.4)
     - 6.1 (-31.3)
     - 7.2 (-34.3)
   * - 1: C_block 0.45 pF, a faster drain self-bias (Q2)
     - 3.9 (-41.5)
     - 5.7 (-37.0)
     - 1.6 (-33.1)
     - 4.1 (-30.2)
     - 4.4 (-33.3)
   * - 1 with C_block 0.225 pF
     - 7.6 (-40.2)
     - 5.2 (-38.7)
     - 1.4 (-34.0)
     - 2.9 (-29.3)
     - 2.9 (-32.1)
   * - 2: power-stage gate feed 1.5 kohm, its replica and mirror four times (300 uA), a lower
       source resistance at ``gate`` (Q3)
     - 15.3 (-39.2)
     - 8.8 (-36.7)
     - 2.6 (-33.5)
     - 6.0 (-32.0)
     - 6.3 (-34.8)
   * - 2 with C_block 0.45 pF
     - 6.2 (-43.1)
     - 7.6 (-38.0)
     - 2.0 (-34.3)
     - 3.8 (-30.8)
     - 3.9 (-33.7)
   * - 3: attempt 2, the linearizer gate feed 2 + 2 kohm (Q3) and C_block 0.45 pF
     - 0.7 (-45.1)
     - 8.3 (-38.6)
     - 2.0 (-34.6)
     - 3.8 (-31.4)
     - 4.2 (-34.4)
   * - 3 without the power-stage change
     - 0.2 (-42.8)
     - 6.0 (-37.5)
     - 1.6 (-33.4)
     - 4.0 (-30.8)
     - 4.8 (-33.9)

No attempt meets 2 dB at more than two corners, and slow_hot never falls under 5.2 dB. Attempt 1
is the only one that lowers the split at every corner, and it needs no redraw, so it is kept:
C_block is now 0.45 pF (145 ohm at the carrier against the cold FET's 880 ohm). It costs 1.1 dB
and 1.0 dB of the worse product at fast_cold and fast_hot_low and gains 0.7 to 3.3 dB at the
others. At the four corners of the locked table OP1dB moves by 0.16 dB at most, the extension by
0.28 dB and PAE by 0.9 points, and AM-PM at fast_cold rises from 6.8 to 8.8 degrees, still inside
the plan's 10 degrees.
A quarter of C_block gives a smaller split at the fast corners, but -29.3 dBc and 10.1 degrees at
fast_cold. The lower gate-feed resistances (attempts 2 and 3) would redraw the power stage, the
bias cell and the linearizer, and at 2 + 2 kohm the disable switch no longer pulls the linearizer's
gate down against vctrl's source (the disabled OP1dB at tt falls from 10.0 to 8.2 dBm), so the
switch would grow too. They improve the worse product at tt and slow_hot but leave the split at
slow_hot at 6 to 8 dB, so they were not built.

The products on the kept circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make records-two-tone`` and ``make records-two-tone-spacing`` now run at all five corners on the
extracted core with C_block at 0.45 pF (commit 6fbf690, one clone of the project a corner). Each
corner sets its tones from its own compression run, so the 2 MHz tones sit at the same power.

.. list-table::
   :header-rows: 1

   * - Corner
     - OP1dB, tone out
     - 20 MHz: lower / upper
     - split
     - 2 MHz: lower / upper
     - split
   * - tt
     - 13.71, 4.70 dBm
     - -45.4 / -41.5 dBc
     - 3.9 dB
     - -57.3 / -50.0 dBc
     - 7.3 dB
   * - slow_hot
     - 11.72, 2.63 dBm
     - -42.7 / -37.0 dBc
     - 5.7 dB
     - -42.8 / -40.8 dBc
     - 2.0 dB
   * - slow_cold
     - 13.67, 4.66 dBm
     - -34.7 / -33.1 dBc
     - 1.6 dB
     - -36.2 / -35.6 dBc
     - 0.6 dB
   * - fast_cold
     - 14.05, 5.02 dBm
     - -30.2 / -34.3 dBc
     - 4.1 dB
     - -32.0 / -32.5 dBc
     - 0.5 dB
   * - fast_hot_low
     - 11.45, 2.44 dBm
     - -33.3 / -37.7 dBc
     - 4.4 dB
     - -34.9 / -35.5 dBc
     - 0.6 dB

The split meets 2 dB at 20 MHz at slow_cold only, and at 2 MHz everywhere but tt, where both
products are 50 dB or more below the tones and a small memory term swings the deeper one. The worse
product at 20 MHz is -30.2 dBc at fast_cold, 2.2 dB inside the -28 dBc of the imd3 row. Both
split targets stay in ``signoff/pending`` with these figures. The worse product at 2 MHz is better
than at 20 MHz by 1.6 to 8.5 dB, so part of the 20 MHz IMD3 is memory that costs the transistors
themselves. With C_block at 0.9 pF the same search at 2 MHz (scratch, on the extracted netlist)
gave splits of 4.2, 2.0, 0.6, 0.7 and 0.9 dB in the order of the table, with worse products of
-44.3, -39.6, -35.1, -33.8 and -36.6 dBc. At 2 MHz the smaller C_block therefore gains 5.7 dB at tt
and costs 1.7 to 1.8 dB at the fast corners.

Envelope memory in the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The circuit attempts left memory in the chain, so the model now carries a first-order memory term
beside its two static sections (``model/pa_model.py``, ``EnvelopeMemory``). A state z follows the
envelope power p = \|x\|^2 at the cascade input through tau dz/dt = p - z, and the output becomes
y = G(\|x\|) x (1 + c (z - p)) with a complex c. In steady CW z equals p, so OP1dB, AM-PM and the
agreement with the chain's ramp are those of the static cascade. For two tones the model computes
z over one beat period as Z = P / (1 + j omega tau) at each envelope harmonic, so the products
depend on the spacing and can split.

tau and c come from a block bench at every corner, ``bench/model_envelope.sp``, run by the model
bench through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. The chain's carrier steps at 40 ns,
with a 1 ns edge, from -30 dBm to the two-tone envelope peak of the static model (twice its tone
EMF). After the step the complex gain follows g(t) = g_final (1 + c dp exp(-t / tau)), where dp is
the step in envelope power, and the fit starts 8 ns after the step, because the networks' own RF
transient (about 0.6 ns) and the linearizer drain's self-bias are still moving before that. A fit
that finds no settling, settles too late or leaves more than 5 % of the deviation fails the bench.
The imd3 row uses the memory at 20 MHz. ``make records-model`` (commit 6fbf690, extracted core)
gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - tau, c
     - 20 MHz: lower / upper, own tones
     - 2 MHz: lower / upper
     - Static model
     - Model at the transistor tone
     - Worse transistor product
     - Model less worse product
   * - tt
     - 11.4 ns, 0.95 at 1.9 deg
     - -38.0 / -39.8 dBc
     - -41.6 / -42.7 dBc
     - -42.6 dBc
     - -37.2 dBc
     - -41.5 dBc (upper)
     - +4.3 dB (listed)
   * - slow_hot
     - 13.6 ns, 0.62 at 6.1 deg
     - -39.7 / -40.3 dBc
     - -44.0 / -44.7 dBc
     - -45.0 dBc
     - -39.8 dBc
     - -37.0 dBc (upper)
     - -2.8 dB (listed)
   * - slow_cold
     - 12.4 ns, 1.18 at 5.0 deg
     - -33.6 / -33.8 dBc
     - -35.7 / -35.9 dBc
     - -36.0 dBc
     - -33.1 dBc
     - -33.1 dBc (upper)
     - +0.0 dB
   * - fast_cold
     - 7.6 ns, 0.88 at 6.4 deg
     - -31.8 / -32.8 dBc
     - -32.5 / -32.7 dBc
     - -32.7 dBc
     - -30.6 dBc
     - -30.2 dBc (lower)
     - -0.4 dB
   * - fast_hot_low
     - 8.7 ns, 0.37 at 10.3 deg
     - -34.8 / -36.4 dBc
     - -35.7 / -36.0 dBc
     - -35.9 dBc
     - -34.4 dBc
     - -33.3 dBc (lower)
     - -1.1 dB

c is in 1/V^2 of source EMF. The model now lies within 1.5 dB of the worse transistor product at
slow_cold, fast_cold and fast_hot_low, so those model_vs_two_tone rows leave ``signoff/pending``.
It misses at tt, where it is 4.3 dB pessimistic, and at slow_hot, where it is 2.8 dB optimistic
(against 9.3 dB for the static model at C_block 0.9 pF). The term does not hold the split. The one
tau is that of the slow bias nodes (7.6 to 13.6 ns), c comes out nearly real, and so the memory
raises both products and splits them by only 0.2 to 1.8 dB. The model's worse product is the lower
one at every corner, while the transistors' is the upper one at tt, slow_hot and slow_cold. The
passes at slow_cold rest on the level of the worse product and not on its side. The imd3 row now
reads -31.8 dBc at fast_cold, against -33.5 dBc for the static model.

We tried one term for each node that the diagnostics found (lin_drain, lin_gate, gate, vcas), each
with its tau and deviation fitted from that node's own level in the step record and its gain
sensitivity from short CW runs with a few microamps injected into the node. It did no better. The
lin_drain term came to dominate, because its whole self-bias lift (370 to 740 mV) counted as memory
while its sensitivity was measured over a few millivolts, and at tt the gap grew to +6.2 dB with
the lower product still the worse one. It brought slow_hot to -0.5 dB, but at slow_cold the vcas
settling is not one exponential from 8 ns (11 % residual), so the bench failed there. It was not
kept. A memory term that holds the split would need the fast drain term with a sensitivity taken
over its real swing, which the chain's step cannot give, because that term settles inside the
networks' RF transient.

Every cell drawn and the floorplan
----------------------------------

With the gain stage and the supply bypass drawn, every leaf cell of ``signoff/pa_driver.toml`` is
extracted, and ``spec/values.csv`` of the sign-off run has no row on a schematic netlist. The
floorplan places the five cells in their two ground groups and draws the runs between them, and
those runs enter the chain's netlist for every row.

The gain stage
~~~~~~~~~~~~~~

``layout/gain_stage.tcl`` draws the 100 um nfet_g5v0d10v5 as one 20-finger generator instance
with its gate contacts on top. The 11 source strips run down on metal1 to a vss bar over the bottom
of the thick-oxide tap ring, and the 10 drain strips go up to one 1.2 um metal2 strap across the
middle of the fingers, which leaves the cell on its right edge. The strap is sized for 3 mA
average at 2.8 mA/um and about 3.7 mA rms at 6.1 mA/um (metal2 at 90 C in the tech LEF). The
3.7 mA rms is a hand figure. The 1 kohm feed (res_high_po 0.69 by 1.0 um) sits at the left end
of the gate bar, and its lower head is the ``bias`` port. The cell is 23.6 by 9.5 um.

``signoff/gain_stage.toml`` holds the drain capacitance at 2.44 GHz (Im(Y)/omega with the gate on
an AC ground, biased from a 2.5 um replica at 50 uA, ``bench/gain_stage_drain.sp``) between 50
and 64 fF. The upper limit is the schematic with its 25 fF wire-load estimate, and the lower one
sits under every correct drawing and over a copy with four fingers missing.

.. list-table:: gain stage drain, fF (``signoff sim``, the schematic with its estimated wire loads and the drawn cell)
   :header-rows: 1

   * - Corner
     - Drain, schematic
     - Drain, extracted
     - Gate to drain, schematic
     - Gate to drain, extracted
   * - tt
     - 62.85
     - 54.18
     - 28.67
     - 33.26
   * - slow_hot
     - 63.49
     - 54.80
     - 27.58
     - 32.18
   * - slow_cold
     - 63.32
     - 54.55
     - 27.59
     - 32.19
   * - fast_cold
     - 62.27
     - 53.63
     - 29.88
     - 34.46

Magic finds 12.0 fF of wiring from the drain to vss and 4.6 fF from the drain to the gate, most of
it where the strap crosses the gates. Two scratch copies, not kept, checked the window: a 4.8 um
strap reaching 30 um past the ring gave 64.3 to 65.5 fF and failed at every corner, and 16 fingers
gave 43.4 fF at tt (LVS fails that one too). Metal over field adds only about 0.034 fF/um2, so a
long narrow strap of 40 um would still pass by about 4 fF (a hand estimate).

The supply bypass
~~~~~~~~~~~~~~~~~

``layout/supply_bypass.tcl`` draws seven columns of 30 um MIM units, 17 on the ground sheet at the
bottom and 49 on the damping sheet above, with the 25 res_high_po units (5.73 by 0.51 um) in one
row in the channel between them. Each leg's bottom plates are one metal3 sheet, split along the
middle of the resistor row, and each column's top plates join one metal4 stripe that runs down to
the supply strap. The ground strap (metal3) and the supply strap (metal4) run the width of the
cell along its bottom edge, 4 um wide. The drain choke carries about 25 mA peak at OP1dB, 17.7 mA
rms, which needs 1.2 um at 14.9 mA/um. The cell is 229 by 329 um and has no substrate tap.

``signoff/supply_bypass.toml`` holds the real part of the cell's impedance at 0.55 GHz between
1.63 and 2.43 ohm at every corner, 20 % either side of the schematic's 2.03 ohm at tt
(``bench/supply_bypass_impedance.sp``). Every corner of the schematic and of the drawing lies
inside, and units twice as long leave the band only at slow_hot, so the row holds at every corner.

.. list-table:: supply bypass, ohm (``signoff sim``, schematic and drawn cell)
   :header-rows: 1

   * - Corner
     - Real part at 0.55 GHz, schematic
     - Real part at 0.55 GHz, extracted
     - \|Z\| at 2.44 GHz, schematic
     - \|Z\| at 2.44 GHz, extracted
   * - tt
     - 2.030
     - 1.978
     - 1.757
     - 1.658
   * - slow_hot
     - 2.189
     - 2.121
     - 1.667
     - 1.572
   * - slow_cold
     - 2.148
     - 2.084
     - 1.658
     - 1.565
   * - fast_cold
     - 1.812
     - 1.774
     - 1.802
     - 1.707

Magic puts 4.22 pF between damp and supply on top of the MIM devices, about 79 fF a unit, which
looks like the plate overlap counted once more as metal3 to metal4 wiring. We did not check that
further. It adds about 5 % to the damping leg, which the cell's row and the supply impedance rows
see, and both are met with it.

The floorplan and its runs
~~~~~~~~~~~~~~~~~~~~~~~~~~

``layout/floorplan.tcl`` reads the GDS of the five cells and places them in two groups whose
centres are 800 um apart. The gain stage, the linearizer and the bias sit within 86.2 um of the
vss centre (their outlines, which hold their tap rings), the power stage within 78.4 um of the
vss_ps centre, and the two supply bypasses, which have no tap, beside their groups. The script
labels the IP pins on the cells' own ports, draws the runs in a cell of their own, and writes
``build/layout/floorplan_groups.txt`` with each group's radius. C_dc sits beside the power stage,
so the long run is on ``interstage`` and only 20 um of run is left on ``gate``.

.. list-table:: runs of the floorplan (``spice/floorplan_runs.spice``, written by ``make layout``)
   :header-rows: 1

   * - Run
     - From, to
     - Metal, width, length
     - L, R
     - C (Magic)
   * - interstage
     - gain-stage drain, C_dc beside the power stage
     - metal5, 6 um, 626 um
     - 0.71 nH, 3.0 ohm
     - 74.3 fF
   * - gate
     - C_dc, the power stage's gate comb
     - metal4, 2 um, 20 um
     - 13 pH, 0.47 ohm
     - 2.3 fF
   * - drain
     - drain strap, output network
     - metal5, 10 um, 59 um
     - 33 pH, 0.17 ohm
     - 11.9 fF
   * - trap_return
     - trap capacitor, the power stage's guard ring
     - metal4, 2 um, 50 um
     - 41 pH, 1.2 ohm
     - 5.1 fF
   * - vbias_ps
     - bias cell, the power stage's gate feed
     - metal3, 0.6 um, 744 um
     - 1.11 nH, 58 ohm
     - 67.2 fF
   * - vcas
     - bias cell, the power stage's cascode gate feed
     - metal3, 0.6 um, 853 um
     - 1.29 nH, 67 ohm
     - 77.2 fF

Each run is a subcircuit of L in series with R and half its C at each end, to the ground of that
end. L comes from the straight-conductor formula of ``bench/package.spice`` with the strip's
geometric mean radius, 0.2235 (w + t), R from the sheet resistance of Magic's extraction table,
and C from Magic's extraction of the runs cell alone, so that no cell's own wiring is counted
twice. ``layout/floorplan_runs.py`` writes the file into ``build/floorplan``, the committed copy
in ``spice/`` is what the benches include, and the ``rebuilt`` check of ``signoff run`` holds the
two equal. The runs enter ``interstage``, ``output_match`` and ``pa_driver`` (the bias lines), so
every bench and record that instances those gets them, the model's block benches included.

``make records-floorplan-drc`` runs the kit's KLayout deck (feol, beol and offgrid, one thread)
over the whole floorplan with every cell in place (``records/results/floorplan_drc.txt``). Magic
writes its low-tap-density marker (81/14) over a top cell larger than 500 um, 250 um in from the
edge. Here it covers only the empty field between the groups, where there is no diffusion, so no
latch-up rule is relaxed on a device.

Retuning for the runs
~~~~~~~~~~~~~~~~~~~~~

The runs first went in with the tank as it was. At tt (extracted core, the supply bypass still a
schematic) the extension fell from 3.54 to 2.66 dB, AM-PM rose from 0.7 to 2.8 degrees and the
gain fell by 1.4 dB. The interstage run's inductance sits in series with C_dc, so ``gate`` takes a
larger share of the interstage swing and the power stage compresses earlier against the linearizer
(review case D5). Its 37 fF at the gain-stage end is about 7 % of the tank. We kept the branch's
reactance first, with C_dc 0.55 pF (16.45 um) in place of 0.6 pF, so that 0.55 pF and 0.72 nH
together have the reactance of 0.6 pF alone at 2.44 GHz, then moved L_load. Each row below is one
``signoff sim signoff/pa_driver.toml sparams compression`` run in a scratch copy.

.. list-table:: retuning at tt (extracted core, supply bypass as schematic)
   :header-rows: 1

   * - C_dc, L_load
     - Gain (dB)
     - OP1dB (dBm)
     - Extension (dB)
     - PAE (%)
     - AM-PM (deg)
   * - 0.6 pF, 7.8 nH (no retune)
     - 20.55
     - 13.38
     - 2.66
     - 27.5
     - 2.81
   * - 0.55 pF, 7.8 nH
     - 20.56
     - 13.45
     - 3.13
     - 27.9
     - 2.46
   * - 0.55 pF, 7.5 nH
     - 20.85
     - 13.49
     - 3.25
     - 28.1
     - 1.90
   * - 0.55 pF, 7.3 nH
     - 21.03
     - 13.51
     - 3.33
     - 28.3
     - 1.48
   * - 0.55 pF, 7.1 nH
     - 21.21
     - 13.52
     - 3.38
     - 28.3
     - 1.00
   * - 0.6 pF, 7.1 nH
     - 21.29
     - 13.50
     - 2.94
     - 28.1
     - 1.64
   * - 0.55 pF, 6.9 nH (kept)
     - 21.36
     - 13.53
     - 3.40
     - 28.4
     - 0.48
   * - 0.55 pF, 6.7 nH
     - 21.49
     - 13.51
     - 3.40
     - 28.4
     - 0.80

6.9 nH puts the AM-PM minimum at tt, as 7.8 nH did before the runs. The same copy gave OP1dB of
11.59, 13.46 and 13.92 dBm at slow_hot, slow_cold and fast_cold, and the sign-off run on the kept
circuit with the bypass drawn is the table at the top of these notes. The 0.6 dB of gain that is
not won back is the run's 3 ohm, which a wider run would lower at the cost of more capacitance on
the tank.

The substrate bound from the drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bound of "Substrate between the grounds" now takes its radii from the floorplan: 86.2 um for
the vss group and 78.3 um for the power stage, 800 um apart, so R1 = R2 = 400 um. With 1 ohm cm and
2.2 kohm/sq the vss group gives 14.0 ohm and the power stage 15.8 ohm, so the drawn floorplan puts
29.8 ohm or more between the grounds. The datasheet's rule (within 100 um and 80 um) gives 27 ohm,
and the package bench keeps 27 ohm, the rule's bound and the lower of the two, so a floorplan that
only just keeps the rule is still covered.

Two tones and the model on the drawn chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make records-two-tone``, ``make records-two-tone-spacing`` and ``make records-model`` ran on the
drawn chain (commit 757e13b, one clone for each corner). Each corner sets its tones from its own
compression run.

.. list-table:: transistor two-tone and the model, extracted, commit 757e13b
   :header-rows: 1

   * - Corner
     - OP1dB, tone out
     - 20 MHz: lower / upper
     - 2 MHz: lower / upper
     - Model at the transistor tone
     - Model less worse product
   * - tt
     - 13.53, 4.51 dBm
     - -39.5 / -39.3 dBc
     - -46.1 / -45.6 dBc
     - -36.7 dBc
     - +2.6 dB (listed)
   * - slow_hot
     - 11.59, 2.49 dBm
     - -41.2 / -37.8 dBc
     - -44.3 / -42.6 dBc
     - -40.0 dBc
     - -2.2 dB (listed)
   * - slow_cold
     - 13.46, 4.44 dBm
     - -34.2 / -33.3 dBc
     - -36.2 / -35.9 dBc
     - -33.6 dBc
     - -0.3 dB
   * - fast_cold
     - 13.92, 4.89 dBm
     - -32.5 / -37.3 dBc
     - -34.8 / -35.4 dBc
     - -31.2 dBc
     - +1.3 dB
   * - fast_hot_low
     - 11.35, 2.34 dBm
     - -35.2 / -41.6 dBc
     - -37.5 / -38.3 dBc
     - -34.8 dBc
     - +0.4 dB

The worse product is -32.5 dBc at fast_cold, the worst corner, against -30.2 dBc before the last
cells were drawn. At 20 MHz the products split by 0.1 (tt), 3.4 (slow_hot), 0.9 (slow_cold), 4.8
(fast_cold) and 6.4 dB (fast_hot_low), so ``product_split:20mhz`` stays listed. At 2 MHz they split
by 0.3 to 1.7 dB at every corner, within the 2 dB target, and ``product_split:2mhz`` has left
``signoff/pending``. We did not trace why the drawn chain splits less at 2 MHz (7.3 dB at tt before),
and the tt products there are 45 dB or more below the tones, where a small change in one of them
moves the split a lot. The model's memory term has tau of 7.5 to 13.3 ns. It is within 1.5 dB of
the worse product at slow_cold, fast_cold and fast_hot_low, and misses at tt (2.6 dB pessimistic)
and slow_hot (2.2 dB optimistic), both closer than before (4.3 and 2.8 dB). Its agreement with the
chain's ramp is 0.03 to 0.26 dB over the five corners, and at the two-tone peak at tt it is 0.11 dB
and 1.4 degrees, still over the plan's 0.1 dB and 0.5 degree.

The package on the drawn chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make records-package-substrate`` and ``make records-package-bonds`` ran again on the drawn chain
(commit 757e13b, one clone of the project for each corner, ``records/results/package.txt``).

.. list-table:: lowest K in the package (extracted, commit 757e13b)
   :header-rows: 1

   * - Bonds a ground pin, substrate
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot_low
   * - two, 1 ohm
     - 0.66
     - 0.80
     - 0.28
     - 0.58
     - 1.43
   * - two, 3 ohm
     - 0.65
     - 0.74
     - 0.23
     - 0.60
     - 1.52
   * - two, 5 ohm
     - 0.80
     - 0.89
     - 0.33
     - 0.76
     - 1.81
   * - two, 7 ohm
     - 1.05
     - 1.14
     - 0.50
     - 0.98
     - 2.20
   * - two, 10 ohm
     - 1.48
     - 1.62
     - 0.82
     - 1.39
     - 2.89
   * - two, 27 ohm
     - 3.77
     - 4.23
     - 2.52
     - 3.36
     - 6.32
   * - one, 1 ohm
     - 0.27
     - 0.37
     - -0.03
     - 0.21
     - 0.85
   * - one, 27 ohm
     - 1.37
     - 1.40
     - 0.66
     - 1.37
     - 2.99
   * - three, 1 ohm
     - 0.98
     - 1.16
     - 0.52
     - 0.87
     - 1.90
   * - three, 27 ohm
     - 5.05
     - 6.33
     - 3.93
     - 3.88
     - 7.25

Against the chain with only the core drawn, K at 27 ohm moved by 0.2 at most, and at 1 ohm it
rose by 0.1 to 0.2, with a little less gain in the band (21.8 against 22.3 dB at tt in the
package).
One bond a ground pin still fails at slow_cold (0.66), so the datasheet keeps two or more.
``make records-power-up`` on the same netlist gives a thin-oxide stress of 0.85 V at fast_cold.

Package variants
~~~~~~~~~~~~~~~~

A user can meet package variations that the sign-off package does not have, and two of them
together had broken K before any was recorded. ``bench/package.spice`` therefore carries one
parameter for each, and each default is the package of the rows, so the rows' figures did not move
when they went in (the tt line of ``package`` was the same to the last digit).

- Supply pins side by side. The 1 nH supply bond is a 25 um gold wire of 1.18 mm, because
  2e-7 x 1.18e-3 x (ln 189 - 1) is 1.00 nH. Two such bonds at 125 um couple with k = 0.48, and at
  100 um with 0.53.
- Ground pins side by side. The nearest vss and vss_ps bonds couple with the ground bonds' own
  k_next, 0.38 at 125 um and 0.43 at 100 um.
- A bond pitch of 100 um, which moves every k.
- A conductive die attach. The back of the die is then the paddle, where the downbonds land. We
  bound the spreading resistance from each tap group to it the same way as the resistance between
  the grounds. The radial field from the group's half-ball of radius r out to a half-sphere of the
  die thickness t, with the paddle's potential beyond it, is an admissible trial field, because
  every point of the back of the die lies at t or more from the centre, so
  R >= 1 / (2 pi g) ln[ t (sigma r + g) / (r (sigma t + g)) ]. With t = 250 um, g = 1/(2.2 kohm)
  and the drawn radii (86.2 and 78.3 um) that is 11.7 and 13.4 ohm at 1 ohm cm and 89.8 and
  101.8 ohm at 10 ohm cm. A thinner die gives less. The bench computes it from the resistivity.
- 15 ohm between the grounds, for a floorplan that keeps its taps less far apart.

``make records-package-variants`` ran each variation alone and every pair at five corners
(extracted, commit 757e13b, ``records/results/package_variants.txt``). The lowest K is at slow_cold
in every case, in or near the band with vctrl at 0 V, and the largest \|Delta\| stays between 0.907
and 0.916.

.. list-table:: lowest K in the package, each variation alone and in pairs (extracted, commit 757e13b)
   :header-rows: 1

   * - Variation
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot_low
   * - as signed off
     - 3.77
     - 4.23
     - 2.52
     - 3.36
     - 6.32
   * - supply pins side by side
     - 2.34
     - 2.48
     - 1.20
     - 2.33
     - 4.81
   * - ground pins side by side
     - 3.77
     - 4.05
     - 2.19
     - 3.05
     - 5.85
   * - 100 um pitch
     - 3.45
     - 3.84
     - 2.27
     - 3.15
     - 5.98
   * - attach, 1 ohm cm
     - 4.45
     - 4.99
     - 2.77
     - 4.02
     - 7.90
   * - attach, 10 ohm cm
     - 3.81
     - 4.29
     - 2.52
     - 3.46
     - 6.55
   * - 15 ohm
     - 2.24
     - 2.46
     - 1.38
     - 2.07
     - 4.08
   * - supply and ground pins side by side
     - 1.38
     - 1.51
     - 0.61
     - 1.35
     - 3.01
   * - supply pins, 100 um pitch
     - 1.79
     - 1.90
     - 0.83
     - 1.79
     - 3.87
   * - supply pins, attach 1 / 10 ohm cm
     - 2.43 / 2.33
     - 2.57 / 2.47
     - 1.15 / 1.19
     - 2.49 / 2.33
     - 5.28 / 4.84
   * - supply pins, 15 ohm
     - 1.55
     - 1.69
     - 0.74
     - 1.50
     - 3.30
   * - ground pins, 100 um pitch
     - 3.10
     - 3.34
     - 1.73
     - 2.94
     - 5.67
   * - ground pins, attach 1 / 10 ohm cm
     - 4.28 / 3.81
     - 4.48 / 4.10
     - 2.30 / 2.18
     - 4.38 / 3.21
     - 8.72 / 6.20
   * - ground pins, 15 ohm
     - 2.25
     - 2.50
     - 1.26
     - 2.10
     - 4.37
   * - 100 um pitch, attach 1 / 10 ohm cm
     - 4.10 / 3.48
     - 4.56 / 3.90
     - 2.48 / 2.27
     - 3.74 / 3.19
     - 7.46 / 6.10
   * - 100 um pitch, 15 ohm
     - 2.02
     - 2.21
     - 1.21
     - 1.89
     - 3.77
   * - attach 1 / 10 ohm cm, 15 ohm
     - 2.63 / 2.26
     - 2.86 / 2.49
     - 1.47 / 1.37
     - 2.45 / 2.09
     - 5.05 / 4.16

The supply pins side by side are the one variation that matters. Alone they leave 1.20 at
slow_cold, and with the ground pins side by side, a 100 um pitch or 15 ohm between the grounds K
falls to 0.61, 0.83 and 0.74. The mutual inductance couples the two supply loops, and the vdd_ps
bond carries about a fifth of the load current (below).
Every other variation and pair keeps 1.21 or more. A conductive attach raises K, because it lowers
each ground's impedance to the board without joining the grounds on the die. The datasheet
therefore asks for the supply pins apart and allows the rest, each rule with this run. The supply
impedance rows hold in every case at tt (the peak at vdd falls to 4.3 to 4.5 ohm with the supply
pins side by side).

The first run of this target, on the chain with only the core drawn (commit f2a341f, fixed attach
resistances for tap radii of 100 and 80 um), gave 0.99 at slow_cold for the supply pins alone and
0.47 with the ground pins side by side, against K 0.68 quoted for that pair from a run while
designing whose k we did not keep. The drawn chain holds more, as it does at 1 ohm.

Where the vss share of the load current flows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the grounds 1 Mohm apart, 7 to 12 % of the load current still returned through the vss bonds,
and its path was not traced. ``records/ground_paths.sp`` holds a diagnostic copy of the top level
with a 0 V source in every block's ground lead, in each run's ground leads and in the runs from the
vss group into the power stage. ``make records-ground-paths`` runs one AC point at 2.44 GHz in the
package with the grounds 1 Mohm apart (extracted, commit 757e13b). Each current is a share of the
load current, and the leads balance their bonds to 2e-12.

.. list-table:: share of the load current at 2.44 GHz, grounds 1 Mohm apart (extracted)
   :header-rows: 1

   * - Path
     - tt
     - slow_cold
     - fast_cold
   * - vss bonds
     - 0.124
     - 0.139
     - 0.088
   * - vss_ps bonds
     - 0.617
     - 0.646
     - 0.627
   * - vdd_ps bond
     - 0.210
     - 0.203
     - 0.222
   * - vdd bond
     - 0.023
     - 0.022
     - 0.018
   * - rf_in source return
     - 0.084
     - 0.068
     - 0.074
   * - ``gate`` run into the power stage
     - 0.167
     - 0.156
     - 0.138
   * - vdd bypass, vss lead
     - 0.257
     - 0.214
     - 0.238
   * - input match, vss lead
     - 0.113
     - 0.087
     - 0.103
   * - gain stage, vss lead
     - 0.090
     - 0.079
     - 0.101
   * - linearizer, vss lead
     - 0.043
     - 0.034
     - 0.049
   * - phase network, vss lead
     - 0.037
     - 0.052
     - 0.021
   * - bias, vss lead
     - 0.008
     - 0.006
     - 0.009

The current in the vss bonds is the power stage's gate current, not its output current. The
``gate`` run carries 14 to 17 % of the load current from the vss group into the power stage,
through C_dc. The power stage returns it to vss_ps, and with the grounds apart its only way back to
the vss group is through the board: out of the vss_ps bonds and in through the vss bonds, the rf_in
source and the vdd bond (in phase 0.124, 0.048 and 0.009 at tt, against 0.161 in the ``gate`` run
and 0.008 in the bias lines). The rest crosses through leads that the deck balances but does not
print, such as the interstage run's capacitance to vss_ps at the C_dc end. On the die it flows
from the vss bonds into the vdd bypass (26 % at tt), through vdd and L_load to ``interstage``, and
back through C_dc to ``gate``. The output current itself returns through the vss_ps bonds (62 to
65 %) and the vdd_ps bond (20 to 22 %). So a larger substrate resistance cannot take this part out
of the vss bonds. Only a gate drive that returns on the die could, which the differential version
gives.

Release
~~~~~~~

``signoff run signoff/NAME.toml --release`` ran on every configuration at commit 734930a and each
ended in SIGNOFF PASS (pa_driver in 840 s on eight cores, the five cell configurations in 9 to
53 s). The pa_driver figures equal those of the run at 757e13b. What stays in ``signoff/pending``
is out of reach after three recorded attempts each: the model against the transistor two-tone at
tt and slow_hot, the product split at 20 MHz and the model's error at the two-tone peak.

The differential version
------------------------

``pa_driver_diff`` is two halves of the single-ended chain from the same drawn cells, on coupled
loads, with its own floorplan. This section follows the order in which it was built: the
single-ended top level first, then the cascode feed, the pair, the floorplan and the chain.

Loads and runs at each version's top level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

L_load and the drain choke moved out of ``interstage`` and ``output_match`` into ``pa_driver``,
and so did every floorplan run, so that the networks hold only what both versions share. C_dc's
side is a parameter of ``interstage`` with the single-ended 16.45 um as its default. The model's
block benches, the linearizer-loss and ground-path records and the load-pull wire the same parts
themselves. The load-pull's ideal network lost its own 200 nH feed, because the choke is now at
the top level, and its branch is worked out with the choke's admittance beside the traps.

``make`` ran at 35f14d1 and after the move (13e52fa) on the extracted chain at tt. All 84
figures of the five tt benches agree to the printed digit except the model's phase error,
2.4911 against 2.4912 degrees.

The cascode gate's own feed
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``power_stage`` has a 150.4 ohm res_high_po (5.73 by 1.37 um, tt in ngspice) between its vcas
port and the cascode gate, drawn under the bypass units, so that no vcas line can join the two
halves' cascode gates into one node (review case D9). The vcas port is now a metal2 strip 0.6 um
past the ring. The cell passes DRC, LVS and its row (cascode gate swing 0.221, 0.215, 0.193 and
0.247 at tt, slow_hot, slow_cold and fast_cold). On the single-ended chain OP1dB at slow_hot moved
from 11.585 to 11.596 dBm and K at tt from 17.357 to 17.329 (``signoff sim`` on the extracted
chain, against an export of 35f14d1). The full run of the single-ended rows is in the table
below.

The gate node is also the cell's ``cascode_gate`` port, so that each version can bypass it at its
own top level. The single-ended chain leaves it alone.

The inductor pair
~~~~~~~~~~~~~~~~~

``spice/inductor_pair.spice`` is two inductors with a K element and the tap as a port. Each half
carries 2 pi f0 L (1 + k) / 10, so the differential inductance keeps Q = 10.
``tests/test_inductor_pair.py`` runs it in ngspice at 2.44 GHz: Q 10.0 in antiphase, L (1 + k) a
side in antiphase, L (1 - k) in phase, and L (1 - k) in antiphase with the dot reversed.

The differential floorplan
~~~~~~~~~~~~~~~~~~~~~~~~~~

``layout/floorplan_diff.tcl`` places half P above the axis and half N as its mirror image. The
power stages abut across the axis, 4 um apart on one 150 um metal3 source strap, with the vss_ps
pin at its middle. Each gain stage sits 44 um west of its power stage's gate, so the interstage run
is 18 um of metal5 (7.6 pH, 3.6 fF). The bias cell, with its vss bus along the axis, and the two
supply bypasses sit on the axis. Landing points come from the cells' port labels, and the script
stops if the halves do not mirror exactly. ``layout/floorplan_runs.py --differential`` writes the
runs and straps. The halves' parallel runs are pairs with a K element from the package bench's
wire_m formula (interstage k 0.21, gate 0.13, vbias_gs 0.11, vbias_ps 0.04, vcas 0.09), and the
straps carry a flat strip's L and R.

.. list-table:: Straps of the differential floorplan
   :header-rows: 1

   * - Strap
     - Drawn
     - L
     - R
   * - vss_gain_p, _n
     - metal1, 2 by 5.8 um
     - 2.6 pH
     - 0.36 ohm
   * - vss_lin_p, _n
     - metal1, 1 by 36.9 um
     - 33 pH
     - 4.6 ohm
   * - vss_bias
     - metal1, 3 by 48.7 um
     - 38 pH
     - 2.0 ohm
   * - vss_ps_p, _n
     - metal3, 150 by 2 um
     - 0.03 pH
     - 0.6 mohm

The source strap within each power stage cell is extracted for capacitance only, so its own
inductance is not in any netlist. The group centres are 175 um apart, so the substrate between the
two grounds is far under the single-ended 27 ohm bound. The rows hold at 1 ohm, which stands in for
it, and the substrate was not worked out for this floorplan.

Three faults were found in the floorplans while drawing:

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The single-ended floorplan's vbias_ps run was open at the power stage, its metal3 crossing
       the gate feed's metal1 head without vias (connectivity read with KLayout).
     - The landings table landed that run only at the bias end.
     - A metal1-to-metal3 stack at the feed's head. DRC 0 items, the run's C 33.59 to 33.65 fF.
   * - ``make layout`` stopped: the runs' extraction had no vcas nets.
     - The vcas run landed where the power stage's vcas label used to be, under the drain strap,
       and after the feed moved the port it ran into other metal3.
     - The run takes an outer track over the power stage and drops onto the port strip's tip, and
       vcas takes the column west of vbias_ps in each half. It is now 209 and 242 um long.
   * - KLayout's deck found two m1.2 items in the power stages of the differential floorplan.
     - The trap return landed 0.375 um inside the cell's outline, the ring's centre before the
       vcas strip reached 0.6 um past the ring. The landing sat 0.065 um beside the ring.
     - The landing is 0.975 um inside the outline. DRC 0 items.

The chain
~~~~~~~~~

Each half is ``input_match``, ``gain_stage``, ``interstage``, ``linearizer``, ``power_stage`` and
``output_match``, the linearizer's gate driven from the other half (below), with its grounds local (vss_gain, vss_lin, vss_ps) and
joined to the pins through the drawn straps. The bias cell feeds both halves through the paired
bias runs. With the interstage run 18 um long the tank returns to the values of the chain before
the long single-ended run (ac49f4f): 7.8 nH a side in the differential mode (4.588 nH a half at
k 0.7) and C_dc of 0.6 pF (17.3 um).

Common-mode damping
~~~~~~~~~~~~~~~~~~~

The gain-stage pair has k 0.7, which puts its common-mode resonance near 2.4 f0 with the
interstage node, and 15 ohm in its tap (7 units of 5.73 by 0.57 um, 15.0 ohm at tt in ngspice), which drops 89 mV
at the two gain stages' 6 mA (the tap sits at 3.211 V at tt). The drain chokes have k 0.85 and no
tap resistor, because the tap carries both power stages' current. The common-mode gain over
frequency, and the choices that were not built, are in ``make records-diff-common-mode``.

The local cascode bypass (D12)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the feed a half, each cascode gate has only the cell's 4 pF to its own source ground, and
the differential OP1dB at slow_hot falls short. The attempts, each a diagnostic deck (a copy of the
top level in a scratch folder, the extracted cells of 35f14d1, the feed as a 211 or 150 ohm kit
resistor outside the cell, a 1.6 us ramp, one ngspice run each):

.. list-table::
   :header-rows: 1

   * - Cascode bypass a half
     - OP1dB at slow_hot
     - At tt
   * - 4 pF (the cell alone), 211 ohm feed
     - 14.68 dBm
     - not run
   * - 8 pF, 211 ohm feed
     - 15.17 dBm
     - not run
   * - 12 pF, 211 ohm feed
     - 15.34 dBm
     - not run
   * - 8 pF, 150 ohm feed
     - 15.21 dBm
     - 17.31 dBm, PAE 32.0 %
   * - 12 pF, 150 ohm feed
     - 15.39 dBm
     - 17.47 dBm, PAE 32.9 %

The product has 8 pF a half: the cell's 4 pF and 4 pF more at the top level (eight 15.8 um units,
``XCcas_p`` and ``XCcas_n``). On the bench's 580 ns ramp and the drawn cells it gives 15.36 dBm at
slow_hot and 17.17 dBm at tt, and in the package at slow_cold and 1 ohm the common-mode K is 3.42
(``signoff sim``, 63e61fb), and 15.59 dBm at slow_hot once the linearizer gates were cross-driven
(0743391), both on the ramp from -22 dBm, and 15.78 dBm on the ramp from -35 dBm (46749f5). The common mode keeps its margin, so 12 pF would also have been
possible. It was not taken, because the cascode gate's bypass is outside the drawn core and its
connection is not drawn, so we keep it as small as the row allows.

The ramp
~~~~~~~~

The differential ramp runs at about 0.019 dB a carrier cycle against 0.008 dB in the single-ended
bench, because a 1.2 us ramp took 9 min 15 s alone. Halving the rate moved OP1dB by 0.05 dB, the
extension by 0.04 dB and PAE by 0.2 points at tt (from -22 dBm, with the phase networks).

It first ran from -22 to +5 dBm. With the cross-driven gates that start was only about 12 dB below
the input 1-dB point at the cold corners, where the linearizer already expands, so the reference
gain sat above the small-signal gain: 27.21 against \|Sdd21\| of 26.31 dB at slow_cold and 27.61
against 26.66 dB at fast_cold, where the single-ended ramp agrees with \|S21\| within 0.13 dB. OP1dB
was read against a gain that was not small-signal, 0.8 dB low at slow_cold (16.80 against
17.57 dBm) and the extension 1.5 dB low. The ramp now runs from -35 to +2 dBm in 795 ns at the
same rate, and its reference gain agrees with \|Sdd21\| within 0.04 dB at every corner (``signoff
sim``, each corner, at 46749f5). The 1.6 us ramp of the diagnostic decks, from -27 dBm, gave
15.21 dBm at slow_hot where the bench's first ramp gave 15.36 dBm, on a netlist that
differs in the feed's place and the cells' extraction, so part of that 0.15 dB may be the ramp
rate.

The mismatch H2 bench
~~~~~~~~~~~~~~~~~~~~~

Ten samples of the whole ramp would cost ten compression runs, so ``bench/h2_diff.sp`` holds one
drive level for 70 ns after 40 ns of small signal. The level is the nominal chain's input 1-dB
point at tt (-5.89 dBm available on the ramp from -35 dBm, -4.51 dBm with the phase networks),
and the bench prints how far each sample is compressed. Over the ten fixed-seed samples the
compression at that level spans 0.90 to 1.42 dB (0.37 to 1.02 dB with the phase networks), so the
row reads H2 near, not exactly at, each sample's own 1-dB point.

Cross-driven linearizer gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The other half's interstage node already carries the antiphase signal, so one recorded attempt
drove each linearizer gate from it through one MIM and removed both phase networks (four 17.9 nH
inductors). On the chain with the phase networks the gate swings 0.40 dB over its drain at 163
degrees in an AC run at tt, and 0.32 dB at 167 degrees at the input 1-dB point of the ramp. A
first MIM of 1.32 pF was sized for an estimated 38 fF of gate load. The attempt's own AC run
showed about 28 fF, which gives 0.48 dB at 166 degrees (0.41 dB at 170 degrees on the ramp), within
0.1 dB and 3.2 degrees of the phase network, so the value was kept and the tank was not retuned.
``make records-diff-cross`` ran both circuits through ``records/records.toml`` at cbdfdb5, on the
ramp from -22 dBm:

.. list-table::
   :header-rows: 1

   * - Row
     - Corners
     - Phase networks
     - Cross-driven
   * - diff_op1db (dBm)
     - tt / slow_hot / slow_cold / fast_cold
     - 17.17 / 15.36 / 16.92 / 16.86
     - 17.24 / 15.59 / 16.80 / 17.34
   * - diff_extension (dB)
     - tt
     - 3.00
     - 3.44
   * - diff_pae (%)
     - tt
     - 32.0
     - 32.5
   * - diff_harmonics (dBc)
     - tt / slow_hot / slow_cold / fast_cold
     - -44.6 / -46.6 / -45.1 / -41.0
     - -44.4 / -46.5 / -44.4 / -40.4
   * - diff_thin_oxide (V)
     - tt / slow_hot / slow_cold / fast_cold
     - 1.21 / 1.22 / 1.23 / 1.15
     - 1.23 / 1.25 / 1.23 / 1.17
   * - diff_gain (dB)
     - tt / fast_cold
     - 22.46 / 24.84
     - 24.43 / 26.66
   * - diff_rejection (dB)
     - tt / fast_cold
     - 30.18 / 31.29
     - 31.94 / 32.85
   * - diff_stability at 1 / 27 ohm
     - slow_cold
     - 3.42 / 4.99
     - 3.58 / 5.08
   * - diff_stability at 1 / 27 ohm
     - fast_cold
     - 2.57 / 4.76
     - 2.70 / 5.66
   * - diff_quiescent (mW)
     - tt
     - 95.4
     - 95.4

The attempt held every row, so the product took it (commit 0743391). Without the phase network's
load of about 1.4 kohm on each interstage node the gain rises by 2 to 3.5 dB, so the input 1-dB
point falls by 1.9 to 3.6 dB while OP1dB stays within 0.5 dB. The H2 bench's drive moved with it,
from -4.51 to -6.73 dBm. The new MIMs sit outside the drawn core, as the phase networks did.

Rows
~~~~

``signoff run signoff/pa_driver.toml`` at 63e61fb, with the phase networks, met all 29 rows on
the extracted cells and the drawn floorplans' runs (2079 s of spec and 405 s of faults on six
cores shared with other runs), and the reversed-dot fault took the rejection to -2.9 dB at every
corner. After the cross drive was taken (below), every differential bench ran once more at each
of its corners with ``signoff sim`` at 0743391. ``.ci/run`` on a clean clone of 1b21e38 (empty
HOME, CI=true) then ended in SIGNOFF PASS on all six configurations, with the same figures, all
five faults caught and 412 tests passed, in 27 min 15 s on eight cores (the pa_driver rows took
922 s and its faults 424 s). The compression ramp then moved its start to -35 dBm (above), and the
compression and H2 benches ran again at each corner. ``.ci/run`` on a clean clone of 075a6d3 gave
the same figures and ended in SIGNOFF PASS on all six configurations in 27 min 36 s (the
pa_driver rows took 1034 s and its faults 364 s). The differential rows on that circuit, the
compression rows on the new ramp:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - diff_op1db (15 dBm or more)
     - 17.54 dBm
     - 15.78 dBm
     - 17.57 dBm
     - 18.23 dBm
   * - diff_gain (12 dB or more)
     - 24.43 dB
     - 22.49 dB
     - 26.31 dB
     - 26.66 dB
   * - diff_rejection (20 dB or more)
     - 31.94 dB
     - 30.40 dB
     - 29.87 dB
     - 32.85 dB
   * - diff_stability at 1 / 27 ohm (1 or more)
     - 4.05 / 5.34
     - 5.45 / 4.63
     - 3.58 / 5.08
     - 2.70 / 5.66
   * - diff_stability_delta (under 1)
     - 0.860
     - 0.874
     - 0.861
     - 0.881
   * - diff_harmonics (-30 dBc or better)
     - -42.6 dBc
     - -45.6 dBc
     - -44.0 dBc
     - -40.0 dBc
   * - diff_thin_oxide (1.8 V or less)
     - 1.28 V
     - 1.28 V
     - 1.31 V
     - 1.19 V

At tt the extension is 4.17 dB, PAE 33.8 %, the quiescent power 95.4 mW, and the worst of the ten
mismatch samples gives H2 of -88.1 dBc at the differential output. The lowest K is the common
mode's, at fast_cold with 1 ohm between the grounds. The differential mode's K is 5.99 or more in
the package, lowest at fast_cold.

On the single-ended chain the run at 63e61fb moved these figures against the release run at 757e13b:
OP1dB at slow_hot 11.59 to 11.60 dBm, the extension 3.40 to 3.42 dB, PAE 28.4 to 28.5 %, K in the
package 2.52 to 2.53 at slow_cold, \|Delta\| 0.910 to 0.909, IMD3 -32.8 to -32.6 dBc at fast_cold
(model), and the harmonics -32.5 to -32.6 dBc. The gain, the quiescent power, K, the thin-oxide
stress and the supply impedances are unchanged to the printed digit. The moves come from the
cascode feed and the joined vbias_ps run.

Recorded runs
-------------

These runs are make targets (``records/records.mk``), each writing what it printed to
``records/results``. The runs of the table ran on the extracted core with C_block at 0.45 pF
(commits 6fbf690 to 088bad7), at tt unless a corner is named, except the load-pull, which is on the
schematic, and the runs marked 757e13b, which are on the drawn chain with the floorplan's runs. The
two-tone, spacing, crossing and mismatch runs are in the sections above.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Run
     - Result
     - Covers
   * - ``make records-phase-network``
     - Input impedance 627 - j733 ohm at 2.44 GHz, which is 1.48 kohm in parallel with 0.05 pF.
       The output is -0.08 dB and 177.8 degrees from the input.
     - R1
   * - ``make records-envelope-step``
     - For a step from -25 dBm to -7.9 dBm, the linearizer drain moves by 375 mV and settles
       within a tenth in 2.4 ns, and the output settles within 0.1 dB in 7.7 ns. The cascode gate
       falls by 21 mV and settles in 17.6 ns, and the power-stage gate kicks by 11 mV and settles
       in 29.5 ns (every node in "Symmetric products").
     - R3, T1, Q2
   * - ``make records-vctrl-sweep``
     - At vctrl = 1.2 V the linearizer costs 2.9 dB of small-signal gain at tt (22.0 dB against
       24.9 dB disabled), and 18.7 to 24.1 dB is left over the five corners. Each 0.1 V of vctrl
       moves the gain by 0.2 to 0.9 dB.
     - R9
   * - ``make records-lin-disable-open``
     - The open pin sits at 0 V and the gain equals the driven-low copy's within 0.001 dB.
     - R8
   * - ``make records-linearizer-loss``
     - The linearizer's loss at ``gate`` (disabled less enabled) is 2.85 dB at small signal and
       0.64 dB at the input 1-dB point with the gate driven, against 3.66 and 1.18 dB with the
       gate at AC ground. OP1dB extension 3.53 dB against 1.82 dB.
     - what the driven gate buys
   * - ``make records-model``
     - The model beside the transistor two-tone and the chain at five corners (the model, above).
     - S3, M1
   * - ``make records-ramp-rate``
     - At a 3.2 us ramp OP1dB is 13.72 dBm (13.71 dBm at 1.6 us) and the disabled OP1dB is
       10.18 dBm (10.17 dBm).
     - ramp rate
   * - ``make records-load-pull``
     - Best OP1dB 15.18 dBm at tt (75 + j30 ohm) and 13.67 dBm at slow_hot (100 + j30 ohm), on an
       ideal load network (schematic, before the records got the drawn cells).
     - P2
   * - ``make records-power-up``
     - Thin-oxide stress 0.86 V at fast_cold in the package (extracted), in the first package model,
       again with two coupled bonds a ground pin and 27 ohm between the grounds, and again with
       C_block at 0.45 pF. 0.85 V on the drawn chain (757e13b).
     - P4
   * - ``make records-package-substrate``
     - Lowest K with two coupled bonds a ground pin from 1 to 27 ohm between the grounds, at five
       corners (extracted, in "Stable in a real package").
     - B1, B4
   * - ``make records-package-bonds``
     - Lowest K with one, two and three coupled bonds a ground pin, at 1 and 27 ohm (extracted,
       again at 757e13b in "The package on the drawn chain").
     - B1
   * - ``make records-package-variants``
     - Each package variation alone and in pairs at five corners (757e13b, "Package variants").
       The supply pins must sit apart.
     - D5, the datasheet's package rules
   * - ``make records-ground-paths``
     - The current in every ground lead with the grounds apart, at tt, slow_cold and fast_cold
       (757e13b). The vss bonds carry the power stage's gate current.
     - B4
   * - ``make records-floorplan-drc``
     - The kit's KLayout deck over the whole floorplan, no item (757e13b).
     - D5
   * - ``make records-floorplan-diff-drc``
     - The kit's KLayout deck over the differential floorplan, no item (28f600a, after the vcas
       and trap-return landings were mended).
     - D4, D8
   * - ``make records-diff-common-mode``
     - Product in the package at 1 ohm, five corners: \|Scc21\| peaks at -2.2 dB near 3.4 GHz at
       fast_cold and is -10.3 to -25 dB at 2f0, common-mode K 2.70 or more. The choices not built:
       the tap at 0 ohm gives K 2.22 at fast_cold, the chokes at k 0.7 give 0.98 and uncoupled
       chokes 0.95 (rejection 17 to 18 dB), so both fail (12c729d).
     - D1, D2, D11
   * - ``make records-diff-mismatch``
     - Ten samples at tt: rejection 31.81 to 31.99 dB, \|Sdd21\| 23.98 to 24.61 dB (12c729d).
     - D2, D3
   * - ``make records-diff-balun``
     - Each mode with the other's ports open or shorted, at 1 and 27 ohm, five corners: no K moves
       (mode conversion under -48 dB with mirrored halves), lowest 2.70 (common mode, fast_cold)
       (12c729d).
     - the user's balun
   * - ``make records-diff-package-variants``
     - One bond a ground pin: lowest K 2.13; supply pins and ground pins side by side: 2.39; both
       at fast_cold, 1 ohm (12c729d).
     - D4, D10
   * - ``make records-diff-straps``
     - Straps twice as long as drawn: lowest K 2.72 (fast_cold, 1 ohm), within 1 % of the drawn
       straps (12c729d).
     - D4, D6, D10
   * - ``make records-diff-two-tone``
     - Tones 9 dB below each corner's OP1dB, 20 MHz apart: IMD3 -37.2 dBc (lower) and -47.3 dBc
       (upper) at tt, -33.6 and -40.0 dBc at fast_cold (12c729d). With the phase networks it was
       -37.3 / -43.0 and -31.7 / -36.8 dBc (cfd61f1).
     - the differential chain's linearity
   * - ``make records-diff-spectrum``
     - One tone 3 dB past the input 1-dB point in the package, 1.6 ps ceiling, 200 ns after 200 ns:
       at slow_cold H3 at the output -41.4 dBc, H2 of the output's common mode -50.0 dBc and of the
       input's -41.8 dBc, no f0/2 component above -129 dBc, the largest other component -82.1 dBc
       one 5 MHz bin below the carrier (12c729d; tt in ``records/results/spectrum_diff.txt``).
     - D3, the numerical spur of the seventh review
   * - ``make records-diff-cross``
     - The cross-driven linearizer gates beside the phase networks (cbdfdb5, in "The differential
       version").
     - the phase networks' removal
   * - H2 at ``gate`` at OP1dB (``compression`` and ``compression_diff``, h2_gate_dbc)
     - Single-ended -19.9, -18.1, -17.5 and -30.7 dBc at tt, slow_hot, slow_cold and fast_cold
       (63e61fb, from the saved ramps), differential -29.0, -27.3, -26.6 and -28.3 dBc (the ramp
       from -35 dBm).
     - D1

The small-signal linearizer loss is now inside the plan's 2.5 to 3.5 dB. The transistor
two-tone meets the -28 dBc of the imd3 row at every corner. The row itself is judged on the model
(above).

Not run yet
-----------

The load-pull was not run again on the present circuit, and it uses an ideal output network. The
package S-parameters ran at the five record corners and ``package_compression`` at the four corners
of the locked table, and neither at the crossings. The crossings were not run again on the drawn
chain. The substrate between vss and vss_ps is a bound from the drawn floorplan and an assumed bulk
resistivity, not an extraction. Coupling between a supply bond and a ground bond is not in the
package model, and no run couples the floorplan's runs to the inductors or to each other. Source
degeneration of the gain stage (review case B3) was not built or run, because the isolation met
the target alone. The envelope memory is traced to its nodes but not removed, so the product split
and the model's gap at tt and slow_hot stay listed, and no memory term that holds the split was
found. The lower gate-feed resistances of attempts 2 and 3 ran on the extracted netlist only and
were not drawn. The model's error at the two-tone peak (M1) is still over its budget. No row judges
the cascode's drain stress (6.4 V peak at fast_cold). The envelope step, the phase network, the vctrl
sweep, the open lin_disable, the ramp rate, the mismatch and the linearizer loss were not run again
on the drawn chain, so their entries are on the netlist before it.

The differential two-tone and spectrum records set their levels from the ramp that started at
-22 dBm (12c729d), whose OP1dB read up to 0.8 dB low, and were not run again on the new ramp.
The single-ended records were not run again after the power stage got its cascode feed, so every
single-ended entry is on the netlist before it. For the differential version no behavioural model
was built, and the crossings, the compression ramp in the package, mismatch beyond the rejection
and the H2 bench, and the substrate between its two ground groups (whose centres are 175 um apart)
were not run or worked out. The inductance of each power stage's own source strap inside the cell
is in no netlist. The extra cascode bypass and the cross-drive MIMs sit outside the drawn core, as
the other networks do, and their connections are not drawn.
