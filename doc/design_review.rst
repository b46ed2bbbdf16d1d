=======================
Busrill design review
=======================

1. Scope
========

The plan was reviewed before any design work against the specification, by
working concrete cases through it (headroom, range, stability and start-up at
the worst corner, with real loads and parasitics). A second review of the plan
raised three more cases, entered here as R2-1 to R2-3. The first circuit's
waveforms and loop budgets gave DR-9 to DR-21, and an independent review with no
part in the revised design read its description against the specification,
which gave R3-1 to R3-14. The review of the drawn core, the model and the logic
gave DR-22 to DR-32, which stand here. The revised buffer's description was read
against the specification in an independent review with no part in it,
which gave R4-1 to R4-9. A review of the buffer with its supply cancellers
gave DR-33 to DR-37 and DR-43, and the revision that answers DR-33 (a lag
branch led by the triode, C1 moved into comp, and filters on xpb's gate and
vbno) was read against the specification by one more reviewer with no part
in it, which gave R5-1 to R5-9. Every result below comes from ``signoff run
signoff/busrill.toml`` with the pair, the buffer and the divider drawn and
extracted, from the testbench and corner named, unless the entry names the
schematic or says that a check is not written yet. The rows up to R3-14
give the run on the buffer as first drawn, before its supply cancellers,
and the rows from DR-22 on give the circuit as built. The figures of the
circuit as built for every row of the specification are in the project
overview's results table. Open items stand in ``signoff/pending``.

2. Findings
===========

