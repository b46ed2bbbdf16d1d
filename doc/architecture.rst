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
  the Miller loop's crossover within a narrow band;
* the supply current that the input coupling (tg to n1) and the output
  coupling (gn to gp) would inject is removed by a replica of the pull-up
  and by a higher coupling corner, so vg follows vdd closely enough for the
  pass device to reject the ripple (sections 4.2 and 6).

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
       more (41 dB at tt, 29 dB at ff_hot)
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
       0.4 V), so that Cc is proportional to the tap ratio, and the n1
       capacitance C1 of 0.22 pF (cap_cmim, cc to vss)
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

gp is pulled up by a PMOS (xtop, 2u/1u, 2 uA from vbp) whose gate tg is held
at vbp by 1 MOhm of rhigh and coupled to n1 by 0.8 pF of cap_cmim. Above
about 0.2 MHz a falling n1 raises xtop's current several times while xgm
lets go, so the input stage is push-pull as well. At 1 MHz this coupling
carries about half of the buffer's gain from n1 to gp, and it must stay.

xgm's bias comes from xpb (PMOS 2u/1u, gate vbp) and from xrx (300 kOhm of
rhigh from vdd), less the 1 to 3 uA that Rf carries from gp down to vg. xtop
adds nothing at DC, because the canceller of section 4.2 takes its current
out of gp again. xpb's Vsg is that of the bias diode, which follows vdd, so
its current carries no supply ripple. Its gate reaches vbp through a filter
(Rpf, 1 MOhm of rhigh, and Cpf, 0.6 pF of cap_cmim to vdd, a corner near
0.27 MHz), because the bias block's noise on vbp otherwise reaches gp
through xpb and rises at the main crossover. Cpf goes to vdd so that xpb's
Vsg still carries no ripple.

4.2 Supply cancellers
---------------------

Two couplings put a node of one rail on the gate of a device whose source
sits on the other. tg follows n1, which the loop holds still against supply
ripple, so xtop's Vsg carries most of the ripple and its current flows into
gp. gn follows gp through Cab, and gp must follow vdd for xpo to carry a
steady current, so xno's Vgs carries part of the ripple and its current
flows into vg. Each coupling is kept for its signal, and the supply current
that it makes is removed.

xtop's canceller is a replica. xtr is a copy of xtop (2u/1u) on the same
diffusion, and its gate tgr sits on a copy of tg's network, 1 MOhm of rhigh
from vbp and 0.8 pF of cap_cmim, with the capacitor's other plate on vss
instead of n1. With n1 still, tg and tgr are the same node at every
frequency, so xtr carries xtop's current in DC and ripple alike. An NMOS
mirror (xmd and xms, 2u/4u each, 1:1) takes that current out of gp. What is
left of xtop at gp is the current that n1 puts on tg through Ctg, which is
the signal. By the kit's mismatch coefficients of section 7, the match of
the two currents is set by the PMOS pair (2.2 mV of Vt difference at a gm/I
near 12 per V, 2.6 % sigma) and the NMOS mirror (2.0 mV at a gm/I near
22 per V, 4.3 % sigma), so the cancellation holds to about 10 % at 2 sigma.
The mirror also over-cancels by a systematic 8 %, because xms's drain sits
at gp (0.65 V at tt) while xmd's sits at its own Vgs. At tt, 0.6 V, 2 mA
xtop carries 2.37 uA, xtr 2.41 uA and xms 2.57 uA, so xgm runs at 3.85 uA
instead of 4.05 uA (operating point of the schematic buffer, a diagnostic
deck not kept). That 0.2 uA, and a 3 sigma mismatch of 0.3 uA, fall on
xgm's bias, whose lowest value is 0.7 uA at ff_hot, and move n1 and the
buffer's DC gain. The static testbench's mismatch run measures their effect
on the output error. The buffer_dc testbench reads the DC gain without
mismatch.

