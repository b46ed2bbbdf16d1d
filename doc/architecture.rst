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
     - 20 uA tail, 20u/1.25u input devices, cascoded 6u/3u mirror, 29 dB or
       more (41 dB at tt, 29 dB at ff_hot); n1 capacitance C1 of 0.55 pF
       (cap_cmim)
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
stage's mirror (6u/3u at 10 uA), so n1 tracks the mirror's Vgs over the
corners. When n1 rises on a falling load edge, xgm's current grows
exponentially and pulls gp down hard.

gp is pulled up by a PMOS (xtop, 2u/1u, 2 uA from vbp) and by a 300 kOhm
rhigh resistor from vdd (xrx). xtop's gate tg is held at vbp by 1 MOhm of
rhigh and coupled to n1 by 0.8 pF, so above about 0.2 MHz a falling n1
raises xtop's current several times while xgm lets go, and the input stage
is push-pull as well.

xgm does not carry the 2 uA of xtop alone. gp sits a Vsg of xpo below vdd and
vg lower still, so Rf carries 1 to 3 uA from gp to vg at DC and xgm runs at
0.7 to 4 uA over corner and load (0.68 uA at ff_hot with vg held at 0.5 V in
an earlier form of the buffer_dc testbench, schematic; the other figures are
hand estimates). Its gm, and with it the buffer's DC gain,
is therefore lower than gm Rf at 2 uA would suggest (section 4.4).

4.2 Feedback network
--------------------

The shunt feedback from vg to gp is Rf (150 kOhm rppd) in parallel with a lag
branch: Rf2 (14.3 kOhm rppd) in series with a triode NMOS (xmr, 0.5u/0.5u,
gate at vdd) shunted by 22.8 kOhm of rppd, then Cl (2 pF cap_cmim). Cs
(about 20 fF) across Rf cancels the gp pole. The drawn buffer carries about
55 fF of wiring on gp and 35 fF on nlf, which Cl joins to gp at the loop's
frequencies. Rf2 and its shunt are sized with that wiring in place, at 0.76
of the values that the schematic alone would take, so the extracted buffer
sets the loop figures of section 5.

Above the lag corner (about 1 MHz) Rf2 and the triode branch set the gain.
xmr's source and drain sit at vg's DC level, so its Vgs is the pass
device's Vsg. Its resistance falls as the load raises that Vsg, so the
buffer's high-frequency gain falls where the pass device's gm rises. It
does not track supply, because its Vgs equals the pass device's Vsg at any
vdd, and its body effect raises its resistance slightly at 1.32 V. Across
process its overdrive moves with the difference of the two thresholds only.
The load tracking alone narrows the Miller crossover's spread within a
corner from about 2.9 (constant gain) to 2.1 to 2.3 (table in section 5).

4.3 Output pair
---------------

