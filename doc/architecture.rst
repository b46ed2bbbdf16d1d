=====================
Busrill architecture
=====================

1. Design
=========

Busrill is a capacitor-less low-dropout regulator for the 0.4 V rail of a
MIPI display transmitter driver on IHP SG13G2 (0.5 V and 0.6 V are
selectable). It runs from the 1.08 to 1.32 V core supply over -40 to 125 C
and drives 2 to 10 mA into the driver's 600 fF and its own 100 pF cap_cmim
output capacitor. Nothing is off the chip and nothing is trimmed.

The loop is a Miller-compensated two-stage amplifier around a common-source
sg13_lv PMOS pass device. The first stage is a PMOS-input pair with a
low-voltage cascode NMOS mirror, whose output n1 drives a class-AB buffer at
the pass gate vg. A series rsil resistor and a switched cap_cmim capacitor
from vout to n1 compensate the loop. The reference (0.3 V through 10 kOhm) is
filtered on chip and compared with one of three taps of a 20 kOhm rppd
divider, reached through an NMOS switch that carries no current.

The buffer is non-inverting from n1 to vg. An NMOS transconductor gated by n1
and a PMOS pull-up meet at a summing node gp. A common-source push-pull pair
drives vg, with its NMOS gate coupled to gp, and a shunt feedback network from
vg back to gp closes the buffer's local loop. Three properties follow from
this arrangement:

* no device stacks its headroom on n1, so the buffer keeps driving vg the
  right way with n1 anywhere between vss and vdd;
* the gate node is low-impedance and swings from 0.15 V to within 0.12 V of
  vdd at ss_cold;
* the gain of the feedback network above 1 MHz falls as vg falls, that is as
  the load rises, which tracks the pass device's transconductance and keeps
  the Miller loop's crossover within a narrow band.

2. Ports
========

The top cell ``busrill`` has these ports.

.. list-table::
   :header-rows: 1

   * - Port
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
     -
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
     - 2 to 10 mA

3. Blocks
=========

Each leaf block is one SPICE file in ``circuits/``. The wiring cell
``busrill_open`` leaves three loops open at port pairs (fb_tap and fb_in for
the main loop, vg and fbk for the buffer loop, cc and n1 for the Miller loop)
and ``busrill`` ties each pair. The table gives each block's budget at its
worst corner.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Block
     - Ports
     - Budget
   * - bias
     - vdd vss ibias enb vbn vbp
     - NMOS and PMOS mirrors from the 10 uA input, 20.8 uA in all with the
       input; rails off when disabled
   * - rfilt
     - vref vrf vss enb
     - 170 kOhm of rhigh and 4 pF of cap_cmim, a 0.7 us reference ramp from
       enable, and the reference gate grounded at loop frequencies
   * - pair
     - vdd vss vbp inm inp n1
     - 20 uA tail, 20u/1.25u input devices, cascoded 6u/3u mirror, 46 dB or
       more at tt; n1 capacitance C1 of 0.55 pF (cap_cmim)
   * - buffer
     - vdd vss vbn vbp enb in out fbk
     - section 4
   * - pass
     - vdd gate vout
     - 350 um sg13_lv_pmos at 0.13 um, saturated at 10 mA, 1.08 V and
       0.615 V out at both slow corners
   * - divider
     - vout vss s04 s05 s06 fb
     - 20 rppd units of 1 kOhm (2 by 7.4 um), taps at 15, 12 and 10 units
       from vss, NMOS switches with their gates at vdd
   * - comp
     - vout vss cc s04 s05
     - Rz of 0.8 kOhm (rsil) and Cc of 0.86, 1.03 and 1.28 pF (0.6, 0.5 and
       0.4 V), so that Cc is proportional to the tap ratio
   * - cout
     - vout vss
     - 100 pF of cap_cmim in 16 units with strap resistance
   * - ctrl
     - vdd vss en sel1 sel0 s04 s05 s06 enb
     - sg13g2 cells; exactly one tap on, sel decoded while disabled, code 11
       selects 0.4 V

4. Class-AB buffer
==================

4.1 Input stage
---------------

The input is a single NMOS transconductor (xgm, 1.2u/3u) whose gate is n1
and whose source is vss, so its headroom is n1 less its Vgs and never stacks
on n1 (the first circuit's PMOS input pair left its tail with 70 to 90 mV at
ss_cold and starved when n1 ran to vdd). xgm has the density of the first
stage's mirror (6u/3u at 10 uA), so it carries 2 uA where n1 balances, and
n1 tracks the mirror's Vgs over the corners. When n1 rises on a falling load
edge, xgm's current grows exponentially and pulls gp down hard.