gn's share of the ripple is reduced rather than cancelled. Cab falls from
1.0 pF to 0.2 pF and Rb from 50 kOhm to 25 kOhm. With the replica diode's
own 1/gm (25 to 50 kOhm over the corners) in series with Rb, the corner
where gn starts to follow gp moves from about 2 MHz to 9 to 15 MHz, so gn
carries about a tenth of gp's ripple at 1 MHz instead of 0.54 of it
(0.06 to 0.09 of vdd against 0.39, supply-path diagnostic runs of the
schematic, design notes, section 20). Above
the corner gn still follows gp, because Cab is ten times xno's gate, so the
output pair is push-pull at the local loop's crossover (99 to 153 MHz).
Near the main loop's second pole p2 (15 to 20 MHz at ss_hot and ff_hot) gn
follows gp by about two thirds instead of fully, which lowers the output
pair's transconductance there. The loop testbench measures what that costs
(section 5). This form adds no device and no headroom. An
active canceller of the same current (a capacitor from vdd into an NMOS
diode mirrored onto gn) was considered and not taken, because its DC sink
must return through Rb and would shift xno's bias by its mismatch, while a
diagnostic run with gn held to vss at 1 MHz gained only 0.2 dB over the
reduced coupling (schematic, ss_hot, 0.6 V).

A floating class-AB control between gp and gn does not fit. Its PMOS
reference leg needs 2 Vsg + Vdsat, 1.2 to 1.36 V at ss_cold, against 1.08 V.

With both couplings' supply currents removed, what is left of the buffer's
supply gain t_b comes from the output devices' own conductances. xno's gds
at vg and the gate capacitance draw a ripple current from vg that xpo must
supply through a small Vsg error, so gp follows vdd by 0.86 to 0.90
(diagnostic runs of the schematic) and vg by 0.87 to 1.03 over the corners
(t_b, psrr testbench, extracted core, section 6.2).

4.3 Feedback network
--------------------

The shunt feedback from vg to gp is Rf (150 kOhm rppd) in parallel with a lag
branch: Rf2 (rppd) in series with a triode NMOS (xmr, gate at vdd) shunted by
Rq, then Cl (2 pF cap_cmim). Cs (about 20 fF) across Rf cancels the gp pole.

Above the lag corner (about 1 MHz) Rf2 and the triode branch set the gain.
xmr's source and drain sit at vg's DC level, so its Vgs is the pass
device's Vsg. Its resistance falls as the load raises that Vsg, so the
buffer's high-frequency gain falls where the pass device's transconductance
rises. Its body sits at vss while its source sits at vg, so its threshold
rises with vg, and with it with vdd and with a light load. Its overdrive is
the pass device's Vsg less its own threshold, so the two thresholds, which
the ss and ff corners move together, set it apart from the pass device's
overdrive, and the skewed corners (fs and sf) move it by their difference.
Rf2 in series sets the gain's floor at full load, and Rq caps it where xmr
is nearly off (2 mA, hot, and every light-load case at sf).

How closely the gain follows the pass device depends on how much of the
branch is xmr. In the first revision Rf2 and Rq were rppd of 30.6 and
49.0 um (15.9 and 25.5 kOhm) and xmr 0.5u/0.5u, so the poly set most of the
branch and the Miller crossover f_M still spread 2.1 to 2.3 times between
2 and 10 mA within a corner. This revision makes xmr the larger part
(section 5.1):

.. list-table::
   :header-rows: 1

   * - Part
     - First revision
     - This revision
   * - Rf2
     - 30.6 um rppd, 15.9 kOhm
     - 10 um rppd, 5.2 kOhm
   * - xmr
     - 0.5u/0.5u
     - 0.5u/0.8u
   * - Rq
     - 49.0 um rppd, 25.5 kOhm
     - 48 um rhigh, 131 kOhm
   * - C1 (n1 to vss)
     - 0.55 pF in the pair
     - 0.22 pF in comp

