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
* Start-up from enable in 5.29 us at the worst corner, with under 1 mV of
  overshoot.
* 51.9 mV undershoot and 44.9 mV overshoot at worst for a 2 to 10 mA load
  step and back with 100 ns edges at 0.4 V, the rebound after each edge
  included, and 64.9 mV and 56.4 mV at 0.6 V.
* PSRR of 30.4 dB or more at 1 MHz and 10 mA over every corner and setting,
  the least at 0.6 V.
* 156 uA quiescent current at most at typical conditions, and 17.1 uA or
  less drawn while disabled.
* Static output error from -0.22 to 2.66 mV over supply, temperature and
  load, and from -4.18 to 5.14 mV for mean and 3 sigma of mismatch at
  typical (30 fixed seeds).

Every figure, curve and table in this datasheet comes from one run of
the project, named in each generated table and on each curve, with the
input pair, the buffer and the divider drawn and extracted and the other
blocks as schematics, unless another view is named. This view is called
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

3. Absolute maximum ratings
===========================

No ratings have been simulated for Busrill itself. The ratings below are
the limits that the kit's process specification (SG13G2 Process
Specification, sections 2.1, 2.2, 2.8, 2.9 and 2.12) gives for the
devices that Busrill uses, taken at the device that binds. Stress beyond
them may damage the devices, and operation at them is not implied.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 8 38

   * - Parameter
     - Min
     - Max
     - Unit
     - Binding device limit
   * - vdd to vss
     -
     - 1.65
     - V
     - gate voltage of the thin-oxide sg13_lv MOS, VGS at most 1.65 V at
       125 C (drain breakdown 2.0 V for NMOS and 2.2 V for PMOS at the
       least). The design does not hold this limit at disable. Ctg lifts
       the buffer's tg above vdd while gp is held at vss, so xtop's
       gate-to-drain voltage briefly exceeds 1.65 V at 1.32 V with fast
       transistors, and more at a higher supply.
   * - en, sel1, sel0, vref, ibias and vout to vss
     -
     - 1.65
     - V
     - the same gate limit, because each pin reaches a gate
   * - any pin below vss
     -
     -
     -
     - not rated: a pin below vss forward-biases N+ junctions to the
       substrate, which the kit's documents do not rate
   * - current in a divider unit (rppd, 2 um wide)
     -
     - 2.4
     - mA
     - 1.2 mA per um of width for 11 years at 105 C; each unit carries
       30 uA at the 0.6 V setting
   * - current in an rhigh resistor of the buffer (0.5 um wide)
     -
     - 0.3
     - mA
     - 0.6 mA per um of width for 11 years at 105 C
   * - voltage across a cap_cmim capacitor
     -
     - 15
     - V
     - breakdown at the least, far above every node of the regulator
   * - temperature
     - -40
     - 125
     - C
     - the range of the specification, in which the gate limit is given
   * - load current out of vout
     -
     -
     -
     - not rated: the pass device and its wiring are schematics, so their
       metal current density is not drawn

4. Operating conditions
=======================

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
run (section 7).

5. Electrical characteristics
=============================

The table gives the least, typical and greatest value of every row of the
specification that describes the regulator to its user, and of the
project's own rows of that kind. Min and max are taken over every corner,
setting and load that the row's testbench runs, and each is given with the
corner, supply, temperature, setting and load where it occurs. Typ is the
value at tt, given as a range where the row holds several settings or
loads. Every row of a regulator testbench is on the extracted core. Rows
marked stretch and the quiescent current at every corner are printed for
information and gate nothing. The rows that verify the design rather than
describe the product are in section 10.

.. include:: datasheet/characteristics.rst

The undershoot and overshoot rows read both excursions of every edge of the
step: the dip below the level before the edge and the rise above it, over
the whole window that follows each edge, so the rebound after an edge is
held to the same limit as the first excursion.

