===================
Busrill model
===================

1. Static output
================

The model in ``busrill/model.py`` gives the regulator's static output from
three block runs at the same corner, and the model bench
(``busrill/model_bench.py``, the signoff command bench ``model``) compares it
with the whole circuit's operating point. The block runs are plain ngspice
decks in ``benches/model`` that signoff's corner header and cell netlists are
put in front of, so the drawn pair, buffer and divider are their extracted
netlists.

The following table lists the block runs.

==================  ======================================  ==========================
Deck                Blocks and conditions                   Model term
==================  ======================================  ==========================
pair_sweep.sp       bias, rfilt with the 10 kOhm source,    v_rf and v_id(n1): the
                    pair; the tap swept 0.28 to 0.32 V      pair's gain and systematic
                    in 20 uV steps                          offset as one curve
drive_sweep.sp      bias, buffer with its local loop        I_p(n1, vout): the
                    closed, pass device; n1 swept 0.05 to   buffer's gain and the pass
                    0.9 V, vout held 15 mV either side of   device's gm and gds
                    each setting
divider_taps.sp     divider with its switches, vout held    beta and G_div of each
                    at each setting                         setting
whole_op.sp         the whole regulator, each setting at    the reference for
                    2 and 10 mA                             model_agreement
==================  ======================================  ==========================

The output is the solution of two conditions. The pass device must carry
the load and the divider current, I_p(n1, vout) = I_L + G_div vout, which
sets n1. The pair must then see the input difference that holds n1 there,
so vout = (v_rf + v_id(n1)) / beta. The two are solved by iteration, which
settles in a few rounds because the pair's gain makes v_id move little with
n1. The model's static error at the 0.4 V setting is split into a divider
term (v_rf / beta less 0.4 V), an offset term (v_id at 2 mA over beta) and
a load-regulation term (the change of v_id from 2 to 10 mA over beta).

2. Agreement with the transistors
=================================

The following table gives the model bench of the sign-off run in the signoff
run of commit 923eabc, with the pair, buffer and divider extracted. The difference is the largest over the three settings at 2 and
10 mA, and the terms are those of the 0.4 V setting.

=========  ==============  ==============  =============  ==========  ============  ==========
Corner     Model less      Model error,    Model error,   Divider     Offset        Load
           transistors     2 mA            10 mA          term        term, 2 mA    regulation
=========  ==============  ==============  =============  ==========  ============  ==========
tt         0.006 mV        0.89 mV         -0.02 mV       0.00 mV     0.88 mV       -0.91 mV
ss_cold    0.009 mV        0.59 mV         -0.03 mV       0.00 mV     0.59 mV       -0.62 mV
ss_hot     0.009 mV        1.69 mV         -0.08 mV       -0.02 mV    1.71 mV       -1.77 mV
ff_cold    0.005 mV        0.67 mV         0.01 mV        0.01 mV     0.66 mV       -0.66 mV
ff_hot     0.191 mV        2.77 mV         0.22 mV        -0.49 mV    3.26 mV       -2.55 mV
=========  ==============  ==============  =============  ==========  ============  ==========

Every case lies within the specification's 1.5 mV (model_agreement), and the
model's static error lies within 10 mV (the project row model_output_error).
At four corners the model and the transistors agree within 9 uV. At
ff_hot every case differs by 0.12 to 0.19 mV with n1 equal within 0.02 mV;
its cause was not traced.

The whole-circuit run has 100 GOhm shunts on every node and nodesets on
fb, n1 and vg, as the static testbench has. With 1 TOhm and no nodesets,
the three 10 mA cases at ss_cold, -40 C failed gmin and source stepping
and came from ngspice's transient fallback, 0.29 to 0.53 mV from the model
with n1 36 to 39 mV under the model's (model bench, CI run of commit
ada91e7). They now converge by source stepping, at 0.012 mV from the
model. The shunts move the whole circuit by 5 to 8 uV, which is why the
other corners read 5 to 13 uV where they read 1 to 6 uV before (9 uV at
most in the signoff run of commit 923eabc).

The offset term is largest at ff_hot, where the pair's gain falls to 32 to
39 (30 to 32 dB) and the buffer needs n1 near 0.37 V at 10 mA. The load
regulation term has the opposite sign, so the 10 mA error is the smaller.

