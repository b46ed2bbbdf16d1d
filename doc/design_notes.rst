=====================
Busrill design notes
=====================

Each design failure met while the first circuit was brought up is recorded
here with its cause and its fix. Figures are from the schematic at the
corner named, as the testbench in parentheses printed them.

1. NMOS mirror gain
===================

A plain NMOS mirror load left the first stage short of gain at any
length. The kit's sg13_lv_nmos gives gm/gds of only 21 at L 0.5 um, 25 at
1 um and 33 at 3 um (an operating point of single devices at tt, 27 C,
0.35 V drain, 0.4 V gate; a run not kept in the repository). The mirror is
therefore a low-voltage cascode (bottoms 6u/3u, cascodes 6u/1u), and the main
loop's return ratio at low frequency is 67.7 to 72.9 dB (loop, tt).

2. Values lost between analyses
===============================

A bench that read the supply from an operating point and used it in a later
``alter`` set the select pins to zero. ngspice drops ``let`` vectors when the
current plot changes. Values that cross analyses are now carried in ``set``
variables (``set vddsel = $&vddval``).

3. Buffer and Miller loops never opened
=======================================

The first loop testbench read the buffer loop at -42 dB at low frequency and
the Miller loop as two crossings near 7 MHz. The testbench compared loop names
with ``if $loop = buffer``, and ngspice's ``if`` compares numbers only, so the
outer loops were never opened for AC. Names are now compared with
``strcmp``. The case is the one the second plan review raised (outer loops
closed around an inner probe), so every 0 dB crossing of every loop is judged
and the worst is reported.

4. Buffer bandwidth below the Miller crossover
==============================================

With only a capacitor across the 150 kOhm feedback resistor, the buffer
rolled off at 15 to 20 MHz, and the Miller loop crossed over at 26 to 32 MHz
with 17 to 34 degrees (loop, tt). The feedback network now has a second branch
(Rf2 of 37 kOhm in series with 2 pF) that drops the buffer gain from 3.9 at
DC to about 0.8 above 2 MHz, a small capacitor across Rf cancels the gp pole,
and the input-pair wells are tied to vdd because their capacitance on the
degenerated sources put two poles near 80 MHz.

5. Miller segment switch at 0.6 V
=================================

With a switch in series with each Cc segment, the 0.6 V loop lost its Miller
capacitor at ss_cold (loop, ss_cold, 0.6 V: main margin -62 degrees). An NMOS
gated at 1.08 V has 0.48 V of drive at 0.6 V, below its cold, slow threshold.
The 0.6 V segment is now always in, and the 0.5 V and 0.4 V segments are added
to it. Their switches see at most 0.5 V.

6. Ideal load sink and stability
================================

The step testbench (ideal 10 mA sink) oscillated near 45 MHz with a growing
amplitude, although the loop testbench with 40 Ohm loads showed 72 degrees.
An ideal sink moves the output pole from 40 MHz to a few kHz, so the Miller
loop has a full integrator and loses about 50 degrees. The loop and supply
rejection testbenches now load vout with a sink that is ideal above 0.1 V and
fades to zero at 0 V, like the driver, and the compensation was retuned
(Cc down to 0.86, 1.03 and 1.28 pF, 0.55 pF on n1, Rz 1.6 kOhm).

7. Failed operating point read as a stable loop
===============================================

With an ideal sink in the AC-opened loop, the operating point failed at
ff_cold (0.4 V, 10 mA), and the AC run gave a return ratio near -175 dB. A
loop that never reaches 0 dB would have read as 180 degrees of margin. The
sink now fades out near 0 V, which lets every operating point converge, and
the loop measurement refuses a case with no 0 dB crossing.

8. Large buffer lag capacitor and load steps
============================================

An 8 pF lag capacitor in the buffer feedback improved every margin by about
5 degrees but gave a 400 mV undershoot (step, tt). Until the capacitor
recharges through Rf, the buffer has its high-frequency gain only, so n1 had
to swing 0.3 V and reached its rail. The capacitor stays at 2 pF.

9. Quiescent current of the output pair
=======================================

Raising the output-pair replica from 2 to 3 um raised the supply current to
166 uA in all (iq, tt, 0.4 V, 2 mA, on the circuit of that time) for a gain
of 1.5 degrees of margin. The replica stays at 2 um. On the present circuit the iq
testbench reads 146.7 uA in all at tt, 0.4 V, 2 mA, with 86.4 uA in the
buffer, and 156.2 uA at 0.6 V, 2 mA.

10. Start-up overshoot
======================

