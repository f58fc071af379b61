Design notes
============

These notes keep what the simulations taught us: each failure with its cause and fix, each attempt
at a missed limit, and the recorded runs that sit outside CI. Every figure here is from the
schematic (transistors with junction areas and estimated wire loads, kit passives, Q = 10 inductor
models). Nothing is drawn or extracted yet. Unless a line says otherwise, a figure comes from
``signoff run signoff/pa_driver.toml`` or ``signoff sim`` on the commit that adds these notes.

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
     - L_load 7.8 nH, C_dc 0.6 pF, C_block 0.45 pF
     - ``interstage`` at vdd
   * - phase_network
     - two high-pass tees, Z0 = 275 ohm (17.9 nH, 0.237 pF, 0.118 pF in the middle)
     - no DC path
   * - linearizer
     - nfet_g5v0d10v5 10/0.5 um, 40 kohm drain return, 2 x 20 kohm gate feed, 2/0.5 um disable switch
     - vctrl = 1.3 V, R_on = 690 ohm (device alone, 10 mV on the drain)
   * - power_stage
     - nfet_01v8 700/0.15 um under nfet_g5v0d10v5 800/0.5 um, 5 kohm gate feed, 2 pF cascode bypass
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

From ``signoff run signoff/pa_driver.toml`` (schematic). The linearizer is on unless the name says
``off``. The compression figures come from one 1.6 us ramp for each linearizer state.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - s21_db
     - 22.02
     - 20.02
     - 23.63
     - 22.72
   * - kmin (both states)
     - 3.04
     - 3.56
     - 2.19
     - 2.73
   * - s11_db, s22_db
     - -6.6, -4.5
     - -7.1, -4.0
     - -7.7, -4.3
     - -4.9, -5.4
   * - op1db_dbm
     - 13.27
     - 11.53
     - 13.97
     - 13.86
   * - op1db_off_dbm
     - 9.57
     - 9.43
     - 10.91
     - 7.27
   * - psat_dbm
     - 14.36
     - 13.28
     - 15.49
     - 15.00
   * - pae_pct
     - 23.2
     - 19.4
     - 28.1
     - 24.4
   * - ampm_deg
     - 2.5
     - 6.8
     - 9.6
     - 18.4
   * - gain_expansion_db
     - 2.40
     - 1.01
     - 1.40
     - 2.25
   * - thin_oxide_max_v
     - 1.46
     - 1.30
     - 1.40
     - 1.35

Two budgets of the plan are not met, although no row fails on them. The gain expands by up to
2.4 dB before it compresses (budget +1 dB), and AM-PM reaches 18.4 degrees at fast_cold (budget
10 degrees at every corner). Both feed the IMD3 of the model, which is not built yet, so they are
the first things to look at when the imd3 row is run. Note also that the input and output return
losses are only 5 to 8 dB, and that the gain has a second peak of about 20 dB near 4.6 GHz, where
K is lowest (``doc/sparams_tt.png``). No row asks for either, but the second peak sits close to the
second harmonic and should be looked at with the output match.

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
fault relies on that last case.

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

Recorded runs
-------------

These runs are make targets (``records/records.mk``), each writing what it printed to
``records/results``. They were run once on the commit that adds these notes, at tt unless a corner
is named.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Run
     - Result
     - Covers
   * - ``make records-phase-network``
     - Input impedance 532 - j704 ohm at 2.44 GHz, which is 1.46 kohm in parallel with 0.06 pF.
       The output is -0.07 dB and 177.4 degrees from the input.
     - R1
   * - ``make records-two-tone``
     - Tones at 4.29 dBm each at the output (OP1dB less 9 dB is 4.28 dBm). IMD3 is -30.9 dBc
       (-31.6 dBc at 2.41 GHz, -30.9 dBc at 2.47 GHz). The 20 MHz ripple is 3.2 mV at ``gate``
       and 202 mV on the linearizer drain.
     - R3, R4, R6
   * - ``make records-envelope-step``
     - For a step from -25 dBm to -7.9 dBm, the linearizer drain moves by 861 mV and settles
       within 10% in 4.0 ns, and the output settles within 0.1 dB in 7.7 ns.
     - R3
   * - ``make records-vctrl-sweep``
     - At vctrl = 1.3 V the linearizer costs 4.7 dB of small-signal gain at tt (22.0 dB against
       26.7 dB disabled), and 17.4 to 23.6 dB is left over the five corners. Each 0.1 V of vctrl
       moves the gain by 0.3 to 1 dB.
     - R9
   * - ``make records-lin-disable-open``
     - The open pin sits at 0 V and the gain equals the driven-low copy's within 0.001 dB.
     - R8
   * - ``make records-ramp-rate``
     - At a 3.2 us ramp OP1dB is 13.28 dBm (13.27 dBm at 1.6 us) and the disabled OP1dB is
       9.62 dBm (9.57 dBm).
     - ramp rate

The two-tone IMD3 on transistors meets the -28 dBc of the imd3 row, but that row is judged on the
model, which is not built yet. The small-signal linearizer loss of 4.7 dB is above the 2.5 to
3.5 dB of the plan. We kept it, because a smaller loss gave too little extension.

Not run yet
-----------

The corner crossings (slow and cold, fast and hot at 3.0 V against the shortest bench of each
block, and passives against transistors) have not been run. Only the vctrl sweep has covered
fast_hot_low so far. Nothing is drawn or extracted, and the model and its IMD3 are not built. Each
of these stands in ``signoff/pending``.
