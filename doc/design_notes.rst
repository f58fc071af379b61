Design notes
============

These notes keep what the simulations taught us: each failure with its cause and fix, each attempt
at a missed limit, and the recorded runs that sit outside CI. A figure says where it comes from.
"Extracted" means the chain with the drawn core (power stage, linearizer and bias) extracted by
Magic with capacitance only and the gain stage and passive networks as schematics, from
``signoff run signoff/pa_driver.toml``. "Schematic" means every block as its hand-written netlist,
from ``signoff sim ... --schematic`` or the recorded runs of ``records/records.toml``, which have no
layout. Each figure comes from the commit that adds it to these notes.

The circuit as it stands
------------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Main sizes
     - Operating point at tt
   * - gain_stage
     - nfet_g5v0d10v5 100/0.5 um, 1 kohm gate feed
     - 3.0 mA, gate 1.17 V
   * - interstage
     - L_load 7.8 nH, C_dc 0.6 pF, C_block 0.9 pF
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
       in eight units
     - 11.3 mA, gate 0.80 V, cascode gate 1.95 V, cascode source 0.76 V
   * - bias
     - pfet_g5v0d10v5 mirror in 12.5 uA units, replicas 40:1 and 140:1, two-diode cascode reference
     - 0.24 mA in all
   * - output_match
     - 3.4 nH drain choke, 2.66 pF series
     - drain at vdd

The quiescent power is 48.0 mW at tt (``quiescent`` bench).

Figures at the four corners
---------------------------

Both columns of each cell come from the same commit: the extracted chain from ``signoff run
signoff/pa_driver.toml`` and the schematic from ``signoff sim signoff/pa_driver.toml compression
sparams quiescent --schematic``. The linearizer is on unless the name says ``off``. The
compression figures come from one 1.6 us ramp for each linearizer state.

.. list-table:: extracted / schematic
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - s21_db
     - 20.83 / 21.68
     - 19.16 / 20.32
     - 23.16 / 24.29
     - 21.34 / 21.97
   * - kmin (both states)
     - 2.58 / 3.73
     - 2.64 / 4.30
     - 1.86 / 2.64
     - 2.77 / 3.44
   * - s11_db, s22_db (extracted)
     - -6.3, -3.7
     - -6.9, -3.4
     - -7.5, -3.7
     - -4.7, -4.5
   * - op1db_dbm
     - 13.50 / 13.32
     - 11.63 / 11.55
     - 13.89 / 13.81
     - 13.83 / 13.36
   * - op1db_off_dbm
     - 8.79 / 9.20
     - 8.57 / 8.44
     - 10.03 / 9.96
     - 8.01 / 8.16
   * - op1db_extension_db
     - 4.71 / 4.12
     - 3.06 / 3.11
     - 3.87 / 3.85
     - 5.83 / 5.20
   * - psat_dbm
     - 15.44 / 15.36
     - 14.01 / 14.02
     - 16.56 / 16.53
     - 16.30 / 16.26
   * - pae_pct
     - 25.2 / 24.5
     - 20.1 / 19.9
     - 29.0 / 28.5
     - 25.2 / 23.2
   * - ampm_deg
     - 0.8 / 1.0
     - 2.9 / 2.9
     - 3.6 / 4.1
     - 9.3 / 9.8
   * - gain_expansion_db
     - 1.08 / 1.11
     - 0.47 / 0.54
     - 0.55 / 0.62
     - 1.03 / 0.82
   * - thin_oxide_max_v
     - 1.27 / 1.29
     - 1.21 / 1.23
     - 1.26 / 1.29
     - 1.16 / 1.14

The quiescent power is 48.0 mW at tt on both netlists (2.99 mA in the gain stage, 11.31 mA in the
power stage, 0.24 mA in the bias), and 45.3 to 52.2 mW over the ten mismatch samples of the
extracted chain.

Extraction costs 0.6 to 1.2 dB of small-signal gain and lowers K, most at slow_cold (2.64 to 1.86,
at 4.46 GHz). The power stage's wiring adds about 0.56 pF, of which 127 fF sits from ``mid`` to
vss and 105 fF from the drain to ``mid``. OP1dB rises by 0.1 to 0.5 dB and the extension at tt
by 0.6 dB, because the slightly lower gain moves the linearizer's expansion closer to the power
stage's compression. Every locked row that is built is met on the extracted chain.

