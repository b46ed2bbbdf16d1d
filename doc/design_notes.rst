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