The first start-up from enable overshot by 96 to 199 mV at tt and up to
247 mV at ss_cold (function). At the enable edge the reference was already at
0.3 V and vout at 0 V, so the pair pinned n1 at vss within 150 ns, while the
buffer slewed vg down at about 2.5 V/us (its input current into the 2 pF lag
capacitor). vout passed its final value before n1 could come back. rfilt now
holds its node at vss while disabled and charges through 170 kOhm into 4 pF, so
the reference ramps with a 0.7 us time constant and the loop follows it. The
overshoot is now under 0.3 mV at every corner and start-up takes 1.9 to 5.3 us
(function), against 10 us. rfilt gains an enb port for this.

11. Buffer input headroom at ss_cold
====================================

At ss_cold and 1.08 V the buffer's input-pair tail has only 70 mV across it
(n1 at 0.53 V, tail node at 1.01 V), so it is barely saturated. On the falling
load edge n1 runs up to vdd, the tail starves, and vg rises at about 0.5 V/us,
which gives 563 mV of overshoot (step, ss_cold). Lowering the buffer's input
level with a replica diode of 1.2 or 2.4 um instead of 0.6 um gave the tail
0.12 or 0.16 V at ss_cold, but pulled n1 to 0.20 or 0.13 V at ff_hot and
10 mA, where the first-stage cascode leaves saturation and vout fell by 12 or
38 mV (operating point, ff_hot). A wider input pair together with a wider first-stage mirror left a
second, latched operating point at ss_cold with n1 at vdd and vout at 1.04 V.
Neither change was kept, and the case stays open.

The case was closed by the new buffer input stage of section 12.

12. New buffer input stage and its operating point
==================================================

The PMOS input pair was replaced by an NMOS transconductor gated by n1
(architecture description, section 4.1). Two first cuts failed:

- With xgm degenerated by a source resistor, or with xtop at 3 uA or more,
  ngspice found no DC operating point (gmin and source stepping both failed),
  fell back to a transient operating point that did not regulate, and the
  AC-opened loop cases read no 0 dB crossing at all (loop). With xtop at
  2 uA and xgm undegenerated every corner converges by source stepping, and
  the loop and psrr testbenches now print vout at each operating point
  (DR-13).
- With xgm undegenerated and only 2 uA of DC pull-up, gp could not rise fast
  enough on a rising load edge and the undershoot was 1.1 to 1.7 V (step,
  every corner). Coupling xtop's gate to n1 through Ctg (0.8 pF) makes the
  pull-up push-pull above 0.2 MHz, and the undershoot fell below 60 mV
  (step, ss_hot).

13. Spread of the Miller crossover
==================================

A feedback network with a constant high-frequency gain gave either a Miller
margin of 41 to 43 degrees at ff_cold, 0.4 V, 10 mA or 94 mV of undershoot
at ss_hot (loop, step), because f_M still spread about 2.9 times between
0.6 V, 2 mA and 0.4 V, 10 mA. A triode NMOS in the lag branch, whose
resistance falls as the load pulls vg down, narrowed the spread within a
corner to 2.0 to 2.1. The margins are now 52.4 degrees (main, ff_hot),
78.0 degrees (buffer, ss_cold) and 47.3 degrees (Miller, ff_cold), and
undershoot and overshoot are 56.1 and 55.9 mV worst, at ss_hot (loop, step,
schematic with estimated wire loads, before the buffer was drawn; section 17
gives the drawn figures).
A smaller C1 (0.40 to 0.47 pF instead of 0.55 pF) gave 20.4 dB of PSRR or
more everywhere except ss_hot, but took the Miller margin at ff_cold to
45.3 degrees, so C1 stays at 0.55 pF.

14. Supply rejection at ss_hot
==============================

psrr_1mhz misses at ss_hot, and four attempts are recorded (psrr, ss_hot,
0.4, 0.5 and 0.6 V, schematic):

1. The first version of the new buffer read 11.4 dB at ss_hot, with A_s of
   +5 dB. gn was coupled to gp at 1 MHz, so the ripple split between xpo and
   xno, gp followed vdd by only 0.40 and vg by 0.96.
2. Capacitors from vdd to n1, to vg or to gp moved A_s by under 0.5 dB. An
   NMOS sink coupled to the supply latched the circuit in a dead operating
   point (vout at 0 V).
3. A shorter Rb together with a larger Ctg held gn nearer its replica level
   at 1 MHz and brought A_s to about 0 dB at ss_hot. A pull-up resistor
   from gp to vss made the tracking worse, while one from vdd to gp raised
   it. 200 kOhm from vdd with a narrower xtop (0.5 um) lost the buffer's
   high-frequency gain and the undershoot rose to 113 mV (step, ss_hot).