The step testbench runs the same load step at each of the three settings.
The specification's undershoot and overshoot rows hold the 0.4 V setting
alone, and the excursions at 0.5 V and 0.6 V are printed only. The
following table gives the worst of each excursion of each setting over the
five corners, with the corner where it occurs. The rising load's undershoot
is followed by a rise above the level before the edge, and the falling
load's overshoot by a dip below it.

.. include:: datasheet/droop.rst

The peak of the closed-loop output impedance is printed by the zout
testbench, which injects an AC current at vout on top of the DC load. It
has no limit, because no row of the specification reads it.

6. Typical curves
=================

The curves are drawn by ``make datasheet`` from the same run as the tables.
The script stops with an error, and writes no curve or table, when any of
its inputs is missing or cannot be read.

.. figure:: datasheet/load_step.png

   Load step of 2 to 10 to 2 mA with 100 ns edges at 0.4 V, vout and load
   current against time, at tt and at the corner of the largest undershoot
   (step bench, extracted core).

.. figure:: datasheet/zout.png

   Closed-loop output impedance at 0.4 V against frequency, at 2 and 10 mA
   and every corner, with the driver's 600 fF on vout (zout bench, extracted
   core).

.. figure:: datasheet/psrr.png

   Supply rejection against frequency at 10 mA at every corner, at the
   setting where PSRR at 1 MHz is least, with the specification's 20 dB at
   1 MHz marked (psrr bench, extracted core).

.. figure:: datasheet/loop_gain.png

   Main loop gain, magnitude and phase, at the setting and load of least
   margin, at tt and at the corner of the least main margin (loop bench,
   extracted core).

.. figure:: datasheet/startup.png

   Start-up of each setting from the enable edge at 2 and 10 mA, at tt
   (function bench, extracted core).

.. figure:: datasheet/output_error.png

   Output error at 0.4 V against temperature at 1.2 V, and against supply at
   125 C, for both loads at tt, ss_cold and ff_hot (static bench, extracted
   core).

.. figure:: datasheet/mismatch.png

   Output error at 0.4 V under mismatch, the larger error of 2 and 10 mA,
   over the 30 fixed seeds of the output_error_mismatch row (static bench,
   tt, extracted core), with the model's 200,000 draws of its accuracy-yield
   run drawn over it.

.. figure:: datasheet/noise.png

   Output noise density at 0.4 V and 10 mA at tt, of the whole circuit's
   ``.noise`` run and of the noise model (schematic).

7. Crossings
============

The sign-off corners move process, supply, temperature and the passives
together. The shortest testbench of each block is also run at the
combinations of the specification's ranges that no sign-off corner holds:
fast and hot at 1.08 V, slow and cold, fast and cold with resistors and
capacitors at opposite extremes, slow or fast transistors with the
passives at the other extreme, slow and hot with fast resistors and slow
capacitors, and the skewed MOS corners (fast NMOS with slow PMOS, and slow
NMOS with fast PMOS) at both temperatures (Busrill crossings run,
section 1). The table
gives every row at every crossing, misses included, on the extracted core.

.. include:: datasheet/crossings.rst

8. Layout of the core
=====================

The drawn core is the input pair, the divider and the buffer. The pair's
input devices form a cross-coupled quad of two-finger units with two
dummies a side, so both devices have the same surroundings and one
centroid, and their gate tracks are interleaved. The mirror is common
centroid with dummies, and guard rings surround the mirror and the pair.
The divider is 20 interdigitated rppd units with end dummies and the tap
switches, and its links that carry the string current are wide. The
buffer's matched devices stand side by side with dummies, and its
capacitors are placed so that gp, gn and tg run short. Each cell passes the
kit's DRC and netgen LVS at zero errors in its own configuration, and every
part of each N+ area outside NWell lies within 20 um of a substrate tie.
The pass device, the compensation, the reference filter and the output
capacitor are schematics with estimated wiring, and the bias is a
schematic. ctrl is the netlist of kit cells that the stock OpenROAD flow
placed and routed (Busrill control logic, section 6).