The output pair is xpo (PMOS 10u/0.13u, 10 fingers, gate gp) and xno (NMOS
12.5u/0.13u, 25 fingers, gate gn). gn is coupled to gp by Cab (1.0 pF of
cap_cmim) and held at the level of a replica (xrn, one 0.5u/0.13u finger
fed 2 uA from vbp) through Rb. xno has 25 times the replica's width, and its
current is set by DIBL as much as by the ratio, because its drain sits at vg
while the replica's sits at its own Vgs. The pair draws 53 to 63 uA at tt
(the buffer's 64 to 76 uA in the iq testbench, less 13 uA of fixed branches)
and ten times that at peak in either direction. Rb is 50 kOhm of rhigh, so
the Cab and Rb corner sits near 3 MHz. Above it gn follows gp and the pair
is push-pull for the load edges. By hand, gn still follows gp by about a
third at 1 MHz, which lowers gp's supply tracking (section 6).

4.4 Budgets
-----------

The buffer's budgets are given in this table, each with the testbench that
measures it and its worst figure with the core drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Quantity
     - Budget
     - Testbench, worst figure (extracted core)
   * - input stage saturation margin
     - 0.1 V or more
     - static, 0.19 V at ff_hot
   * - vg at 10 mA
     - 0.15 V or more
     - static, 0.30 V at ss_cold (1.08 V, 0.4 V setting); not printed at
       0.6 V
   * - DC gain n1 to vg, large signal between the pass device's 2 and
       10 mA points at 0.4 V
     - 2.0 or more, so n1 moves under 0.11 V between the loads
     - buffer_dc (own configuration), 2.54 at ss_hot
   * - closed-loop bandwidth f_b
     - 2 times f_M or more
     - loop, f_M / f_b of 0.49 at ff_cold (0.4 V, 10 mA)
   * - local loop margin
     - 60 degrees or more
     - loop, 74.6 degrees at ss_cold
   * - capacitance at vg at 100 MHz
     - 1.0 pF or less
     - cvg, 0.70 pF at ff_cold
   * - supply current at tt
     - 80 uA or less
     - iq, 76.0 uA at 0.4 V, 2 mA

The large-signal DC gain is 2.5 to 4.1 over the corners, not the 8 that
gm Rf at 2 uA would give (section 4.1). It is enough for the static error
(section 7), because the first stage has 29 dB or more and the whole
regulator's static error is measured directly.

5. Loops
========

Three loops must hold 45 degrees at 2 and 10 mA, at every setting and
corner: the main loop, the buffer's local loop and the Miller loop (n1,
buffer, pass device, vout, Cc, back to n1). ``busrill_open`` leaves each
loop open at a port pair, and the loop testbench breaks it for AC only (an
inductor and a capacitor switched from 1 fH and 1 aF to 1 MH and 1 F), so the
operating point and the loading of the feedback network stay those of the
closed circuit. Each return ratio comes from a voltage and a current
injection, and every 0 dB crossing is judged.

The main crossover is f_c = beta gm1 / (2 pi Cc). The main loop's second
pole and the Miller loop's crossover are one quantity,
p2 = f_M = A_hf gm_pass Cc / (2 pi CL (Cc + C1)), with A_hf the buffer's
gain above the lag corner and C1 the rest of the capacitance at n1. The main
margin binds where p2 is lowest (0.6 V, 2 mA), and the Miller margin where
f_M is highest (0.4 V, 10 mA, ff_cold). The budgets and the measured figures
are given in this table (loop testbench, extracted core, every setting and
load).

.. list-table::
   :header-rows: 1

   * - Corner
     - f_c (MHz)
     - f_M (MHz)
     - f_b (MHz)
     - p2 / f_c, least
     - f_M / f_b, most
     - main, buffer, Miller (deg)
   * - tt
     - 11.5 to 12.5
     - 22.7 to 48.6
     - 124 to 128
     - 1.90
     - 0.39
     - 49.4, 76.3, 55.5
   * - ss_cold
     - 11.3 to 12.6
     - 24.6 to 51.3
     - 116 to 123
     - 2.05
     - 0.44
     - 51.7, 74.6, 52.5
   * - ss_hot
     - 7.6 to 8.8
     - 14.9 to 31.1
     - 99 to 107
     - 1.79
     - 0.31
     - 50.6, 78.2, 63.3
   * - ff_cold
     - 16.1 to 17.2
     - 33.5 to 73.0
     - 147 to 150
     - 2.03
     - 0.49
     - 47.8, 75.5, 47.2
   * - ff_hot
     - 10.9 to 11.7
     - 19.8 to 45.6
     - 129 to 130
     - 1.78
     - 0.35
     - 46.8, 79.7, 57.5
   * - budget
     - 7 to 18
     - 
     - 
     - 
     - 0.5 or less
     - 45 or more

The reviewed plan also budgeted p2 / f_c at 2.5 or more. The drawn core does
not meet it: p2 / f_c falls to 1.78 at ff_hot (0.6 V, 2 mA), where the main
margin is 46.8 degrees, because the buffer's wiring forced a lower
high-frequency gain (design notes, section 17). The margins themselves are
the binding budget, and the ratios are printed beside them as guides.