4. 300 kOhm from vdd (xrx), before the buffer was drawn: 19.4, 18.4 and
   17.4 dB at ss_hot, with vg/vdd of 0.991 to 1.008 and A_s of -0.4 to
   +1.1 dB, and 21.3 dB or more at every other corner (schematic with
   estimated wire loads). With the core drawn and Rf2 and Rq resized
   (section 17) the figures are 19.3, 18.4 and 17.3 dB at ss_hot
   (extracted core), and 16.2 dB at 0.6 V on the schematic alone.

These four attempts chased the wrong figure. The tracking that they read,
vg/vdd with only the main loop open, is pulled near 1 by the Miller loop,
which lets vout and with it n1 follow vdd, so it says nothing about the
buffer. The buffer's own supply gain t_b, read with the Miller loop open as
well, was 0.45 at +93 degrees at ss_hot (section 20), and none of the four
attempts touched its cause.

15. Buffer DC gain
==================

The buffer's DC gain was planned as gm(xgm) Rf, about 8, with xgm at 2 uA.
The buffer_dc testbench of the buffer's own configuration reads 2.5 to 4.1
(large signal, between the pass device's 2 and 10 mA points at 0.4 V,
extracted buffer). Rf carries 1 to 3 uA from gp down to vg at DC, so xgm
runs at 0.7 to 4 uA and its gm is a third to a half of the planned value.
The static error still holds (3.5 mV worst, static, ff_hot, 125 C,
1.32 V), so the budget was restated as 2.0 or more (architecture
description, section 4.4) and no circuit change was made.

16. Duplicate instance name
===========================

A variant of the buffer named its lag shunt resistor xrp, the name of the
output-pair replica's PMOS, and its results were discarded. The shunt
resistor is now xrq, and every instance name in the buffer is unique.

17. Miller margin of the extracted buffer
=========================================

The first drawn buffer put about 91 fF of wiring on gp and 41 fF on nlf,
against the 10 fF of the schematic's estimate. nlf is joined to gp by Cl at
the loop's frequencies, so the local loop slowed (f_b 113 instead of
193 MHz at ff_cold, 0.4 V, 10 mA) and the Miller margin fell from 47.3 to
27.1 degrees there (loop, ff_cold, extracted buffer). Lumped capacitors
added to the schematic buffer at gp, nlf, nm and n1 reproduced the loss
(29.6 degrees) and showed gp and nlf as its cause. The attempts were these
(loop and step at ff_cold, ff_hot and ss_hot, extracted buffer):

1. A larger Cs (6.5 um instead of 3.5 um) raised f_b to 134 MHz but added a
   pole to the buffer's high-frequency gain: Miller 24.8 degrees.
2. Rf2 and Rq scaled to 0.6 and 0.7 of their values lowered the buffer's
   high-frequency gain and f_M. The Miller margin rose to 50.7 and 44.3
   degrees, but the main margin fell to 40.9 and 43.9 degrees at ff_hot and
   the undershoot rose to 83.0 and 76.1 mV at ss_hot, because p2 falls with
   f_M.
3. The layout was redrawn with the gp devices and xrf's gp end next to the
   spines, the loop nodes' spines nearest the rows, Cl's bottom plate on nlf
   and the M2 tracks at 1.0 instead of 0.6 um pitch. gp fell to 54 fF and
   nlf to 36 fF, and the Miller margin rose to 33.2 degrees with the main
   margin at 51.0 degrees.
4. The redrawn layout with Rf2 and Rq at 0.8 of their values: main 47.7,
   Miller 44.8 degrees; at 0.76 of their values the circuit as built.

The buffer as built has Rf2 of 27.36 um and Rq of 43.78 um of rppd. Its
figures are in the README's results table.

18. Supply grid of the control logic
====================================

The first flow run of ctrl stopped at the supply grid (PDN-0185). The
platform's stock grid places a TopMetal1 and TopMetal2 strap pair at a
75.6 um pitch, 13.6 um into the core, and needs a core 53.6 um wide, while
the core of ctrl is 25 um. Growing the core to fit the straps would have put
11 cells in about 90 by 90 um. The flow now uses its own grid, the stock ring
and Metal1 rails with the rails joined to the ring and no straps (Busrill
control logic, section 6).

19. Port buffers and the operating point at ss_cold
===================================================

The first routed netlist of ctrl held the seven sg13g2_buf_1 port buffers
that the flow places by default, 11 cells in all. With it the regulator met
no operating point at ss_cold in cvg (code 01 at 10 mA), psrr and static at
-40 C and 1.08 V. ngspice's gmin and source stepping and its transient
operating point all failed, where the four-cell netlist had converged. The
buffers serve nothing in this block, because the inputs come from the
regulator's own wiring and the outputs drive switch gates beside it. The flow
now places no port buffers, the routed netlist is the four decoder cells, and
cvg, psrr and static at ss_cold give 0.629 pF, 21.8 dB and 2.19 mV (signoff
sim at ss_cold).

