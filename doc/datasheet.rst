PA driver datasheet
===================

The PA driver is the 2.44 GHz class-AB driver amplifier of a short-range transmitter in the SKY130
PDK. A common-source gain stage drives a cascode power stage, which delivers about 13.5 dBm at its
1-dB compression point into 50 ohms at tt. At the gain-stage drain a 5 V nfet sits in shunt as a
cold-FET predistortion linearizer. Its gate is driven in antiphase with its drain through a lumped
180-degree LC network, so its loss falls as the drive rises and holds the gain up while the power
stage starts to compress. vctrl sets the linearizer's gate bias, and lin_disable turns it off.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Kind
     - Function
   * - rf_in
     - RF input
     - 50 ohm source, AC-coupled inside
   * - rf_out
     - RF output
     - 50 ohm load, AC-coupled inside
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - ground
     - substrate and sources
   * - ibias
     - bias input
     - 50 uA drawn out of the pin by an external current sink. The pin sits at 1.94 V at tt
       (3.3 V supply).
   * - vctrl
     - analog input
     - linearizer gate bias, 1.2 V at every corner. No DC current flows while the linearizer is
       enabled, and about 57 uA flows with lin_disable high.
   * - lin_disable
     - logic input
     - high (1.8 V logic) turns the linearizer off. A 100 kohm pull-down inside keeps an open pin
       low, so the linearizer is enabled.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply (vdd)
     - 3.0 to 3.6 V
   * - Temperature
     - -40 to 85 C
   * - Source and load
     - 50 ohm
   * - Bias current (ibias)
     - 50 uA
   * - vctrl
     - 1.2 V
   * - lin_disable high level
     - 1.62 to 1.98 V
   * - Carrier
     - 2.44 GHz

The specification is verified at four corners, each with its own supply, temperature and passive
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - nominal
   * - slow_hot
     - ss
     - 3.0 V
     - 85 C
     - high
   * - slow_cold
     - ss
     - 3.0 V
     - -40 C
     - high
   * - fast_cold
     - ff
     - 3.6 V
     - -40 C
     - low

Specification
-------------

Every row below comes from the last full run of ``signoff run signoff/pa_driver.toml``, on the
circuit of commit 27a1ac2 (``build/signoff/pa_driver/spec/values.csv``), unless its source says
otherwise. The imd3 and model_agreement rows come from the run at commit 66eb1dc, which added the
model; the circuit did not change between the two. That run simulates the chain with the power stage, the linearizer and the bias drawn
and extracted by Magic (capacitance only), and with the gain stage and the passive networks as
schematics. We call this the extracted core. Inductors are Q = 10 models. The sign-off table
labels these rows "met on the schematic" because the gain stage is not drawn.

Minimum and maximum are taken over the four corners. A row held at tt only has its value under
tt alone.

