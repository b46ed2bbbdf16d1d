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

``make crossings JOBS=4`` was run on the circuit as built, with the pair,
the buffer and the divider drawn and extracted and the other blocks as
schematics. The table gives the worst figure of each row at each crossing.

================  ======  ===================  =========  ======
Crossing          Bench   Row                  Worst      Result
================  ======  ===================  =========  ======
ss_cold           loop    phase_margin_main    51.71 deg  met
ss_cold           loop    phase_margin_buffer  74.62 deg  met
ss_cold           loop    phase_margin_miller  52.48 deg  met
ss_cold           step    undershoot           33.37 mV   met
ss_cold           step    overshoot            21.36 mV   met
ss_cold           psrr    psrr_1mhz            21.77 dB   met
ss_cold           static  output_error         0.816 mV   met
x_ff_hot_lowv     loop    phase_margin_main    45.22 deg  met
x_ff_hot_lowv     loop    phase_margin_buffer  78.55 deg  met
x_ff_hot_lowv     loop    phase_margin_miller  62.13 deg  met
x_ff_hot_lowv     step    undershoot           61.67 mV   met
x_ff_hot_lowv     step    overshoot            48.01 mV   met
x_ff_hot_lowv     psrr    psrr_1mhz            20.04 dB   met
x_ff_hot_lowv     static  output_error         3.082 mV   met
x_cold_rwcs_cbcs  loop    phase_margin_main    49.71 deg  met
x_cold_rwcs_cbcs  loop    phase_margin_buffer  76.42 deg  met
x_cold_rwcs_cbcs  loop    phase_margin_miller  34.77 deg  missed
x_cold_rwcs_cbcs  step    undershoot           22.16 mV   met
x_cold_rwcs_cbcs  step    overshoot            13.31 mV   met
x_cold_rwcs_cbcs  psrr    psrr_1mhz            25.09 dB   met
x_cold_rwcs_cbcs  static  output_error         0.7161 mV  met
x_cold_rbcs_cwcs  loop    phase_margin_main    51.6 deg   met
x_cold_rbcs_cwcs  loop    phase_margin_buffer  77.35 deg  met
x_cold_rbcs_cwcs  loop    phase_margin_miller  53 deg     met
x_cold_rbcs_cwcs  step    undershoot           27.28 mV   met
x_cold_rbcs_cwcs  step    overshoot            17.54 mV   met
x_cold_rbcs_cwcs  psrr    psrr_1mhz            24 dB      met
x_cold_rbcs_cwcs  static  output_error         1.086 mV   met
x_ss_passive_bcs  loop    phase_margin_main    45.28 deg  met
x_ss_passive_bcs  loop    phase_margin_buffer  76.89 deg  met
x_ss_passive_bcs  loop    phase_margin_miller  66.42 deg  met
x_ss_passive_bcs  step    undershoot           70.08 mV   met
x_ss_passive_bcs  step    overshoot            54.15 mV   met
x_ss_passive_bcs  psrr    psrr_1mhz            19.67 dB   missed
x_ss_passive_bcs  static  output_error         3.575 mV   met
x_ff_passive_wcs  loop    phase_margin_main    53.64 deg  met
x_ff_passive_wcs  loop    phase_margin_buffer  78.43 deg  met
x_ff_passive_wcs  loop    phase_margin_miller  42.16 deg  missed
x_ff_passive_wcs  step    undershoot           24.38 mV   met
x_ff_passive_wcs  step    overshoot            16.38 mV   met
x_ff_passive_wcs  psrr    psrr_1mhz            23.37 dB   met
x_ff_passive_wcs  static  output_error         0.7161 mV  met
================  ======  ===================  =========  ======

The project rows vout_operating_point_loop and vout_operating_point_psrr are
met at every crossing, within 0.93 % (x_ss_passive_bcs). The stretch row
psrr_1mhz_stretch is missed at every crossing, and undershoot_stretch at
x_ff_hot_lowv and x_ss_passive_bcs.

Three figures are missed, and they stand in the pending list:

- The Miller loop keeps 47.2 deg at the ff_cold sign-off corner (loop), but
  34.8 deg with the resistors slow and the capacitors fast
  (x_cold_rwcs_cbcs) and 42.2 deg with every passive slow
  (x_ff_passive_wcs). Slow rppd raises Rf2 and its shunt, and with them the
  buffer's high-frequency gain and f_M, while fast capacitors lower Cc and
  the capacitance at n1.
- PSRR at 1 MHz is 19.7 dB with slow transistors and fast passives at 125 C
  (x_ss_passive_bcs), against 17.3 dB at the ss_hot sign-off corner.

The main loop keeps 45.2 deg at x_ff_hot_lowv and 45.3 deg at
x_ss_passive_bcs, the closest of the met rows. The static testbench also
prints the buffer's input headroom (buffer_headroom_mv, no row): 186 mV or
more at every crossing, the least at x_ff_hot_lowv.

3. Run on the first circuit
===========================

The first circuit (before the buffer's input stage was redesigned) was run
at the same crossings with the schematic. Its Miller loop read 29.3 deg at
x_cold_rwcs_cbcs and 33.3 deg at x_ff_passive_wcs, its step excursions were
153.3 mV under and 131.4 mV over at x_ss_passive_bcs, and its buffer input
headroom was -74.4 mV at ss_cold (static, schematic).