20. Supply gain of the buffer
=============================

With n1 held, the first drawn buffer's own supply gain t_b was 0.45 at
+93 degrees at ss_hot and 0.95 at +123 degrees at ff_cold (psrr, 0.4 V,
10 mA, extracted core). tg follows n1 and not vdd, so xtop turned the ripple
into current at gp, and gn followed gp through Cab by 0.54 at 1 MHz, so xno
did the same at vg. The variants below were tried on the schematic buffer at
ss_hot, 10 mA, each with PSRR at 0.4 and 0.6 V (supply-path diagnostic deck
with the psrr testbench's breaks, schematic, Rf2 and Rq at 0.76 of their
values unless stated):

1. As first drawn: 18.1 and 16.2 dB, t_b 0.44 at +95 degrees.
2. Cab at 0.2 pF alone: 19.0 and 17.1 dB, t_b 0.57 at +74 degrees, because
   xtop's ripple current still reached gp.
3. A replica of xtop with a quiet gate, mirrored out of gp, with xgm's bias
   from a PMOS at vbp: 25.3 and 22.9 dB, t_b 0.73 at -18 degrees, with gn
   still taking 0.54 of gp's ripple.
4. The replica with Cab at 0.3 pF: 28.9 and 26.1 dB, t_b 0.86 at -9 degrees.
5. Without xrx as well: 27.3 and 24.3 dB. xgm lost xrx's share of its bias,
   n1 fell to 0.30 V and G_M/gm with it, so xrx stays.
6. The replica with Cab at 0.2 pF and Rb at 25 kOhm: 31.2 and 28.2 dB,
   t_b 0.89 at -3 degrees. Holding gn to vss instead (diagnosis only) gave
   28.4 dB at 0.6 V, so the reduced coupling leaves 0.2 dB.

Variant 6, with a 2u/4u mirror in place of the 1u/2u one of these runs, is
the buffer as built (Busrill architecture, section 4.2). With Rf2 and Rq at
their schematic values it read 27.5 dB at 0.6 V on the schematic, and the
redrawn cell reads 28.8 dB at ss_hot, 0.6 V (psrr, extracted core).

21. Lag branch of the redrawn buffer
====================================

The redrawn buffer carries 27.6 fF of wiring on gp and 20.0 fF on nlf
(wiring, buffer configuration), against 53.9 and 36.2 fF in the first drawn
cell and a budget of 20 fF each. With Rf2 and Rq at their schematic values
the Miller margin at ff_cold fell to 40.8 degrees (loop, extracted core).
The lengths were swept on the extracted core (loop at ff_cold and ff_hot,
step at ss_hot):

1. 1.0 of the schematic values: main 49.8, Miller 40.8 degrees, undershoot
   61.6 mV.
2. 0.90: main 48.2, Miller 45.7 degrees, undershoot 65.5 mV.
3. 0.85: main 47.3, Miller 48.3 degrees, undershoot 67.8 mV.
4. 0.80: main 46.3, Miller 50.8 degrees, undershoot 70.3 mV.

The buffer is built at 0.85. Neither margin reaches 50 degrees at this
setting. A schematic run with 28, 20 and 10 fF lumped on gp (Rf2 and Rq at
0.85, 20 fF on nlf) gave 52.5, 53.2 and 54.1 degrees of Miller margin at
ff_cold, so a tighter gp route buys about a degree. The larger loss is in
the drawn pair: with it alone drawn, the main margin at ff_hot is
49.6 degrees against 54.9 with the divider alone drawn, because the main
crossover rises from 9.2 to 10.7 MHz (loop at ff_hot, one cell drawn at a
time). Its cause is not traced yet.

The buffer as built, run as a schematic with estimated wire loads at
ss_hot, ff_cold and ss_cold (loop, step and psrr, signoff sim
--schematic), reads main margins of 58.0 degrees or more, Miller margins of
57.1 degrees or more (ff_cold) and buffer margins of 84.1 degrees or more,
67.0 mV undershoot and 67.3 mV overshoot at ss_hot, and PSRR of 27.5 dB at
ss_hot, 0.6 V.


22. Rebound after the falling load edge
=======================================

At ss_hot the falling edge's overshoot is followed within 40 ns by a dip
below the settled level that is nearly as large, so the loop rings more in
large signal than its 51 to 64 degrees of small-signal margin there
suggests. A diagnostic deck that repeats the step testbench's load and
saves n1, gp, gn and vg read the edge before and after the cancellers
(ss_hot, 0.4 V, extracted core):

