===================
Busrill datasheet
===================

1. Description and features
===========================

Busrill is a capacitor-less low-dropout regulator for IHP SG13G2. It supplies
the 0.4 V rail of a MIPI display transmitter driver, with 0.5 V and 0.6 V
selectable, from the 1.08 to 1.32 V core supply. It drives 2 to 10 mA into
the driver's 600 fF and its own on-chip output capacitor over -40 to 125 C.
Nothing is off the chip and nothing is trimmed.

The loop is a Miller-compensated two-stage amplifier around a common-source
sg13_lv PMOS pass device. A PMOS-input pair drives a class-AB buffer at the
pass gate, and the buffer's high-frequency gain falls as the load rises, so
the Miller loop's crossover stays within a narrow band. The reference reaches
the pair through an on-chip filter that also ramps it at enable, and the
selected tap of an rppd divider reaches the pair through an NMOS switch that
carries no current.

* Three output settings (0.4, 0.5 and 0.6 V) from two static select pins.
* No external capacitor: 100 pF of cap_cmim on chip.
* Start-up from enable in 5.28 us at the worst corner, with 0.89 mV of
  overshoot.
* 67.8 mV undershoot and 60.4 mV overshoot at worst for a 2 to 10 mA load
  step with 100 ns edges.
* PSRR of 28.8 dB or more at 1 MHz and 10 mA over every corner and setting.
* 155.8 uA quiescent current at most at typical conditions.
* Static output error within 2.91 mV over supply, temperature and load, and
  6.10 mV for mean and 3 sigma of mismatch at typical.

Every figure in this datasheet is from the sign-off run
``signoff run signoff/busrill.toml`` of the circuit as built (verdict OPEN),
with the input pair, the buffer and the divider drawn and extracted and the
other blocks as schematics, unless another run is named. This view is called
the extracted core below. The design is described in the Busrill
architecture document.

2. Pins
=======

The top cell ``busrill`` has the pins given in this table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 26 48

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - core supply
   * - vss
     - ground
     - 0 V
     - ground
   * - vref
     - input
     - 0.3 V through 10 kOhm
     - reference
   * - ibias
     - input
     - 10 uA sourced into the pin
     - bias current
   * - en
     - input
     - vdd logic
     - high enables the regulator
   * - sel1, sel0
     - input
     - vdd logic, static
     - 00 and 11 give 0.4 V, 01 gives 0.5 V, 10 gives 0.6 V
   * - vout
     - output
     - 0.4, 0.5 or 0.6 V
     - regulated output, 2 to 10 mA

3. Absolute ranges and operating conditions
===========================================

No absolute maximum ratings have been simulated or set for Busrill. Every
device is a low-voltage device of the kit (sg13_lv MOS, rppd, rhigh, rsil
and cap_cmim), so the kit's own ratings for these devices apply to every pin.

