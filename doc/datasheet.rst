PA driver datasheet
===================

The PA driver is the 2.44 GHz class-AB driver amplifier of a short-range transmitter in the SKY130
PDK. A common-source gain stage drives a cascode power stage, which delivers about 13.7 dBm at its
1-dB compression point into 50 ohms at tt. At the gain-stage drain a 5 V nfet sits in shunt as a
cold-FET predistortion linearizer. Its gate is driven in antiphase with its drain through a lumped
180-degree LC network, so its loss falls as the drive rises and holds the gain up while the power
stage starts to compress. vctrl sets the linearizer's gate bias, and lin_disable turns it off.

The IP is meant to be bonded into a package. The power stage has a supply and a ground of its own
(vdd_ps and vss_ps), so that less of its drain current returns through the ground bonds of the
small-signal blocks. The two grounds meet in the substrate, so the floorplan keeps the power
stage's substrate taps 800 um away from those of the other blocks, which puts 27 ohm or more
between the grounds, and each ground pin takes two downbonds or more. Each supply has an on-chip bypass
(``supply_bypass``). Its undamped 31 pF leg is the RF ground for the carrier current of L_load or
the drain choke, and its damping leg of 89 pF in series with 4.0 ohm holds the bond-wire resonance
near 0.55 GHz to a Q of about 2.

The output network is a low-pass ladder (a 12.8 pF DC block, then 4.91 nH, 0.92 pF and 4.16 nH)
with the drain capacitance as its first shunt element. A 218 ohm series trap at 4.88 GHz from the
drain to vss_ps shorts the second harmonic. The network presents about 68 + j37 ohm to the drain,
a load taken from a load-pull of the chain. The input match has a 12.9 ohm resistor in its shunt
leg. The gate's own input spans about 0.5 to 3 kohm over the corners, and the lossy leg swamps that
spread, so S11 stays under -15 dB over the 2.400 to 2.4835 GHz band at every corner.

Pins
----

The top-level subcircuit (``spice/pa_driver.spice``) takes its ports in the order ``rf_in rf_out
vdd vss vdd_ps vss_ps ibias vctrl lin_disable``.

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
     - 3.0 to 3.6 V. Feeds the gain-stage load (L_load) and the bias mirror, with one
       ``supply_bypass`` to vss.
   * - vss
     - ground
     - input match, gain stage, linearizer, phase network, bias and substrate
   * - vdd_ps
     - supply
     - 3.0 to 3.6 V, the same supply as vdd on the board. Feeds the power-stage drain through the
       8 nH choke of the output network, with one ``supply_bypass`` to vss_ps.
   * - vss_ps
     - ground
     - power-stage sources and bulk, the vcas bypass and the returns of the output network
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

The cascode reference and the bias mirror run from vdd, so ripple on vdd_ps does not reach the
bias. The trap's DC divider (two 47 kohm resistors) draws about 35 uA from vdd_ps.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply (vdd and vdd_ps, one board supply)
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
   * - Input drive (available power at rf_in)
     - up to 3 dB past the input 1-dB point of the linearizer state in use. Linearizer on: -3.9 dBm
       at tt, -3.0 dBm at slow_hot, -5.1 dBm at slow_cold and -5.7 dBm at fast_cold. lin_disable
       high: -9.9, -7.3, -10.0 and -12.8 dBm.
   * - Carrier
     - 2.44 GHz

The rated drive comes from the compression bench's cycle tables of the sign-off run at 11d88e1
(extracted chain, ideal supply), with each state's input 1-dB point taken by the bench's own
``compression_point``. The thin_oxide row and the drain peak of the corner table are read in each
state up to that state's rated drive, and the differential version's diff_thin_oxide row up to
3 dB past each state's own input 1-dB point, in available differential power. The compression ramp runs on
to +3 dBm, so Psat in the corner table is read beyond the rated drive.

The specification is verified at four corners, each with its own supply, temperature and passive
corner. The recorded runs add fast_hot_low (ff, 3.0 V, 85 C, passives low).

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

The specification's own benches drive the pins from an ideal supply and ground, because its
conditions name no package. The package benches (``package`` and ``package_compression``) replace
the pin drivers with the package model of ``bench/package.spice``, which takes each bond wire as
its own inductor and couples the bonds of one pin. A package with more bond inductance than this
model has not been run.