============  ===========  ==========  ==============  ==============
Buffer        Above level  Dip after   n1 (V)          gn (V)
============  ===========  ==========  ==============  ==============
first drawn   57.7 mV      52.9 mV     0.431 to 0.618  0.494 to 0.509
as built      58.8 mV      53.1 mV     0.425 to 0.615  0.505 to 0.509
============  ===========  ==========  ==============  ==============

The peak falls 2 ns after the ramp ends and the dip 41 ns after it in both,
and gp moves by only 41 mV while vg moves by 0.23 V. The cancellers add no
signal path, and the smaller Cab leaves gn nearly still through the edge,
so the recovery is the same. n1 runs 0.19 V above its settled level, where
xgm's current grows several times, which is the large-signal part of the
loop that the AC margins do not see. The step testbench now reads both
excursions over each edge's whole window, so this dip is held to the
undershoot row: 53.2 mV after the falling edge at ss_hot, under the rising
edge's 68.3 mV (step, extracted core).

The cause given above is not right. The undershoot and the dip after each
edge follow the closed-loop output impedance between about 2 and 20 MHz,
and not n1's large-signal swing. At 0.4 V its magnitude rises from 3.6 Ohm
at 1 MHz to a peak of 104 Ohm at 15.3 MHz with 2 mA, and to 53.1 Ohm at
24.1 MHz with 10 mA (zout, ss_hot, extracted core, with the first lag
branch, before the revision of note 31). Copies of the step
testbench at 0.4 V (ss_hot, extracted core, not kept in the repository)
gave 20.9 mV under and 8.0 mV over after the rising edge, and 17.0 mV over
and a 12.6 mV dip after the falling edge, for a quarter step (2 to 4 mA),
against 68.4, 20.7, 60.5 and 53.3 mV for the full step (step, ss_hot,
extracted core). The full step with 400 ns edges has the quarter step's
slope and dipped 19.3 mV, nearly as far. The undershoot is therefore set by
the load's slope against the impedance, and in all three runs it falls 26
to 31 ns into the ramp, about half a period at the impedance peak. The step
response of the measured 2 mA impedance, convolved with the quarter step's
ramp, gives 23.3 mV, and 93 % of it comes from the real part between 2 and
20 MHz. For the full step the same convolution gives 93 mV with the 2 mA
impedance and 44 mV with the 10 mA one, on either side of the 68.4 mV
simulated.

23. Wiring in the divider's ratio
=================================

The first divider drawn joined its taps with 0.6 um Metal2 links of up to
45 um in the upper leg of taps 10, 12 and 15 and brought vss to the first
unit over 76 um of the same metal. On its extracted netlist with wire
resistance the tap ratios read -0.058, -0.086 and -0.139 % at tt and down to
-0.154 % at ff_cold (ratio, divider configuration), against a fifth of the
divider's 0.5 mV mismatch budget at 0.6 V, which is 0.0167 %. Magic also
gives each rppd head about 3.5 Ohm and each via cut about 9 Ohm, which
cancel in the ratio only where every unit end is wired alike. Each node now
runs on one 2.5 um track of Metal3 to Metal5 stacked, every unit end drops
through the same Metal1 and Metal2 via arrays, and vss and vout are taken at
the arrays of units 1 and 20. With tap 10 sensed beside unit 10 it still
read -0.0087 %, because its upper leg holds the long tracks of nodes 11 to
19, so its switch senses beside unit 11. The ratios now read 0.0011 % or
less at every corner (ratio, divider configuration), and the wide tracks
add 10 to 25 fF on each inner node while fb falls from about 20 to 8 fF.

24. Surroundings of the input pair
==================================

The first pair drawn placed xinp's fingers beside the end dummies and
xinm's in the middle, ran inm's gate stubs across the inp track alone and
had no guard rings. The input devices are now a cross-coupled quad of
two-finger units, d d A A B B d d over d d B B A A, with both rows facing
one pair of gate tracks, so each device crosses the other's track equally.
A p+ ring tied to vss surrounds the mirror, and an n+ ring tied to ntail
surrounds the pair in its own well. The tail stays outside in the vdd well,
because its bulk is vdd. The pair's offset over 30 seeds on the extracted
cell moved from -0.30 mV mean and 1.24 mV sigma to 0.04 mV and 0.97 mV (dc,
pair configuration, tt); with no mismatch it reads -0.0002 mV in both
cells, so the change lies within what 30 seeds resolve. The main margin at
ff_hot moved from 47.29 to 47.51 degrees and the step at ss_hot from 67.79
and 60.39 mV to 67.61 and 60.35 mV (loop and step, extracted core, before
the divider was redrawn).

25. Untied middle of the buffer's NMOS row
==========================================