The pull-up of gp is a PMOS (xtop, 2u/1u, 2 uA from vbp) in parallel with a
300 kOhm rhigh resistor from vdd (xrx). xtop's gate tg is held at vbp by
1 MOhm of rhigh and coupled to n1 by 0.8 pF, so above about 0.2 MHz a falling
n1 raises xtop's current several times while xgm lets go. The input stage
is therefore push-pull as well. xrx sets the buffer's supply tracking
(section 6).

4.2 Feedback network
--------------------

The shunt feedback from vg to gp is Rf (150 kOhm rppd) in parallel with a lag
branch: Rf2 (18.75 kOhm rppd) in series with a triode NMOS (xmr, 0.5u/0.5u,
gate at vdd) shunted by 30 kOhm of rppd, then Cl (2 pF cap_cmim). A small
capacitor across Rf cancels the gp pole.

At DC the gain from n1 to vg is gm(xgm) Rf, about 8. Above the lag corner
(about 1 MHz) Rf2 and the triode branch set the gain. xmr's source and drain
sit at vg's DC level, so its resistance falls as vg falls. vg falls as the
load rises (0.45 to 0.25 V at ss, 1.08 V, between 2 and 10 mA), so the
buffer's high-frequency gain falls by about a third between 2 and 10 mA,
while the pass device's gm rises 2.2 to 2.7 times. The same element also
tracks process and supply in the right sense: its resistance is highest at
ss and 1.08 V, where the droop binds, and lowest at ff and 1.32 V, where the
Miller margin binds.

4.3 Output pair
---------------

The output pair is xpo (PMOS 10u/0.13u, 10 fingers, gate gp) and xno (NMOS
12.5u/0.13u, 25 fingers, gate gn). gn is coupled to gp by Cab (1.0 pF of
cap_cmim) and held at a 35 times smaller replica's level (2 uA, 0.5u/0.13u)
through Rb. The pair draws about 60 to 70 uA at tt and ten times that at
peak in either direction. Rb is 50 kOhm of rhigh, so the Cab and Rb corner
sits near 3 MHz. Below it gn holds its replica level and gp follows vdd;
above it gn follows gp and the pair is push-pull for the load edges
(100 ns, about 3.5 MHz).

4.4 Budgets
-----------

The buffer's budgets at the worst corner are given in this table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
   * - n1 range, pair saturated
     - 0.15 to 0.5 V at every corner
   * - vg range
     - 0.15 V to vdd - 0.12 V at ss_cold
   * - DC gain n1 to vg
     - 5 or more
   * - closed-loop bandwidth f_b
     - 120 MHz or more, and 2 times f_M or more at 10 mA
   * - local loop margin
     - 60 degrees or more
   * - capacitance at vg
     - 1.0 pF or less (pass gate 0.6 pF at 100 MHz)
   * - supply current
     - 80 uA or less at tt

5. Loops
========

Three loops must hold 45 degrees at 2 and 10 mA, at every setting and
corner: the main loop, the buffer's local loop and the Miller loop (n1,
buffer, pass device, vout, Cc, back to n1).

The main crossover is f_c = beta gm1 / (2 pi Cc), 7 MHz at ss_hot to 14 MHz
at ff_cold, because gm1 goes as 1/T on the fixed tail current. The main loop's
second pole and the Miller loop's crossover are one quantity,
p2 = f_M = A_hf gm_pass Cc / (2 pi CL (Cc + C1)), with A_hf the buffer's
gain above the lag corner and C1 the rest of the capacitance at n1.

The main margin binds where p2 is lowest (0.6 V, 2 mA), and the Miller margin
where f_M is highest (0.4 V, 10 mA, ff_cold). With a constant A_hf, p2 moves
about 2.9 times between these two cases. The triode element of section 4.2
lowers A_hf at 10 mA and at ff, so p2 spreads about 1.6 times at a corner.
That lets the plan use these budgets:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
   * - f_c
     - 30 MHz or less at ff_cold
   * - p2 / f_c at 0.6 V, 2 mA
     - 2.5 or more at every corner
   * - f_M / f_b at 0.4 V, 10 mA
     - 0.5 or less at every corner
   * - f_c f_M over the rising load ramp
     - 2.5e14 Hz^2 or more at ss_hot (80 mV for 8 mA in 100 ns)

