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

The runs on the circuit as built (pair, buffer and divider drawn and
extracted, the pair as its cross-coupled quad without C1, the divider on
its wide tracks and the buffer with its triode-led lag branch and noise
filters) gave the following results (static, tt).

=====  ===================  =======================  ============
Seeds  verr_worst_mv range  Mean less, plus 3 sigma  Limit
=====  ===================  =======================  ============
300    -4.03 to 4.90 mV     -4.63 and 5.78 mV        within 10 mV
30     -2.42 to 3.59 mV     -4.18 and 5.14 mV        within 10 mV
=====  ===================  =======================  ============

The 30-seed line is the sign-off run of the signoff run of commit 923eabc,
whose mean is 0.48 mV and sigma 1.55 mV. The 300-seed line is ``make
mismatch JOBS=4`` on the same commit, whose mean is 0.58 mV and sigma
1.73 mV, and every sample is within the limit. With the first lag branch
and C1 in the pair (commit 8f2701c) the 300 seeds read -5.07 and 6.01 mV,
and before the pair and the divider were redrawn -4.94 and 6.43 mV. The
buffer as first drawn, before the cancellers, read 6.52 mV over 300 seeds
and 6.68 mV over 30, and the first circuit 7.02 mV over 30 seeds.

2. Input pair alone
===================

The testbench ``benches/pair_offset.sp`` holds the first-stage pair and its
bias cell. It runs on the pair's schematic, because it reads gm from the
devices by instance name, which the extracted netlist does not keep. The
extracted pair's offset is the row of the pair's own configuration. A bounded servo moves fb until n1 sits at 0.4 V, so fb less the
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

The following table gives the run (pair_offset, tt, schematic, 30 seeds,
from the same ``make mismatch`` on commit 923eabc). The schematic now carries the drawn
fingers (four of 5 um for each input device and four of 1.5 um for each
mirror device), which lowers gm_n / gm_p from 0.786 to 0.731 and the
expected sigma with it. The seeds are the same, and so is the measured
sigma.

======================  ========
Quantity                Value
======================  ========
gm_n / gm_p             0.731
Expected sigma          1.136 mV
Measured sigma          1.059 mV
Measured over expected  0.932
Mean offset             0.171 mV
======================  ========

A sigma taken from 30 seeds is known to about 13 %, so the measured sigma
agrees with sqrt(2) A / sqrt(WL), and the mean lies within one standard
error of zero.