f_M spreads 2.1 to 2.3 times within a corner (0.6 V, 2 mA to 0.4 V, 10 mA)
and 4.9 times over the whole grid. A_hf is not measured apart from f_M,
because f_M is the quantity that both margins and the droop use. Rz is
0.8 kOhm (rsil), and the Cc segment switches (8u/0.13u NMOS, under 3 kOhm
at ss_cold) are in series with their segments only, so the base segment
of 0.86 pF, which carries most of the Miller current, sees Rz alone. C1
stays at 0.55 pF: a smaller C1 raised f_M everywhere and took the Miller
margin at ff_cold below 46 degrees.

The droop follows from f_c and f_M. During a load ramp the output looks like
an inductance L = 1 / (4 pi^2 CL f_c f_M). f_c f_M at 0.4 V, 2 mA, where L is
largest and where both edges end, is 1.62e14 Hz^2 at ss_hot and 2.8e14 to
7.1e14 Hz^2 elsewhere (loop, extracted core). The estimate L dI/dt is
124 mV at ss_hot, while the step testbench measures 69.4 mV undershoot and
59.3 mV overshoot there,
because the loop gains speed during the ramp (f_M doubles between 2 and
10 mA). The step testbench, both edge orders at every corner and setting,
is the measure of the droop, and f_c f_M is only its guide.

6. Supply rejection
===================

PSRR at 1 MHz is |1 + T| over the open-loop supply gain A_s. The driver draws
a nearly constant current, so the psrr testbench loads vout with a 10 mA
current source, and vout sees only the pass device's gds (about 4 mS), the
output capacitor (0.63 mS at 1 MHz) and the divider. The ripple current of
the pass device is gm (vdd - vg) + gds (vdd - vout), so the ripple cancels
only where vg tracks vdd by 1 + gds/gm (about 1.06 at 10 mA, tt).

Three elements of the buffer set vg's tracking, and they pull different
ways:

* xtop's source is at vdd and its gate tg is held at vbp, which follows vdd
  through the bias diode, so xtop's current follows the ripple only as far
  as vbp does not;
* xrx carries (vdd - gp) / 300 kOhm, so its ripple current depends on how
  far gp falls behind vdd;
* gn follows gp by about a third at 1 MHz (section 4.3), which splits the
  ripple between xpo and xno and pulls gp's tracking below 1.

The vg/vdd column of the table below was read with the main loop open and
the Miller loop closed. The Miller loop then lets vout follow vdd and vg
follows with it, so that column says little about the buffer. The psrr
testbench now prints the buffer's own supply gain t_b instead, which is vg/vdd
at 1 MHz with the main and Miller loops both open for AC, so n1 is held. It
also prints the Miller loop's output conductance G_M over gm, and 1 + gds/gm
of the pass device from its operating point. The pass device injects
gm (1 + gds/gm - t_b) vdd into vout, the Miller loop answers with G_M, and the
main loop divides the rest by 1 + T, so PSRR is about the magnitude of
(1 + T) (G_M + gds) / (gm (1 + gds/gm - t_b)). At 0.4 V, t_b is 0.45 at 93
degrees at ss_hot and 0.95 at 123 degrees at ff_cold, both leading vdd (psrr
testbench, extracted core, 10 mA). A_s is -2.6 to +1.2 dB, and PSRR rests
mostly on the loop gain at 1 MHz (18.5 to 24.7 dB). The figures are given in
this table (psrr testbench, extracted core, 10 mA).

.. list-table::
   :header-rows: 1

   * - Corner
     - PSRR (dB), 0.4, 0.5, 0.6 V
     - loop gain at 1 MHz (dB)
     - A_s (dB)
     - vg/vdd
   * - tt
     - 23.7, 22.8, 21.9
     - 21.8 to 22.0
     - -1.7 to -0.1
     - 1.003 to 1.013
   * - ss_cold
     - 23.6, 22.7, 21.8
     - 21.8 to 22.0
     - -1.5 to +0.1
     - 1.001 to 1.013
   * - ss_hot
     - 19.3, 18.4, 17.3
     - 18.5 to 19.0
     - -0.3 to +1.2
     - 0.991 to 1.008
   * - ff_cold
     - 27.4, 26.5, 25.7
     - 24.6 to 24.7
     - -2.6 to -1.0
     - 1.007 to 1.015
   * - ff_hot
     - 23.0, 22.1, 21.1
     - 21.3 to 21.6
     - -1.4 to +0.2
     - 0.999 to 1.010