Rq moves to rhigh so that 131 kOhm fits the footprint of the old 25.5 kOhm.
rhigh spreads more than rppd (about 82 to 192 kOhm for Rq over its
corners and temperature, by estimate from the kit's sheet resistance and
temperature coefficient) and falls as it warms, so the light-load gain cap
is lowest at 125 C with fast resistors, where the main margin binds, and
highest cold with slow resistors, where it lifts f_M at 2 mA. At full load
xmr shunts Rq, and Rq moves the branch by a few per cent at most. The
redrawn cell carries 27.7 fF of wiring on gp (wiring testbench of the
buffer's own configuration), against a budget of 20 fF, which stays open.

4.4 Output pair
---------------

The output pair is xpo (PMOS 10u/0.13u, 10 fingers, gate gp) and xno (NMOS
12.5u/0.13u, 25 fingers, gate gn). gn is held at the level of a replica
(xrn, one 0.5u/0.13u finger fed 2 uA from vbp) through Rb and coupled to gp
by Cab (section 4.2). Cvb (1.0 pF of cap_cmim) holds the replica's gate
vbno to vss above about 5 MHz, because the noise of xrn and xrp on vbno
otherwise reaches gn and xno below Cab's corner. Rb alone then sets the
corner with Cab and gn's own load (about 60 fF with its wiring), which
rises from 9 to 15 MHz to about 25 MHz, and gn follows gp by about 0.5 at
20 MHz instead of 0.7, by estimate. xno has 25 times the replica's width, and its current
is set by DIBL as much as by the ratio, because its drain sits at vg while
the replica's sits at its own Vgs. The replica is placed in the middle of
xno's 25 fingers, sharing its source strip with them. Its drain ends the
first diffusion, because no other device has a vbno strip, so it has xno's
fingers on one side and the diffusion's edge on the other, and the dummies
stand at the row's two outer ends. The pair draws 53 to
63 uA at tt and ten times that at peak in either direction.

4.5 Headroom
------------

Every device of the buffer must stay saturated at 1.08 V and ss_cold with vg
anywhere from about 0.25 V to within 0.12 V of vdd. The cancellers add the
cases in this table, estimated at ss_cold, where Vsg of a 2u/1u PMOS at 2 uA
is about 0.62 V and Vgs of a 2u/4u NMOS at 2 uA about 0.50 V.

.. list-table::
   :header-rows: 1

   * - Device
     - Needs
     - Has at ss_cold, 1.08 V
   * - xtr
     - Vsd of 0.15 V
     - 1.08 V less xmd's Vgs, 0.58 V
   * - xno
     - Vds of 0.10 V
     - vg, 0.15 V at the lowest budgeted vg
   * - xmd
     - its own Vgs (diode)
     - 0.50 V
   * - xms
     - Vds of 0.10 V
     - gp, 0.46 V or more at rest (1.08 V less xpo's Vsg)
   * - xpb
     - Vsd of 0.15 V
     - xpo's Vsg, 0.55 V or more

gp falls toward vss during a falling load edge. xms then leaves saturation
and sinks less, which only weakens the pull-down that xgm already provides,
so the cancellers cannot latch the buffer.

4.6 Budgets
-----------

The buffer's budgets are given in this table, each with the testbench that
measures it. The figures as built are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 34 28 38

   * - Quantity
     - Budget
     - Testbench
   * - input stage saturation margin
     - 0.1 V or more
     - static, ss_cold and ff_hot
   * - vg at 10 mA
     - 0.15 V or more
     - static, ss_cold (1.08 V, 0.4 V setting); at 0.6 V vg sits 12 to
       20 mV lower by estimate, which the static testbench does not print
   * - DC gain n1 to vg, large signal between the pass device's 2 and
       10 mA points at 0.4 V
     - 2.0 or more
     - buffer_dc (own configuration)
   * - closed-loop bandwidth f_b
     - f_M / f_b 0.45 or less (section 5.2)
     - loop, f_M / f_b
   * - local loop margin
     - 60 degrees or more
     - loop
   * - capacitance at vg at 100 MHz
     - 1.0 pF or less
     - cvg
   * - capacitance the cancellers add at gp
     - 5 fF or less
     - extracted gp capacitance, printed by the buffer's configuration
   * - wiring on gp and on nlf
     - 20 fF or less each
     - wiring (buffer configuration, extracted): 27.7 and 19.9 fF, gp
       open
   * - supply current at tt
     - 85 uA or less
     - iq

The large-signal DC gain is 2.5 to 4.1 over the corners, not the 8 that
gm Rf at 2 uA would give, because Rf's DC current leaves xgm at 0.7 to
4 uA. It is enough for the static error (section 7).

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
gain above the lag corner and C1 the capacitance at n1 besides Cc (the
0.22 pF capacitor in comp, and the devices and wiring on n1). The main
margin binds where f_M is lowest against f_c (0.6 V, 2 mA), and the Miller
margin where f_M is highest against the buffer's closed-loop bandwidth f_b
(0.4 V, 10 mA). The loop testbench prints p2 / f_c and f_M / f_b for every
setting and load beside the margins, and names the case where each is
worst. C1 stands on the cc side of the Miller break. The buffer loop's run
opens that break for AC, which holds n1 at AC ground, so C1 does not enter
f_b either way, and the Miller loop's double injection gives the same return
ratio whichever side of the break C1 stands on.

5.1 Narrowing the Miller crossover
----------------------------------

In the first revision f_M spread 15.2 to 71.2 MHz over corners, loads and
settings (4.7 times), while f_c spread 7.5 to 17.1 MHz. The load alone moved
f_M 2.1 to 2.3 times within a corner, because A_hf, set mostly by the rppd
in the lag branch, stayed nearly constant while gm_pass rose with the load.
The main margin was therefore least at 0.6 V and 2 mA (47.2 degrees at
ff_hot, p2 / f_c of 1.81) and the Miller margin at 0.4 V and 10 mA
(48.3 degrees at ff_cold, f_M / f_b of 0.47), and no single buffer gain
gave 50 degrees at both ends. The resistor against capacitor spread added
to f_M at the crossings (36.9 degrees at x_cold_rwcs_cbcs). These figures
are from the loop testbench on the extracted core, CI run of commit
3e2f9e9.

The spread is narrowed at its source, in three steps.

* **Load.** xmr becomes the main part of the lag branch (section 4.3).
  Rf2 falls to a third, so the triode's share of the branch at full load
  is larger, and Rq rises five-fold, so the gain at light load is capped
  higher. f_M then moves 1.5 to 1.6 times within a corner (loop,
  extracted core, section 5.2), so A_hf falls about 1.4 times further
  between 2 and 10 mA than before, by the ratio of the two spreads.
* **Resistor corner.** With xmr carrying most of the branch at full load,
  a slow rppd raises f_M less where the Miller margin binds. Between
  ff_cold and x_cold_rwcs_cbcs, whose rppd differ by 22 %, the highest f_M
  moves by 8 % in the runs of section 5.2. Rq, now rhigh, acts mainly
  where xmr is nearly off, at light load, where a higher f_M helps the
  main margin.
* **Level.** C1 falls from 0.55 to 0.22 pF, which raises Cc / (Cc + C1)
  from 0.61 to 0.70 (0.6 V to 0.4 V) to about 0.80 to 0.85 and f_M at
  every corner by 22 to 30 % by the capacitor ratios alone, and somewhat
  less with the devices and wiring on n1, without changing the buffer or
  f_b. The
  Miller margin can take it now that f_M no longer doubles with the load.
  C1 moves from the pair into comp, because its value belongs to the
  compensation, and the drawn pair loses its capacitor.

The gain is still a resistance times a transconductance, and the triode's
resistance is a MOS quantity, so f_M keeps a process and temperature
spread. Its lowest value moves 2.1 times between ss_hot and ff_cold, as f_c
does, because both follow the mobility and the weak-inversion gm of the
pair and of xgm, so p2 / f_c moves far less than either. A gain set by a ratio of like parts (a sense copy of the pass device
feeding a transconductance feedback) would remove that spread as well. It
needs a new feedback path, a current that rises with the load and a new
drawn cell. It is not taken in this revision, which meets the budgets at
every sign-off corner and at every ss and ff crossing but not at the skewed
ones (section 5.4).

The buffer's DC state does not change. xmr, Rf2 and Rq carry no DC
current, because Cl blocks it, so the headroom table of section 4.5 holds
at 1.08 V and ss_cold as it stands. The filters of sections 4.1 and 4.4
carry no DC current either. No branch is added, so the current tally of
section 8 stands at 156.1 uA at tt, against 160 uA, and the 40 kOhm
divider stays in reserve.

5.2 Budgets
-----------

The budgets are given in this table. They hold at every corner, setting and
load, and at every crossing of ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
     - Testbench
   * - p2 / f_c, least
     - 2.0 or more
     - loop, p2_over_fc
   * - f_M / f_b, most
     - 0.45 or less
     - loop, fm_over_fb
   * - main, buffer and Miller margins, sign-off corners
     - 50 degrees or more (the specification asks 45)
     - loop
   * - the same, crossings
     - 45 degrees or more
     - make crossings
   * - both excursions of each load edge, 0.4 V
     - 60 mV or less (the specification asks 80)
     - step
   * - the same, 0.5 and 0.6 V
     - 80 mV or less
     - step

The measured figures are given in this table (loop testbench, extracted
core, every setting and load; the sign-off corners from ``signoff run
signoff/busrill.toml`` and the crossings from ``make crossings``, both in
the signoff run of commit 923eabc).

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
     - 11.6 to 12.7
     - 30.3 to 45.1
     - 122 to 139
     - 2.47
     - 0.32
     - 55.5, 87.4, 62.1
   * - ss_cold
     - 11.4 to 12.7
     - 26.7 to 40.7
     - 134 to 143
     - 2.19
     - 0.28
     - 53.1, 82.8, 67.5
   * - ss_hot
     - 7.8 to 9.0
     - 21.0 to 31.2
     - 98 to 104
     - 2.44
     - 0.30
     - 57.9, 92.3, 65.6
   * - ff_cold
     - 16.3 to 17.4
     - 43.8 to 64.5
     - 142 to 171
     - 2.60
     - 0.38
     - 53.4, 85.7, 56.0
   * - ff_hot
     - 11.0 to 12.0
     - 31.7 to 50.7
     - 101 to 121
     - 2.74
     - 0.42
     - 56.6, 96.0, 55.4
   * - x_cold_rbcs_cwcs
     - 13.5 to 14.3
     - 37.4 to 55.1
     - 145 to 174
     - 2.69
     - 0.32
     - 57.3, 85.4, 60.0
   * - x_cold_rwcs_cbcs
     - 16.3 to 17.4
     - 46.7 to 69.2
     - 141 to 170
     - 2.76
     - 0.41
     - 54.1, 83.4, 51.1
   * - x_ff_hot_lowv
     - 10.1 to 11.5
     - 26.4 to 41.9
     - 96 to 108
     - 2.40
     - 0.39
     - 54.0, 97.6, 62.3
   * - x_ff_passive_wcs
     - 13.4 to 14.3
     - 39.9 to 59.0
     - 145 to 172
     - 2.86
     - 0.34
     - 58.2, 83.4, 55.5
   * - x_fs_cold_lowv
     - 14.3 to 15.8
     - 25.8 to 42.1
     - 149 to 153
     - 1.71
     - 0.27
     - 43.3, 83.5, 69.7
   * - x_fs_hot_lowv
     - 9.6 to 11.1
     - 20.7 to 33.1
     - 105 to 108
     - 1.96
     - 0.31
     - 49.5, 94.5, 69.4
   * - x_sf_cold
     - 15.8 to 17.1
     - 58.6 to 74.7
     - 115 to 152
     - 3.52
     - 0.60
     - 59.4, 84.7, 31.3
   * - x_sf_hot
     - 10.9 to 11.9
     - 40.1 to 57.6
     - 87 to 111
     - 3.47
     - 0.53
     - 61.9, 93.8, 38.0
   * - x_ss_hot_rbcs_cwcs
     - 7.8 to 8.9
     - 19.2 to 28.7
     - 94 to 98
     - 2.25
     - 0.29
     - 56.3, 97.4, 69.3
   * - x_ss_passive_bcs
     - 9.4 to 10.8
     - 22.5 to 33.4
     - 92 to 96
     - 2.17
     - 0.35
     - 52.8, 96.2, 66.6

Over the sign-off corners f_M spreads 21.0 to 64.5 MHz (3.1 times, against
4.7 before) and moves 1.5 to 1.6 times with the load within a corner. f_b
now rises with the load, by up to 1.2 times, because xmr's lower
resistance at full load also raises the local loop's feedback, which is an
f_b that grows with f_M, the third remedy for the spread. The least p2 / f_c
is at 0.6 V and 2 mA and the greatest f_M / f_b at 0.4 V and 10 mA at every
sign-off corner (the loop post's worst cases). Every ss and ff crossing
meets the budgets and 45 degrees. The four skewed crossings miss them
(section 5.4).

The revision was sized on diagnostic runs of the schematic with the
buffer's extracted wiring added as lumped capacitors to vss (28 fF on gp,
20 fF on nlf, 39 fF on gn, 31 fF on out, 30 fF on tg, 28 fF on fbk, 25 fF
on vbno, 24 fF on tgr and 24 fF on in), which read the main margin 2.5
degrees high at ss_cold, the Miller margin within 0.4 degrees at ff_hot and
the step at ss_hot 3.4 mV low against the extracted core (design notes,
section 31). On the extracted core the step testbench reads 51.9 mV under
and 44.9 mV over at 0.4 V and 64.9 and 56.4 mV at 0.6 V (ss_hot), against
68.4, 60.5, 87.1 and 75.3 mV for the first revision, and the psrr
testbench 30.4 dB at ss_hot against 28.8 dB. Start-up at ss_cold
(function) reads 5.29 us against 5.28 us.

5.3 Droop
---------

During a load ramp the regulator answers with its closed-loop output
impedance, and the excursion at each edge and the dip or rebound after it
follow that impedance between about 2 and 20 MHz, which the zout testbench
gives against frequency at 2 and 10 mA. The lumped inductance
L = 1 / (4 pi^2 CL f_c f_M) ranks no cases: it predicts 184 mV for the
first revision and 70 to 120 mV for this one at ss_hot, against 64.6 and
48.5 mV measured, because the buffer's gain between 1 and 5 MHz (set by
Rf, Cl and Rq) shapes the impedance below f_c as well. The step testbench,
2 to 10 to 2 mA with 100 ns edges at every setting and corner and at every
crossing, with both excursions of each edge read over its whole window, is
therefore the measure of the droop, and the impedance curve is given in the
datasheet with no budget of its own. The specification's rows read the
0.4 V setting. The other settings have no specification row, and are
printed against the 80 mV budget of section 5.2 and given in the
datasheet.

The supply cancellers add no signal path, and the capacitance that they add
at gp is budgeted at 5 fF. The smaller Cab lowers the output pair's
push-pull action below its corner, which reaches p2 at the hot corners. The
loop testbench measures what that costs.

5.4 Skewed corners
------------------

xmr's overdrive is the pass device's Vsg less xmr's own threshold, so it
carries the difference of the NMOS and PMOS thresholds, which the ss and ff
corners move together and the fs and sf corners move apart. At fs (fast
NMOS, slow PMOS) xmr is on harder, the gain at light load falls and the
main margin with it: 43.3 degrees at x_fs_cold_lowv (0.6 V, 2 mA, p2 / f_c
1.71). At sf xmr stays nearly off even at full load, Rq caps the gain high
and f_b is low: 31.3 degrees of Miller margin at x_sf_cold (0.4 V, 2 mA,
f_M / f_b 0.60) and 38.0 at x_sf_hot. The first revision missed the same
crossings (43.7 and 35.1 degrees). More series rppd, a lower Rq and a gate
level for xmr that follows the pass device's threshold were tried, and each
moved one case at the other's cost (design notes, section 32). A gain set
by a ratio of like parts has no threshold term and is the remedy. Until it
is built the skewed crossings stand on the open-items list.

6. Supply rejection
===================

6.1 Mechanism
-------------

The driver draws a nearly constant current, so the psrr testbench loads vout
with a 10 mA sink, and vout sees only the pass device's gds (about 4 mS),
the output capacitor (0.63 mS at 1 MHz) and the divider. Ripple on vdd
reaches vout through the pass device, which injects a current
gm (1 + gds/gm - t_b) vdd. t_b is the buffer's own supply gain, vg/vdd at
1 MHz with n1 held. The Miller loop answers the injected current with an
output conductance G_M = gm A_b Cc / (Cc + C1), with A_b the buffer's gain
at 1 MHz, and the main loop divides what is left by the magnitude of 1 + T.
PSRR is therefore about the magnitude of

   (1 + T) (G_M + gds) / (gm (1 + gds/gm - t_b))

and the ripple cancels where t_b equals 1 + gds/gm (1.06 to 1.10 at 10 mA).

The psrr testbench prints, at every setting and corner, the loop gain T at
1 MHz, the open-loop supply gain A_s (vout/vdd with the main loop open and
the Miller loop closed), t_b in magnitude and phase (main and Miller loops
both open for AC, operating point kept), G_M/gm (vg/vout with the main loop
open, vdd quiet and a current driven into vout) and 1 + gds/gm of the pass
device. vg/vdd read with only the main loop open says nothing about the
buffer, because the Miller loop pulls it near 1 by letting vout follow vdd.

6.2 Budget
----------

The main loop divides A_s by 1 + T, so PSRR in dB is the magnitude of
1 + T in dB less A_s in dB, with both from the same run. The budget is A_s
itself: the magnitude of 1 + T at 1 MHz less 22 dB, or lower, at every
corner, setting and crossing, which keeps 2 dB above the specification's
20 dB. The psrr testbench prints the magnitude of 1 + T and the margin to
this budget (as_margin_db), which a project row holds at 0 dB or more.
t_b and G_M/gm are printed beside it as guides, because neither alone sets
PSRR. With tg held to vdd in a diagnostic run of the schematic made in the
review of the drawn core, t_b rose from 0.45 to 0.73 at ss_hot, but PSRR
stayed at 18.2 dB because G_M fell with the buffer's gain (Busrill design
review, DR-30). The loop
gain is not the lever either, because a higher main crossover would take
the margins at ff_cold (section 5).

