Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation only (square-law FET,
ABCD matrices of the networks with Q = 10 inductors, kit model parameters). A second reading of
the plan added S1 to S4 and the corner cases C1 to C3, which were measured on the first circuit.
The corner closure changed the linearizer, and its change was read by a reviewer who had only the
specification and the change, working by hand and with short ngspice decks of its own (T1 to T4). Each row gives the case that failed, how serious it is, what was
changed, and the test or run that now covers it. Rows marked *open* are not closed by the runs
named and stand in ``signoff/pending``. The model was then built, and its runs found M1 and M2.
The plan's section on bonding the IP into a package was read by one more reviewer, with the
specification and the measured figures of the built circuit, by hand calculation (P1 to P5).
Runs on the packaged circuit showed that it needed three ground bonds a pin, and the plan's
paragraph on package stability was read once more, by hand and with the measured K figures
(B1 to B5). The plan's paragraphs on symmetric products were read by a reviewer by hand (Q2, Q3),
before the memory was traced by run. The same reading covered the rows of the last two drawn cells
(Q1), and the plan's floorplan was read by hand before it was drawn (D5).
The plan's differential version was read by one reviewer by hand, with the netlists, the package
model and the measured figures (D1 to D4), and runs of a feasibility chain added D6. It was read
once more against the landed single-ended files (D7 to D11), and a run after that added D12.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The open-ended two-section phase network loads ``interstage`` with about Q Z0 / 2
       (1.0 to 1.5 kohm for Z0 of 200 to 300 ohm), not 2 kohm. With L_load near 9.5 nH the
       node resistance halves and the worst-corner gain falls to about 9 dB.
     - serious
     - Z0 is 275 ohm (17.9 nH, 0.237 pF), the network is budgeted at about 1.4 kohm, and the
       gain stage runs at 3 to 4 mA to win the loss back.
     - ``gain`` row at every corner; ``make records-phase-network`` prints the input
       impedance at 2.44 GHz.
   * - R2
     - At the ramp top (3 dB past the input 1-dB point) the nfet_01v8 gate reaches 1.83 V
       gate to source at tt and 1.89 V at slow_cold.
     - serious
     - The cascode reference is lowered so the cascode source sits near 0.76 V, which bounds the
       gate-drain and drain-source voltages when the input device is cut off. C_dc divides the
       interstage swing down to about a third of it at ``gate`` (small signal). The worst case is now 1.27 V
       (tt, extracted).
     - ``thin_oxide`` row at every corner (largest of gate-source, gate-drain and drain-source
       up to 3 dB past each state's input 1-dB point).
   * - R3
     - Once the linearizer drain rectifies, the conductance that restores its DC level falls,
       and the self-bias lags a 20 MHz two-tone envelope by 38 to 51 degrees.
     - serious
     - C_block is 0.45 pF. With the FET's 880 ohm beside the 1.57 kohm return (564 ohm) the time
       constant is 0.25 ns at tt (T1, Q2).
     - ``make records-envelope-step`` (drain DC settling); ``make records-two-tone`` (IMD3 on
       transistors at tt).
   * - R4
     - With C_block at ``gate``, the envelope-rate drain ripple of the linearizer reaches the
       class-AB bias of the power stage and moves the gain by 0.5 to 0.9 dB.
     - serious
     - The linearizer and the phase network hang at ``interstage``, which L_load holds at vdd
       at envelope frequencies, on the far side of C_dc from ``gate``.
     - ``make records-two-tone`` prints the 20 MHz ripple at ``gate``.
   * - R5
     - Fitting each model section with its real neighbour in place reproduces the whole chain,
       so the agreement row could not fail.
     - serious
     - Each section is fitted from its own block bench, the driver section with the power stage
       on a fixed drain termination and the power section from a fixed source impedance at
       ``gate``, and the cascade is compared with the chain's own ramp at tt (0.32 dB, extracted).
       The planted fault that feeds the phase network from ``gate`` moves only the chain, and the
       row reads 1.79 dB.
     - ``model_agreement`` row of ``signoff run signoff/pa_driver.toml``; the fault
       ``tests/faults/phase_network_from_gate.patch``.
   * - R6
     - The IMD3 budget left out AM-PM. 10 degrees at OP1dB gives -32.5 dBc and 20 degrees
       gives -26.9 dBc.
     - serious
     - AM-PM from small signal to OP1dB is printed at every corner and carried by the model.
     - ``ampm_deg`` printed by the compression bench at every corner; ``make
       records-two-tone``; ``imd3`` row, -31.0 dBc at fast_cold (model, extracted).
   * - R7
     - Psat at 3.0 V was overstated (14.2 dBm at the output, knee near 1.03 V at slow_hot).
     - minor
     - The output match presents 55 ohm at the drain (network alone, by hand), in parallel with
       an inductive arm that the cascode drain capacitance tunes out. That is below the 60 to
       65 ohm of the plan, and it is kept because OP1dB still has 1.5 dB to spare at slow_hot.
     - ``psat_dbm`` printed at every corner; ``op1db`` row.
   * - R8
     - A thin-oxide disable switch would see 1.98 V at fast_cold, and an open lin_disable
       would float.
     - minor
     - The switch is an nfet_g5v0d10v5 and lin_disable has a 100 kohm pull-down.
     - ``thin_oxide`` row; ``make records-lin-disable-open``.
   * - R9
     - The nfet_g5v0d10v5 threshold moves by +84 mV at -40 C and -73 mV at 85 C before
       process, so one vctrl may not serve every corner.
     - minor
     - vctrl is 1.2 V at every corner, chosen in the corner closure from the two-tone and
       compression runs and the recorded sweep.
     - ``make records-vctrl-sweep`` (four corners and fast, hot at 3.0 V); ``op1db`` row at
       every corner.
   * - R10
     - The linearizer expands the gain well before the power stage compresses, against a flat
       gain budget.
     - minor
     - Expansion is budgeted at +1 dB or less and printed. It is 1.08 dB at tt (extracted), 0.1 dB
       over, and IMD3 rests on it (C2).
     - ``gain_expansion_db`` printed by the compression bench; ``imd3`` row.
   * - S1
     - The model's driver section sees a fixed load and its power section starts from the
       actual ``gate`` voltage, so neither holds the phase shift of the power stage's input
       capacitance changing with drive. About 8 degrees would be missing at the two-tone
       peak, enough for the model to print -31 dBc where the chain gives -27 dBc.
     - serious
     - The driver section is loaded by the power-stage transistors of the same corner, the
       power section is referred to the actual ``gate`` voltage, and the cascade is compared with
       the chain in phase as well as power. Fitted at tt, the driver section reproduces the
       chain's ``gate`` phasor within 0.021 dB and 0.18 degree (extracted), so the changing input
       capacitance is held. The remaining error is the power section's (M1).
     - driver_error_db and driver_phase_error_deg of the model bench at tt, beside the
       ``model_agreement`` row.
   * - C1
     - Transistor two-tone at fast_cold, each output tone at that corner's OP1dB less 9 dB:
       -26.3 dBc on the lower product (upper -28.4 dBc), so a static model landing between the two
       could pass the -28 dBc row while the chain misses it.
     - serious
     - Three recorded attempts (``doc/design_notes.rst``, corner closure): 1.57 kohm drain return,
       0.9 pF C_block, vctrl 1.2 V, 4 pF cascode bypass. fast_cold now gives -28.5 dBc, a missed
       budget against -31 dBc. The other four corners give -31.9 dBc or better.
     - ``make records-two-tone`` at tt, slow_hot, slow_cold, fast_cold and fast_hot_low, each
       level set from the corner's own compression run.
   * - C2
     - AM-PM from small signal to OP1dB reached 18.4 degrees at fast_cold and the gain expanded by
       2.4 dB at tt, against budgets of 10 degrees and +1 dB. The interstage resonates at the
       carrier at fast_cold, where the falling susceptance of the linearizer branch turns into
       phase.
     - serious
     - The larger C_block and the lower vctrl and return. AM-PM is 9.3 degrees at fast_cold
       (extracted). Expansion is 1.08 dB at tt and 1.03 dB at fast_cold (extracted), 0.1 dB over
       the budget, written down as missed.
     - ``ampm_deg`` and ``gain_expansion_db`` printed by the compression bench at every corner of
       ``signoff run signoff/pa_driver.toml``.
   * - C3
     - The two IMD3 products split by 2.1 dB at fast_cold and 9.3 dB at slow_cold, against a
       budget of 1 dB.
     - serious
     - Not met. The memory was traced by run (Q2, Q3) to the linearizer drain's self-bias at
       every corner, the linearizer gate at tt and the power-stage gate at the fast corners, and
       C_block went from 0.9 to 0.45 pF. On the extracted core the split is 1.6 to 5.7 dB at
       20 MHz and 0.5 to 7.3 dB at 2 MHz. On the drawn chain with the floorplan's runs (commit
       757e13b) it is 0.1 to 6.4 dB at 20 MHz and 0.3 to 1.7 dB at 2 MHz, so the 2 MHz target is
       met at every corner. *Open* at 20 MHz: listed in ``signoff/pending``.
     - ``make records-two-tone`` and ``make records-two-tone-spacing`` at five corners.
   * - S2
     - The bias nodes that the 20 MHz envelope reaches (linearizer drain, power-stage gate feed,
       vcas) have time constants near 8 to 18 ns and could split the products.
     - serious
     - The drain return is 1.57 kohm (0.7 ns with C_block at tt). The envelope step prints every
       such node's settling, and a diagnostic two-tone held each in turn (Q3). The products still
       split (C3).
     - ``make records-two-tone`` prints the envelope ripple at ``gate``, vcas and the linearizer
       drain; ``make records-two-tone-spacing``.
   * - S3
     - A static model can pass the imd3 row where the chain's worse product misses it.
     - serious
     - The corners are closed on the transistor two-tone (C1). On the extracted core of the
       packaged circuit the worse product is -31.3 dBc or better at every corner, and the model
       lies within 1.5 dB of it only at fast_cold (-0.8 dB). It is 2.5 to 9.3 dB optimistic at
       tt, slow_hot, slow_cold and fast_hot_low, where memory splits the products by 2.2 to
       8.7 dB. With the memory term, on the drawn chain (757e13b), it lies within 1.5 dB at
       slow_cold, fast_cold and fast_hot_low, and is 2.6 dB pessimistic at tt and 2.2 dB
       optimistic at slow_hot. *Open*: tt and slow_hot are listed with both figures.
     - ``make records-model`` beside ``make records-two-tone`` (``doc/design_notes.rst``, the
       model).
   * - S4
     - The 31.6 um vcas bypass MIM is larger than the kit generator's 30 um and fails LVS.
     - serious
     - The bypass is eight 15.8 um units (4 pF) in the schematic and the layout.
     - ``lvs`` of ``signoff run signoff/power_stage.toml``; ``stability`` row (kmin) on the
       extracted chain at every corner, 1.86 at slow_cold.
   * - M1
     - The cascade misses the driver's second harmonic at ``gate``, which the chain carries into
       the power stage (31.5 dB below the fundamental at 0.03 V, against 37.1 dB in the power
       deck). The model is 0.32 dB and 2.4 degrees off at the two-tone peak at tt, against the
       plan's 0.1 dB and 0.5 degree.
     - serious for the model
     - Not met. A source with the interstage's own network at the harmonics did not help. An
       ideal trap at twice the carrier on ``gate`` brings the error inside the budget. A real one
       (8.86 nH, 0.12 pF, with L_load and C_dc retuned) moved gain and OP1dB by 0.13 dB at most
       and the phase error at the peak to 0.28 degree, but in the package it took K to 0.27 at
       slow_cold, so it was left out. With the new output network the error is 0.27 dB and 2.1
       degrees at tt (extracted), and on the drawn chain 0.11 dB and 1.4 degrees (757e13b).
       *Open*: listed with its figures.
     - ``peak_error_db`` and ``peak_phase_error_deg`` of the model bench at tt; ``make
       records-model`` at five corners.
   * - M2
     - The model's block benches wire the sections by hand, so a slip in the top level moves the
       chain and not the model, and IMD3 would be judged on a circuit that is not the chip.
     - serious
     - The model_agreement row compares the cascade with the chain's own ramp, and the planted
       fault feeding the phase network from ``gate`` shows it failing (1.79 dB). The row is held
       at tt only, so a slip that shows at another corner alone is not caught in CI. ``make
       records-model`` prints the agreement at five corners.
     - ``faults`` check of ``signoff run signoff/pa_driver.toml``; ``make records-model``.
   * - T1
     - The 1.41 ns time constant of the drain return with C_block holds only at nominal passives.
       At res and cap high and 85 C it is 1833 ohm times 1.012 pF, 1.86 ns.
     - minor
     - The FET's channel sits beside the return while it conducts (630 to 1130 ohm over the
       corners), so the restoring time constant is under 1 ns. The budget is stated with the
       channel in parallel.
     - ``make records-envelope-step``: the drain settles within 10 % in 3.2 ns at tt.
   * - T2
     - The stated cause of the product split is wrong. The drain ripple follows the envelope
       within 4 degrees in both the old and the new circuit, so the 40 kohm return never set its
       time constant, and the split at fast_cold grew from 2.1 to 4.4 dB.
     - minor
     - The notes describe the new return as a static correction (half the DC lift). The split's
       source stays open (C3).
     - ``make records-two-tone-spacing`` at fast_cold and slow_hot.
   * - T3
     - The 4 pF vcas bypass breaks the rule of 1.5 ns for every bias node (about 9 ns with the
       diode reference).
     - minor
     - Kept, because the reviewer's cascode two-tone and the chain's both show less vcas ripple
       (11 to 3.5 mV) and a better IMD3 than with 2 pF. The rule is read as a ripple limit for
       vcas.
     - ``vcas_ripple_mv`` of ``make records-two-tone``.
   * - T4
     - The change was measured at too few crossings, and OP1dB at ff, 3.0 V, 85 C was only 10.7 dBm
       on the schematic.
     - minor
     - The crossings were run (``doc/design_notes.rst``). fast_hot_low gives 10.6 dBm on the
       schematic, above the limit by 0.6 dB before extraction. It is not a corner of the locked
       table and is written down as the thinnest margin.
     - ``make records-crossings``.
   * - P1
     - A damped bypass puts its resistor in the carrier return of L_load and the drain choke. With
       1.3 nH of bond loop and 50 pF damped by 5 ohm the chip sees about 5.4 ohm at 2.44 GHz, the
       resistor burns about 11 % of the drain power and costs 0.7 to 2.3 dB of gain.
     - serious
     - ``supply_bypass`` has an undamped leg (31 pF, no resistor) beside a damping leg (89 pF with
       4.0 ohm). In the package at tt the chip sees 1.93 ohm at the carrier on vdd and 1.95 ohm
       on vdd_ps, and peaks of 5.87 and 5.46 ohm near 0.54 GHz, under the 6.65 ohm of a Q of 2.
       OP1dB in the package is 13.59 dBm at tt and 11.55 dBm at slow_hot (extracted core).
     - ``supply_impedance`` and ``supply_impedance_ps`` rows (tt), carrier figures printed by the
       ``package`` bench; ``package_op1db`` row (tt, slow_hot); the planted fault
       ``tests/faults/supply_bypass_undamped.patch`` (a 40.9 ohm peak at tt).
   * - P2
     - A second-harmonic trap alone is inductive at 3f0 and raises the third harmonic from -22 to
       about -19 dBc.
     - serious
     - The output network is a 218 ohm trap at 4.88 GHz plus a third-order low-pass ladder after
       the DC block, with the drain load (about 68 + j37 ohm) taken from a load-pull. H2 and H3 at
       OP1dB are -43.0 and -43.0 dBc at tt, and the worse of the two is -31.7 dBc at fast_cold
       (extracted core). OP1dB at slow_hot is 11.69 dBm and PAE at tt 29.8 %, above the locked
       budgets of 10.8 dBm and 20 %.
     - ``harmonics`` row at every corner; locked ``op1db`` and ``pae`` rows; ``make
       records-load-pull`` (schematic).
   * - P3
     - The split ground isolates by about 6 dB, because the load current also returns through
       the vss bonds and the substrate. 0.15 nH on vss alone gives K of -0.83 to -1.07 near 4.6 to
       4.9 GHz.
     - serious
     - Found by run before any size changed (``doc/design_notes.rst``, in the package): the loop
       closes through the power stage's own ground current and the ground shared with the gain
       stage. Three bonds on each ground pin, the two bypasses, the input match with a lossy shunt
       leg and the trap and ladder at the drain give K of 1.19 at slow_cold and 1.64 or more at the
       other corners, with 1 ohm of substrate between the grounds.
     - ``package_stability`` at every corner; the 0.15 nH run is attempt 1 in the design notes.
   * - P4
     - A power-up overshoot limit cannot fail. A 100 ns ramp rings by about 9 mV even undamped.
     - minor
     - Damping is judged from the supply impedance peak (P1). The power-up run is kept for
       thin-oxide stress only.
     - ``make records-power-up`` (package, fast_cold, extracted core).
   * - P5
     - K alone passes a two-port with negative resistance at both ports (\|S11\| = \|S22\| = 1.1 with
       \|Delta\| = 1.24 gives K = 1.96), and the package had shown \|S22\| above 0 dB.
     - minor
     - A second row holds the largest \|Delta\| under 1. It is 0.876 at worst (fast_cold).
     - ``package_stability_delta`` at every corner; tests/test_package.py has the 1.96 / 1.24
       case.
   * - B1
     - The package bench took three parallel downbonds as one inductor of a third. Parallel bonds
       couple (k of 0.3 to 0.4 at 100 to 150 um pitch), so three 0.3 nH bonds are about 0.17 nH
       and two about 0.20 nH. With coupling K falls to 0.39 (three bonds) and 0.21 (two) at
       slow_cold with 1 ohm between the grounds.
     - serious
     - One inductor a bond with K elements from the bond length and pitch (460 um, 125 um, k of
       0.38 and 0.24), two bonds a ground pin, vss and vss_ps on edges at right angles. One and
       three bonds are recorded. With 1 ohm between the grounds the bench gives K of 0.18 at
       slow_cold, close to the review's figure.
     - ``package_stability`` at every corner on the coupled two-bond package; ``make
       records-package-bonds``.
   * - B2
     - The excess gain was counted in the disabled state at slow_cold, while the 12 dB row binds
       the enabled state at slow_hot (19.1 dB), and the low-power mode needs 4.5 to 6 dB of it. A
       degeneration sized for slow_cold would take 2.4 to 4.8 dB at slow_hot.
     - serious
     - The isolation came first and was enough, so no gain was given up. The enabled gain at
       slow_hot is 19.1 dB (ideal supply) and 20.0 dB in the package.
     - ``gain`` row at every corner; ``low_power_gain`` when the mode is built.
   * - B3
     - A lower gain-stage current doubles the second harmonic at ``gate``, which is the whole of
       the model's error at tt, and takes model_agreement to about 0.54 dB against 0.5 dB.
     - serious
     - The gain stage keeps its 3 mA and has no degeneration, because the isolation met the
       target. model_agreement stays at 0.27 dB (tt, extracted).
     - ``model_agreement`` at tt; ``input_match`` at every corner; ``op1db_extension``.
   * - B4
     - The 10 ohm run was read as "isolation does not help", while the loop gain is about
       (\|S21\|/2)(\|Z_vss\|/50) and falls with the share of the load current in the vss bonds. A
       bench resistance that is only a number would pass the row on one unchecked figure.
     - serious
     - The substrate resistance is bounded from below from the drawn tap rings and the floorplan's
       spacing (vss taps within 100 um of one centre, the power stage's within 80 um of another,
       800 um apart, 1 ohm cm bulk or more): 27 ohm. The rows run there, and K is 2.52 or more at
       every corner (slow_cold). At 1 ohm the bench gives 0.18, kept beside it. The bound fails
       for a heavily doped bulk or a conductive die attach, which the datasheet rules out.
     - ``package_stability`` at 27 ohm; ``make records-package-substrate`` (1, 3, 5, 7, 10 and
       27 ohm at five corners); the derivation in ``doc/design_notes.rst``.
   * - B5
     - Enabled with vctrl at 0 V (before the radio sets vctrl) the chain has the disabled gain
       with the enabled gate network, and neither planned state covers it.
     - serious
     - The package bench sweeps a third state with vctrl at 0 V, and ``package.kmin`` and
       ``package.delta_max`` take the worst of the three. It is the lowest state at tt,
       slow_hot and slow_cold, 0.04 or less under the disabled one.
     - ``package_stability`` and ``package_stability_delta``; tests/test_package.py picks the
       worst of the three states in each order.
   * - Q1
     - The drawn-cell rows as first planned could not pass in one case and could not fail in two.
       The bypass is 2.0 - j3.0 ohm at 0.55 GHz, so a real part of 4.0 ohm within 20 % fails a
       correct cell, and its impedance at the carrier or the gain stage's drain current cannot
       move with a capacitance-only extraction.
     - serious
     - The bypass row holds the real part at 0.55 GHz within 20 % of the schematic's 2.03 ohm at
       tt (1.63 to 2.43 ohm, every corner). A 1p41 resistor, 13 units or units twice as long give
       3.02, 2.93 and 2.46 ohm (the last at slow_hot) and fail. LVS also refuses all three on their
       resistor sizes. The gain stage's row holds its drain capacitance at 2.44 GHz to 50 to
       64 fF, set from the schematic with its wire loads (62.3 to 63.5 fF). The drawn cell gives
       53.6 to 54.8 fF, a strap drawn 4.8 um wide and 30 um long 64.3 to 65.5 fF, and four
       fingers fewer 43.4 fF.
     - ``signoff run signoff/supply_bypass.toml`` and ``signoff/gain_stage.toml`` (SIGNOFF PASS at
       commit 757e13b); ``supply_impedance`` with the drawn bypass; the scratch copies in
       ``doc/design_notes.rst`` (every cell drawn).
   * - D5
     - The floorplan keeps the vss taps and the power stage 800 um apart, so the gain-stage drain
       must reach the power-stage gate across about 600 um (0.5 to 0.65 nH, 70 to 80 fF), and no
       netlist carries it. On ``gate`` it resonates with the input near 6 GHz and lifts the gate
       swing, on ``interstage`` its capacitance is 15 % of the tank, and a 0.3 nH trap return adds
       9 ohm at 4.88 GHz.
     - serious
     - ``layout/floorplan.tcl`` draws the runs, and every run enters the netlist of every row from
       its drawn length and width (L, R) and Magic's extraction (C). C_dc sits beside the power
       stage, so the 626 um run (0.71 nH, 3.0 ohm, 74 fF) is on ``interstage`` and 20 um are left
       on ``gate``. In series with C_dc the run still lifted the gate swing (extension 3.54 to
       2.66 dB at tt), so C_dc is 0.55 pF and L_load 6.9 nH, and the extension is 3.40 dB at tt.
       The trap return is 50 um (41 pH, 1.3 ohm at 4.88 GHz), and H2 at fast_cold is -32.5 dBc.
     - Every row of ``signoff run signoff/pa_driver.toml`` (SIGNOFF PASS at commit 757e13b, the
       ``rebuilt`` check on ``spice/floorplan_runs.spice``); ``make records-floorplan-drc``; the
       retuning table in ``doc/design_notes.rst``.
   * - Q2
     - The lin_drain ripple is 88 to 126 mV against a few mV at ``gate`` and vcas, so a diagnostic
       points there. Holding lin_drain at DC (a bypass, a low return or a choke) turns the
       linearizer's expansion into compression and loses op1db_extension.
     - serious
     - lin_drain is never held, in the product or in a diagnostic. Its self-bias is made faster
       instead: C_block 0.45 pF (0.25 ns at tt), which lowers the split at all five corners
       (8.7 to 3.9 dB at tt, 7.2 to 4.4 dB at fast_hot_low). The extension is 3.54 dB at tt and
       AM-PM 8.8 degrees at fast_cold (extracted). A quarter of C_block was tried and gave
       -29.3 dBc and 10.1 degrees at fast_cold.
     - ``make records-envelope-step`` (lin_drain_settle_ns and the other nodes); the two-tone at
       2 and 20 MHz at five corners; ``op1db_extension``.
   * - Q3
     - A larger bypass at a bias node only moves the memory to a lower spacing, where a 20 MHz
       record cannot see it.
     - serious
     - No bypass was enlarged. The diagnostic holds each node with a low source resistance at the
       envelope rate, and at slow_hot even every node held with C_block at a quarter leaves a
       4.1 dB split. Lower feed resistances at ``gate`` (1.5 kohm, four times the
       replica current) and at the linearizer gate (2 + 2 kohm) were tried on the extracted
       netlist and left slow_hot at 6.0 to 8.8 dB, so they were not built. Every change was judged
       at 20 MHz, and the kept one at 2 MHz too. *Open*: the 2 dB split at 20 MHz is listed. At
       2 MHz the drawn chain meets it (0.3 to 1.7 dB, commit 757e13b).
     - ``make records-two-tone`` and ``make records-two-tone-spacing`` at five corners; the
       diagnostic and attempt tables in ``doc/design_notes.rst`` (symmetric products).
   * - D1
     - The coupled gain-stage load puts its common-mode resonance on 2f0 at k = 0.6 (1.95 nH
       against the interstage node, 4.88 GHz), where every even-order product is common mode and
       the common-mode gain nears the carrier gain.
     - serious
     - k is 0.7 (4.588 nH a half, 1.38 nH in the common mode, near 2.4 f0), and 15 ohm in the
       pair's tap damps it. The common-mode gain is judged over the whole sweep in both modes'
       stability, and H2 at ``gate`` is printed beside the single-ended chain's.
     - ``diff_stability`` and ``diff_rejection`` at every corner; ``make
       records-diff-common-mode`` (the common-mode gain over 0.1 to 10 GHz at five corners); H2 at
       ``gate`` in ``compression`` and ``compression_diff``.
   * - D2
     - The gain-stage pair alone gives 15 to 21 dB of rejection, and two Q = 10 halves with a K
       element give the differential inductance a Q of 10 (1 + k).
     - serious
     - Each half carries 2 pi f0 L (1 + k) / 10, and the drain chokes are a coupled pair too
       (k 0.85). The rejection is 29.9 to 32.8 dB over the four corners (``signoff sim``, 0743391).
     - ``diff_rejection``; ``tests/test_inductor_pair.py`` (differential Q, L (1 - k) in the
       common mode, the dot); the reversed-dot fault.
   * - D3
     - With identical halves and an exact antiphase source, H2 at the differential output is
       numerical noise, so a design with no trap would pass a differential H2 row.
     - serious
     - H2 of each port's common mode, (v_p + v_n) / 2, is judged at every corner with H3 of the
       differential output, and the differential H2 on the fixed-seed mismatch samples at tt.
     - ``diff_harmonics``; ``diff_h2_mismatch`` (ten samples, ``bench/h2_diff.sp``).
   * - D4
     - Both halves tied to one ideal ground node make the differential carrier currents cancel
       there, so the differential K ignores the metal between the halves' sources.
     - serious
     - The halves are mirrored about one axis, both power stages on one source strap with the
       ground pins on the axis, and the drawn straps' L and R sit between each half's local
       grounds and the pins. The power stages abut 4 um apart, so their straps are 0.03 pH. The
       source strap inside each cell is not in any netlist.
     - ``diff_stability`` in the package at 1 and 27 ohm; ``make records-diff-straps`` (straps
       twice as long).
   * - D6
     - One vcas node for both cascodes is a differential virtual ground, and each cascode gate
       sees the strap from its own source: K 0.40 at 0.05 nH of strap.
     - serious
     - Every RF-bypassed bias node is local to its half. Each cascode gate has its own 150 ohm
       feed inside the power stage and its own bypass to its own source ground.
     - ``diff_stability``; LVS of ``power_stage``; ``make records-diff-straps``.
   * - D7
     - L_load and the drain choke sat inside ``interstage`` and ``output_match``, so no half could
       couple them and the rejection would be near 0 dB.
     - serious
     - Both moved to each version's top level. ``pa_driver`` keeps single inductors and
       ``pa_driver_diff`` uses the inductor pair. The tt table at 13e52fa equals that of 35f14d1
       (84 figures, one moved by 0.0001 degree).
     - ``diff_rejection``; ``tests/test_inductor_pair.py``; the tt tables in
       ``doc/design_notes.rst`` (the differential version).
   * - D8
     - The single-ended floorplan's runs rode inside the same cells, so the differential rows
       would run with the 626 um interstage run in both halves.
     - serious
     - The runs moved to each version's top level. The differential floorplan has its own runs
       file with P and N names and mutuals between parallel runs, and a second ``rebuilt`` entry.
       C_dc's side is a parameter (17.3 um in the differential chain).
     - The differential rows on ``spice/floorplan_diff_runs.spice``; the second ``rebuilt``
       check; ``tests/test_floorplan_diff_runs.py``.
   * - D9
     - The cascode gate's only series feed was the vcas run, so a vcas line teed near the two
       power stages would join both gates into one node.
     - serious
     - A 150 ohm res_high_po inside ``power_stage``, drawn and checked by LVS. Single-ended OP1dB
       at slow_hot moved from 11.585 to 11.596 dBm.
     - ``signoff run signoff/power_stage.toml`` (SIGNOFF PASS, cascode gate swing 0.19 to 0.25);
       every single-ended row rerun (``doc/design_notes.rst``).
   * - D10
     - The pin list left the straps no place, so the package bench's bonds reached one ideal
       ground node inside ``pa_driver_diff`` and diff_stability could not fail.
     - serious
     - Each half has local ground nodes (vss_gain, vss_lin, vss_ps), and the drawn straps join them
       to the pins on the axis inside ``pa_driver_diff``.
     - ``diff_stability``; ``make records-diff-straps``.
   * - D11
     - A resistor in the drain chokes' tap carries both power stages' current (0.18 V at OP1dB for
       5 ohm, about 0.9 dB of OP1dB at slow_hot).
     - serious
     - The chokes are damped by coupling alone (k 0.85). The 15 ohm stays in the gain-stage tap,
       89 mV at tt.
     - ``diff_op1db`` at slow_hot, ``diff_pae`` at tt, ``diff_stability``; ``make
       records-diff-common-mode`` (k 0.7 and uncoupled chokes beside it).
   * - D12
     - With a feed a half, each cascode gate has only the cell's 4 pF to its own source ground:
       14.68 dBm at slow_hot against the 15 dBm row.
     - serious
     - The power stage's cascode gate is a port, and the differential version adds 4 pF a half
       at it (8 pF in all): 15.36 dBm at slow_hot and 32.0 % PAE at tt, with common-mode K 3.42
       at slow_cold and 1 ohm (63e61fb). With the linearizer gates then cross-driven, 15.78 dBm,
       33.8 % and 3.58, on the ramp from -35 dBm. The attempts at 4, 8 and 12 pF are recorded.
     - ``diff_op1db`` at slow_hot, ``diff_pae`` at tt and ``diff_stability`` at slow_cold,
       together; the attempt table in ``doc/design_notes.rst``.
   * - DS1
     - The datasheet's vctrl table and envelope-step settling came from an earlier circuit; no rated
       input drive was stated.
     - serious
     - Both rerun extracted (8fe95c7); rated drive 3 dB past each linearizer state's input 1-dB
       point.
     - ``make records-vctrl-sweep``; ``make records-envelope-step``.
