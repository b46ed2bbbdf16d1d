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

====================  =======  ======  ======  ===  ===
Corner                Process  vdd     temp    res  cap
====================  =======  ======  ======  ===  ===
ss_cold               ss       1.08 V  -40 C   wcs  wcs
x_ff_hot_lowv         ff       1.08 V  125 C   bcs  bcs
x_cold_rwcs_cbcs      ff       1.32 V  -40 C   wcs  bcs
x_cold_rbcs_cwcs      ff       1.32 V  -40 C   bcs  wcs
x_ss_passive_bcs      ss       1.08 V  125 C   bcs  bcs
x_ff_passive_wcs      ff       1.32 V  -40 C   wcs  wcs
x_fs_hot_lowv         fs       1.08 V  125 C   bcs  bcs
x_fs_cold_lowv        fs       1.08 V  -40 C   bcs  bcs
x_sf_cold             sf       1.32 V  -40 C   wcs  bcs
x_sf_hot              sf       1.32 V  125 C   wcs  bcs
x_ss_hot_rbcs_cwcs    ss       1.08 V  125 C   bcs  wcs
====================  =======  ======  ======  ===  ===

The four skewed crossings (fs and sf) and the slow, hot crossing with fast
resistors and slow capacitors were added by the review of the revised
buffer (design review, R5-2 and R5-4). The skewed ones are set where the
buffer's triode is farthest from the pass device: fast NMOS with slow PMOS
at low supply with fast passives, where the buffer's gain at light load is
least, and slow NMOS with fast PMOS at high supply with slow resistors and
fast capacitors, where it is most.

The blocks are covered by these testbenches:

- static: bias, pair, buffer (input headroom), divider, and ctrl at code 00
- loop: rfilt and comp, with the buffer's local loop
- psrr: the pass device at 10 mA, where its gate drive is least
- step: cout and the buffer's slewing

2. Run on the circuit as built
==============================

``make crossings`` was run on the circuit as built, with the pair, the
buffer (with its triode-led lag branch and noise filters) and the divider
drawn and extracted and the other blocks as schematics, in the signoff run
of commit 923eabc. The table gives the worst figure of each row at each
crossing. The step rows read the 0.4 V setting.