The point-by-point latch-up measurement found 16.45 um2 of N+ active in the
buffer more than 20 um from a substrate tie: the middle of xmd and xms,
whose 27 um diffusion sat between ties 55 um apart at the row's two ends.
The kit deck's LU.b passed it (signoff's drc on the buffer at zero errors),
because each N+ area there touches the ties' grown region. A tie placed in
the row ahead of xmd and xms brings the area to zero, and moves nothing
electrically: gp's extracted wiring stays 27.6 fF. The untied row is kept
as the planted latch-up case.

26. Second operating point through an open break
================================================

After the pair and divider were redrawn, psrr_as_budget read -1.17 dB and
vout at the supply rejection operating points up to 149 % off at ss_cold,
and the cvg post stopped at 0.5 V, 10 mA with vout 99.7 % high (psrr and
cvg, ss_cold, extracted core). Neither bench had the loop testbench's 1 TOhm
shunts, so gmin and source stepping failed and ngspice fell back to its
transient operating point. In the sweeps with the main loop open for AC the
1 F of the break held fb at 0 V through that short transient, so vout sat
near 1 V with the tap switch off, and only the operating point run ahead of
the sweeps was checked. With the buffer's row tie alone, before the pair
and divider changed, the 0.6 V case had already read -1.1 dB. Both benches
now take the loop testbench's fb nodeset, cvg its 1 TOhm shunts and psrr
100 GOhm ones, because with the divider extracted with capacitance alone
(note 28) the first operating point of psrr at ss_cold still fell back
with 1 TOhm. loop, cvg and psrr read vdd from its source rather than from
an operating point solved for it alone. Each AC sweep of
loop, cvg and psrr writes vout at the operating point that the sweep itself
solved, read back from the pass device's vds after the analysis, so a sweep
on another point shows in vout_operating_point_loop and
vout_operating_point_psrr and stops cvg. At ss_cold psrr_as_budget then
reads 14.7 dB and no operating point falls back to a transient.

27. Level before a fast load edge
=================================

Once the step's level before each edge was checked for drift, the step at
ff_hot stopped with 1.02 mV of drift in the 201 ns before the first edge,
while vout was flat at 402.656 mV from 0 to 2 us. The settled span ended
at the last sample within a tenth of the swing of the old load, 10 ns into
the ramp, where the fast corner's vout had already begun to fall. The span
now ends where the load leaves its old level by 1 % of the swing, so the
level is read before the ramp and the dip belongs to the excursion. At
ss_hot this reads 68.31 mV under and 60.53 mV over, against 67.79 and
60.39 mV with the level read 10 ns into the ramp (step, extracted core).

28. Run time of the divider's RC extraction
===========================================

The redrawn divider's RC extraction holds 372 resistors and 793 capacitors
against 94 and 276 before, because its wide stacked tracks are cut into
many pieces. With it every whole-circuit run took about 2.4 times as long
(ring at tt, 4.0 min against 1.7 min with the first divider drawn), and the
whole CI run 41 min on 8 cores. The wiring's resistance moves no tap ratio
by more than 0.0011 %, which the divider's own configuration holds on the
RC extraction with its tap_wiring rows, so the regulator's configuration
now takes the divider extracted with capacitance alone (ring at tt,
1.75 min).

29. Model reference on a transient operating point
==================================================

The model bench's whole-circuit operating point kept the 1 TOhm shunts and
no nodesets after the static testbench had moved to 100 GOhm and nodesets
(note 26). Its three 10 mA cases at ss_cold, -40 C failed gmin and source
stepping and came from ngspice's transient fallback, with n1 36 to 39 mV
under the model's and vout 0.29 to 0.53 mV from it (model, extracted core,
CI run of commit ada91e7). model_agreement passed on them, so no row
showed it; the run log did. The whole-circuit deck now takes the static
testbench's shunts and its nodesets on fb, n1 and vg (vout is left free,
because it differs between the settings). Every case converges by gmin or
source stepping, and ss_cold agrees within 0.012 mV (model, extracted core,
CI run of commit 3e2f9e9).

30. Finger counts of the drawn cells
====================================

The pair's schematic gave each device as one finger while the layout drew
the input devices in four fingers of 5 um and the mirror in four of 1.5 um,
and the buffer's xmd, xms, xtop and xtr were 2 um single fingers against two
drawn fingers of 1 um. LVS compares total width, so it passed, while the
kit's model, which depends on the width per finger, read 53.6 degrees of
main margin at ff_hot with ng=1 against 49.0 with ng=4 and 47.3 drawn.
Every drawn device's schematic now carries the drawn finger count, and
``layout/fingers.py`` compares each drawn cell's extracted netlist with its
schematic, device by device (finger count, width per finger, length,
resistor width and length, MIM sides). It runs in the test suite after the
layout is built and fails on a difference, a missing or extra device or an
unreadable file.