The budget at each corner is given in this table, at 0.6 V, 10 mA, where
the loop gain is lowest. The columns as built are from the psrr testbench
on the extracted core of this revision (``signoff run
signoff/busrill.toml``, signoff run of commit 923eabc). The columns before
are from the same testbench on the extracted core as first drawn, before
the supply cancellers, where t_b was read at three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 + T (dB)
     - A_s budget (dB)
     - A_s, t_b before
     - A_s, t_b as built
     - PSRR as built (dB)
   * - tt
     - 21.9
     - -0.1
     - -0.1, 0.69 at +110 deg
     - -14.4, 0.90 at -4 deg
     - 36.4
   * - ss_cold
     - 21.9
     - -0.1
     - +0.1, not read
     - -16.5, 0.87 at -3 deg
     - 38.5
   * - ss_hot
     - 18.7
     - -3.3
     - +1.2, 0.45 at +94 deg
     - -11.6, 0.85 at -3 deg
     - 30.4
   * - ff_cold
     - 24.6
     - +2.6
     - -1.0, 0.95 at +123 deg
     - -14.6, 0.97 at -6 deg
     - 39.1
   * - ff_hot
     - 21.4
     - -0.6
     - +0.2, not read
     - -11.1, 0.91 at -4 deg
     - 32.5

