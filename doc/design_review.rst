=======================
Busrill design review
=======================

1. Scope
========

The plan was reviewed before any design work against the specification, by
working concrete cases through it (headroom, range, stability and start-up at
the worst corner, with real loads and parasitics). A second review of the plan
raised three more cases, entered here as R2-1 to R2-3. Every result below
comes from the schematic (transistors with estimated wire loads), from the
testbench and corner named, as ``signoff run signoff/busrill.toml`` printed
it, unless the entry says that a check is not written yet. Open items stand in
``signoff/pending``.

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
       spans 6.3 MHz (ss_hot) to 14.2 MHz (ff_cold), below the 12 MHz budget
       at the slow corners. At ss_hot, 0.6 V, the loop gain at 1 MHz is 16.7 dB
       and A_s is -1.2 dB, so psrr_1mhz reads 17.9 dB and is pending.
   * - DR-2
     - The Miller capacitor closes a third loop (n1, buffer, pass device,
       vout, Cc) that neither other probe opens.
     - high
     - Third open port pair (cc, n1) in busrill_open, row
       phase_margin_miller.
     - The loop testbench probes it at every setting, load and corner:
       46.1 deg worst at tt and 39.6 deg at ff_cold (0.4 V, 10 mA, 53 MHz),
       which is pending. The step check for ringing above 50 MHz is not
       written yet (pending).
   * - DR-3
     - The buffer cannot reach its local crossover on 40 uA into 3 pF.
     - high
     - 1.0 pF or less at vg (350 um pass device at 0.13 um), 50 uA or more in
       the output pair, local crossover at 4 times the main crossover or more.
     - The loop testbench prints the buffer crossover: 114 to 186 MHz over
       all corners, 11 times the main crossover or more, with 74.8 deg or
       more. The buffer draws 74.6 to 86.4 uA at tt (iq), above its 60 uA
       share; its fixed branches are sized for 15 uA, which leaves about 60
       to 71 uA in the output pair. The AC probe of the capacitance at vg
       is not written yet (pending).
   * - DR-4
     - Poles of the taps and of the 10 kOhm reference source sit inside the
       loop at ff_cold.
     - high
     - 20 kOhm divider, 20 to 25 um2 input devices, 4 pF of cap_cmim on the
       reference input.
     - The loop testbench drives vref through 10 kOhm with the tap switch in
       the path: 48.5 deg worst at ff_cold over 0.4, 0.5 and 0.6 V, 2 and
       10 mA. The crossing run (cold, cap bcs, res wcs) is not written yet
       (pending).
   * - DR-5
     - The kit's mismatch figures are per device, so a pair's offset is
       sqrt(2) larger than planned.
     - medium
     - Pair coefficients of 3.1 and 5.5 mV um, mirror of 18 um2 at L 3 um,
       rppd units 2 um wide.
     - output_error_mismatch (static, tt, 30 seeds): 7.02 mV at mean plus
       3 sigma, met. The 30-seed run of the pair alone and the 300-sample
       target are not written yet (pending).
   * - DR-6
     - No planted fault, code 11 never simulated, the worst loop case in no
       corner.
     - medium
     - Four planted faults, all four codes in the function testbench, logic
       bench on the cell netlist, crossings target.
     - The function testbench runs code 11 (0.4 V) at every corner. One
       planted fault stands (R2-3) and signoff's faults check passes it. The
       other three faults, the logic bench and the crossings target wait for
       the model, the layout and the logic (pending).
   * - DR-7
     - An ideal sink pulls vout to about -21 V before the enable edge, so a
       start-up fault hides.
     - medium
     - Resistive loads (200 and 40 Ohm at 0.4 V, scaled per setting) in the
       function testbench, vout printed before the edge.
     - vout before the edge is 0.005 mV or less at tt, 0.0001 mV at ss_cold
       and 1.33 mV at ff_hot (function), held to 20 mV by the project row
       vout_before_enable. The n1-to-vss fault is not planted yet (pending).
   * - DR-8
     - The quiescent tally did not match the block table.
     - low
     - One tally of 130 uA with 30 uA of margin.
     - The iq testbench prints each branch. At tt, 0.6 V, 2 mA: buffer 85.8,
       divider 30.3, pair 19.3, bias 10.8 uA, ctrl under 0.001 uA, 156.2 uA in
       all against 160 (met). The buffer is over its share (DR-3).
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