With the fingers matched, f_c is the same in the schematic and the
extracted core (10.8 to 11.6 MHz at ff_hot, 16.0 to 17.1 MHz at ff_cold,
first revision), and what is left of the gap is the buffer's wiring, which
lowers f_b and f_M. The loop testbench gave these margins (degrees, worst
over settings and loads).

============  ========  ==============  ===============  ===============
Revision      Corner    View            Main             Miller
============  ========  ==============  ===============  ===============
first         ff_hot    schematic       52.0             64.1
first         ff_hot    extracted core  47.2             58.3
first         ff_cold   schematic       52.8             56.1
first         ff_cold   extracted core  48.1             48.3
this          ff_hot    schematic       60.4             61.0
this          ff_hot    extracted core  56.6             55.4
this          ff_cold   schematic       57.5             61.7
this          ff_cold   extracted core  53.4             56.0
============  ========  ==============  ===============  ===============

f_b falls from 184 to 189 MHz (schematic) to 130 to 133 MHz (extracted) at
ff_hot in the first revision and from 130 to 158 to 101 to 121 MHz in this
one. The extracted figures of this revision come from ``signoff sim`` of
the loop testbench on the redrawn cells before they were committed, and
the whole run's figures are in section 5 of the architecture.

31. Spread of the Miller crossover
==================================

f_M spread 2.1 to 2.3 times between 2 and 10 mA within a corner and 4.7
times over the grid, so the main margin at 0.6 V and 2 mA and the Miller
margin at 0.4 V and 10 mA could not both reach 50 degrees. The attempts
below were diagnostic runs of the loop testbench on the schematic with the
drawn buffer's wiring added as lumped capacitors (architecture, section
5.2), worst over settings and loads, in copies of the tree that were not
kept. On the first revision this view read
47.6 degrees Miller at ff_cold and 50.5 degrees main at ff_hot, against
48.3 and 47.2 on the extracted core.

1. Rf2 halved (15.3 um) and Rq doubled (98 um rppd): f_M 31.0 to 53.9 MHz
   at ff_cold (1.7 times), main 48.6 degrees at ff_cold, Miller 64.3.
2. Rf2 at 5 um and Rq at 150 um: 1.4 times at ff_cold, main 45.5 degrees,
   Miller 69.4. The load tracking was strong, the level too low.
3. The same with xmr at 0.7 to 0.9 um long and Rq up to 300 um: main
   48.2 degrees at ss_cold, where xmr's resistance is least, and 56 to
   58 degrees at the hot corners.
4. Rf2 at 15 to 20 um and Rq at 300 to 400 um: main 53.5 to 57.3 degrees
   but Miller 38.5 to 52.3 degrees at ff_hot, because f_b fell with the
   higher gain (f_M / f_b grows as the square of the gain).
5. C1 lowered instead, at 0.29 and 0.22 pF, with Rf2 at 10 um, Rq at
   250 um and xmr at 0.7 to 0.8 um: main 53.4 and 55.7 degrees (ss_cold),
   Miller 57.0 and 51.9 degrees (ff_hot), and the crossings' Miller margin
   55.8 and 52.6 degrees at x_cold_rwcs_cbcs.
6. Rq in 48 um of rhigh in place of 250 um of rppd, and C1 moved into comp:
   main 56.2 degrees (ss_cold), Miller 54.5 (ff_hot), 50.8 at
   x_cold_rwcs_cbcs, step at ss_hot 48.5 and 44.1 mV (0.4 V) and 60.6 and
   53.6 mV (0.6 V). This is the revision built, with the noise filters of
   note 33.

32. Skewed process corners
==========================

The review of the revision showed that xmr's overdrive carries the
difference of the NMOS and PMOS thresholds, which the ss and ff corners
move together. The loop testbench at four skewed crossings (fs at 1.08 V
and sf at 1.32 V, hot and cold, benches/crossings) gave the figures below
(degrees, worst over settings and loads, extracted core). The first
revision misses them as well.

==================  =================  ==================  =================
Crossing            First revision     This revision       Row
==================  =================  ==================  =================
x_fs_hot_lowv       43.7 main          49.5 main           main 45
x_fs_cold_lowv      44.5 main          43.3 main           main 45
x_sf_cold           35.1 Miller        31.3 Miller         Miller 45
x_sf_hot            48.1 Miller        38.0 Miller         Miller 45
==================  =================  ==================  =================