.. list-table::
   :header-rows: 1
   :widths: 12 28 9 8 8 8 6 11 10

   * - Row
     - Condition
     - Limit
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Source
     - Run
   * - function_tt
     - OP1dB into 50 ohms, linearizer on, tt only
     - >= 10
     -
     - 13.50
     -
     - dBm
     - extracted core
     - ``signoff run``
   * - op1db
     - OP1dB into 50 ohms, linearizer on
     - >= 10
     - 11.63 (slow_hot)
     - 13.50
     - 13.89 (slow_cold)
     - dBm
     - extracted core
     - ``signoff run``
   * - gain
     - \|S21\| at 2.44 GHz, linearizer on
     - >= 12
     - 19.16 (slow_hot)
     - 20.83
     - 23.16 (slow_cold)
     - dB
     - extracted core
     - ``signoff run``
   * - op1db_extension
     - OP1dB with the linearizer on less OP1dB with lin_disable high, tt only
     - >= 2
     -
     - 4.71
     -
     - dB
     - extracted core
     - ``signoff run``
   * - pae
     - power-added efficiency at OP1dB, linearizer on, tt only
     - >= 15
     -
     - 25.2
     -
     - %
     - extracted core
     - ``signoff run``
   * - quiescent_power
     - DC power with no RF input, ibias included, tt only
     - <= 60
     -
     - 48.0
     -
     - mW
     - extracted core
     - ``signoff run``
   * - quiescent_power_mismatch
     - the same over ten fixed-seed mismatch samples at tt (minimum and maximum over the samples)
     - <= 60
     - 45.3
     -
     - 52.2
     - mW
     - extracted core
     - ``signoff run``
   * - stability
     - lowest Rollett K from 0.1 to 10 GHz, linearizer on and disabled
     - >= 1
     - 1.86 (slow_cold)
     - 2.58
     - 2.77 (fast_cold)
     -
     - extracted core
     - ``signoff run``
   * - thin_oxide
     - largest terminal voltage of any nfet_01v8 over the compression ramp, up to 3 dB past the
       input 1-dB point
     - <= 1.8
     - 1.16 (fast_cold)
     - 1.27
     - 1.27 (tt)
     - V
     - extracted core
     - ``signoff run``
   * - imd3
     - tones at 2.43 and 2.45 GHz, each 9 dB below the model's own OP1dB, worse product
     - <= -28
     - -40.7 (slow_hot)
     - -36.5
     - -31.0 (fast_cold)
     - dBc
     - model, fitted on the extracted core
     - ``signoff run``
   * - model_agreement
     - largest model-to-transistor output power difference up to 2 dB past the input 1-dB point,
       tt only
     - <= 0.5
     -
     - 0.32
     -
     - dB
     - model against the extracted core
     - ``signoff run``
   * - ampm (stretch)
     - AM-PM from small signal to OP1dB, linearizer on, tt only
     - <= 5
     -
     - 0.79
     -
     - deg
     - extracted core
     - ``signoff run``

For imd3 the minimum is the best corner, since a lower figure is better.

Figures at each corner
----------------------

The compression and S-parameter benches print more than the specification judges. The table
below is from the same sign-off run (extracted core). The compression figures come from one 1.6 us
power ramp in each linearizer state, and the S-parameters are at 2.44 GHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - OP1dB, linearizer on (dBm)
     - 13.50
     - 11.63
     - 13.89
     - 13.83
   * - OP1dB, lin_disable high (dBm)
     - 8.79
     - 8.57
     - 10.03
     - 8.01
   * - OP1dB extension (dB)
     - 4.71
     - 3.06
     - 3.87
     - 5.83
   * - Input 1-dB point (dBm, available)
     - -6.45
     - -6.55
     - -8.43
     - -6.69
   * - Psat, highest output over the ramp (dBm)
     - 15.44
     - 14.01
     - 16.56
     - 16.30
   * - PAE at OP1dB (%)
     - 25.2
     - 20.1
     - 29.0
     - 25.2
   * - AM-PM to OP1dB (deg)
     - 0.79
     - 2.90
     - 3.60
     - 9.25
   * - Gain expansion before compression (dB)
     - 1.08
     - 0.47
     - 0.55
     - 1.03
   * - \|S21\|, linearizer on (dB)
     - 20.83
     - 19.16
     - 23.16
     - 21.34
   * - \|S21\|, lin_disable high (dB)
     - 24.19
     - 21.50
     - 25.84
     - 24.49
   * - \|S11\| (dB)
     - -6.30
     - -6.86
     - -7.53
     - -4.67
   * - \|S22\| (dB)
     - -3.67
     - -3.37
     - -3.68
     - -4.47
   * - Lowest K, and where (GHz)
     - 2.58 at 4.70
     - 2.64 at 4.50
     - 1.86 at 4.46
     - 2.77 at 4.94

At tt the quiescent 48.0 mW splits into 3.00 mA in the gain stage, 11.31 mA in the power stage
and 0.24 mA in the bias. Note that the return losses are only 4.7 to 7.5 dB at the input and 3.4 to 4.5 dB at the output. The
gain expands by up to 1.08 dB (tt) before it compresses, which shows in the power sweep below.