PSRR at 0.4 V is 2.5 to 2.9 dB higher at every corner. The margin to the
A_s budget is 8.3 dB at its least (ss_hot, 0.6 V). The smaller C1 raises
G_M by about a quarter, which is most of the 1.6 dB gained at ss_hot over
the first revision with its cancellers (28.8 dB, CI run of commit
3e2f9e9). PSRR now meets the 30 dB stretch row at every sign-off corner,
and misses it at x_ss_hot_rbcs_cwcs (29.1 dB).

The formula of section 6.1 holds only with t_b and G_M/gm taken as complex
numbers. G_M/gm lags by 7 to 42 degrees at 1 MHz, because the buffer's
gain is past its lag corner there. At ss_hot, 0.6 V it reads 1.18 at
-32 degrees as built against 0.94 at -33 degrees with the first lag branch
and C1, the gain of the smaller C1 (psrr, extracted core, signoff run of
commit 923eabc). With the cancellers, what is left of 1 + gds/gm - t_b at
ss_hot is about 0.24 in magnitude, set by xno's gds at vg and by gn's
remaining tenth of gp's ripple (section 4.2). The psrr testbench prints A_s
as the formula gives it (as_estimate_db) beside the measured A_s. On the
core as first drawn the two agreed within 0.5 dB (a comparison of its psrr
runs at ss_hot, tt and ff_cold, not kept). As built, the formula reads 2.1
to 9.6 dB below the measured A_s, the most at ff_cold. The gap is not
traced. The formula leaves out, among other paths, the ripple that reaches
n1 through the first stage itself, which a run with n1 held cannot show,
and which is no longer small beside the buffer's residue.

