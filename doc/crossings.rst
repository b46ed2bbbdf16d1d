=====================
Busrill crossings run
=====================

1. Crossings
============

The sign-off corners move process, supply, temperature and the passives
together. The specification's ranges allow other combinations, and
``make crossings`` runs the shortest testbench of each block at those that
no sign-off corner holds. The crossing corners stand in
``benches/crossings/crossings.toml``, which includes the sign-off
configuration and adds one corner for each crossing. It lies outside
``signoff/``, so CI does not run it. Every run pins vdd and temp to the
corner's values, so the static testbench's own supply and temperature sweep
does not move them, and leaves the mismatch samples out.

The crossings are listed in the following table. Slow and cold at 1.08 V is
the sign-off corner ss_cold already, and is run from there.

================  =======  ======  ======  ===  ===
Corner            Process  vdd     temp    res  cap
================  =======  ======  ======  ===  ===
ss_cold           ss       1.08 V  -40 C   wcs  wcs
x_ff_hot_lowv     ff       1.08 V  125 C   bcs  bcs
x_cold_rwcs_cbcs  ff       1.32 V  -40 C   wcs  bcs
x_cold_rbcs_cwcs  ff       1.32 V  -40 C   bcs  wcs
x_ss_passive_bcs  ss       1.08 V  125 C   bcs  bcs
x_ff_passive_wcs  ff       1.32 V  -40 C   wcs  wcs
================  =======  ======  ======  ===  ===

The blocks are covered by these testbenches:

- static: bias, pair, buffer (input headroom), divider, and ctrl at code 00
- loop: rfilt and comp, with the buffer's local loop
- psrr: the pass device at 10 mA, where its gate drive is least
- step: cout and the buffer's slewing

2. Run on the circuit as built
==============================

``make crossings`` was run on the circuit as built, with the pair, the
buffer (with its supply cancellers) and the divider drawn and extracted and
the other blocks as schematics, in the CI run of commit 3e2f9e9. The table
gives the worst figure of each row at each crossing.

================  ======  ===================  =========  ======
Crossing          Bench   Row                  Worst      Result
================  ======  ===================  =========  ======
ss_cold           loop    phase_margin_main    52.48 deg  met
ss_cold           loop    phase_margin_buffer  83.3 deg   met
ss_cold           loop    phase_margin_miller  52.05 deg  met
ss_cold           step    undershoot           32.77 mV   met
ss_cold           step    overshoot            21.84 mV   met
ss_cold           psrr    psrr_1mhz            36.8 dB    met
ss_cold           static  output_error         0.5853 mV  met
x_ff_hot_lowv     loop    phase_margin_main    45.71 deg  met
x_ff_hot_lowv     loop    phase_margin_buffer  87.17 deg  met
x_ff_hot_lowv     loop    phase_margin_miller  63.06 deg  met
x_ff_hot_lowv     step    undershoot           60.95 mV   met
x_ff_hot_lowv     step    overshoot            48.26 mV   met
x_ff_hot_lowv     psrr    psrr_1mhz            30.58 dB   met
x_ff_hot_lowv     static  output_error         2.481 mV   met
x_cold_rwcs_cbcs  loop    phase_margin_main    49.83 deg  met
x_cold_rwcs_cbcs  loop    phase_margin_buffer  86.03 deg  met
x_cold_rwcs_cbcs  loop    phase_margin_miller  36.89 deg  missed
x_cold_rwcs_cbcs  step    undershoot           22.57 mV   met
x_cold_rwcs_cbcs  step    overshoot            13.94 mV   met
x_cold_rwcs_cbcs  psrr    psrr_1mhz            39.04 dB   met
x_cold_rwcs_cbcs  static  output_error         0.3299 mV  met
x_cold_rbcs_cwcs  loop    phase_margin_main    52.05 deg  met
x_cold_rbcs_cwcs  loop    phase_margin_buffer  86.05 deg  met
x_cold_rbcs_cwcs  loop    phase_margin_miller  53.07 deg  met
x_cold_rbcs_cwcs  step    undershoot           27.2 mV    met
x_cold_rbcs_cwcs  step    overshoot            18.15 mV   met
x_cold_rbcs_cwcs  psrr    psrr_1mhz            36.08 dB   met
x_cold_rbcs_cwcs  static  output_error         0.6657 mV  met
x_ss_passive_bcs  loop    phase_margin_main    45.69 deg  met
x_ss_passive_bcs  loop    phase_margin_buffer  85.4 deg   met
x_ss_passive_bcs  loop    phase_margin_miller  67.44 deg  met
x_ss_passive_bcs  step    undershoot           69.58 mV   met
x_ss_passive_bcs  step    overshoot            54.25 mV   met
x_ss_passive_bcs  psrr    psrr_1mhz            29.79 dB   met
x_ss_passive_bcs  static  output_error         3.164 mV   met
x_ff_passive_wcs  loop    phase_margin_main    53.97 deg  met
x_ff_passive_wcs  loop    phase_margin_buffer  87.09 deg  met
x_ff_passive_wcs  loop    phase_margin_miller  42.72 deg  missed
x_ff_passive_wcs  step    undershoot           24.46 mV   met
x_ff_passive_wcs  step    overshoot            17.13 mV   met
x_ff_passive_wcs  psrr    psrr_1mhz            37.15 dB   met
x_ff_passive_wcs  static  output_error         0.3299 mV  met
================  ======  ===================  =========  ======

The project rows vout_operating_point_loop, vout_operating_point_psrr and
psrr_as_budget are met at every crossing, the last with 7.7 dB or more
(x_ss_passive_bcs). The stretch row psrr_1mhz_stretch is missed at
x_ss_passive_bcs (29.8 dB) and met elsewhere, and undershoot_stretch is
missed at x_ff_hot_lowv and x_ss_passive_bcs.

Two figures are missed, and they stand in the pending list. The Miller loop
keeps 48.3 deg at the ff_cold sign-off corner (loop), but 36.9 deg with the
resistors slow and the capacitors fast (x_cold_rwcs_cbcs) and 42.7 deg with
every passive slow (x_ff_passive_wcs). Slow rppd raises Rf2 and its shunt,
and with them the buffer's high-frequency gain and f_M, while fast
capacitors lower Cc and the capacitance at n1. The buffer's gain is still a
resistance times a transconductance, which this revision did not change
(Busrill architecture, section 5).

PSRR at 1 MHz is now met at every crossing, 29.8 dB at the least
(x_ss_passive_bcs), where the buffer as first drawn read 19.7 dB. The main
loop keeps 45.7 deg at x_ff_hot_lowv and at x_ss_passive_bcs, the closest
of the met rows. The static testbench also prints the buffer's input
headroom (buffer_headroom_mv, no row): 185 mV or more at every crossing,
the least at x_ff_hot_lowv.

3. Run on the buffer as first drawn
===================================

The same run on the core as first drawn, before the supply cancellers, read
a Miller margin of 34.8 deg at x_cold_rwcs_cbcs and 42.2 deg at
x_ff_passive_wcs, and PSRR of 19.7 dB at x_ss_passive_bcs, with every other
row met (loop, psrr, extracted core).

4. Run on the first circuit
===========================

The first circuit (before the buffer's input stage was redesigned) was run
at the same crossings with the schematic. Its Miller loop read 29.3 deg at
x_cold_rwcs_cbcs and 33.3 deg at x_ff_passive_wcs, its step excursions were
153.3 mV under and 131.4 mV over at x_ss_passive_bcs, and its buffer input
headroom was -74.4 mV at ss_cold (static, schematic).