Transistor two-tone
-------------------

``make records-two-tone`` and ``make records-two-tone-spacing`` (``records/results``) run two equal
tones on the schematic, with every block as its hand-written netlist. Each corner sets the mean
output tone to its own OP1dB less 9 dB, taking OP1dB from its own schematic compression run. Each
product is taken against its own tone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Spacing
     - Output per tone
     - Lower product
     - Upper product
   * - tt
     - 20 MHz
     - 4.31 dBm
     - -39.9 dBc
     - -41.0 dBc
   * - slow_hot
     - 20 MHz
     - 2.54 dBm
     - -44.9 dBc
     - -36.6 dBc
   * - slow_cold
     - 20 MHz
     - 4.79 dBm
     - -33.9 dBc
     - -32.0 dBc
   * - fast_cold
     - 20 MHz
     - 4.31 dBm
     - -28.5 dBc
     - -33.0 dBc
   * - fast_hot_low (ff, 3.0 V, 85 C, passives low)
     - 20 MHz
     - 1.62 dBm
     - -31.9 dBc
     - -36.6 dBc
   * - fast_cold
     - 2 MHz
     - 4.31 dBm
     - -30.6 dBc
     - -31.2 dBc
   * - slow_hot
     - 2 MHz
     - 2.48 dBm
     - -44.9 dBc
     - -41.9 dBc

The two products differ by up to 8.4 dB at 20 MHz spacing and come closer at 2 MHz, so the chain
has memory at the envelope rate.

Model
-----