The planted fault that moves the 0.4 V switch to tap 14 moves the model's
static error to 29.5 and 28.5 mV at 2 and 10 mA at tt, and to 28.5 to
31.5 mV over the five corners (the faults group of the CI run of commit
3e2f9e9, which fails model_output_error with it), because the model reads
the tap ratio from the divider run: the divider term reads 28.6 mV at tt.
The model still agrees with the transistors within 9 uV at tt there.

3. Accuracy yield
=================

``make yield`` draws the 0.4 V output error at typical 200,000 times with a
fixed seed (20261225). Each draw adds the model's static error at 2 and
10 mA to a mismatch shift shared by both loads. The shift sums every
matched device with its own sigma and weight:

* each input device's Vgs, with weight 1/beta;
* each mirror device's Vgs, weighted by gm_n / gm_p of the pair
  (pair_offset testbench, schematic, tt);
* each of the 20 divider units, through its share of beta.

The device sigmas come from a testbench of 400 copies of each device, drawn
as in the layout (four fingers each, at 10 uA) with the kit's mismatch
models, over two samples (``benches/yield/spread.sp``, typed by
``benches/yield/make_spread.py``). The buffer's input stage and the pass
device enter behind the pair's gain and are left out.

The following table gives the ``make yield`` of the signoff run of commit
923eabc next to the 300-sample ``make mismatch`` run of the static
testbench on the same commit (extracted core, tt; Busrill mismatch runs,
section 1).

=============================  ===================  =====================
Quantity                       Model, 200,000       Transistors, 300
                               draws                samples
=============================  ===================  =====================
sigma of an input device Vgs   0.453 mV
sigma of a mirror device Vgs   0.908 mV
sigma of a divider unit        0.432 %
gm_n / gm_p                    0.732
larger error, mean             0.54 mV              0.58 mV
larger error, sigma            1.90 mV              1.73 mV
mean plus 3 sigma              6.24 mV              5.78 mV
mean less 3 sigma              -5.16 mV             -4.63 mV
within 10 mV                   100 % (no draw out)  100 % (no sample out)
=============================  ===================  =====================

The model's sigma is 9.6 % above that of the 300 samples, whose own sigma
is known to about 4 %. With the first lag branch, C1 in the pair and no
filters, the 300 samples gave 1.85 mV and the model the same 1.90 mV.
The revision changes no DC path. It adds devices to the netlist, which
may change the draws that the other devices receive, and this was not
checked. The model leaves out the buffer's input stage and the pass
device. The gap was not traced further. No draw of 200,000 leaves 10 mV, so the accuracy yield
is above 99.999 %. The histogram is a plot of the datasheet.

4. Supply rejection
===================

The model's supply rejection is the magnitude of (1 + T) / A_s, with T the main loop's
return ratio from the double injection and A_s the supply gain with the
main loop open for AC, both from the psrr testbench. ``make model-psrr``
runs that testbench at the five corners and compares the model with the
closed-loop run of the same testbench.

The following table gives ``make model-psrr JOBS=4`` on commit 923eabc
(psrr, extracted core, 10 mA).

=========  ===========================  ==============================
Corner     Model less testbench at      Largest difference, 1 kHz
           1 MHz, every setting         to 100 MHz
=========  ===========================  ==============================
tt         -0.03 to -0.04 dB            0.11 dB
ss_cold    -0.09 to -0.13 dB            0.20 dB
ss_hot     -0.08 to -0.11 dB            0.13 dB
ff_cold    +0.07 to +0.10 dB            0.67 dB
ff_hot     -0.02 to -0.03 dB            0.11 dB
=========  ===========================  ==============================

The model gives 30.27 dB against the testbench's 30.39 dB at ss_hot, 0.6 V,
the worst case, from an open-loop supply gain of -11.6 dB against 18.7 dB
of the magnitude of 1 + T. On the buffer as first drawn it reproduced the
missed row, 17.28 dB against 17.34 dB there.

5. Noise
========

The noise model and its comparison with the whole circuit's ``.noise`` run
are described in the output noise report. It runs at typical on the
schematic, through ``make noise``.