Rz is 0.8 kOhm, so its pole with the n1 capacitance sits above 400 MHz and
costs the Miller loop under 8 degrees at its crossover, while its zero still
adds a few degrees to the main loop. C1 stays at 0.55 pF: a smaller C1 raises
f_M everywhere, which helps the droop and the main margin but takes the
Miller margin at ff_cold below 46 degrees.

The droop follows from f_c and f_M. During a load ramp the output looks like
an inductance L = 1 / (4 pi^2 CL f_c f_M), and the droop is about L dI/dt
plus the part of the step that the loop has not caught up with. The aim is
60 mV or less at every corner.

6. Supply rejection
===================

PSRR at 1 MHz is |1 + T| over the open-loop supply gain A_s. The driver draws
a nearly constant current, so vout sees only the pass device's gds (about
4 mS at 10 mA), the output capacitor (0.63 mS at 1 MHz) and the divider.
The ripple current of the pass device is gm (vdd - vg) + gds (vdd - vout), so
the ripple cancels only where vg tracks vdd by 1 + gds/gm (about 1.06 at
10 mA, tt).

Two elements of the buffer set this tracking. Rb lets gn hold its replica
level at 1 MHz, so gp follows vdd instead of splitting the ripple between
the PMOS and the NMOS of the output pair (with gn coupled to gp, gp followed
vdd by only about 0.4 and vg by 0.96). The pull-up resistor xrx then injects
a current into gp that grows with vdd - gp, which raises vg's tracking above
1. The target is A_s of -3 dB or lower at every corner and setting, which
gives 20 dB with the 16.6 to 23 dB of loop gain that the slow to fast corners
have at 1 MHz. At ss_hot the loop gain is lowest (about 16.5 dB) and gds/gm
is highest, so ss_hot, 0.6 V is the binding case.

7. Static error
===============

The output error at the 0.4 V setting must stay within 10 mV over load,
supply, temperature and, at typical, 3 sigma of mismatch. Input-referred
errors are multiplied by 1/beta = 4/3. The budget is shared as in this table.

.. list-table::
   :header-rows: 1

   * - Source
     - Budget at vout
   * - pair and mirror offset, 3 sigma
     - 4.0 mV
   * - divider ratio mismatch, 3 sigma
     - 0.7 mV
   * - systematic offset (n1 away from balance)
     - 1.5 mV
   * - finite loop gain and load regulation, 2 to 10 mA
     - 1.0 mV
   * - line regulation, 1.08 to 1.32 V
     - 0.5 mV
   * - temperature drift
     - 1.0 mV
   * - margin
     - 1.3 mV

The buffer's DC gain of about 8 keeps n1 within 60 mV of the mirror's
balanced point between 2 and 10 mA, which is under 0.3 mV at the input.

8. Quiescent current
====================

The whole circuit must draw 160 uA or less at tt, 1.2 V and 27 C, at 2 and
10 mA and every setting. The tally at 0.6 V, 2 mA, the highest case, is given
in this table.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current
   * - ibias input
     - 10 uA
   * - bias mirrors
     - 10.8 uA
   * - pair (tail and cascode bias)
     - 19.3 uA
   * - buffer (xtop and xrx, replica, output pair)
     - 75 uA
   * - divider at 0.6 V
     - 30 uA
   * - total
     - 145 uA

The buffer no longer needs its first circuit's 8 uA input pair tail and 1 uA
input replica. The 20 kOhm divider is kept, because its taps' poles sit above
170 MHz without a feed-forward capacitor.

9. Modes
========

While en is low the pass gate is pulled to vdd, the bias is off, gp and gn
are held at vss, n1 is clamped to vdd, and rfilt holds the reference gate at
vss. When en rises, the reference ramps with a 0.7 us time constant and the
loop follows it, so vout starts without overshoot. sel is decoded while
disabled too, so the Miller segment in use is the one that the n1 clamp
charges. The unused code 11 selects 0.4 V.

10. Layout
==========

The drawn core is the pair (common-centroid input devices and mirror, with
dummies), the divider (20 interdigitated rppd units with end dummies and the
tap switches) and the buffer (matched devices side by side with dummies, the
capacitors placed so that gp, gn and tg run short). One klayout.db script per
cell places the kit's PCells and draws the wires. Each drawn cell has its own
configuration of kind analog, and every busrill row simulates its extracted
netlist. The pass device, the compensation, rfilt and the output capacitor
stay schematic with estimated wiring.