20 dB at ss_hot, 0.6 V needs either A_s of -1.5 dB or less there or 2.6 dB
more loop gain (f_c of 10.4 MHz at ss_hot, which the Miller and main margins
at ff_cold do not allow with f_c spreading 2.2 times). The row stays open
(specification row psrr_1mhz, 17.3 dB at ss_hot, 0.6 V, extracted core,
and 16.2 dB on the schematic).

7. Static error
===============

The output error must stay within 10 mV over load, supply and temperature at
every setting and, at typical, 3 sigma of mismatch. Input-referred errors
are multiplied by 1/beta (4/3 at 0.4 V, 2 at 0.6 V). The budget is shared
as in this table, against the static testbench's figures.

.. list-table::
   :header-rows: 1

   * - Source
     - Budget at vout
     - Measured
   * - pair and mirror offset, 3 sigma
     - 4.0 mV
     - 6.7 mV mean plus 3 sigma of the whole error, tt, 30 seeds
   * - divider ratio mismatch, 3 sigma
     - 0.7 mV
     - included above
   * - systematic offset, load and line regulation, temperature
     - 5.0 mV
     - 3.5 mV at ff_hot (125 C, 1.32 V, 2 mA)
   * - margin
     - 0.3 mV
     - 

The systematic terms are taken together because the static testbench
measures them together. Load regulation is the largest of them: n1 moves by
Δvg over the buffer's DC gain (0.04 to 0.08 V between 2 and 10 mA), which
is 2.6 mV at vout at ff_hot, where the pair has its least gain (29 dB).
Leakage of the reference path and the input gates at 125 C is contained in
the kit's models and so in these figures.

The Python model takes each term from a block run at the same corner (the
pair alone for gain and systematic offset, the divider alone for each tap
ratio, the pass device and buffer for gm, gds and gain at each output) and
is compared with the whole circuit's static operating point at every
setting and load, within 1.5 mV.

8. Quiescent current
====================

The whole circuit must draw 160 uA or less at tt, 1.2 V and 27 C, at 2 and
10 mA and every setting. The tally at 0.6 V, 2 mA, the highest case, is given
in this table with the iq testbench's branches.

.. list-table::
   :header-rows: 1

   * - Branch
     - Budget
     - Measured (iq, tt)
   * - ibias input
     - 10 uA
     - 10.0 uA
   * - bias mirrors
     - 11 uA
     - 10.8 uA
   * - pair (20 uA tail and cascode bias)
     - 25 uA
     - 24.5 uA
   * - buffer (xtop, xrx, replica, output pair)
     - 80 uA
     - 75.4 uA
   * - divider at 0.6 V
     - 30 uA
     - 30.0 uA
   * - total
     - 156 uA
     - 150.7 uA

The buffer no longer needs its first circuit's 8 uA input pair tail and 1 uA
input replica. The 20 kOhm divider is kept, because its taps' poles sit above
170 MHz without a feed-forward capacitor. While disabled the bias is off, but
Rf and xrx still carry vdd/150 kOhm and vdd/300 kOhm (about 12 uA at 1.2 V
by hand, not simulated), because vg is pulled to vdd and gp to vss.

9. Modes
========

While en is low the pass gate is pulled to vdd, the bias is off, gp and gn
are held at vss, n1 is clamped to vdd, and rfilt holds the reference gate at
vss. When en rises, the reference ramps with a 0.7 us time constant and the
loop follows it. tg settles to vbp in about 0.8 us, as fast as the ramp,
and Cab's kick onto gn when gp is released decays through Rb in about
50 ns, while vout is still far below its setting. sel is decoded while
disabled too, so the Miller segment in use is the one that the n1 clamp
charges. The unused code 11 selects 0.4 V. The function testbench measures
start-up from enable at every code, load and corner against the
specification's 10 us and 80 mV: 5.3 us and 0.04 mV at the worst corner.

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