.. figure:: datasheet/layout_core.png

   The drawn cells, pair, buffer and divider.

9. Application notes
====================

9.1 Load
--------

The regulator is designed for a load that draws a nearly constant 2 to
10 mA, such as the driver, with 600 fF on vout. The step bench loads it with
an ideal sink, and the function bench with a resistor, so that vout is not
pulled below vss while the regulator is off. A load below 2 mA, above
10 mA or with more capacitance on vout is not characterised, and it moves
the loop's crossovers (Busrill architecture, section 5).

9.2 Enable
----------

en high enables the regulator. While en is low the pass gate is pulled to
vdd, the bias is off and vout falls to within 1.33 mV of vss before the next
enable (vout_before_enable, ff_hot). Rf and xrx of the buffer still carry
current while disabled, because gp is held at vss and vg at vdd, so the
regulator draws 11.5 uA from vdd at tt and 8.8 to 17.1 uA over the corners
(disabled_current, function bench, every code at 2 and 10 mA, the load's
current excluded); the 10 uA of the bias input is the source's own and
flows on. When en rises, the reference ramps with a 0.7 us time constant
and the loop follows it, so vout rises with under 1 mV of overshoot and
settles within 5.28 us at the worst corner (ss_cold).

9.3 Select
----------

sel1 and sel0 are static vdd logic pins. They are decoded while the
regulator is disabled too, so the Miller segment of the selected setting is
the one charged before enable. Code 11 is not a setting of its own and gives
0.4 V. A change of setting while enabled is not characterised.

9.4 Output capacitor
--------------------

The output capacitor is part of the regulator: 100 pF of cap_cmim in 16
units with strap resistance. No capacitor is needed off the chip. The
compensation (Rz of 0.8 kOhm and Cc of 0.86, 1.03 and 1.28 pF for 0.6, 0.5
and 0.4 V) is set for this capacitor and the driver's 600 fF, so more
capacitance on vout is not characterised.

10. Verification rows
=====================

These rows verify the design and its testbenches rather than describe the
product: the operating point behind each AC measurement, the supply
rejection budget, the pass gate's capacitance, the ringing after a fast
step, the latch-up reach of the drawn cells, the model's agreement with the
transistors, and the control logic's testbench, reset test, routing and
slack. They are given in the same form as section 5.

.. include:: datasheet/verification.rst

11. Open items
==============

The following items are open in this edition and stand in the project's
pending list.

* The undershoot stretch row is missed: 51.9 mV against 40 mV at ss_hot.
  The PSRR stretch row (30 dB) is met at every sign-off corner and missed
  at one crossing (29.1 dB). The typical quiescent bound carried to every
  corner reads 190 uA at ff_hot against 160 uA.
* The planted fault that clamps n1 to vss while disabled is not caught,
  because startup_overshoot and the disabled current barely move with it.
* Outside the sign-off corners the loops miss at the skewed MOS crossings
  (section 7): the main margin is 43.3 degrees with fast NMOS and slow
  PMOS at -40 C and 1.08 V, and the Miller margin 31.3 and 38.0 degrees
  with slow NMOS and fast PMOS at 1.32 V. Every other crossing meets every
  row.
* The buffer's extracted wiring on gp is 27.7 fF against its 20 fF budget.
* Apart from the pending list, the output noise is 145.6 uV rms from 10 Hz
  to 10 MHz at 10 mA against the design's 140 uV aim. No row of the
  specification bounds it, so it stands in the design notes only.
* The kit deck's latch-up check passes an N+ area that only touches a
  tie's 20 um reach, so the project's own point-by-point measurement stands
  in for it, and the wide-metal spacing rule is left to the kit deck.
* The dual-rail version with the driver's 0.6 V pre-emphasis rail is not
  built yet.