.. list-table::
   :header-rows: 1

   * - Connection
     - Package model
   * - vdd, vdd_ps
     - one bond each, 1 nH in series with 0.1 ohm, to an ideal board supply
   * - vss
     - two downbonds to the exposed pad on the die's input edge, next to rf_in
   * - vss_ps
     - two downbonds to the exposed pad on the edge next to rf_out, at right angles to the vss
       bonds, so the two pins' bonds share no flux
   * - each downbond
     - 25 um gold, 460 um long, 0.30 nH in series with 0.05 ohm, 125 um from its neighbour;
       coupling k = 0.38 to the next bond and 0.24 to the one after, from the mutual inductance of
       parallel wires
   * - vss to vss_ps
     - 27 ohm of substrate, the lower bound for the floorplan below
   * - rf_in, rf_out
     - no bond, with the 50 ohm source and load returned to the board ground
   * - ibias, vctrl, lin_disable
     - no bond, driven as in the other benches

Two coupled bonds on a ground pin are 0.21 nH, and three 0.17 nH. The board's own match is
expected to absorb the RF bond wires.

The substrate figure holds for this floorplan of the core, which a layout that uses the IP must
keep:

- every substrate tap on vss (the gain stage, the linearizer and the bias, each in its own guard
  ring) within 100 um of one centre
