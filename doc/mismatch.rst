=====================
Busrill mismatch runs
=====================

1. Output error
===============

The output error under mismatch is the output_error_mismatch row (static,
tt, mean and 3 sigma of the larger error of 2 and 10 mA). Its sign-off run
takes 30 fixed seeds. ``make mismatch`` runs it over 300 seeds
(``signoff sim signoff/busrill.toml static --corner tt --samples 300``),
and ``make mismatch SAMPLES=N`` over N.

The 300-seed run has not been made yet. It will be made on the new circuit.
A short run of 20 seeds on the first circuit proved the target, with the
following result (static, tt, schematic).

=====  ===================  ================  ============
Seeds  verr_worst_mv range  Mean and 3 sigma  Limit
=====  ===================  ================  ============
20     -3.21 to 4.28 mV     7.31 mV           within 10 mV
30     -3.21 to 4.28 mV     7.02 mV           within 10 mV
=====  ===================  ================  ============

The 30-seed line is the sign-off run (static, tt, schematic).

2. Input pair alone
===================

The testbench ``benches/pair_offset.sp`` holds the first-stage pair and its
bias cell. A bounded servo moves fb until n1 sits at 0.4 V, so fb less the
0.3 V reference is the pair's input offset. ``make mismatch`` runs it over
30 fixed seeds (``benches/mismatch/pair.toml``) and compares the sigma of
the offset with the kit's per-device coefficients.

The expected sigma is the root sum of squares of the two device pairs, the
mirror's weighted by gm_n/gm_p as the testbench prints it:

=========================  =========  =========  ====================
Devices                    W/L        A          sqrt(2) A / sqrt(WL)
=========================  =========  =========  ====================
input pair, sg13_lv_pmos   20u/1.25u  2.2 mV um  0.622 mV
mirror, sg13_lv_nmos       6u/3u      3.9 mV um  1.300 mV
=========================  =========  =========  ====================

The following table gives the run on the first circuit (pair_offset, tt,
schematic, 30 seeds).

======================  ========
Quantity                Value
======================  ========
gm_n / gm_p             0.786
Expected sigma          1.196 mV
Measured sigma          1.059 mV
Measured over expected  0.886
Mean offset             0.358 mV
======================  ========

A sigma taken from 30 seeds is known to about 13 %, so the measured sigma
agrees with sqrt(2) A / sqrt(WL). The mean lies 1.9 standard errors from
zero.