==================  ======  ============================  ===========  ======
Crossing            Bench   Row                           Worst        Result
==================  ======  ============================  ===========  ======
ss_cold             loop    phase_margin_main             53.1 deg     met
ss_cold             loop    phase_margin_buffer           82.83 deg    met
ss_cold             loop    phase_margin_miller           67.46 deg    met
ss_cold             step    undershoot                    35.03 mV     met
ss_cold             step    overshoot                     24 mV        met
ss_cold             psrr    psrr_1mhz                     38.55 dB     met
ss_cold             static  output_error                  0.587 mV     met
ss_cold             loop    miller_over_main_crossover    2.189        met
ss_cold             loop    miller_over_buffer_crossover  0.2834       met
x_ff_hot_lowv       loop    phase_margin_main             54.03 deg    met
x_ff_hot_lowv       loop    phase_margin_buffer           97.62 deg    met
x_ff_hot_lowv       loop    phase_margin_miller           62.33 deg    met
x_ff_hot_lowv       step    undershoot                    43.31 mV     met
x_ff_hot_lowv       step    overshoot                     36.49 mV     met
x_ff_hot_lowv       psrr    psrr_1mhz                     31.96 dB     met
x_ff_hot_lowv       static  output_error                  2.483 mV     met
x_ff_hot_lowv       loop    miller_over_main_crossover    2.398        met
x_ff_hot_lowv       loop    miller_over_buffer_crossover  0.3874       met
x_cold_rwcs_cbcs    loop    phase_margin_main             54.1 deg     met
x_cold_rwcs_cbcs    loop    phase_margin_buffer           83.44 deg    met
x_cold_rwcs_cbcs    loop    phase_margin_miller           51.12 deg    met
x_cold_rwcs_cbcs    step    undershoot                    18.28 mV     met
x_cold_rwcs_cbcs    step    overshoot                     13.67 mV     met
x_cold_rwcs_cbcs    psrr    psrr_1mhz                     41.44 dB     met
x_cold_rwcs_cbcs    static  output_error                  0.3329 mV    met
x_cold_rwcs_cbcs    loop    miller_over_main_crossover    2.764        met
x_cold_rwcs_cbcs    loop    miller_over_buffer_crossover  0.4082       met
x_cold_rbcs_cwcs    loop    phase_margin_main             57.29 deg    met
x_cold_rbcs_cwcs    loop    phase_margin_buffer           85.42 deg    met
x_cold_rbcs_cwcs    loop    phase_margin_miller           60.04 deg    met
x_cold_rbcs_cwcs    step    undershoot                    21.48 mV     met
x_cold_rbcs_cwcs    step    overshoot                     16.62 mV     met
x_cold_rbcs_cwcs    psrr    psrr_1mhz                     37.45 dB     met
x_cold_rbcs_cwcs    static  output_error                  0.6674 mV    met
x_cold_rbcs_cwcs    loop    miller_over_main_crossover    2.691        met
x_cold_rbcs_cwcs    loop    miller_over_buffer_crossover  0.3172       met
x_ss_passive_bcs    loop    phase_margin_main             52.8 deg     met
x_ss_passive_bcs    loop    phase_margin_buffer           96.23 deg    met
x_ss_passive_bcs    loop    phase_margin_miller           66.57 deg    met
x_ss_passive_bcs    step    undershoot                    52.76 mV     met
x_ss_passive_bcs    step    overshoot                     42.24 mV     met
x_ss_passive_bcs    psrr    psrr_1mhz                     31.18 dB     met
x_ss_passive_bcs    static  output_error                  3.166 mV     met
x_ss_passive_bcs    loop    miller_over_main_crossover    2.173        met
x_ss_passive_bcs    loop    miller_over_buffer_crossover  0.3496       met
x_ff_passive_wcs    loop    phase_margin_main             58.19 deg    met
x_ff_passive_wcs    loop    phase_margin_buffer           83.36 deg    met
x_ff_passive_wcs    loop    phase_margin_miller           55.52 deg    met
x_ff_passive_wcs    step    undershoot                    19.97 mV     met
x_ff_passive_wcs    step    overshoot                     15.42 mV     met
x_ff_passive_wcs    psrr    psrr_1mhz                     39.13 dB     met
x_ff_passive_wcs    static  output_error                  0.3329 mV    met
x_ff_passive_wcs    loop    miller_over_main_crossover    2.861        met
x_ff_passive_wcs    loop    miller_over_buffer_crossover  0.3422       met
x_fs_hot_lowv       loop    phase_margin_main             49.47 deg    met
x_fs_hot_lowv       loop    phase_margin_buffer           94.53 deg    met
x_fs_hot_lowv       loop    phase_margin_miller           69.39 deg    met
x_fs_hot_lowv       step    undershoot                    55.69 mV     met
x_fs_hot_lowv       step    overshoot                     41.35 mV     met
x_fs_hot_lowv       psrr    psrr_1mhz                     31.49 dB     met
x_fs_hot_lowv       static  output_error                  2.36 mV      met
x_fs_hot_lowv       loop    miller_over_main_crossover    1.96         missed
x_fs_hot_lowv       loop    miller_over_buffer_crossover  0.3077       met
x_fs_cold_lowv      loop    phase_margin_main             43.32 deg    missed
x_fs_cold_lowv      loop    phase_margin_buffer           83.48 deg    met
x_fs_cold_lowv      loop    phase_margin_miller           69.67 deg    met
x_fs_cold_lowv      step    undershoot                    33.81 mV     met
x_fs_cold_lowv      step    overshoot                     22.63 mV     met
x_fs_cold_lowv      psrr    psrr_1mhz                     39.12 dB     met
x_fs_cold_lowv      static  output_error                  0.7768 mV    met
x_fs_cold_lowv      loop    miller_over_main_crossover    1.708        missed
x_fs_cold_lowv      loop    miller_over_buffer_crossover  0.2749       met
x_sf_cold           loop    phase_margin_main             59.41 deg    met
x_sf_cold           loop    phase_margin_buffer           84.66 deg    met
x_sf_cold           loop    phase_margin_miller           31.33 deg    missed
x_sf_cold           step    undershoot                    14.56 mV     met
x_sf_cold           step    overshoot                     12.86 mV     met
x_sf_cold           psrr    psrr_1mhz                     41.63 dB     met
x_sf_cold           static  output_error                  0.4564 mV    met
x_sf_cold           loop    miller_over_main_crossover    3.518        met
x_sf_cold           loop    miller_over_buffer_crossover  0.603        missed
x_sf_hot            loop    phase_margin_main             61.9 deg     met
x_sf_hot            loop    phase_margin_buffer           93.81 deg    met
x_sf_hot            loop    phase_margin_miller           37.98 deg    missed
x_sf_hot            step    undershoot                    28.03 mV     met
x_sf_hot            step    overshoot                     28.22 mV     met
x_sf_hot            psrr    psrr_1mhz                     34.49 dB     met
x_sf_hot            static  output_error                  2.021 mV     met
x_sf_hot            loop    miller_over_main_crossover    3.469        met
x_sf_hot            loop    miller_over_buffer_crossover  0.5306       missed
x_ss_hot_rbcs_cwcs  loop    phase_margin_main             56.34 deg    met
x_ss_hot_rbcs_cwcs  loop    phase_margin_buffer           97.4 deg     met
x_ss_hot_rbcs_cwcs  loop    phase_margin_miller           69.32 deg    met
x_ss_hot_rbcs_cwcs  step    undershoot                    57.61 mV     met
x_ss_hot_rbcs_cwcs  step    overshoot                     51.23 mV     met
x_ss_hot_rbcs_cwcs  psrr    psrr_1mhz                     29.15 dB     met
x_ss_hot_rbcs_cwcs  static  output_error                  3.166 mV     met
x_ss_hot_rbcs_cwcs  loop    miller_over_main_crossover    2.25         met
x_ss_hot_rbcs_cwcs  loop    miller_over_buffer_crossover  0.2927       met
==================  ======  ============================  ===========  ======