IMD3 is judged on an AM-AM and AM-PM model. At every corner the model bench fits two memoryless
sections from block benches of the extracted core: rf_in to the power stage's gate, and that gate
to rf_out. It cascades them and passes a two-tone envelope through the cascade. A static model
gives equal products, and the transistor two-tone above shows memory, so the model is set beside
it on the same schematic netlist (``make records-model``, ``records/results/model.txt``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model IMD3, own tones (extracted)
     - Model at the transistor tone power (schematic)
     - Worse transistor product (schematic)
     - Model less worse product
   * - tt
     - -36.5 dBc
     - -38.1 dBc
     - -39.9 dBc
     - +1.8 dB
   * - slow_hot
     - -40.7 dBc
     - -42.0 dBc
     - -36.6 dBc
     - -5.5 dB
   * - slow_cold
     - -33.5 dBc
     - -32.8 dBc
     - -32.0 dBc
     - -0.8 dB
   * - fast_cold
     - -31.0 dBc
     - -29.9 dBc
     - -28.5 dBc
     - -1.3 dB
   * - fast_hot_low
     - not run
     - -34.2 dBc
     - -31.9 dBc
     - -2.3 dB

The model is within 1.5 dB of the worse transistor product at slow_cold and fast_cold only. At
slow_hot and fast_hot_low it is optimistic because the products split, and at tt it is
pessimistic. At the two-tone peak (3 dB below OP1dB) at tt the cascade differs from the chain's
own ramp by 0.32 dB and 2.4 degrees (extracted), because the model does not carry the gain
stage's second harmonic into the power stage. The worse transistor product at every corner is
-28.5 dBc or better, so the limit of -28 dBc holds on transistors as well, on the schematic.

Linearizer
----------

``make records-linearizer-loss`` (schematic, tt) measures what the linearizer takes away against
the available input power. The loss is the gain from the source to ``gate`` with lin_disable high
less the same gain with lin_disable low, from one 1.6 us ramp in each state. The bench also holds a
copy of the chain whose cold FET has its gate at AC ground (100 pF to vss, no phase network), which
is the conventional cold FET. The copy has no phase network loading the interstage node, so its own
gain is higher, and each copy is compared with its own disabled state.

.. list-table::
   :header-rows: 1

   * - Figure
     - Driven gate (product)
     - Gate at AC ground
   * - Loss at small signal
     - 3.20 dB
     - 3.86 dB
   * - Loss at -20 dBm
     - 2.41 dB
     - 3.47 dB
   * - Loss at -7.48 dBm (the product's input 1-dB point)
     - 0.48 dB
     - 1.15 dB
   * - OP1dB, linearizer on
     - 13.33 dBm
     - 13.11 dBm
   * - OP1dB extension
     - 4.12 dB
     - 2.60 dB

At -16 dBm the driven gate has already shed half its loss (1.63 of 3.20 dB), while the gate at AC
ground still takes 3.05 dB. The driven gate buys 1.5 dB more extension. The product's figures in this run agree with its schematic compression run in
``records/results/compression.txt`` (13.32 dBm and 4.12 dB).

The small-signal gain moves with vctrl, from ``make records-vctrl-sweep`` (schematic, \|S21\| at
2.44 GHz).

.. list-table::
   :header-rows: 1

   * - vctrl
     - 1.0 V
     - 1.2 V
     - 1.4 V
     - 1.6 V
     - 1.8 V
     - lin_disable high
   * - tt
     - 23.28 dB
     - 21.68 dB
     - 20.48 dB
     - 19.56 dB
     - 18.83 dB
     - 25.00 dB

After an envelope step from -25 dBm to -7.9 dBm at tt (``make records-envelope-step``,
schematic) the linearizer drain settles within 10 % in 3.2 ns, and the output within 0.1 dB in
12.2 ns. With lin_disable left open the pin sits at 0 V and the gain equals that of a driven-low
pin within 0.001 dB (``make records-lin-disable-open``, schematic).

Curves
------

The plots are written by ``make plots`` (``doc/plots.py``). The first three come from the tt runs
of ``make results``, which use the extracted core.

.. figure:: power_sweep_tt.png

   Gain, output power, PAE and AM-PM against available input power at tt, linearizer on and
   disabled, from the compression bench of ``make results`` (extracted core).

.. figure:: compression_tt.png

   Gain and phase change against output power at tt, from the same run.

.. figure:: sparams_tt.png

   S-parameters and Rollett K at tt, linearizer on and disabled, from the S-parameter bench of
   ``make results`` (extracted core).

.. figure:: imd3_tt.png

   IMD3 against output power per tone. The lines are the model bench at tt, and the markers are
   the transistor two-tone of ``make records-two-tone`` (schematic), one pair per corner.

.. figure:: linearizer_loss_tt.png

   Linearizer loss against available input power at tt, driven gate and gate at AC ground, from
   ``make records-linearizer-loss`` (schematic). ``python3 doc/plots.py linearizer_loss`` redraws
   it from ``records/results`` alone.

Layout
------

The power stage, the linearizer and the bias are drawn in Magic (``layout/``) and pass DRC and
LVS. The gain stage and the passive networks are not drawn. The views are written by ``make
layout-plots``.

.. list-table::
   :header-rows: 1

   * - power_stage (5513 um2)
     - linearizer (342 um2)
     - bias (2107 um2)
   * - .. image:: layout_power_stage.png
     - .. image:: layout_linearizer.png
     - .. image:: layout_bias.png

What was not simulated
----------------------

The benches cover the carrier at 50 ohms and the corners above. The following were not run:

- noise, because no bench has a noise analysis
- harmonics and the spectral mask, because every post script keeps the carrier (or the two tones
  and their third-order products) alone
- load-pull or any large-signal run into a load other than 50 ohms (the stability row covers
  passive terminations at small signal only)
- ESD, because the netlists have no ESD devices
- the gain stage and the passive networks as layout, and the inductors beyond their Q = 10 models
- the transistor two-tone, the model beside it, the linearizer loss and the other recorded runs
  on the extracted core, because ``records/records.toml`` has no layout
- the model's agreement with the chain at any corner but tt in CI (the other corners are recorded
  on the schematic)
- temperature or supply beyond the four corners and the three recorded crossings (fast_hot_low,
  slow_hot_low_passives and fast_cold_high_passives)
- mismatch beyond the quiescent power (extracted) and the compression ramp (schematic), each at tt
  over ten samples