The operating conditions are those of the specification, and every
electrical characteristic holds over them unless its row names fewer. The
five sign-off corners combine process, supply, temperature and the passives
as given in the second table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - supply vdd (V)
     - 1.08
     - 1.2
     - 1.32
   * - temperature (C)
     - -40
     - 27
     - 125
   * - load current (mA)
     - 2
     -
     - 10
   * - driver capacitance on vout (fF)
     -
     - 600
     -
   * - reference vref, through 10 kOhm (V)
     -
     - 0.3
     -
   * - bias current into ibias (uA)
     -
     - 10
     -

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - MOS process
     - vdd (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 1.2
     - 27
     - typical
     - typical
   * - ss_cold
     - ss
     - 1.08
     - -40
     - wcs
     - wcs
   * - ss_hot
     - ss
     - 1.08
     - 125
     - wcs
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - -40
     - bcs
     - bcs
   * - ff_hot
     - ff
     - 1.32
     - 125
     - bcs
     - bcs

The output error row sweeps supply (1.08, 1.2 and 1.32 V) and temperature
(-40, 27 and 125 C) in full at tt, ss_cold and ff_hot. Other combinations
of process, supply, temperature and passives are covered by the crossings
run (section 8).

4. Electrical characteristics
=============================

The table gives the least, typical and greatest value of every row of the
specification and of the project's own rows. Min and max are taken over
every corner, setting and load that the row's testbench runs, with the
corner where each occurs. Typ is the value at tt, given as a range where
the row holds several settings or loads. The figures are those of the
run's values table (``build/signoff/busrill/spec/values.csv``), as printed
by ``python3 doc/make_datasheet.py --table``, and agree with the results
table of the project overview (Busrill, section 2). Every row of a
regulator testbench is on the extracted core. The model rows compare the
model with that run, the logic rows come from Icarus and the routed netlist,
and the noise row from ``make noise`` on the schematic. Rows marked stretch are printed for information and
gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 17 19 11 11 11 6 9 9 7

   * - Parameter (row)
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Bench, corners
     - View
   * - Output error after start-up, typical (function_typical)
     - each select code, 2 and 10 mA
     - 0.052 (tt)
     - 0.052 to 0.344
     - 0.344 (tt)
     - %
     - within 2.5
     - function, tt
     - extracted core
   * - Output error after start-up (function)
     - each select code, 2 and 10 mA
     - 0.031 (ss_hot)
     - 0.052 to 0.344
     - 0.771 (ff_hot)
     - %
     - within 2.5
     - function, all five
     - extracted core
   * - Start-up time (startup_time)
     - enable edge to within 2 % of the final value, each setting, 2 and
       10 mA
     - 1.89 (ff_hot)
     - 3.42 to 3.43
     - 5.28 (ss_cold)
     - us
     - 10 max
     - function, all five
     - extracted core
   * - Start-up overshoot (startup_overshoot)
     - peak above the final value
     - 1.2e-04 (ff_cold)
     - 6.0e-04 to 2.3e-03
     - 0.885 (ff_hot)
     - mV
     - 80 max
     - function, all five
     - extracted core
   * - Phase margin, main loop (phase_margin_main)
     - each setting, 2 and 10 mA
     - 47.3 (ff_hot)
     - 50.0 to 66.7
     - 68.3 (ss_cold)
     - deg
     - 45 min
     - loop, all five
     - extracted core
   * - Phase margin, buffer loop (phase_margin_buffer)
     - each setting, 2 and 10 mA
     - 83.2 (ss_cold)
     - 85.2 to 86.8
     - 88.9 (ss_hot)
     - deg
     - 45 min
     - loop, all five
     - extracted core
   * - Phase margin, Miller loop (phase_margin_miller)
     - each setting, 2 and 10 mA
     - 48.3 (ff_cold)
     - 56.0 to 73.4
     - 78.5 (ss_hot)
     - deg
     - 45 min
     - loop, all five
     - extracted core
   * - Undershoot (undershoot)
     - 2 to 10 mA, 100 ns edge, 0.4 V
     - 24.4 (ff_cold)
     - 39.7
     - 67.8 (ss_hot)
     - mV
     - 80 max
     - step, all five
     - extracted core
   * - Overshoot (overshoot)
     - 10 to 2 mA, 100 ns edge, 0.4 V
     - 14.7 (ff_cold)
     - 27.8
     - 60.4 (ss_hot)
     - mV
     - 80 max
     - step, all five
     - extracted core
   * - Undershoot, stretch (undershoot_stretch)
     - as undershoot
     - 24.4 (ff_cold)
     - 39.7
     - 67.8 (ss_hot)
     - mV
     - 40 max, missed
     - step, all five
     - extracted core
   * - PSRR at 1 MHz (psrr_1mhz)
     - vdd to vout, 10 mA, each setting
     - 28.8 (ss_hot, 0.6 V)
     - 34.9 to 37.6
     - 40.5 (ff_cold)
     - dB
     - 20 min
     - psrr, all five
     - extracted core
   * - PSRR at 1 MHz, stretch (psrr_1mhz_stretch)
     - as psrr_1mhz
     - 28.8 (ss_hot, 0.6 V)
     - 34.9 to 37.6
     - 40.5 (ff_cold)
     - dB
     - 30 min, missed
     - psrr, all five
     - extracted core
   * - Output error (output_error)
     - vout less 0.4 V, 2 and 10 mA, vdd 1.08 to 1.32 V, -40 to 125 C
     - 0.036 (ff_hot, 125 C, 1.08 V)
     - 0.072 to 2.26
     - 2.91 (ff_hot, 125 C, 1.32 V)
     - mV
     - within 10
     - static, tt, ss_cold, ff_hot
     - extracted core
   * - Output error under mismatch (output_error_mismatch)
     - mean less and plus 3 sigma of the larger error of 2 and 10 mA, 30
       fixed seeds
     - -3.35 (tt)
     -
     - 6.10 (tt)
     - mV
     - within 10
     - static, tt
     - extracted core
   * - Quiescent current (quiescent_current)
     - vdd and ibias current less the load, each setting, 2 and 10 mA,
       1.2 V, 27 C
     - 135.3 (tt)
     - 135.3 to 155.8
     - 155.8 (tt, 0.6 V, 2 mA)
     - uA
     - 160 max
     - iq, tt
     - extracted core
   * - Quiescent current at every corner, stretch (quiescent_current_corners)
     - as quiescent_current
     - 110.9 (ss_cold)
     - 135.3 to 155.8
     - 189.6 (ff_hot)
     - uA
     - 160 max, printed only
     - iq, all five
     - extracted core
   * - Model agreement (model_agreement)
     - model static output less the transistors, 2 and 10 mA, each setting
     - 6.5e-04 (ff_cold)
     - 8.5e-04 to 1.3e-03
     - 0.527 (ss_cold, 0.6 V, 10 mA)
     - mV
     - within 1.5
     - model, all five
     - model against extracted core
   * - Model static error at 0.4 V (model_output_error)
     - model static output less 0.4 V, 2 and 10 mA
     - 0.129 (ss_hot)
     - 0.212 to 1.12
     - 3.03 (ff_hot)
     - mV
     - within 10
     - model, all five
     - model from extracted blocks
   * - Logic bench failures (logic_bench)
     - self-checking bench of ctrl, RTL and cell netlist, every state and change
     - 0
     - 0
     - 0
     - 
     - 0 max
     - logic, no corner
     - Icarus, RTL and routed netlist
   * - Unknown outputs after reset (logic_reset)
     - all inputs unknown, en low with each strap code
     - 0
     - 0
     - 0
     - 
     - 0 max
     - logic, no corner
     - Icarus, RTL and routed netlist
   * - Logic slack (logic_slack)
     - ctrl through the kit's flow, worst of setup and hold at the slow and fast corners, 5 % derate
     - 4.098 (fast, hold)
     - 
     - 
     - ns
     - 0 min
     - flow, slow and fast Liberty
     - routed
   * - Routing violations (logic_route)
     - ctrl through the kit's flow
     - 0
     - 0
     - 0
     - 
     - 0 max
     - flow
     - routed
   * - Output noise, 10 Hz to 10 MHz
     - 0.4 V, 10 mA (2 mA: 171.2)
     - 
     - 182.4
     - 
     - uV rms
     - none set
     - make noise, tt
     - schematic, .noise (model 182.7)
   * - vout before enable (vout_before_enable)
     - just before each enable edge, every code and load
     - 1.3e-05 (ss_cold)
     - 6.2e-04 to 4.5e-03
     - 1.33 (ff_hot)
     - mV
     - within 20
     - function, all five
     - extracted core
   * - vout at the loop operating points (vout_operating_point_loop)
     - error of each setting and load
     - 0.031 (ss_hot)
     - 0.053 to 0.347
     - 0.778 (ff_hot)
     - %
     - within 2.5
     - loop, all five
     - extracted core
   * - vout at the supply rejection operating points
       (vout_operating_point_psrr)
     - error of each setting at 10 mA
     - 0.031 (ss_hot)
     - 0.053 to 0.115
     - 0.144 (ff_cold)
     - %
     - within 2.5
     - psrr, all five
     - extracted core
   * - Split wiring against the top cell (iq_split_sum)
     - sum of the block branches less the quiescent current
     - -1.8e-07 (ff_cold)
     - 4.6e-09 to 4.1e-08
     - 1.7e-07 (ff_hot)
     - uA
     - within 0.1
     - iq, all five
     - extracted core
   * - Pass gate capacitance (vg_capacitance)
     - at 100 MHz, every loop open for AC, each setting and load
     - 0.558 (ss_hot)
     - 0.600 to 0.638
     - 0.686 (ff_cold)
     - pF
     - 1.0 max
     - cvg, all five
     - extracted core
   * - Ringing after a fast step (step_ringing)
     - output above 50 MHz 400 to 500 ns after a 1 ns step of a fifth, over
       its first peak, 2 and 10 mA
     - 4.5e-9 (ff_cold)
     - 1.0e-8 to 3.0e-8
     - 3.0e-8 (tt)
     - ratio
     - 0.1 max
     - ring, all five
     - extracted core

The loop, step and psrr testbenches run on the schematic alone at ss_hot,
ff_cold and ss_cold read 58.0 deg for the main margin, 57.1 deg for the
Miller margin and 27.5 dB for PSRR at 1 MHz at their worst (Busrill design
notes, section 21). The 300-sample mismatch run (``make mismatch``, static,
tt, extracted core) reads -4.94 and 6.43 mV for mean less and plus 3 sigma,
with every sample between -3.74 and 7.30 mV (Busrill mismatch runs,
section 1).

5. Typical curves
=================

The curves are drawn by ``make datasheet`` (``doc/make_datasheet.py``) from
the run named under each one. The script stops with an error, and writes no
curve, when any of its inputs is missing or cannot be read.

.. figure:: datasheet/load_step.png

   Load step of 2 to 10 to 2 mA with 100 ns edges at 0.4 V, vout and load
   current against time, at tt and at ss_hot, the corner of the largest
   undershoot (step bench, extracted core, ``signoff run
   signoff/busrill.toml``).

.. figure:: datasheet/psrr.png

   Supply rejection against frequency at 0.4 V and 10 mA at every corner,
   with the specification's 20 dB at 1 MHz marked (psrr bench, extracted
   core, ``signoff run signoff/busrill.toml``).