The table lists each finding with its failing case, its severity, the fix
taken and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 26 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-1
     - The crossover spread sets phase margin against PSRR. A Cc that holds
       45 degrees at ff_cold leaves too little loop gain at 1 MHz at ss_hot,
       0.6 V.
     - high
     - One Cc segment per setting (Cc in the ratio of beta), buffer feedback
       referenced to vdd, crossover budget of 12 to 30 MHz.
     - The loop testbench prints each crossover beside its margin and the
       psrr testbench prints loop gain and A_s at 1 MHz. The main crossover
       spans 7.6 MHz (ss_hot) to 17.2 MHz (ff_cold). At ss_hot, 0.6 V, the
       loop gain at 1 MHz is 18.5 dB and A_s is +1.2 dB, so psrr_1mhz reads
       17.3 dB and is pending (DR-11).
   * - DR-2
     - The Miller capacitor closes a third loop (n1, buffer, pass device,
       vout, Cc) that neither other probe opens.
     - high
     - Third open port pair (cc, n1) in busrill_open, row
       phase_margin_miller.
     - The loop testbench probes it at every setting, load and corner:
       47.2 deg worst, at ff_cold (0.4 V, 10 mA, 73 MHz). The ringing check
       (DR-19) reads 2.0e-8 of the step's peak at most.
   * - DR-3
     - The buffer cannot reach its local crossover on 40 uA into 3 pF.
     - high
     - 1.0 pF or less at vg (350 um pass device at 0.13 um), 50 uA or more in
       the output pair, local crossover at 4 times the main crossover or more.
     - The loop testbench prints the buffer crossover: 99 to 150 MHz over
       all corners, 8.7 times the main crossover or more, with 74.6 deg or
       more. The buffer draws 64.0 to 76.0 uA at tt (iq). The cvg testbench
       reads 0.70 pF at vg at most (ff_cold), against 1.0 pF.
   * - DR-4
     - Poles of the taps and of the 10 kOhm reference source sit inside the
       loop at ff_cold.
     - high
     - 20 kOhm divider, 20 to 25 um2 input devices, 4 pF of cap_cmim on the
       reference input.
     - The loop testbench drives vref through 10 kOhm with the tap switch in
       the path: 47.8 deg worst main margin at ff_cold over 0.4, 0.5 and
       0.6 V, 2 and 10 mA. ``make crossings`` runs the crossings, recorded
       in the crossings report.
   * - DR-5
     - The kit's mismatch figures are per device, so a pair's offset is
       sqrt(2) larger than planned.
     - medium
     - Pair coefficients of 3.1 and 5.5 mV um, mirror of 18 um2 at L 3 um,
       rppd units 2 um wide.
     - output_error_mismatch (static, tt, 30 seeds): 6.68 mV at mean plus
       3 sigma, met. ``make mismatch`` runs 300 samples and the pair alone
       over 30 seeds, recorded in the mismatch report.
   * - DR-6
     - No planted fault, code 11 never simulated, the worst loop case in no
       corner.
     - medium
     - Four planted faults, all four codes in the function testbench, logic
       bench on the cell netlist, crossings target.
     - The function testbench runs code 11 (0.4 V) at every corner. The
       enable fault (R2-3) and the shorted divider unit (LVS of the divider)
       are caught. The n1-clamp fault is not caught (DR-7). The tap-14 fault
       fails model_output_error (29.8 mV at tt). The logic fault waits for
       its bench (pending).
   * - DR-7
     - An ideal sink pulls vout to about -21 V before the enable edge, so a
       start-up fault hides.
     - medium
     - Resistive loads (200 and 40 Ohm at 0.4 V, scaled per setting) in the
       function testbench, vout printed before the edge.
     - vout before the edge is 1.33 mV at most (ff_hot, function), held to
       20 mV by the project row vout_before_enable. The planted fault
       ``tests/faults/n1_clamp_vss.patch`` (schematic and layout) is not
       caught: start-up overshoot stays at 0.04 mV at every corner with it,
       because the reference ramps from 0 V and the first stage pulls n1 up
       before vout rises. It stays pending as a listed miss.
   * - DR-8
     - The quiescent tally did not match the block table.
     - low
     - One tally of 130 uA with 30 uA of margin.
     - The iq testbench prints each branch. At tt, 0.6 V, 2 mA: buffer 75.3,
       divider 30.0, pair 24.5, bias 10.8 uA, ctrl under 0.001 uA, 150.7 uA in
       all against 160 (met).
   * - R2-1
     - The buffer and Miller margins are probed with the outer loops
       closed, so the return ratio crosses 0 dB twice and a poor local margin
       can pass.
     - high
     - Fixed. The buffer loop is probed with the main and Miller loops open
       for AC only, the Miller loop with the main loop so opened, and every
       0 dB crossing is judged (a rising one by its distance from -180 deg).
     - Loop testbench at every corner, and pytest cases with two crossings
       in both orders and a band-pass loop. The first testbench had exactly
       this fault (design notes, section 3). A loop with no crossing now fails
       as a failed operating point.
   * - R2-2
     - Enabling at 0.5 or 0.6 V reconnects a Miller segment with stale charge,
       which pulls n1 low.
     - medium
     - Fixed. ctrl decodes sel whether or not en is high, so the n1 clamp
       charges the segment in use. The 0.6 V segment is always connected.
     - The function testbench disables at 14 us and re-enables 10 us later at
       every code and load. Both edges give the same start-up (3.43 us at tt,
       5.32 us at ss_cold) with under 0.3 mV of overshoot at every corner.
   * - R2-3
     - A regulator that never turns off passes every start-up row.
     - medium
     - Fixed. Project row vout_before_enable holds vout within 20 mV just
       before each enable edge, at every code, load and corner.
     - Planted fault ``tests/faults/enb_tied_low.patch`` (enable input of
       bias, rfilt and buffer tied to vss) fails that row, and signoff's
       faults check passes. A pytest case with vout already up checks that the
       measurement reports it.
   * - DR-9
     - The buffer's PMOS input pair stacks n1, its Vsg and its tail under
       1.08 V at ss_cold, starves when n1 runs high and gives 563 mV of
       overshoot.
     - high
     - Fixed. An NMOS transconductor gated by n1 at the mirror's density
       feeds the summing node gp, so no headroom stacks on n1.
     - static prints the input stage's least saturation margin: 0.19 V at
       ff_hot and 0.24 V at ss_cold. Overshoot (step) is 59.3 mV worst, at
       ss_hot.
   * - DR-10
     - The lag network held the buffer's gain near 1 at the edge's
       frequencies, so n1 swung three times its settled change and the
       droop reached 73 mV at tt and 133 mV at ss_hot.
     - high
     - Fixed with DR-16 and DR-17: a faster buffer (f_b 99 to 150 MHz) whose
       high-frequency gain follows the load.
     - step prints input_error_peak_mv and n1_swing_mv beside undershoot and
       overshoot at every corner. Undershoot is 69.4 mV worst, at ss_hot.
   * - DR-11
     - With a sink load a gate that follows vdd leaves A_s near 0 dB; the
       ripple cancels only at a tracking of 1 + gds/gm.
     - high
     - Tried through A_s (xrx from vdd, Rb, Ctg; design notes, section 12).
       vg/vdd reads 0.991 to 1.015, short of about 1.06.
     - psrr prints vg_track_1mhz and its phase beside A_s and the loop gain.
       psrr_1mhz is 17.3 dB at ss_hot, 0.6 V (A_s +1.2 dB, loop gain
       18.5 dB) and stays pending after the attempts recorded.
   * - DR-12
     - The quiescent budget was almost spent (156.2 uA).
     - medium
     - New tally of 156 uA (architecture, section 8). The buffer lost its
       input pair's tail and replica.
     - iq at tt: 150.7 uA worst (0.6 V, 2 mA), buffer 75.4 uA. The stretch row
       reads up to 184 uA at ff_hot.
   * - DR-13
     - The AC benches never checked their operating point.
     - medium
     - Fixed. loop and psrr print vout at each case's operating point.
     - Project rows vout_operating_point_loop and _psrr, within 2.5 %: 0.92 %
       worst, at ff_hot.
   * - DR-14
     - A bench case that stopped printed nothing and was not missed.
     - medium
     - Fixed. Every post script demands its bench's whole grid, static and iq
       included, and exits with an error otherwise.
     - pytest cases in which one case of a bench stops.
   * - DR-15
     - The iq bench kept a second copy of the wiring.
     - low
     - Fixed. ``benches/make_split.py`` generates the split copy from
       ``busrill_open``.
     - Project row iq_split_sum, within 0.1 uA: under 1e-6 uA.
   * - DR-16
     - p2 of the main loop and f_M of the Miller loop are one quantity and
       spread 2.9 times between 0.6 V, 2 mA and 0.4 V, 10 mA.
     - high
     - Buffer with a load-following high-frequency gain (triode element in
       its feedback), f_b above 128 MHz, Rz 0.8 kOhm (architecture, sections
       4 and 5).
     - loop prints f_c, f_M, f_b, p2_over_fc and fm_over_fb beside each
       margin. f_M spreads 2.1 to 2.3 times within a corner. Worst margins:
       main 46.8 deg (ff_hot), buffer 74.6 deg (ss_cold), Miller 47.2 deg
       (ff_cold, 0.4 V, 10 mA); on the schematic 54.9, 79.8 and 58.5 deg.
   * - DR-17
     - The droop is fixed once f_c and f_M are; 80 mV at ss_hot needs
       f_c f_M of 2.5e14 Hz^2.
     - high
     - f_M raised by the faster buffer. The tally starts from the buffer.
     - f_c f_M at 0.4 V, 2 mA is 1.62e14 Hz^2 at ss_hot, yet the step bench
       reads 69.4 mV there, because f_M doubles during the ramp. iq as in
       DR-12.
   * - DR-18
     - The model bench would check one setting of three.
     - medium
     - The model reads every tap ratio and the pass device at each output.
     - model: every setting at 2 and 10 mA at the five corners, within
       0.295 mV of the transistors (ss_cold, 0.6 V, 10 mA).
   * - DR-19
     - Gear damps the ringing that the step check looks for.
     - low
     - Fixed. benches/ring.sp runs with trapezoidal integration and a
       0.1 ns maximum step.
     - Project row step_ringing, 0.1 or less, at tt, 2 mA and ff_cold,
       10 mA.
   * - DR-20
     - A project script for LU.b and the wide-metal rules would duplicate
       signoff's drc.
     - medium
     - No project script. signoff's drc runs the kit's main deck, which
       holds these rules.
     - signoff's drc on the pair, the buffer and the divider: zero errors.
   * - DR-21
     - Architecture changes need the same review as the plan.
     - medium
     - The buffer's topology, the loop budgets and the tally were written
       into the architecture description before the circuits changed, and
       read against the specification in an independent review with no
       part in them.
     - Rows R3-1 to R3-14.
   * - R3-1
     - The droop budget of 2.5e14 Hz^2 gives 80.6 mV, and overshoot has no
       budget.
     - major
     - The step testbench, both edges at every corner and setting, is the
       measure; f_c f_M is given at 0.4 V, 2 mA, where both edges end, as a
       guide only (architecture, section 5).
     - step: undershoot 69.4 mV and overshoot 59.3 mV worst, at ss_hot.
   * - R3-2
     - The f_M spread is 1.68 to 2.06 within a corner, not 1.6, so the rows
       that bound f_M leave no room.
     - major
     - The text now gives the measured f_M, f_b and both ratios per corner.
     - loop: f_M spreads 2.1 to 2.3 times; f_M / f_b is 0.49 at most
       (ff_cold), and all three margins hold 45 degrees. p2 / f_c falls to
       1.78 (ff_hot) against the reviewed 2.5 (architecture description,
       section 5).
   * - R3-3
     - The stated feedback values give A_hf of 0.89 to 1.96 and f_M above
       the plan.
     - major
     - f_M is measured directly and tabulated, with its budget against f_b.
       A_hf is not measured apart from f_M.
     - loop: f_M 14.9 to 73.0 MHz over the grid, Miller margin 47.2 deg
       worst.
   * - R3-4
     - xmr's resistance does not track supply, and its process sense is
       second order.
     - major
     - Claim removed. The text credits xmr with load tracking only.
     - loop: the within-corner spread of f_M (2.1 to 2.3) is what the
       element gives.
   * - R3-5
     - The 20 dB PSRR arithmetic falls short at ss_hot.
     - major
     - Confirmed. The text gives the per-corner table and what 20 dB needs.
     - psrr: 17.3 dB at ss_hot, 0.6 V (pending).
   * - R3-6
     - xtop's coupled gate, the sign of the xrx term and the 3 MHz Rb corner
       work against the over-tracking PSRR needs.
     - major
     - Confirmed in part. The section names all three and their pull;
       vg/vdd is measured.
     - psrr: vg/vdd 0.991 to 1.015, A_s -2.6 to +1.2 dB (pending).
   * - R3-7
     - The f_c budget of 30 MHz protects nothing and has no lower bound.
     - minor
     - Budget now 7 to 18 MHz.
     - loop: 7.6 MHz (ss_hot) to 17.2 MHz (ff_cold).
   * - R3-8
     - The tally's pair row lies under its own tail; xno is 25 replica
       widths, not 35.
     - minor
     - Tally rebuilt from the iq testbench's branches; the ratio and DIBL
       stated.
     - iq at tt: pair 24.5 uA, buffer 75.4 uA, 150.7 uA in all.
   * - R3-9
     - Start-up is not argued at tg, gp and gn, and the disabled current is
       not stated.
     - minor
     - The text gives the release order and the disabled current estimate.
     - function at every code, load and corner: start-up 5.3 us and overshoot
       0.04 mV worst. The disabled current is not simulated yet.
   * - R3-10
     - Headroom of the first stage and vg at ss_cold, 1.08 V are not given.
     - minor
     - vg at 10 mA and the buffer headroom are given; the pair's gain at
       three corners.
     - static: vg 0.30 V at ss_cold, 10 mA, 0.4 V setting; vg at the 0.6 V
       setting and the first stage's tail margin are not printed. pair
       configuration: 41.2, 35.5 and 29.0 dB at tt, ss_hot and ff_hot.
   * - R3-11
     - Leakage through the 180 kOhm reference path is not budgeted.
     - minor
     - The kit's models carry junction and gate leakage, so the static
       bench at 125 C contains it.
     - static at 125 C: 3.5 mV worst (ff_hot, 1.32 V).
   * - R3-12
     - The Cc segment switches carry Miller current and are not budgeted.
     - minor
     - Switch size and Ron given; the base segment has no switch.
     - loop: Miller margin 47.2 deg worst with the switches in.
   * - R3-13
     - The model-agreement row is not addressed.
     - minor
     - Section 7 names the block runs that feed the model.
     - model: 0.295 mV worst against 1.5 mV (ss_cold); the model's static
       error 3.58 mV worst (ff_hot, 2 mA).
   * - R3-14
     - Budget rows name no measurement; the loop-break method and the PSRR
       load are not given.
     - minor
     - Each budget row now names its testbench; the AC-only break and the
       10 mA current-source load are described.
     - The tables in sections 4.4, 5 and 6 of the architecture description.
   * - DR-22
     - The psrr testbench read vg/vdd with only the main loop open, which the
       Miller loop pulls near 1. The buffer's own supply gain t_b was 0.45 at
       +93 degrees at ss_hot, because tg follows n1 (xtop's current carries
       the ripple into gp) and gn follows gp by 0.54 (xno's current carries
       it into vg).
     - high
     - The psrr testbench prints t_b with the main and Miller loops open,
       G_M/gm and 1 + gds/gm beside A_s and T. A replica of xtop with a
       copy of tg's network on vss, mirrored out of gp, cancels xtop's supply
       current, and Cab and Rb move gn's coupling corner to 9 to 15 MHz
       (architecture, section 4.2). Design note 14 is marked as having
       chased the wrong figure.
     - psrr at every corner and setting: t_b 0.87 to 1.03 at -5 to
       -8 degrees, psrr_1mhz 28.8 dB worst (ss_hot, 0.6 V), 31.1 dB or more
       elsewhere. Crossings in the crossings report.
   * - DR-23
     - The Miller margin fell to 34.8 degrees with resistors slow and
       capacitors fast at ff, -40 C, because f_M moves as R/C.
     - high
     - Not fixed in this revision. A gain set by a ratio of like parts needs
       a new bias branch and a new drawn cell (architecture, section 5).
       Every crossing is recorded with its misses, which stay open.
     - make crossings, recorded in the crossings report; the misses stand in
       the open-items list.
   * - DR-24
     - The drawn gp ran 79 um of Metal3 with 54 fF, and Rf2 and Rq were cut
       to 0.76 to absorb it. xrn sat at the end of xno's diffusion, and the
       capacitor plates hung on single vias.
     - medium
     - Buffer redrawn: Cl, Cab and Cs beside the gp devices, gp wired
       locally, xrn among xno's fingers (one side on the diffusion's edge,
       because no other device shares its drain net), xtop and xtr, xmd and
       xms on shared diffusions with dummies, two vias on every plate, Rf2
       and Rq at 0.85. The buffer's configuration prints the extracted gp
       and nlf wiring.
     - wiring (buffer configuration): gp 27.6 fF against 20 fF (open, down
       from 53.9 fF), nlf 20.0 fF (met, from 36.2 fF). loop: 47.3 degrees
       main (ff_hot), 48.3 degrees Miller (ff_cold). iq at tt: 155.8 uA.
   * - DR-25
     - The divider's links carried the string current over 33 to 45 um of
       0.6 um Metal2 and vss came from 76 um away (-0.05 to -0.14 % of
       ratio, about 0.8 mV at 0.6 V). xinp held both fingers beside the
       dummies, inm's stubs crossed the inp track alone, and neither pair
       nor mirror had a guard ring.
     - medium
     - Divider redrawn with its centroid order: each node on one 2.5 um
       track of Metal3 to Metal5, the same via arrays at every unit end, vss
       and vout at units 1 and 20, the tap 10 switch sensed beside unit 11.
       Pair redrawn as a cross-coupled quad with two dummies a side and
       facing rows on one pair of gate tracks, a p+ ring round the mirror
       and an n+ ring round the pair.
     - ratio (divider configuration, extracted with wire resistance): rows
       tap_wiring_04 to 06 at 0.0167 %, 0.0011 % at the worst against
       -0.154 % before. dc (pair configuration, 30 seeds): offset 0.97 mV
       sigma against 1.24 mV. make mismatch: see the mismatch runs.
   * - DR-26
     - The kit deck's LU.b passes an N+ area that only touches a tie's
       20 um growth, so part of it can lie out of reach.
     - medium
     - A pending row whose reason starts with tool:, and the project's own
       point-by-point measurement in the busrill configuration (row
       latchup_reach) on every drawn cell. It found 16.45 um2 of the
       buffer's xmd and xms out of reach, and a tie was added in that row.
     - latchup (busrill configuration): 0 um2 on the pair, the divider and
       the buffer. The analog configurations refuse the measurement as a
       command bench, because it reads the layout and not the netlist, which
       the tool: row states.
   * - DR-27
     - The n1-clamp patch claimed a catch it did not make, the model's
       divider term was tested where its answer is 0, a lag past 360
       degrees folded into a margin, the level before each edge was never
       checked for drift, the static bench copied the buffer's sizes, and
       two static points at ss_cold relied on the transient fallback.
     - medium
     - Each repaired: the patch's text made true and the fault kept as a
       listed miss; the divider term tested at a tap ratio of 0.74 and the
       offset term at twice the offset; lag past 360 degrees, an inverted
       loop and a rising loop past 180 degrees refused; the level before
       each edge checked for drift up to where the load moves; the replicas
       checked against the buffer netlist; nodesets in static. Also both
       excursions of every edge, vout before the first edge as a row, vout
       at the operating point of every AC sweep of loop, cvg and psrr, and
       one definition of the shared helpers.
     - pytest cases for each. step at ss_hot (extracted core, CI run of
       commit 3e2f9e9): 68.4 mV under after the rising edge and 53.3 mV
       after the falling edge, 60.5 mV over. static, loop, cvg and psrr at
       ss_cold: no transient fallback. The model bench's whole-circuit
       operating point took the same shunts and nodesets, and converges
       there by source stepping as well.
   * - DR-28
     - The documents disagreed on the quiescent current and start-up, the
       datasheet drew PSRR at 0.4 V while 0.6 V is worst, left out the
       crossings' misses and absolute maximum ratings, and gave the
       disabled current as an estimate.
     - medium
     - Every curve and table of the datasheet and the results table of the
       project overview drawn by make datasheet from one CI run, which each
       names; each row given with its worst corner, setting and load; PSRR
       drawn at its least setting; the crossings and the kit's device limits
       given; the disabled current a project row; internal rows in a table
       of their own.
     - make datasheet in CI. disabled_current (function, every corner and
       code at 2 and 10 mA): see the datasheet, section 5.
   * - DR-32
     - The LU.b gap shows only on a run longer than 40 um, and the
       specification's wide-metal rule is a second rule to script.
     - medium
     - The planted case is the buffer's NMOS row with its middle tie left
       out (about 55 um between its end ties). The wide-metal rule stays with
       signoff's drc, which runs the kit deck's M1.e, M1.f, Mn.e, Mn.f and
       TM2.bR, and the pending row kit-rules says so.
     - Planted fault buffer_row_untied: 16.75 um2 on the redrawn buffer
       (16.45 um2 before), caught by latchup_reach,
       while signoff's drc passes that layout at zero errors (applied to a
       copy). kit-rules in the pending list.
   * - DR-29
     - A budget on t_b alone is neither sufficient nor necessary.
     - high
     - A_s itself is the budget, the magnitude of 1 + T less 22 dB or lower
       at every corner, setting and crossing, with t_b and G_M/gm printed
       as guides. The project row psrr_as_budget holds its margin at 0 dB
       or more.
     - psrr: psrr_as_budget 6.7 dB worst (ss_hot, 0.6 V).
   * - DR-30
     - Holding tg to vdd would take out half of the buffer's gain at 1 MHz.
     - high
     - tg stays on n1, and xtop's supply current is cancelled by the replica
       instead (architecture, section 4.2).
     - psrr: G_M/gm 0.94 at -33 degrees at ss_hot, 0.6 V, against 0.95 at
       -32 degrees before. loop at ff_hot and step at ss_hot: 47.3 degrees
       main, 67.8 mV undershoot and 60.4 mV overshoot.
   * - DR-31
     - A floating class-AB control needs 1.2 to 1.36 V at ss_cold.
     - high
     - Struck. gn's coupling corner is raised instead, which needs no
       headroom.
     - static at ss_cold and ff_hot over their supply and temperature
       sweeps: buffer input headroom 242 mV or more at ss_cold and 186 mV or
       more at ff_hot, vg 0.30 V at ss_cold, 10 mA, 0.4 V setting.
   * - R4-1
     - The canceller current in the tally did not follow from the circuit:
       xms sinks xtop's own current, so the added supply current is xtr's
       and xpb's.
     - medium
     - Tally restated with xtr and xpb (2.4 uA each) and the measured
       branches; the mirror's systematic 8 % over-cancellation is stated
       (architecture, sections 4.2 and 8).
     - iq at tt: 155.8 uA worst, buffer 80.4 uA, against 150.7 and 75.4 uA
       before. The device currents come from an operating point of the
       schematic at tt that was not kept; the iq testbench prints branches,
       not devices.
   * - R4-2
     - The A_s budget was written with its sign reversed, and the table mixed
       the loop gain of one run with A_s of another.
     - medium
     - Budget restated as the magnitude of 1 + T less 22 dB, both from the
       same psrr run, and printed as as_margin_db under a project row.
     - psrr: as_margin_db 6.7 dB worst (ss_hot, 0.6 V).
   * - R4-3
     - The PSRR formula with real t_b and G_M/gm did not reproduce the
       diagnostic figures.
     - medium
     - The text states that t_b and G_M/gm are complex, and the testbench
       prints the formula's A_s beside the measured one.
     - psrr: as_estimate_db reads 2.1 to 6.8 dB below the measured A_s as
       built; the gap is not traced (architecture, section 6.2).
   * - R4-4
     - The claim that the loops and the droop are unchanged had no run, and
       the new Cab corner sits near p2 at the hot corners.
     - medium
     - Claim removed. Loops and droop were measured on the redrawn,
       extracted cell at four values of Rf2 and Rq, and the buffer is built
       at 0.85 of their schematic values.
     - loop and step, extracted core: 47.3 degrees main (ff_hot),
       48.3 degrees Miller (ff_cold), 83.2 degrees buffer (ss_cold),
       67.8 mV and 60.4 mV at ss_hot, against 46.8, 47.2, 74.6 degrees,
       69.4 and 59.3 mV before.
   * - R4-5
     - The passive crossings were stated wrongly (the loop gain scales as
       1/C and p2 / f_c as R), and no crossing with fast resistors was
       named for the main margin.
     - medium
     - Scaling corrected in the text; the crossings with slow and with fast
       resistors are both run. The suggested mend (xgm and xtop biased from
       an rppd-set current) is named and not built in this revision.
     - make crossings, recorded in the crossings report.
   * - R4-6
     - The vg range was given as 0.15 V in one place and 0.25 V in another,
       and the 0.6 V setting, where vg sits lower, is not tested.
     - low
     - xno at vg of 0.15 V added to the headroom table; the 0.6 V case is
       stated as not printed.
     - static: vg 0.30 V at ss_cold, 10 mA, 0.4 V setting. vg at the 0.6 V
       setting is not printed.
   * - R4-7
     - The canceller's mismatch falls on xgm's bias, which is 0.7 uA at its
       least.
     - low
     - Stated in the text; the buffer's DC gain and the static error with
       mismatch are measured.
     - buffer_dc (buffer configuration): 2.42 worst (ff_hot) without
       mismatch. static with 30 seeds at tt: 6.10 mV. The buffer_dc
       testbench is not run with mismatch.
   * - R4-8
     - The modes section was stale (Cab's kick, tgr's start) and named the
       start-up limits as the specification's.
     - low
     - Modes rewritten with tgr's 4 us start and the locked start-up rows.
     - function at every code, load and corner: 5.28 us and 0.89 mV worst.
   * - R4-9
     - Several figures named no run.
     - low
     - Runs named, or the figure marked as an estimate, in sections 4.2,
       6 and 8.
     - The architecture description as revised.
   * - DR-33
     - The main margin is worst at 0.6 V and 2 mA (47.3 degrees at ff_hot,
       f_M / f_c 1.81) and the Miller margin at 0.4 V and 10 mA
       (48.3 degrees at ff_cold, f_M / f_b 0.47). f_M spreads 4.7 times over
       the grid, and 36.9 degrees are left at x_cold_rwcs_cbcs.
     - high
     - The lag branch is led by xmr (Rf2 10 um rppd, xmr 0.5u/0.8u, Rq 48 um
       rhigh) and C1 falls to 0.22 pF in comp (architecture, section 5.1).
       Budgets p2 / f_c 2.0 or more and f_M / f_b 0.45 or less, held by
       project rows; the loop post names the worst case of each.
     - loop, five corners: main 53.1 degrees (ss_cold), Miller
       55.4 degrees (ff_hot), buffer 82.8 degrees; p2 / f_c 2.19 least and
       f_M / f_b 0.42 most. make crossings: Miller 51.1 degrees at
       x_cold_rwcs_cbcs and 55.5 at x_ff_passive_wcs; every ss and ff
       crossing meets every row. The skewed crossings miss (R5-2).
   * - DR-34
     - The pair's and the buffer's schematics gave single fingers where
       the layout draws four or two, which moves the main margin at ff_hot
       by 4.6 degrees and LVS cannot see.
     - high
     - Every drawn device's schematic carries the drawn ng, and
       layout/fingers.py compares each drawn cell's extracted netlist with
       its schematic device by device.
     - test_fingers (real cells and known-answer cases). loop at ff_hot
       and ff_cold, schematic against extracted (design notes, section 30).
   * - DR-35
     - The dip after each load edge scales with the step, as a linear
       output impedance does, which design note 22 put on n1's swing.
     - medium
     - Note 22 corrected. The zout testbench gives the magnitude of Z_out against
       frequency at 0.4 and 0.6 V, 2 and 10 mA, with its curve in the
       datasheet, and the step testbench prints both excursions of each
       edge.
     - zout, five corners: peak 93.0 Ohm at 15.8 MHz (ss_hot, 0.6 V,
       2 mA), against 129.3 Ohm at 12.9 MHz before. step: see DR-43.
   * - DR-36
     - PSRR under mismatch (check, no fault): 28.45 dB lowest over 30
       samples at ss_hot.
     - none
     - None needed.
     - psrr at ss_hot without mismatch as revised: 30.4 dB (0.6 V). The
       30-sample run was not repeated on this revision.
   * - DR-37
     - The supply cancellers raised the output noise from 139 to 182 uV
       (10 Hz to 10 MHz, 10 mA), mostly through xpb's gate and the
       replica's gate vbno.
     - low
     - Rpf (1 MOhm rhigh) and Cpf (0.6 pF to vdd) on xpb's gate, and Cvb
       (1 pF) on vbno (architecture, sections 4.1 and 4.4).
     - make noise (schematic, tt): 145.6 uV at 10 mA and 133.6 uV
       at 2 mA, against 161.9 and 152.8 uV before; the bias block's share
       13.3 uV against 37.3. The 140 uV aim stays open (design notes,
       section 33).
   * - DR-43
     - No bench measured the droop at 0.5 and 0.6 V, and 0.6 V read
       85.0 mV against 80.
     - medium
     - The step testbench runs every setting and prints both excursions of
       each edge. The specification's rows stay at 0.4 V, and the datasheet
       gives every setting.
     - step, five corners, worst at ss_hot: 51.9, 20.4, 44.9 and 38.2 mV
       at 0.4 V, 58.3, 22.5, 50.1 and 43.1 mV at 0.5 V and 64.9, 24.8, 56.4
       and 48.1 mV at 0.6 V (under, over after the rising edge, over, dip
       after the falling edge), against 68.4, 20.7, 60.5, 53.3 and 87.1,
       26.2, 75.3, 69.7 mV before.
   * - R5-1
     - f_M / f_b of 0.55 would allow 44.7 to 51.7 degrees of Miller margin
       by the planning figures' own phase loss.
     - medium
     - Budget set at 0.45, with the margins binding.
     - miller_over_buffer_crossover: 0.42 most (ff_hot, 0.4 V, 10 mA),
       Miller margin 55.4 degrees there.
   * - R5-2
     - xmr's overdrive carries the NMOS against PMOS threshold difference,
       which the skewed corners (fs, sf) move and no run covered; its
       threshold also follows vg through the body effect.
     - high
     - Four skewed crossings added to make crossings. Three attempts to
       close them (more series rppd, a lower Rq, a gate level that follows
       the pass device's threshold) each moved one case at the other's cost
       (design notes, section 32). The misses stand on the open-items list.
       The text of section 4.3 states the body effect.
     - make crossings: main 43.3 degrees at
       x_fs_cold_lowv, Miller 31.3 degrees at x_sf_cold and 38.0 at
       x_sf_hot (extracted core), in the pending list.
   * - R5-3
     - The planning view (schematic with lumped wiring to vss) was a weak
       basis, with no offset known for the buffer margin, step or PSRR.
     - medium
     - The cells were redrawn and every figure of the architecture is now
       from the extracted core.
     - signoff run, every row: see the results table. The planning view
       read the main margin 2.5 degrees high at ss_cold and the step
       3.4 mV low at ss_hot.
   * - R5-4
     - The droop was checked at one corner, L dI/dt did not fit the
       revision's own figures, and the slow, hot crossing with fast
       resistors and slow capacitors was missing.
     - medium
     - L dI/dt struck as a guide; the step testbench at every corner and
       crossing measures the droop, and x_ss_hot_rbcs_cwcs is added.
     - step, five corners: 51.9 mV worst at 0.4 V (ss_hot). make
       crossings: 57.6 mV at 0.4 V and 71.0 mV at 0.6 V
       at x_ss_hot_rbcs_cwcs.
   * - R5-5
     - Rq's rhigh spreads 82 to 192 kOhm and falls when hot, which lowers
       f_M at 2 mA where the main margin binds, and the text claimed the
       opposite.
     - low
     - Text corrected (architecture, section 4.3).
     - loop at ff_hot: main 56.6 degrees; make crossings at x_ff_hot_lowv
       (ff, 1.08 V, 125 C, fast resistors).
   * - R5-6
     - The Cab corner ignored gn's own load, and the modes section missed
       the new filters' settling.
     - low
     - Corner restated as about 25 MHz; section 9 gives vbpf's and vbno's
       settling.
     - function, every code, load and corner: start-up 5.29 us worst
       (ss_cold) against 5.28 us before.
   * - R5-7
     - The filters' noise benefit was not shown, and Rpf adds noise of its
       own below Cpf's corner.
     - low
     - make noise with and without the filters (design notes, section 33).
     - make noise (schematic, tt): 145.6 uV at 10 mA and 133.6 uV
       at 2 mA, against 161.9 and 152.8 uV before; the bias block's share
       13.3 uV against 37.3. The 140 uV aim stays open (design notes,
       section 33).
   * - R5-8
     - Start-up was shown for one case only, and not after a short disable.
     - low
     - The function testbench runs every code, load and corner. A short
       disable is not run.
     - function: 5.29 us and 0.035 mV of overshoot worst. No crossing or
       short-disable run was made.
   * - R5-9
     - Text: the third remedy had no referent, 80 mV at 0.5 and 0.6 V was
       both a budget and "printed", the rising edge does not end at 2 mA,
       C1 had two meanings, and the C1 gain was 22 to 30 %.
     - low
     - Each corrected in the architecture, sections 5.1 to 5.3; f_b and
       the buffer margin are read with cc tied to n1.
     - The architecture description as revised.