Two budgets of the plan are still missed, although no row fails on them. The gain expands by up to
1.08 dB before it compresses (tt, budget +1 dB), and the transistor two-tone at fast_cold gives
-28.5 dBc (budget -31 dBc, see the corner closure below). The input and output return losses are
only 4 to 8 dB, and the gain has a second peak near 4.5 to 5 GHz, where K is lowest. No row asks
for either.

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

Mismatch
--------

``make records-mismatch`` ran the compression bench on ten fixed-seed samples at tt (schematic).
OP1dB spreads from 13.27 to 13.37 dBm (sigma 0.04 dB), the extension from 4.00 to 4.15 dB and PAE
from 24.2 to 24.9 %, so the mirrors' mismatch moves the class-AB currents too little to matter
here. The extracted chain's quiescent power spreads from 45.3 to 52.2 mW over the ten samples of
the ``quiescent_power_mismatch`` row.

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
     - 5513 um2
     - 0.56 pF
     - cascode gate swing over gate swing, 0.1 to 0.5
     - 0.222, 0.215, 0.193, 0.248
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
and drain on 6 um straps of metal 1 to 3 sized by the kit's current-density figures for 80 mA
peak and 30 mA average at 90 C, and the eight bypass units beside the cascode gate. The linearizer
puts the cold FET, the switch and the 1.57 kohm return inside one guard ring, with the return
right under the FET's drain, and the feed and pull-down resistors as straight segments beside it.
The bias interleaves its twenty mirror units symmetrically about the row's centre with a dummy at
each end. The planted layout fault leaves out the via where vctrl meets its feed resistor, and the
linearizer's LVS catches it.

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

Figures on the extracted core, from ``signoff run signoff/pa_driver.toml`` (commit 66eb1dc):

.. list-table::
   :header-rows: 1

   * - Corner
     - IMD3
     - Model OP1dB
     - Chain OP1dB
     - Driver output impedance
   * - tt
     - -36.5 dBc
     - 13.34 dBm
     - 13.50 dBm
     - 78.7 + j25.8 ohm
   * - slow_hot
     - -40.7 dBc
     - 11.47 dBm
     - 11.63 dBm
     - 93.9 + j55.3 ohm
   * - slow_cold
     - -33.5 dBc
     - 13.55 dBm
     - 13.89 dBm
     - 100.4 + j52.4 ohm
   * - fast_cold
     - -31.0 dBc
     - 13.15 dBm
     - 13.83 dBm
     - 70.8 - j7.1 ohm

The chain's OP1dB is the compression bench's. The imd3 row is met at every corner with 3.0 dB to
spare at fast_cold. At tt the cascade differs from the chain's own ramp by at most 0.32 dB in
output power and 3.8 degrees in phase change, up to 2 dB past the input 1-dB point, so the
model_agreement row is met. The two phases agree within 0.03 degree at small signal.

Agreement at the two-tone peak
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan budgets the cascade at 0.1 dB and 0.5 degree at the two-tone peak (chain output 3 dB
below OP1dB). It misses this with 0.32 dB and 2.4 degrees at tt (extracted). The rows are met, so
this is a missed budget. It stands in ``signoff/pending`` because it is a figure we have not met.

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
in the interstage, which changes the circuit and every figure and needs its own review, so it is
left for later work.

