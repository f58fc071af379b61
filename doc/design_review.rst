Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation only (square-law FET,
ABCD matrices of the networks with Q = 10 inductors, kit model parameters). A second reading of
the plan added the last row. Each row gives the case that failed, how serious it is, what was
changed, and the test or run that now covers it. Rows marked *pending* wait for a part that is
not built yet and stand in ``signoff/pending``.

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
       interstage swing down to about a third of it at ``gate`` (small signal). The worst case is now 1.46 V
       (tt).
     - ``thin_oxide`` row at every corner (largest of gate-source, gate-drain and drain-source
       up to 3 dB past each state's input 1-dB point).
   * - R3
     - Once the linearizer drain rectifies, the conductance that restores its DC level falls,
       and the self-bias lags a 20 MHz two-tone envelope by 38 to 51 degrees.
     - serious
     - C_block is 0.45 pF, so C_block times the small-signal on-resistance stays under 0.5 ns.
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
     - Each section is to be fitted from its own block bench with a fixed termination at
       ``gate``, and the cascade compared with the chain on transistors. *Pending*: the model
       bench is not built yet.
     - ``model_agreement`` row (pending); a planted circuit fault that moves a model figure
       (pending).
   * - R6
     - The IMD3 budget left out AM-PM. 10 degrees at OP1dB gives -32.5 dBc and 20 degrees
       gives -26.9 dBc.
     - serious
     - AM-PM from small signal to OP1dB is printed at every corner and carried by the model.
     - ``ampm_deg`` printed by the compression bench at every corner; ``make
       records-two-tone``; ``imd3`` row (pending).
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
     - vctrl is 1.3 V at every corner, chosen from the corner runs of the compression bench
       and the recorded sweep.
     - ``make records-vctrl-sweep`` (four corners and fast, hot at 3.0 V); ``op1db`` row at
       every corner.
   * - R10
     - The linearizer expands the gain well before the power stage compresses, against a flat
       gain budget.
     - minor
     - Expansion is budgeted at +1 dB or less and printed. It is not met yet (2.4 dB at tt, see
       the design notes), and IMD3 rests on it.
     - ``gain_expansion_db`` printed by the compression bench; ``imd3`` row (pending).
   * - S1
     - The model's driver section sees a fixed load and its power section starts from the
       actual ``gate`` voltage, so neither holds the phase shift of the power stage's input
       capacitance changing with drive. About 8 degrees would be missing at the two-tone
       peak, enough for the model to print -31 dBc where the chain gives -27 dBc.
     - serious
     - The driver section is to be loaded by the power-stage transistors of the same corner,
       the power section referred to the actual ``gate`` voltage, and the cascade compared with
       the chain in phase as well as power. *Pending*: the model bench is not built yet, and
       the rule stands in its pending row.
     - ``imd3`` and ``model_agreement`` rows (pending).