.. figure:: datasheet/loop_gain.png

   Main loop gain, magnitude and phase, at the case of least margin (0.6 V,
   2 mA) at tt and at ff_hot, the corner of the least main margin (loop
   bench, extracted core, ``signoff run signoff/busrill.toml``).

.. figure:: datasheet/startup.png

   Start-up of each setting from the enable edge at 2 and 10 mA, at tt
   (function bench, extracted core, ``signoff run signoff/busrill.toml``).

.. figure:: datasheet/output_error.png

   Output error at 0.4 V against temperature at 1.2 V, and against supply at
   125 C where it is largest, for both loads at tt, ss_cold and ff_hot
   (static bench, extracted core, ``signoff run signoff/busrill.toml``).

.. figure:: datasheet/mismatch.png

   Output error at 0.4 V under mismatch, the larger error of 2 and 10 mA,
   over the 300 samples of ``make mismatch`` (static bench, tt, extracted
   core), with the model's 200,000 draws of ``make yield`` drawn over it.

.. figure:: datasheet/noise.png

   Output noise density at 0.4 V and 10 mA at tt, of the whole circuit's
   ``.noise`` run and of the noise model (``make noise``, schematic).

6. Layout of the core
=====================

The drawn core is the input pair (common-centroid input devices and mirror,
with dummies), the divider (20 interdigitated rppd units with end dummies
and the tap switches) and the buffer (matched devices side by side with
dummies, the capacitors placed so that gp, gn and tg run short). Each cell
passes the kit's DRC and netgen LVS at zero errors in its own configuration.
The pass device, the compensation, the reference filter and the output
capacitor are schematics with estimated wiring, and the bias is a schematic.
ctrl is the netlist of kit cells that the stock OpenROAD flow placed and
routed on its own (Busrill control logic, section 6).

