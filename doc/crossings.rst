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

2. Run on the first circuit
===========================

This run was made once on the first circuit (the circuit of the design
review, before the buffer's input stage was redesigned), with the schematic
and two ngspice runs at a time. It will be made again on the new circuit.
The table gives the worst figure of each row at each crossing.

================  ======  ===================  =========  ======
Crossing          Bench   Row                  Worst      Result
================  ======  ===================  =========  ======
ss_cold           loop    phase_margin_main    44.38 deg  missed
ss_cold           loop    phase_margin_buffer  77.65 deg  met
ss_cold           loop    phase_margin_miller  55.95 deg  met
ss_cold           step    undershoot           92.53 mV   missed
ss_cold           step    overshoot            562.7 mV   missed
ss_cold           psrr    psrr_1mhz            23.82 dB   met
ss_cold           static  output_error         1.561 mV   met
x_ff_hot_lowv     loop    phase_margin_main    44.14 deg  missed
x_ff_hot_lowv     loop    phase_margin_buffer  74.19 deg  met
x_ff_hot_lowv     loop    phase_margin_miller  55.78 deg  met
x_ff_hot_lowv     step    undershoot           114.7 mV   missed
x_ff_hot_lowv     step    overshoot            76.46 mV   met
x_ff_hot_lowv     psrr    psrr_1mhz            20.57 dB   met
x_ff_hot_lowv     static  output_error         -2.015 mV  met
x_cold_rwcs_cbcs  loop    phase_margin_main    51.29 deg  met
x_cold_rwcs_cbcs  loop    phase_margin_buffer  77.90 deg  met
x_cold_rwcs_cbcs  loop    phase_margin_miller  29.34 deg  missed
x_cold_rwcs_cbcs  step    undershoot           42.22 mV   met
x_cold_rwcs_cbcs  step    overshoot            27.88 mV   met
x_cold_rwcs_cbcs  psrr    psrr_1mhz            29.85 dB   met
x_cold_rwcs_cbcs  static  output_error         0.4237 mV  met
x_cold_rbcs_cwcs  loop    phase_margin_main    52.05 deg  met
x_cold_rbcs_cwcs  loop    phase_margin_buffer  77.80 deg  met
x_cold_rbcs_cwcs  loop    phase_margin_miller  42.95 deg  missed
x_cold_rbcs_cwcs  step    undershoot           50.37 mV   met
x_cold_rbcs_cwcs  step    overshoot            35.90 mV   met
x_cold_rbcs_cwcs  psrr    psrr_1mhz            27.02 dB   met
x_cold_rbcs_cwcs  static  output_error         0.4658 mV  met
x_ss_passive_bcs  loop    phase_margin_main    42.39 deg  missed
x_ss_passive_bcs  loop    phase_margin_buffer  72.70 deg  met
x_ss_passive_bcs  loop    phase_margin_miller  61.25 deg  met
x_ss_passive_bcs  step    undershoot           153.3 mV   missed
x_ss_passive_bcs  step    overshoot            131.4 mV   missed
x_ss_passive_bcs  psrr    psrr_1mhz            20.25 dB   met
x_ss_passive_bcs  static  output_error         1.457 mV   met
x_ff_passive_wcs  loop    phase_margin_main    54.93 deg  met
x_ff_passive_wcs  loop    phase_margin_buffer  81.05 deg  met
x_ff_passive_wcs  loop    phase_margin_miller  33.27 deg  missed
x_ff_passive_wcs  step    undershoot           46.05 mV   met
x_ff_passive_wcs  step    overshoot            34.39 mV   met
x_ff_passive_wcs  psrr    psrr_1mhz            26.91 dB   met
x_ff_passive_wcs  static  output_error         0.4237 mV  met
================  ======  ===================  =========  ======

The project rows vout_operating_point_loop and vout_operating_point_psrr are
met at every crossing, from -0.60 % (x_ff_hot_lowv) to 0.39 % (ss_cold).
The stretch rows undershoot_stretch and psrr_1mhz_stretch are missed at
every crossing.

The Miller loop is the weak point of the fast crossings. With fast
transistors, cold, at 1.32 V, it keeps 39.6 deg at the ff_cold sign-off
corner (loop, ff_cold), but 29.3 deg with the resistors slow and the
capacitors fast, 33.3 deg with every passive slow, and 43.0 deg with the
resistors fast and the capacitors slow (loop, schematic). Slow transistors
with fast passives at 125 C give the largest step excursions of any run
(153.3 mV under and 131.4 mV over, step) and 42.4 deg of main loop margin.

The static testbench also prints the buffer's input headroom
(buffer_headroom_mv, no row). It is -74.4 mV at ss_cold (xtail at 2 mA),
-17.6 mV at x_ss_passive_bcs and 139.5 mV or more at the fast crossings
(static, schematic).
