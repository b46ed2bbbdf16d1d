=====================
Busrill output noise
=====================

1. Noise sources
================

The output noise of Busrill is the noise of its input pair, its reference
filter and its feedback divider, carried to vout by the closed loop with a
gain of 1/beta (4/3 at the 0.4 V setting) inside the loop's bandwidth. The
sources are as follows:

* the pair's own noise, flicker noise of the input devices and mirror below
  about 100 kHz and a thermal floor of 24 nV/rtHz at the input above it;
* the reference filter, whose rhigh resistor (xr) and the 10 kOhm source
  make thermal noise that the 4 pF capacitor rolls off above about 200 kHz;
* the divider's Thevenin resistance at the selected tap with its switch,
  8.2 nV/rtHz, with flicker noise of the rppd units below 1 kHz, because
  the divider carries 20 uA;
* the buffer, which enters behind the pair and is suppressed by the loop
  gain, so it appears near the main crossover (10 MHz) and above;
* the bias block, which reaches vout through the pair's tail and the
  buffer's bias branches. xpb's gate reaches vbp through a 1 MOhm and
  0.6 pF filter, and the replica's gate vbno is held by 1 pF, so little of
  it is left near the main crossover.

The pass device, the compensation network, the output capacitor's strap
resistors and the control cells add little. The kit's rppd and rsil
resistors make thermal noise in ngspice's noise analysis (section 4).

2. Model
========

The model lives in ``busrill/noise.py``. The output density is the sum of
the input-referred source powers times the squared closed-loop gain::

   S_out(f) = |G(f)|^2 (S_forward + S_reference + S_tap)
   G(f)     = (1 / beta) T(f) / (1 + T(f))

T is the main loop's return ratio from a Tian probe at the break between
fb_tap and fb_in, with the buffer and Miller loops closed. beta is the gain
from vout to the tap in the divider testbench. Uncorrelated sources add in
power.

S_forward is the noise of every block except the reference, referred to
fb_in. It comes from a run of the whole regulator with the main loop closed
for DC and open for AC, where each block's contribution at vout is divided
by that run's gain A from fb_in to vout. A source behind the pair reaches
vout as v_open / (1 + T) in the closed loop, which is also
(v_open / A) times A / (1 + T). The buffer, pass device, compensation,
output capacitor and the divider's noise current into vout are therefore
carried in S_forward, and the model needs no separate term for sources
that enter behind the pair. S_reference is the density at vrf from the
reference filter and its source, which the pair passes to vout as it
passes fb_in. S_tap is the divider's density at the tap with vout held.

Each block's contribution is the root-sum-square of its devices' noise
vectors in ngspice's noise1 plot, grouped by instance name (xpair, xbias,
xbuf and so on). A run whose device powers do not add up to ngspice's
total within 1e-6 is refused. The integrated noise is taken over 10 Hz to
10 MHz, the noise band that ends at the main crossover.

3. Testbenches
==============

The noise testbenches are in ``benches/noise/``. ``make noise`` runs them
through ``benches/noise/run.py``, which writes each deck's header (the kit's
tt models of the low-voltage MOS, resistors and capacitors, the kit's
standard cells and every file of ``circuits/``), runs ngspice in a folder of
its own under ``build/noise/`` with one thread, two runs at a time, and
fails on a failed analysis, a missing or unreadable result or an operating
point more than 2 % from its nominal level. Every run sweeps 20 points a
decade from 10 Hz to 100 MHz, except the resistor check. The testbenches are
listed in this table.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Testbench
     - Surroundings
     - Output and source
     - Used for
   * - whole.sp
     - the closed regulator (busrill), 0.4 V setting, 2 and 10 mA
     - v(vout), referred to vrsrc
     - the reference figure
   * - pair.sp
     - busrill_open with the main loop open for AC (1 MH from fb_tap, 1 F
       from fb_in to the source), 2 and 10 mA
     - v(vout), referred to fb_in
     - S_forward: pair, bias, buffer, pass, comp, cout, divider at vout
   * - rfilt.sp
     - the closed regulator at 10 mA
     - v(vrf), referred to vrsrc
     - S_reference: xrfilt and the 10 kOhm source
   * - divider.sp
     - the divider at code 00 with vout held at 0.4 V, the tap loaded by
       the pair's fb gate
     - v(fb), referred to vout
     - S_tap and beta
   * - loop.sp
     - busrill_open with the Tian probe between fb_tap and fb_in, 2 and
       10 mA
     - two AC runs
     - T
   * - resistor.sp
     - one rppd unit (2 by 7.4 um) and one rsil resistor (0.5 by 58 um),
       each fed by an AC current source with no DC current
     - v across each resistor, 1 kHz to 1 MHz
     - the 4kTR check

``make noise`` writes ``build/noise/noise.csv`` (10 mA) and
``build/noise/noise_2ma.csv`` (2 mA), each with the columns frequency_hz,
whole_v_rthz and model_v_rthz, and ``build/noise/summary.txt``. The whole
target takes about 5 s. CI runs it after the sign-off runs, and the
datasheet's noise curve is drawn from that run.

4. Poly resistor check
======================

Each resistor's density is compared with sqrt(4kTR) at 27 C, with R read from
the run's own gain and checked to lie within 10 % of its drawn value. The run
fails if the density is more than 3 % from sqrt(4kTR) at any point. The
``make noise`` of the signoff run of commit 923eabc gave the figures in this
table.