The project rows vout_operating_point_loop, vout_operating_point_psrr,
step_vout_before and psrr_as_budget are met at every crossing, the last with
7.0 dB or more (x_ss_hot_rbcs_cwcs). The stretch row psrr_1mhz_stretch is
missed at x_ss_hot_rbcs_cwcs (29.1 dB) and met elsewhere, and
undershoot_stretch is missed at x_ff_hot_lowv, x_ss_passive_bcs,
x_fs_hot_lowv and x_ss_hot_rbcs_cwcs. At 0.5 and 0.6 V the step testbench
reads 64.2 and 71.0 mV of undershoot at x_ss_hot_rbcs_cwcs, the most of any
crossing, with 62.8 mV of overshoot at 0.6 V.

The Miller margin, missed before at x_cold_rwcs_cbcs (36.9 deg) and
x_ff_passive_wcs (42.7 deg), is now 51.1 and 55.5 deg, because the
buffer's gain at full load is set mostly by the triode xmr and no longer by
rppd (architecture, section 5.1). Every crossing of process, supply,
temperature and passives meets every row.

The four skewed crossings miss. At x_fs_cold_lowv the main margin is
43.3 deg at 0.6 V, 2 mA, with p2 / f_c 1.71, and x_fs_hot_lowv misses the
p2 / f_c budget (1.96) with 49.5 deg of margin. At x_sf_cold the Miller
margin is 31.3 deg at 0.4 V, 2 mA (f_M 69.4 MHz against f_b 115 MHz) and
at x_sf_hot 38.0 deg. xmr's overdrive is the pass device's Vsg less xmr's
own threshold, so fast NMOS with slow PMOS turns it on harder and lowers
the buffer's gain at light load, and slow NMOS with fast PMOS leaves it
nearly off, where Rq caps the gain high. The first revision missed the same
crossings (43.7 deg main at x_fs_hot_lowv, 35.1 deg Miller at x_sf_cold,
loop, extracted core, run outside CI). Three attempts to close them are
recorded in the design notes, section 32, and the misses stand in the
pending list.

3. Earlier runs
===============

The buffer with its supply cancellers and its first lag branch (CI run of
commit 3e2f9e9) read a Miller margin of 36.9 deg at x_cold_rwcs_cbcs and
42.7 deg at x_ff_passive_wcs, and met every other row at the six crossings
then run, with PSRR 29.8 dB at the least (x_ss_passive_bcs).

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