At x_sf_cold the least Miller margin is at 0.4 V and 2 mA (f_M 69.4 MHz,
f_b 115 MHz), where xmr is nearly off and Rq, rhigh slow and cold, sets
the gain. Three further attempts were run in the schematic view of note 31
(Miller at x_sf_cold and main at x_fs_cold_lowv, degrees, against 29.5 and
46.1 for the revision in that view):

1. More rppd in series with xmr (Rf2 15 to 20 um) and a shorter or longer
   xmr: 25.7 and 48.1, 21.5 and 51.2, 28.2 and 48.8. More poly lowers the
   skew at full load but not at light load, where the sf case binds.
2. A lower Rq (65 to 82 kOhm of rhigh, or 73 kOhm of rppd) with xmr at 0.8
   or 1.0 um: 34.8 and 45.1, 35.5 and 46.9, 19.2 and 49.8, 32.1 and 47.6.
   f_b falls with f_M at sf, so the Miller loop gains little.
3. xmr's gate moved from vdd to a level that follows the pass device's
   threshold (a PMOS diode from vdd with an NMOS diode above it, 2 uA from
   vbn and 1 uA from vbp), with xmr at 1 to 6 um: the seesaw moved but did
   not close, 38.6 and 43.2, 47.1 and 39.6, 56.4 and 34.8, because the
   level left vdd by 0.04 to 0.2 V over the corners and its source lost
   its headroom at sf.

None holds both cases at 45 degrees, so the skewed crossings stand on the
open-items list with their best figures (this revision, extracted core).
A gain set by a ratio of like parts, which has no threshold term, is the
remedy named in the architecture, section 5.1.

33. Output noise of the buffer's bias
=====================================

The supply cancellers raised the output noise from 139 to 162 uV rms
(10 Hz to 10 MHz, 10 mA, make noise, tt, schematic), mostly through xpb's
gate on vbp and the replica's gate vbno. The revision aimed at 140 uV. The
attempts were made on the revised lag branch, in the schematic view of
note 31 (make noise, 10 mA, with the 2 mA figure after it):

1. The lag branch alone: 156.4 and 139.4 uV.
2. A filter on xpb's gate (1 MOhm of rhigh from vbp, 0.6 pF of cap_cmim to
   vdd): 153.9 and 137.9 uV. The bias block's share fell from 34.2 to
   17.6 uV.
3. With 0.5 pF on vbno as well: 150.3 and 136.4 uV.
4. With 1 pF on vbno: 148.2 and 135.5 uV. Start-up at ss_cold moved from
   5.27 to 5.28 us and the margins by under a degree.

The last is built. Its make noise in the signoff run of commit 923eabc
reads 145.6 uV at 10 mA and 133.6 uV at 2 mA (schematic, without the
wiring estimates of note 31). What is left is led by Rb's own thermal noise
on gn, 62 uV at vout, which only a lower Rb with a larger Cab would cut,
at the cost of more capacitance on gp and a higher coupling corner. The
aim stays open with this figure. No row of the specification bounds the
noise, so it is not on the pending list.

34. Droop at every setting
==========================

The step testbench ran only the 0.4 V setting, which the specification's
rows name, and 0.6 V read 85.0 / 83.9 mV at ss_hot (schematic with
estimated wiring). It now runs every setting and prints both excursions of
each edge. At ss_hot on the extracted core the first revision read 68.4,
20.7, 60.5 and 53.3 mV at 0.4 V and 87.1, 26.2, 75.3 and 69.7 mV at 0.6 V
(under, over after the rising edge, over, dip after the falling edge), and
this revision reads 51.9, 20.4, 44.9 and 38.2 mV and 64.9, 24.8, 56.4 and
48.1 mV (step, extracted core, signoff run of commit 923eabc). The higher
f_M at 2 mA, where the falling edge ends, and the higher f_b at 10 mA lower
the closed-loop output impedance between 2 and 20 MHz: its peak at ss_hot,
0.4 V, 2 mA fell from 104.2 Ohm at 15.3 MHz to 77.5 Ohm at 19.1 MHz (zout,
extracted core). The most at any crossing is 71.0 mV of undershoot at
0.6 V at x_ss_hot_rbcs_cwcs.

35. Operating point of the output-impedance testbench
=====================================================

The zout testbench first had neither the shunts nor the nodeset of the loop
testbench, and at ss_cold every one of its operating points came from
ngspice's transient fallback (signoff's note on the CI run of commit
d4e69a3). vout still sat within 0.15 % of its setting there, which the
operating-point row holds, but another node could have been left unsettled.
The testbench now takes 1 TOhm from every node and fb started at the
reference, as the loop testbench does. The ss_cold run then converges by
gmin stepping with no transient fallback and reads the same impedance
peak, 78.7 Ohm at 20.1 MHz (zout, ss_cold, extracted core).