=====  ============  ==========  ===============  ===============  ==========
Kind   Size          R           Density          sqrt(4kTR)       Difference
=====  ============  ==========  ===============  ===============  ==========
rppd   2 by 7.4 um   991.3 Ohm   4.054 nV/rtHz    4.054 nV/rtHz    under 0.01 %
rsil   0.5 by 58 um  798.8 Ohm   3.639 nV/rtHz    3.639 nV/rtHz    under 0.01 %
=====  ============  ==========  ===============  ===============  ==========

5. Results
==========

The figures of this section are from the ``make noise`` of the signoff run
of commit 923eabc, at tt, 1.2 V and 27 C, on the schematic netlists (the
pair and the buffer with their drawn finger counts), with ngspice 45. The
extracted core and the other corners were not run. The output density of
the whole circuit and of the model is given in this table (nV/rtHz).

=======  ==============  =========  ==============  =========
f        whole, 2 mA     model      whole, 10 mA    model
=======  ==============  =========  ==============  =========
10 Hz    3390.4          3390.4     3387.6          3387.6
1 kHz    349.1           349.2      348.9           348.9
100 kHz  82.9            83.0       83.0            83.0
1 MHz    36.0            36.0       36.1            36.1
10 MHz   47.7            47.3       55.9            55.4
=======  ==============  =========  ==============  =========

The integrated noise is given in this table.

====================  ===========  ===========
Band 10 Hz to 10 MHz  2 mA         10 mA
====================  ===========  ===========
whole circuit         133.55 uV    145.58 uV
model                 133.11 uV    145.06 uV
difference            -0.33 %      -0.35 %
====================  ===========  ===========

The density rises above 1 MHz, where the loop gain falls, to about
67 nV/rtHz (2 mA) and 75 nV/rtHz (10 mA) at 25 MHz, above the main
crossover near 12 MHz, and falls beyond. The noise up to 100 MHz is
therefore much larger than in the band: about 460 uV at 2 mA and 570 uV at
10 mA from 10 Hz to 100 MHz (whole circuit, trapezoid sum of the same
sweep's points).

The buffer's supply cancellers raised the band noise from 138.9 and
139.2 uV (buffer as first drawn) to 152.8 and 161.9 uV (CI run of commit
3e2f9e9), because they add the noise currents of xtr, xmd, xms and xpb at
gp, and xpb's gate sat on vbp with no filter. xpb's gate now reaches vbp
through Rpf and Cpf, and the replica's gate vbno is held by Cvb
(architecture, sections 4.1 and 4.4), and the revised lag branch lowers the
closed-loop gain's peak near the main crossover. At 10 mA the bias block's
share fell from 37.3 to 13.3 uV and the buffer's from 111.4 to 92.6 uV.
What is left of the buffer's share is led by Rb's thermal noise on gn
(62 uV of it) and by the current sources at gp (xtr, xtop and xpb, 38 to
40 uV each), by a device breakdown of the same run's noise vectors. No
limit of the specification applies to the output noise. The revision aimed
at 140 uV at 10 mA, and the attempts toward it are in the design notes,
section 33.

The share of each block at vout in the whole-circuit run at 10 mA is given
in this table (nV/rtHz, and uV rms over 10 Hz to 10 MHz).

==============  =======  =======  =======  =======  =======  ==========
Block           10 Hz    1 kHz    100 kHz  1 MHz    10 MHz   10 Hz to 10 MHz
==============  =======  =======  =======  =======  =======  ==========
pair            3378.6   339.0    44.1     30.6     27.0     97.3
buffer          226.0    23.0     4.9      5.7      47.3     92.6
rfilt           76.4     76.3     67.6     14.3     1.4      41.5
divider         54.7     12.2     10.9     10.9     10.1     33.7
bias            18.1     1.8      1.0      1.0      6.1      13.3
10 kOhm source  17.2     17.2     15.2     3.2      0.3      9.3
pass            7.9      0.8      0.1      0.2      2.0      4.0
comp            0.0      0.0      0.0      0.3      2.6      5.0
==============  =======  =======  =======  =======  =======  ==========

The pair dominates the density below 1 MHz, through its flicker noise below
about 100 kHz and its thermal floor above, and carries the largest share of
the band at both loads. The buffer's noise is suppressed only by the loop
gain, which is 0 dB near 12 MHz, so it leads above a few MHz. The reference
filter's xr reads 57.2 nV/rtHz at vrf inside the filter's bandwidth, which
is 4kTR for about 197 kOhm rather than the 170 kOhm of the block's nominal
value. The resistance itself was not measured apart from this.

6. Agreement
============

The model agrees with the whole-circuit run within 2.6 % at every frequency
from 10 Hz to 100 MHz at both loads, within 1.0 % at the five points of the
table and within 0.35 % in integrated noise. The largest differences sit
between 30 and 36 MHz, above the band, where the model reads low. Both use
the same devices at the same operating points, except that the rfilt run is
made at 10 mA for both loads. With the first lag branch and no filters the
agreement was within 0.34 % over the sweep (CI run of commit 3e2f9e9). The
terms behind the differences were traced on the buffer as first drawn,
where the agreement was within 0.27 %: the reference term, which the model
carries to vout with the gain of the feedback input and at 2 mA takes from
the 10 mA rfilt run, the divider's flicker noise, which follows its current
while the divider run holds vout at exactly 0.4 V, and the bias term above
1 MHz, whose cause was not traced. The larger difference above 30 MHz on
this run was not traced.

No limit of the specification applies to the output noise, so these
figures are printed only.