The passive crossings move G_M and the loop gain
with R/C (section 5) and are budgeted with the same bound, from
``make crossings``.

7. Static error
===============

The output error must stay within 10 mV over load, supply and temperature at
every setting and, at typical, 3 sigma of mismatch. Input-referred errors
are multiplied by 1/beta (4/3 at 0.4 V, 2 at 0.6 V). The budget is shared
as in this table, against the static testbench's figures (extracted core,
signoff run of commit 923eabc).

.. list-table::
   :header-rows: 1

   * - Source
     - Budget at vout
     - Measured
   * - pair and mirror offset, 3 sigma
     - 4.0 mV
     - 5.1 mV mean plus 3 sigma of the whole error, tt, 30 seeds
   * - divider ratio mismatch, 3 sigma
     - 0.7 mV
     - included above
   * - systematic offset, load and line regulation, temperature
     - 5.0 mV
     - 2.7 mV at ff_hot (125 C, 1.32 V, 2 mA)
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
in this table with the iq testbench's branches on the extracted core as
built (``signoff run signoff/busrill.toml`` in the signoff run of commit
923eabc). The filters and the new lag branch carry no DC current, so the
figures are those of the first revision to 0.1 uA.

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
   * - buffer (xtop, xrx, replicas, output pair)
     - 76 uA
     - 80.4 uA with the two rows below
   * - xtr (replica, into the mirror) and xpb (xgm's bias)
     - 5 uA
     - 2.4 and 2.4 uA (operating point of the schematic, tt, 0.6 V, 2 mA)
   * - divider at 0.6 V
     - 30 uA
     - 30.3 uA
   * - total
     - 157 uA
     - 156.1 uA, against 150.7 uA before the cancellers

xms sinks xtop's own current, which is why xgm needs xpb. The cancellers
take their current from the margin that the tally had left, so the divider
stays at 20 kOhm, whose taps' poles sit above 170 MHz by estimate with no
feed-forward capacitor. Should the total pass 157 uA, xtr is halved in
width with twice Rtgr and half Ctgr, which keeps tgr's network equal to tg's,
and the mirror becomes 1:2, which frees 1 uA. A 40 kOhm divider with a
feed-forward capacitor across its upper part would free about 15 uA at
0.6 V, and is held in reserve because it changes the drawn divider and the
tap poles. While disabled the bias is off, but Rf and xrx still carry
vdd/150 kOhm and vdd/300 kOhm, because vg is pulled to vdd and gp to vss.
The function testbench measures the current drawn from vdd while disabled
(row disabled_current, 20 uA at most): 11.46 uA at tt and 8.76 to 17.07 uA
over the five corners (extracted core, signoff run of commit 923eabc), the most
at ff_hot. xtr and its mirror are off, because vbp is
pulled to vdd.

9. Modes
========

While en is low the pass gate is pulled to vdd, the bias is off, gp and gn
are held at vss, n1 is clamped to vdd, and rfilt holds the reference gate at
vss. When en rises, the reference ramps with a 0.7 us time constant and the
loop follows it. tg settles to vbp in about 0.8 us, as fast as the ramp,
and Cab's kick onto gn when gp is released decays through Rb in about
10 ns, while vout is still far below its setting. vbno, now held by Cvb,
reaches its level in about 0.3 us from xrp's 2 uA, and vbpf follows vbp
through Rpf and Cpf in about 0.6 us (0.96 us with slow rhigh, cold), by
estimate. The function testbench's start-up time, 5.29 us at its most
(ss_cold), includes both. tgr starts at vdd, so xtr
and with it xms reach their current only after about 4 us (five time
constants of 1 MOhm and 0.8 pF). Until then xtop's current is not fully
taken out of gp, which raises xgm's bias and pulls n1 down by a few tens
of mV, about 0.3 mV at vout by estimate. sel is decoded while disabled too, so
the Miller segment in use is the one that the n1 clamp charges. The unused
code 11 selects 0.4 V. The function testbench measures start-up from enable
at every code, load and corner against the locked start-up rows (10 us to
settle within 2 %, 80 mV of overshoot).

10. Layout
==========

The drawn core is the pair, the divider and the buffer. The pair's input
devices are a cross-coupled quad of two-finger units (d d A A B B d d over
d d B B A A) whose two rows face one pair of gate tracks, so each input net
crosses the other's track equally, and the common-centroid mirror has
dummies. A p+ ring surrounds the mirror and an n+ ring the pair. The
divider keeps its 20 interdigitated rppd units with end dummies, and each of
its nodes runs on one 2.5 um track of Metal3 to Metal5, with the same via
arrays at every unit end and vss and vout taken at units 1 and 20, so its
wiring moves no tap ratio by more than a fifth of the divider's mismatch
budget. The divider's own configuration simulates it with its wire
resistance, and the regulator's configuration with its extracted
capacitance alone. The buffer's matched devices stand side by side with
dummies, and its capacitors are placed so that gp, gn and tg run short.
The filter capacitors Cpf and Cvb stand beside Ctg and Ctgr, away from gp,
and Rpf sits above the resistor block. The pair carries no capacitor since
C1 moved into comp. Every drawn device's schematic carries the drawn finger
count and width per finger, which layout/fingers.py checks against each
cell's extracted netlist in the test suite. Every part of each N+
area outside NWell lies within 20 um of a substrate tie, which
layout/latchup.py measures point by point because the kit deck's LU.b only
asks that an N+ area touch a tie's grown region. One klayout.db script per
cell places the kit's PCells and draws the wires. Each drawn cell has its own
configuration of kind analog, and every busrill row simulates its extracted
netlist. The pass device, the compensation, rfilt and the output capacitor
stay schematic with estimated wiring.