.. figure:: datasheet/layout_core.png

   The drawn cells, pair, buffer and divider, as plotted by ``make layout``.

7. Application notes
====================

7.1 Load
--------

The regulator is designed for a load that draws a nearly constant 2 to
10 mA, such as the driver, with 600 fF on vout. The step bench loads it with
an ideal sink, and the function bench with a resistor, so that vout is not
pulled below vss while the regulator is off. A load below 2 mA, above
10 mA or with more capacitance on vout is not characterised, and it moves
the loop's crossovers (Busrill architecture, section 5).

7.2 Enable
----------

en high enables the regulator. While en is low the pass gate is pulled to
vdd, the bias is off and vout falls to within 1.33 mV of vss before the next
enable (vout_before_enable, ff_hot). When en rises, the reference ramps with
a 0.7 us time constant and the loop follows it, so vout rises with under
0.9 mV of overshoot and settles within 5.28 us at the worst corner. Rf and xrx of the
buffer still carry about 12 uA at 1.2 V while disabled (hand estimate, not
simulated; Busrill architecture, section 8).

7.3 Select
----------

sel1 and sel0 are static vdd logic pins. They are decoded while the
regulator is disabled too, so the Miller segment of the selected setting is
the one charged before enable. Code 11 is not a setting of its own and gives
0.4 V. A change of setting while enabled is not characterised.

7.4 Output capacitor
--------------------

The output capacitor is part of the regulator: 100 pF of cap_cmim in 16
units with strap resistance. No capacitor is needed off the chip. The
compensation (Rz of 0.8 kOhm and Cc of 0.86, 1.03 and 1.28 pF for 0.6, 0.5
and 0.4 V) is set for this capacitor and the driver's 600 fF, so more
capacitance on vout is not characterised.

8. Open items
=============

The following items are open in this edition and stand in the project's
pending list.

* The stretch rows are missed: undershoot 67.8 mV against 40 mV and PSRR
  28.8 dB against 30 dB, both at ss_hot. The typical quiescent bound carried
  to every corner reads 189.6 uA at ff_hot against 160 uA.
* The planted fault that clamps n1 to vss while disabled is not caught,
  because startup_overshoot reads 0.034 mV at most with it.
* Outside the sign-off corners the crossings run misses two figures: the
  Miller margin is 36.9 deg at ff, 1.32 V, -40 C with slow resistors and
  fast capacitors, and 42.7 deg with every passive slow (Busrill crossings
  run, section 2). PSRR is met at every crossing.
* The buffer's extracted wiring on gp is 27.6 fF against its 20 fF budget.