Model against the transistor two-tone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make records-model`` runs the model bench on the schematic (``records/records.toml``, the same
netlist as ``make records-two-tone``) at five corners, with the chain's ramp at each. It reads the
latest transistor two-tone of the corner from ``records/results/two_tone.txt`` and prints the
model's IMD3 at the same output tone power. Results are in ``records/results/model.txt``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tone out
     - Transistor lower / upper
     - Model
     - Model less worse product
     - Agreement, whole span
     - At the peak
   * - tt
     - 4.31 dBm
     - -39.9 / -41.0 dBc
     - -38.1 dBc
     - +1.8 dB (listed)
     - 0.40 dB, 3.0 deg
     - 0.40 dB, 1.6 deg
   * - slow_hot
     - 2.54 dBm
     - -44.9 / -36.6 dBc
     - -42.0 dBc
     - -5.5 dB (listed)
     - 0.18 dB, 4.6 deg
     - 0.17 dB, 2.4 deg
   * - slow_cold
     - 4.79 dBm
     - -33.9 / -32.0 dBc
     - -32.8 dBc
     - -0.8 dB
     - 0.28 dB, 5.6 deg
     - 0.28 dB, 3.0 deg
   * - fast_cold
     - 4.31 dBm
     - -28.5 / -33.0 dBc
     - -29.9 dBc
     - -1.3 dB
     - 0.34 dB, 2.4 deg
     - 0.33 dB, 1.3 deg
   * - fast_hot_low
     - 1.62 dBm
     - -31.9 / -36.6 dBc
     - -34.2 dBc
     - -2.3 dB (listed)
     - 0.25 dB, 2.0 deg
     - 0.24 dB, 1.1 deg

The model lies within 1.5 dB of the worse product at slow_cold and fast_cold. At slow_hot and
fast_hot_low the products split by 8.4 and 4.7 dB, the envelope memory of C3, and the model sits
between them, optimistic against the worse one. At tt the products agree within 1.1 dB and the
model is 1.8 dB pessimistic, which is the sign of the power-section error above (the model
compresses 0.15 dB early and loses some of the chain's expansion). The three corners are listed
in ``signoff/pending`` with both figures (S3). On the schematic the model's OP1dB lies 0.15 to
0.9 dB below the chain's, the largest at fast_cold, so its own two-tone level is lower than the
transistor run's there.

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

Recorded runs
-------------

These runs are make targets (``records/records.mk``), each writing what it printed to
``records/results``. They ran once on the closed circuit (schematic), at tt unless a corner is
named. The two-tone, spacing, crossing and mismatch runs are in the sections above.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Run
     - Result
     - Covers
   * - ``make records-phase-network``
     - Input impedance 652 - j732 ohm at 2.44 GHz, which is 1.47 kohm in parallel with 0.05 pF.
       The output is -0.09 dB and 177.9 degrees from the input.
     - R1
   * - ``make records-envelope-step``
     - For a step from -25 dBm to -7.9 dBm, the linearizer drain moves by 413 mV and settles
       within 10 % in 3.2 ns, and the output settles within 0.1 dB in 12.2 ns.
     - R3, T1
   * - ``make records-vctrl-sweep``
     - At vctrl = 1.2 V the linearizer costs 3.3 dB of small-signal gain at tt (21.7 dB against
       25.0 dB disabled), and 16.3 to 24.3 dB is left over the five corners. Each 0.1 V of vctrl
       moves the gain by 0.3 to 0.9 dB.
     - R9
   * - ``make records-lin-disable-open``
     - The open pin sits at 0 V and the gain equals the driven-low copy's within 0.001 dB.
     - R8
   * - ``make records-linearizer-loss``
     - The linearizer's loss at ``gate`` (disabled less enabled) is 3.20 dB at small signal and
       0.48 dB at the input 1-dB point with the gate driven, against 3.86 and 1.15 dB with the
       gate at AC ground. OP1dB extension 4.12 dB against 2.60 dB.
     - what the driven gate buys
   * - ``make records-model``
     - The model beside the transistor two-tone and the chain at five corners (the model, above).
     - S3, M1
   * - ``make records-ramp-rate``
     - At a 3.2 us ramp OP1dB is 13.34 dBm (13.32 dBm at 1.6 us) and the disabled OP1dB is
       9.21 dBm (9.20 dBm).
     - ramp rate

The small-signal linearizer loss is now inside the plan's 2.5 to 3.5 dB. The transistor
two-tone meets the -28 dBc of the imd3 row at every corner. The row itself is judged on the model
(above).

Not run yet
-----------

The recorded two-tone, crossing, mismatch and model runs use the schematic, because
``records/records.toml`` has no layout, so the model is set beside the transistor two-tone on the
schematic only. The model's agreement with the chain is judged at tt in CI and recorded at the
other corners on the schematic. The source of the envelope memory that splits the IMD3 products
(C3) is not found yet, and the second-harmonic short at ``gate`` that would bring the model
inside its budget at the two-tone peak (M1) is not built.