- every substrate tap on vss_ps (the power stage's guard ring) within 80 um of another centre
- the two centres 800 um apart or more, with the inductors between them
- no substrate tap in the supply bypasses or the passive networks

The drawn floorplan keeps it with 86.2 um and 78.3 um, which bounds the substrate at 29.8 ohm.

27 ohm is a lower bound that takes 1 ohm cm for the bulk and 2.2 kohm/sq for the p-well, which is
half of the kit's 4.4 kohm/sq (the derivation is in ``doc/design_notes.rst``). It does not hold for
a wafer with a heavily doped bulk. With 1 ohm between the grounds the lowest K is 0.28 at
slow_cold, and with one bond on each ground pin it is 0.66 at slow_cold even at 27 ohm
(``make records-package-substrate`` and ``make records-package-bonds``, extracted, commit 757e13b).

A package must also keep the rules below. Each comes from ``make records-package-variants``, which
ran every variation alone and every pair at five corners on the extracted chain (commit 757e13b,
``records/results/package_variants.txt``). The lowest K is at slow_cold in every case, and the
largest \|Delta\| stays at 0.916 or less.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Package choice
     - Rule
     - Lowest K at slow_cold
   * - vdd and vdd_ps bonds side by side
     - not allowed
     - 1.20 alone, but 0.61 with the ground pins side by side, 0.83 at 100 um pitch and 0.74
       at 15 ohm between the grounds
   * - vss and vss_ps bonds side by side
     - allowed, with the supply pins apart
     - 2.19 alone, 1.73 at 100 um pitch, 1.26 at 15 ohm
   * - bond pitch
     - 100 um or more
     - 2.27 at 100 um, 1.21 with 15 ohm
   * - die attach
     - non-conductive, or conductive on a bulk of 1 ohm cm or more
     - 2.77 at 1 ohm cm and 2.52 at 10 ohm cm (each ground to the paddle through its spreading
       resistance, 11.7 and 13.4 ohm at 1 ohm cm)
   * - resistance between the grounds
     - 15 ohm or more, the other rules kept
     - 1.38 at 15 ohm, 2.52 at the 27 ohm bound
   * - downbonds a ground pin
     - two or more
     - 0.66 with one, 2.52 with two, 3.93 with three

Specification
-------------

Every row below comes from the last full run of ``signoff run signoff/pa_driver.toml``, at commit
757e13b, which ended in SIGNOFF PASS (``build/signoff/pa_driver/spec/values.csv``). That run
simulates the chain with all five leaf cells drawn and extracted by Magic (capacitance only), the
floorplan's runs between them, and the passive networks as schematics. We call this the extracted
chain. Inductors are Q = 10 models. No row of that run is on a schematic netlist.

The power stage's cascode gate then got its own 150 ohm feed inside the cell, for the differential
version. The run at commit 63e61fb on that circuit met every row as well. Against the tables of
this datasheet it moved OP1dB at slow_hot from 11.59 to 11.60 dBm, the extension from 3.40 to
3.42 dB, PAE from 28.4 to 28.5 %, K in the package from 2.52 to 2.53, \|Delta\| from 0.910 to
0.909, IMD3 from -32.8 to -32.6 dBc and the harmonics from -32.5 to -32.6 dBc at their worst
corners, and left the other rows at the printed digit. The tables keep the figures of 757e13b,
and the records were not run again on the new feed.

Minimum and maximum are taken over the four corners. A row held at fewer corners has its value
under those corners alone. For rows where a lower figure is better (imd3, harmonics, input_match)
the minimum is the best corner.

The rows of the specification (``signoff/pa_driver.limits.toml``, locked):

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
     - 13.53
     -
     - dBm
     - extracted
     - ``signoff run``
   * - op1db
     - OP1dB into 50 ohms, linearizer on
     - >= 10
     - 11.59 (slow_hot)
     - 13.53
     - 13.92 (fast_cold)
     - dBm
     - extracted
     - ``signoff run``
   * - gain
     - \|S21\| at 2.44 GHz, linearizer on
     - >= 12
     - 18.56 (slow_hot)
     - 21.36
     - 23.55 (fast_cold)
     - dB
     - extracted
     - ``signoff run``
   * - op1db_extension
     - OP1dB with the linearizer on less OP1dB with lin_disable high, tt only
     - >= 2
     -
     - 3.40
     -
     - dB
     - extracted
     - ``signoff run``
   * - pae
     - power-added efficiency at OP1dB, linearizer on, tt only
     - >= 15
     -
     - 28.4
     -
     - %
     - extracted
     - ``signoff run``
   * - quiescent_power
     - DC power with no RF input, ibias included, tt only
     - <= 60
     -
     - 48.1
     -
     - mW
     - extracted
     - ``signoff run``
   * - quiescent_power_mismatch
     - the same over ten fixed-seed mismatch samples at tt (minimum and maximum over the samples)
     - <= 60
     - 46.8 (sample 6)
     -
     - 52.0 (sample 10)
     - mW
     - extracted
     - ``signoff run``
   * - stability
     - lowest Rollett K from 0.1 to 10 GHz, linearizer on and disabled
     - >= 1
     - 12.6 (fast_cold)
     - 17.4
     - 25.2 (slow_hot)
     -
     - extracted
     - ``signoff run``
   * - thin_oxide
     - largest terminal voltage of any nfet_01v8 over the compression ramp, up to 3 dB past the
       input 1-dB point
     - <= 1.8
     - 1.16 (fast_cold)
     - 1.19
     - 1.20 (slow_cold)
     - V
     - extracted
     - ``signoff run``
   * - imd3
     - tones at 2.43 and 2.45 GHz, each 9 dB below the model's own OP1dB, worse product
     - <= -28
     - -39.5 (slow_hot)
     - -37.1
     - -32.8 (fast_cold)
     - dBc
     - model, fitted on the extracted chain
     - ``signoff run``
   * - model_agreement
     - largest model-to-transistor output power difference up to 2 dB past the input 1-dB point,
       tt only
     - <= 0.5
     -
     - 0.11
     -
     - dB
     - model against the extracted chain
     - ``signoff run``
   * - ampm (stretch)
     - AM-PM from small signal to OP1dB, linearizer on, tt only
     - <= 5
     -
     - 0.48
     -
     - deg
     - extracted
     - ``signoff run``

The rows of the project's own (``signoff/pa_driver.toml``, not locked), which hold the IP in a
package and keep its harmonics and input match:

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
   * - harmonics
     - worse of H2 and H3 at rf_out at OP1dB, linearizer on
     - <= -30
     - -43.2 (tt)
     - -43.2
     - -32.5 (fast_cold)
     - dBc
     - extracted
     - ``signoff run``
   * - input_match
     - worst \|S11\| from 2.400 to 2.4835 GHz, linearizer on and disabled
     - <= -10
     - -23.1 (slow_hot)
     - -20.7
     - -16.7 (fast_cold)
     - dB
     - extracted
     - ``signoff run``
   * - package_stability
     - lowest Rollett K from 0.1 to 10 GHz, linearizer on, disabled and at vctrl 0 V, in the
       package
     - >= 1
     - 2.52 (slow_cold)
     - 3.77
     - 4.23 (slow_hot)
     -
     - extracted, in the package
     - ``signoff run``
   * - package_stability_delta
     - largest \|S11 S22 - S12 S21\| from 0.1 to 10 GHz, in the same three states, in the
       package
     - < 1
     - 0.893 (fast_cold)
     - 0.902
     - 0.910 (slow_cold)
     -
     - extracted, in the package
     - ``signoff run``
   * - supply_impedance
     - peak chip-side impedance from vdd to vss, 0.1 to 3 GHz, in the package, tt only
     - <= 6.65
     -
     - 6.32
     -
     - ohm
     - extracted, in the package
     - ``signoff run``
   * - supply_impedance_ps
     - peak chip-side impedance from vdd_ps to vss_ps, 0.1 to 3 GHz, in the package, tt only
     - <= 6.65
     -
     - 5.77
     -
     - ohm
     - extracted, in the package
     - ``signoff run``
   * - package_op1db
     - OP1dB into 50 ohms, linearizer on, in the package
     - >= 10
     - 11.50 (slow_hot)
     - 13.49
     - 13.71 (fast_cold)
     - dBm
     - extracted, in the package
     - ``signoff run``

The package rows run the package model at 27 ohm between the grounds.
K alone would pass a two-port with negative resistance at both ports, so the package is also held
to a largest \|Delta\| under 1. The supply impedance limit is a Q of 2 on the bond loop, 2.2 times
sqrt(1.1 nH / 120.3 pF), where 120.3 pF is the whole bypass of one supply. It was set when the loop
was one supply bond with three uncoupled ground bonds (1.1 nH). With two coupled bonds the loop is
1.21 nH, and the row keeps the tighter 6.65 ohm.

Figures at each corner
----------------------

The compression and S-parameter benches print more than the specification judges. The table
below is from the same sign-off run (extracted chain, ideal supply). The compression figures come
from one 1.6 us power ramp in each linearizer state, and the S-parameters are at 2.44 GHz unless a
band is named.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - OP1dB, linearizer on (dBm)
     - 13.53
     - 11.59
     - 13.46
     - 13.92
   * - OP1dB, lin_disable high (dBm)
     - 10.12
     - 9.22
     - 10.68
     - 9.36
   * - OP1dB extension (dB)
     - 3.40
     - 2.36
     - 2.77
     - 4.56
   * - Input 1-dB point (dBm, available)
     - -6.89
     - -5.96
     - -8.09
     - -8.76
   * - Psat, highest output over the ramp to +3 dBm, beyond the rated drive (dBm)
     - 15.15
     - 13.70
     - 15.39
     - 16.01
   * - PAE at OP1dB (%)
     - 28.4
     - 21.1
     - 29.1
     - 30.7
   * - DC power at OP1dB (mW)
     - 78.6
     - 67.2
     - 75.6
     - 79.8
   * - AM-PM to OP1dB (deg)
     - 0.48
     - 2.10
     - 3.41
     - 6.00
   * - Gain expansion before compression (dB)
     - 0.75
     - 0.34
     - 0.45
     - 0.77
   * - H2 at rf_out at OP1dB (dBc)
     - -43.2
     - -37.1
     - -34.9
     - -32.5
   * - H3 at rf_out at OP1dB (dBc)
     - -43.2
     - -45.9
     - -45.7
     - -44.7
   * - Drain peak over the ramp, up to the rated drive (V)
     - 5.45
     - 4.47
     - 4.73
     - 6.35
   * - \|S21\|, linearizer on (dB)
     - 21.36
     - 18.56
     - 22.47
     - 23.55
   * - \|S21\|, lin_disable high (dB)
     - 24.05
     - 20.55
     - 24.72
     - 26.21
   * - \|S11\| (dB)
     - -32.1
     - -27.3
     - -25.2
     - -20.3
   * - Worst \|S11\| from 2.400 to 2.4835 GHz (dB), and where (GHz)
     - -20.7 at 2.483
     - -23.1 at 2.483
     - -20.9 at 2.483
     - -16.7 at 2.4
   * - \|S22\| (dB)
     - -7.18
     - -5.74
     - -6.17
     - -9.96
   * - Lowest K, and where (GHz)
     - 17.4 at 2.44
     - 25.2 at 2.34
     - 16.8 at 2.32
     - 12.6 at 2.54

At tt the quiescent 48.1 mW splits into 3.00 mA in the gain stage, 11.33 mA in the power stage
and 0.24 mA in the bias. The output return loss is only 5.7 to 10.0 dB, because the network gives
the drain the load for power (about 68 + j37 ohm) and not a conjugate match. The gain expands by up
to 0.77 dB (fast_cold) before it compresses, which shows in the power sweep below.

H2 has the thinnest harmonic margin at fast_cold (2.5 dB), because the trap's MIM moves with the
capacitor corner and the trap lands near 5.27 GHz at cap low (4.57 GHz at cap high). The drain
peaks at 6.35 V at fast_cold, above the MIM's rated 5.0 V across its plates. The trap capacitor
is therefore two 0.30 pF units in series with a resistive DC divider, and each sees 4.4 V at
fast_cold. The DC block and the ladder's shunt capacitor see 3.5 V.

In the package
--------------

These figures come from the package model above, with two coupled bonds on each ground pin and
27 ohm between the grounds, on the extracted chain, from the same ``signoff run`` as the rows
(``package`` and ``package_compression``). K and \|Delta\| are taken over 0.1
to 10 GHz in three states (linearizer on, lin_disable high, and enabled with vctrl at 0 V), and
the supply impedance over 0.1 to 3 GHz with the RF ports terminated in 50 ohms.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Lowest K, and where (GHz)
     - 3.77 at 2.56
     - 4.23 at 2.44
     - 2.52 at 2.46
     - 3.36 at 6.78
   * - Lowest K, linearizer on
     - 4.46
     - 5.62
     - 3.44
     - 3.38
   * - Largest \|Delta\|
     - 0.902
     - 0.909
     - 0.910
     - 0.893
   * - \|S21\|, linearizer on (dB)
     - 21.82
     - 19.50
     - 23.66
     - 22.95
   * - Load current returning through vss at the carrier
     - 15 %
     - 20 %
     - 17 %
     - 11 %
   * - vdd at the carrier, peak (ohm)
     - 1.80, 6.32 at 0.49 GHz
     - 1.73, 6.02 at 0.52 GHz
     - 1.73, 5.99 at 0.51 GHz
     - 1.83, 7.09 at 0.48 GHz
   * - vdd_ps at the carrier, peak (ohm)
     - 1.83, 5.77
     - 1.72, 5.54
     - 1.71, 5.46
     - 1.89, 6.35
   * - OP1dB, linearizer on (dBm)
     - 13.49
     - 11.50
     - 13.42
     - 13.71
   * - OP1dB extension (dB)
     - 3.66
     - 2.70
     - 3.35
     - 4.12
   * - PAE at OP1dB (%)
     - 27.9
     - 20.6
     - 28.6
     - 29.3
   * - H2, H3 at rf_out at OP1dB (dBc)
     - -43.7, -43.9
     - -36.7, -46.7
     - -34.8, -46.5
     - -33.8, -45.8

The lowest K is in the band at tt, slow_hot and slow_cold (2.44 to 2.56 GHz), with vctrl at 0 V,
and the disabled state is within 0.04 of it. At fast_cold it sits at 6.78 GHz.
The supply impedance rows are held at tt. At fast_cold, with the MIM corner low, the vdd peak is
7.09 ohm, and vdd_ps shows 1.89 ohm at the carrier. The ramp's thin-oxide figure in the package
is read against the board ground, so it carries the ground bounce and is not judged there.

``make records-power-up`` (extracted core) ramps the board supply from 0 to 3.6 V in 100 ns at
fast_cold with the package in place and 50 ohms on rf_in and rf_out. The largest voltage across
the power stage's nfet_01v8 (gate and mid against vss_ps, and gate to mid) is 0.86 V, during the
ramp and after it, against the 1.8 V of the thin_oxide row. The gate settles at 0.75 V. A ramp of
100 ns rings by millivolts whatever the damping, so the damping is judged by the supply impedance
rows and this run covers oxide stress alone.

Transistor two-tone
-------------------

``make records-two-tone`` (``records/results/two_tone.txt``) runs two equal tones 20 MHz apart on
the extracted chain with an ideal supply, linearizer on, and ``make records-two-tone-spacing``
(``two_tone_2mhz.txt``) the same search 2 MHz apart. Each corner sets the mean output tone to its
own OP1dB less 9 dB, taking OP1dB from its own compression run on the same netlist. Each product is
taken against its own tone. These runs are at commit 757e13b, with every cell drawn.

.. list-table::
   :header-rows: 1

   * - Corner
     - OP1dB (own run)
     - Output per tone
     - 20 MHz: lower, upper product
     - 2 MHz: lower, upper product
   * - tt
     - 13.53 dBm
     - 4.51 dBm
     - -39.5, -39.3 dBc
     - -46.1, -45.6 dBc
   * - slow_hot
     - 11.59 dBm
     - 2.49 dBm
     - -41.2, -37.8 dBc
     - -44.3, -42.6 dBc
   * - slow_cold
     - 13.46 dBm
     - 4.44 dBm
     - -34.2, -33.3 dBc
     - -36.2, -35.9 dBc
   * - fast_cold
     - 13.92 dBm
     - 4.89 dBm
     - -32.5, -37.3 dBc
     - -34.8, -35.4 dBc
   * - fast_hot_low
     - 11.35 dBm
     - 2.34 dBm
     - -35.2, -41.6 dBc
     - -37.5, -38.3 dBc

The worse product at 20 MHz is -32.5 dBc at fast_cold, the worst of the five corners, so the
-28 dBc of the imd3 row also holds on transistors. The products differ by 0.1 dB (tt) to 6.4 dB
(fast_hot_low) at 20 MHz and by 0.3 to 1.7 dB at 2 MHz. The chain has memory at the envelope rate.
Its nodes and the attempts to remove it are in ``doc/design_notes.rst`` (symmetric products). A
radio that needs symmetric products at 20 MHz spacing should take the worse product of this table.

Model
-----

IMD3 is judged on an AM-AM and AM-PM model. At every corner the model bench fits two memoryless
sections from block benches of the extracted chain (rf_in to the power stage's gate, and that gate
to rf_out) and a first-order envelope memory from the chain's gain after a step in drive. The
memory term has a time constant tau and a complex gain c, y = G(\|x\|) x (1 + c (z - p)), where p
is the envelope power and z follows it through tau. It leaves every single-tone figure alone and
lets the two-tone products depend on the spacing. ``make records-model`` (``records/results/model.txt``)
sets the model beside the transistor two-tone on the same netlist, at the transistor's own output
tone power, and runs the chain's ramp at every corner for the agreement (commit 757e13b). At the
four corners of the specification the model's own IMD3 is the same as in the sign-off run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model IMD3, own tones
     - tau
     - Model at the transistor tone power
     - Worse transistor product
     - Model less worse product
     - Agreement with the chain's ramp
   * - tt
     - -37.1 dBc
     - 11.2 ns
     - -36.7 dBc
     - -39.3 dBc
     - +2.6 dB
     - 0.11 dB
   * - slow_hot
     - -39.5 dBc
     - 13.3 ns
     - -40.0 dBc
     - -37.8 dBc
     - -2.2 dB
     - 0.03 dB
   * - slow_cold
     - -33.7 dBc
     - 12.1 ns
     - -33.6 dBc
     - -33.3 dBc
     - -0.3 dB
     - 0.04 dB
   * - fast_cold
     - -32.8 dBc
     - 7.5 ns
     - -31.2 dBc
     - -32.5 dBc
     - +1.3 dB
     - 0.26 dB
   * - fast_hot_low
     - -35.5 dBc
     - 8.5 ns
     - -34.8 dBc
     - -35.2 dBc
     - +0.4 dB
     - 0.20 dB

The model is within 1.5 dB of the worse transistor product at slow_cold, fast_cold and
fast_hot_low. It is 2.6 dB pessimistic at tt and 2.2 dB optimistic at slow_hot. Its memory term
raises both products but hardly splits them, and its worse product is the lower one at every
corner, where the transistors' is the upper one at tt, slow_hot and slow_cold. The imd3 row holds
on transistors as well, as the two-tone above shows. The cascade's largest difference from the
chain's ramp, up to 2 dB past the input 1-dB point, is 0.03 to 0.26 dB over the five corners. At the
two-tone peak (3 dB below OP1dB) at tt it differs from the chain by 0.11 dB and 1.4 degrees,
because the model does not carry the gain stage's second harmonic into the power stage. tt and
slow_hot outside 1.5 dB and the error at the peak are listed in ``signoff/pending``.

Linearizer
----------

The runs of this section are on the extracted core with C_block at 0.45 pF (commit 088bad7).

``make records-linearizer-loss`` (tt) measures what the linearizer takes away against the
available input power. The loss is the gain from the source to ``gate`` with lin_disable high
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
     - 2.85 dB
     - 3.66 dB
   * - Loss at -20 dBm
     - 2.23 dB
     - 3.35 dB
   * - Loss at the product's input 1-dB point (-7.34 dBm)
     - 0.64 dB
     - 1.18 dB
   * - OP1dB, linearizer on
     - 13.71 dBm
     - 13.64 dBm
   * - OP1dB extension
     - 3.53 dB
     - 1.82 dB

At -16 dBm the driven gate's loss has already fallen from 2.85 to 1.64 dB, while the gate at AC
ground still takes 3.03 dB. The driven gate buys 1.7 dB more extension.

The small-signal gain falls as vctrl rises. The table gives \|S21\| at 2.44 GHz from ``make
records-vctrl-sweep`` on the extracted chain (every leaf cell drawn, the floorplan's runs in the
netlist, ideal supply), commit 8fe95c7. Its 1.2 V and lin_disable high columns agree with the
table under "Figures at each corner" to the printed digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.0 V
     - 1.2 V
     - 1.4 V
     - 1.6 V
     - 1.8 V
     - lin_disable high
   * - tt
     - 22.60 dB
     - 21.36 dB
     - 20.44 dB
     - 19.74 dB
     - 19.20 dB
     - 24.05 dB
   * - slow_hot
     - 19.35 dB
     - 18.56 dB
     - 17.89 dB
     - 17.32 dB
     - 16.85 dB
     - 20.55 dB
   * - slow_cold
     - 23.87 dB
     - 22.47 dB
     - 21.30 dB
     - 20.44 dB
     - 19.81 dB
     - 24.72 dB
   * - fast_cold
     - 25.03 dB
     - 23.55 dB
     - 22.63 dB
     - 22.03 dB
     - 21.63 dB
     - 26.21 dB
   * - fast_hot_low
     - 18.90 dB
     - 18.13 dB
     - 17.55 dB
     - 17.09 dB
     - 16.74 dB
     - 20.13 dB

After an envelope step from -25 dBm to -7.9 dBm at tt (``make records-envelope-step``, extracted
chain, ideal supply, commit 8fe95c7) the linearizer drain settles within a tenth of its swing in
2.4 ns, and the output within 0.1 dB in 11.4 ns. With lin_disable left open the pin sits at 0 V
and the gain equals that of a driven-low pin within 0.001 dB (``make records-lin-disable-open``).

Load-pull
---------

The drain load comes from ``make records-load-pull`` (schematic, ideal supply, tt and slow_hot).
It runs the whole chain with the output network replaced by an ideal one, which gives the drain
R + jX at the carrier and shorts at 2f0 and 3f0, and takes OP1dB and PAE from one ramp a load.

.. list-table::
   :header-rows: 1

   * - Load at the drain
     - OP1dB at tt
     - PAE at tt
     - OP1dB at slow_hot
     - PAE at slow_hot
   * - 60 + j0 ohm
     - 14.44 dBm
     - 31.4 %
     - 12.75 dBm
     - 26.0 %
   * - 75 + j30 ohm
     - 15.18 dBm
     - 41.1 %
     - 13.64 dBm
     - 34.6 %
   * - 75 + j60 ohm
     - 15.09 dBm
     - 44.6 %
     - 13.64 dBm
     - 37.8 %
   * - 100 + j30 ohm
     - 15.14 dBm
     - 42.9 %
     - 13.67 dBm
     - 36.2 %
   * - 130 + j60 ohm
     - 14.47 dBm
     - 41.6 %
     - 13.04 dBm
     - 34.9 %

The region from 75 to 100 ohm and j30 to j60 ohm is flat within about 0.2 dB of OP1dB, and the
network presents about 68 + j37 ohm, next to 75 + j30 ohm, the best load for OP1dB at tt. The ideal
network is lossless, while the real one has Q = 10 inductors and a trap that loads the drain a
little at the carrier, so the chain reaches 13.70 dBm at tt against 15.18 dBm on the ideal
network.

Curves
------

The plots are written by ``make plots`` (``doc/plots.py``) from the tt runs of ``make results``,
which use the extracted core, and from ``records/results``.

.. figure:: power_sweep_tt.png

   Gain, output power, PAE and AM-PM against available input power at tt, linearizer on and
   disabled, from the compression bench of ``make results`` (extracted core, ideal supply).

.. figure:: compression_tt.png

   Gain and phase change against output power at tt, from the same run.

.. figure:: harmonics_tt.png

   Second and third harmonic at rf_out against output power at tt, linearizer on, from the same
   run, with the limit of the harmonics row.

.. figure:: sparams_tt.png

   S-parameters and Rollett K at tt, linearizer on and disabled, from the S-parameter bench of
   ``make results`` (extracted core, ideal supply).

.. figure:: package_sparams_tt.png

   S-parameters and Rollett K at tt in the package, linearizer on and disabled, from the package
   bench of ``make results`` (extracted core), with the gain on an ideal supply for comparison.

.. figure:: imd3_tt.png

   IMD3 against output power per tone at 20 MHz spacing (left) and 2 MHz (right). The lines are
   the model bench at tt with its envelope memory, and the markers are the transistor two-tone of
   ``make records-two-tone`` and ``make records-two-tone-spacing``, the lower (blue) and upper
   (orange) product of each corner, all on the extracted core.

.. figure:: linearizer_loss_tt.png

   Linearizer loss against available input power at tt, driven gate and gate at AC ground, from
   ``make records-linearizer-loss`` (schematic, earlier circuit). ``python3 doc/plots.py
   linearizer_loss`` redraws it from ``records/results`` alone.

Layout
------

Every leaf cell is drawn in Magic (``layout/``) and passes DRC and LVS in its own configuration.
The passive networks are not drawn, and their inductors are Q = 10 models. The views are written
by ``make layout-plots``.

.. list-table::
   :header-rows: 1

   * - power_stage (5513 um2)
     - linearizer (342 um2)
     - bias (2107 um2)
   * - .. image:: layout_power_stage.png
     - .. image:: layout_linearizer.png
     - .. image:: layout_bias.png

.. list-table::
   :header-rows: 1

   * - gain_stage (224 um2)
     - supply_bypass (75,364 um2, one on each supply)
   * - .. image:: layout_gain_stage.png
     - .. image:: layout_supply_bypass.png

The floorplan (``layout/floorplan.tcl``) places the cells in their two ground groups and draws the
runs between them. The gain stage, the linearizer and the bias lie within 86.2 um of the vss
centre, the power stage within 78.3 um of the vss_ps centre 800 um away, and each bypass beside its
group. The interstage run (metal5, 6 by 626 um, 0.71 nH, 74 fF) takes the gain-stage drain to C_dc
beside the power stage, and the netlist of every row carries it and the other five runs
(``spice/floorplan_runs.spice``). The whole floorplan is DRC clean in the kit's KLayout deck
(``make records-floorplan-drc``).

.. image:: layout_floorplan.png

Differential version
--------------------

``pa_driver_diff`` (``spice/pa_driver_diff.spice``) is two halves of the chain above from the same
drawn cells, mirrored about one axis in ``layout/floorplan_diff.tcl``. It is driven from 50 ohm a
side in antiphase into 50 ohm a side. The gain-stage loads are one centre-tapped coupled pair
(7.8 nH a side in the differential mode, k 0.7, 15 ohm in its tap to vdd) and the drain chokes
another (8 nH a side, k 0.85, tap on vdd_ps). Each linearizer gate is driven from the other
half's interstage node through 1.32 pF, so there is no phase network. One bias cell feeds both
halves, and one supply bypass sits on each supply. Each cascode gate is fed through the power
stage's own 150 ohm and bypassed by 8 pF to its own source ground, 4 pF of it in the cell. Each
half's grounds reach the pins on the axis through the drawn straps, which are in the netlist.

Every figure below is on the extracted cells with the differential floorplan's runs and straps,
from ``signoff sim`` of each differential bench at each corner, the compression rows on the ramp
from -35 dBm (commit 46749f5) and the others at commit 0743391. The package is
the single-ended model above (two coupled bonds a ground pin), at 1 and 27 ohm between the grounds.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - OP1dB into 100 ohm differential, linearizer on (dBm)
     - 17.54
     - 15.78
     - 17.57
     - 18.23
   * - Differential gain \|Sdd21\| (dB)
     - 24.43
     - 22.49
     - 26.31
     - 26.66
   * - Rejection \|Sdd21\| / \|Scc21\|, lowest of three linearizer states (dB)
     - 31.94
     - 30.40
     - 29.87
     - 32.85
   * - Lowest K of both modes in the package, 1 / 27 ohm
     - 4.05 / 5.34
     - 5.45 / 4.63
     - 3.58 / 5.08
     - 2.70 / 5.66
   * - Lowest K of the differential mode in the package
     - 7.82
     - 10.56
     - 7.06
     - 5.99
   * - Largest \|Delta\| of both modes in the package
     - 0.860
     - 0.874
     - 0.861
     - 0.881
   * - Worst of H3 (differential) and H2 of each port's common mode at OP1dB (dBc)
     - -42.6
     - -45.6
     - -44.0
     - -40.0
   * - nfet_01v8 terminal voltage over the ramp (V)
     - 1.28
     - 1.28
     - 1.31
     - 1.19

At tt the OP1dB extension is 4.17 dB, PAE at OP1dB 33.8 % with both halves' DC power, and the
quiescent power 95.4 mW. H2 at the differential output at the nominal input 1-dB point is
-88.1 dBc at the worst of ten fixed-seed mismatch samples. The lowest K is the common mode's.

The package rules of the single-ended driver do not apply: the stability rows hold at 1 ohm
between the grounds. The records of this version (one bond a ground pin, the pins side by side,
straps twice as long as drawn, the common mode open or shorted by the user's balun, the
transistor two-tone and the spectrum in the package) are listed in ``records/README.md`` with the
commit each ran on. Not simulated for this version: a model of AM-AM, AM-PM and IMD3, the
crossings, mismatch beyond H2 and the rejection at tt, and the compression ramp in the package.

What was not simulated
----------------------

The benches cover the carrier at 50 ohms, the package model above and the corners above. The
following were not run:

- noise, because no bench has a noise analysis (the resistor in the input match costs noise
  figure, which no row asks for)
- harmonics above the third and the spectral mask, because the post scripts keep the carrier, H2
  and H3, or the two tones and their third-order products
- any large-signal run into a load other than 50 ohms with the real output network (the load-pull
  uses an ideal network, and the stability rows cover passive terminations at small signal only)
- packages other than the one modelled and the variations of the package rules above, the RF bond
  wires, coupling between a supply bond and a ground bond, a die thinner or thicker than 250 um
  under a conductive attach, and a substrate resistance between vss and vss_ps other than 1, 3, 5,
  7, 10, 15 and 27 ohm
- the package benches at the crossings, and the compression ramp in the package at fast_hot_low
- ESD, because the netlists have no ESD devices
- the passive networks as layout, the inductors beyond their Q = 10 models, and any coupling
  between the floorplan's runs and the inductors or between the runs themselves
- the power-up at corners other than fast_cold, and supply ramps faster than 100 ns
- the model's agreement with the chain at any corner but tt in CI (the other corners are recorded
  on the extracted core)
- temperature or supply beyond the four corners, fast_hot_low and the two recorded crossings
  (slow_hot_low_passives and fast_cold_high_passives)
- mismatch beyond the quiescent power and the compression ramp (both extracted), each at tt over
  ten samples
