# Busrill

Busrill is a capacitor-less low-dropout regulator for IHP SG13G2. It supplies
the 0.4 V rail of a MIPI display transmitter driver (0.5 V and 0.6 V are
selectable) from the 1.08 to 1.32 V core supply over -40 to 125 C, and drives
2 to 10 mA into the driver's 600 fF and its own 100 pF cap_cmim output
capacitor. Nothing is off the chip and nothing is trimmed.

The loop is a Miller-compensated two-stage amplifier around a common-source
sg13_lv PMOS pass device. A class-AB buffer drives the pass gate. Its input is
an NMOS transconductor gated by the first stage's output, so no headroom
stacks on that node, and its output is a common-source push-pull pair under
local shunt feedback whose high-frequency gain falls as the load rises. A
replica of its pull-up takes that device's supply current back out of the
summing node, and the output pair's coupling corner sits above 1 MHz, so the
pass gate follows the supply and the pass device rejects its ripple. The reference reaches the PMOS-input pair through an on-chip filter
that also ramps it at enable, and the selected rppd divider tap reaches the
pair through an NMOS switch that carries no current.

## 1. Block diagram

```
             vdd ──────────────────────────────────┬───────────────┐
                                                   │               │
  ibias ─▶ [bias] ─ vbn, vbp ─▶ (pair, buffer)     │            [pass]  350 um sg13_lv_pmos
                                                   │               │
  vref ─10k─▶ [rfilt] ─▶ ┌──────┐  n1  ┌──────────┐ │  vg           │
           170k, 4 pF    │ pair ├──┬─▶│ buffer   ├─┴─────────────▶● gate
   fb ─────────────────▶ └──────┘  │  │ class AB │◀─ fbk (local loop)
    ▲                              │  └──────────┘                 │
    │                            [comp] Rz (rsil) + Cc (cmim), 0.86/1.03/1.28 pF
    │                              └───────────────────────────────● vout ──▶ load, 600 fF
  [divider] 20 rppd units, taps 15/12/10 from vss, NMOS switches   │
    ▲  s04 s05 s06                                              [cout] 100 pF cmim
  [ctrl] en, sel1, sel0 ─▶ one-hot select, enb (kit cells)         │
                                                                  vss
```

## 2. Results

The table gives the worst figure of each row of the specification over its
corners, settings and loads, from `signoff run signoff/busrill.toml` with the
input pair, the buffer and the divider drawn and extracted (the other blocks
are schematics). The buffer is the revised one, with the supply cancellers
of the architecture description (section 4.2). Rows that are missed stand in
`signoff/pending` with their reasons. Runs of the schematic buffer are given
in the design notes and the architecture description where they were used.

| Row | Limit | Extracted core | Bench | Status |
|---|---|---|---|---|
| function_typical (output error after start-up) | within 2.5 % | 0.34 % (tt) | function | met |
| function (output error after start-up) | within 2.5 % | 0.77 % (ff_hot) | function | met |
| startup_time | 10 us max | 5.28 us (ss_cold) | function | met |
| startup_overshoot | 80 mV max | 0.89 mV (ff_hot) | function | met |
| phase_margin_main | 45 deg min | 47.3 deg (ff_hot) | loop | met |
| phase_margin_buffer | 45 deg min | 83.2 deg (ss_cold) | loop | met |
| phase_margin_miller | 45 deg min | 48.3 deg (ff_cold) | loop | met |
| undershoot | 80 mV max | 67.8 mV (ss_hot) | step | met |
| overshoot | 80 mV max | 60.4 mV (ss_hot) | step | met |
| psrr_1mhz | 20 dB min | 28.8 dB (ss_hot, 0.6 V) | psrr | met |
| output_error (supply and temperature swept) | within 10 mV | 2.91 mV (ff_hot, 1.32 V, 125 C) | static | met |
| output_error_mismatch (mean and 3 sigma, 30 seeds) | within 10 mV | 6.10 mV (tt) | static | met |
| quiescent_current | 160 uA max | 155.8 uA (tt, 0.6 V, 2 mA) | iq | met |
| model_agreement (model less transistors, every setting, 2 and 10 mA) | within 1.5 mV | 0.527 mV (ss_cold, 0.6 V, 10 mA) | model | met |
| model_output_error (project row, the model's static error at 0.4 V) | within 10 mV | 3.03 mV (ff_hot) | model | met |
| logic_bench, logic_reset (Icarus, RTL and netlist) | 0 max | 0 failures, 0 unknown outputs | logic | met |
| logic_slack, logic_route (routed ctrl) | 0 ns min, 0 max | 4.098 ns (fast, hold), 0 violations | flow | met |

The stretch rows are printed only: undershoot_stretch (40 mV) reads 67.8 mV
and psrr_1mhz_stretch (30 dB) 28.8 dB, both at ss_hot, and the typical
quiescent bound carried to every corner reads 189.6 uA at ff_hot.

The supply-rejection testbench prints the terms that set PSRR beside it. At
1 MHz and 10 mA the buffer's own supply gain t_b (vg/vdd with n1 held) is
0.87 at -5 degrees at ss_hot and 1.03 at -8 degrees at ff_cold, against
0.45 at +93 degrees and 0.95 at +123 degrees before the cancellers, and the
open-loop supply gain A_s is -17.4 to -9.9 dB. The project row
psrr_as_budget holds A_s 22 dB or more under the magnitude of 1 + T, and is
met with 6.7 dB to spare (ss_hot, 0.6 V).

The other project rows are met on the extracted core: vout at each loop and
supply-rejection operating point within 0.78 % and 0.14 % of its setting,
vout before enable within 1.33 mV, the generated iq wiring within 1.8e-7 uA
of the top cell, the pass-gate capacitance 0.69 pF against 1.0 pF (cvg,
ff_cold) and the ringing above 50 MHz at 3.0e-8 of the step's peak (ring,
tt). The loop testbench prints each loop's crossover and the ratios
p2 / f_c and f_M / f_b beside its margin. At ff_cold the main loop crosses
over at 16.0 to 17.1 MHz, the buffer at 151 to 153 MHz and the Miller loop
at 33.6 to 71.2 MHz (loop, extracted core).

The drawn cells pass their own configurations: the pair's offset
(`signoff/pair.toml`), the divider's tap ratios (`signoff/divider.toml`) and
the buffer's large-signal DC gain (`signoff/buffer.toml`, 2.42 at ff_hot
against 2.0), each with the kit's DRC and netgen LVS at zero errors. The
buffer's configuration also prints the extracted wiring on gp and nlf:
20.0 fF on nlf meets its 20 fF budget, and 27.6 fF on gp (53.9 fF in the
first drawn cell) misses it and stands in the pending list. The planted
faults are the enable tied low (caught by vout_before_enable), the 0.4 V
switch moved to tap 14 (caught by the model's static error,
model_output_error), a shorted divider unit (caught by the divider's LVS),
code 11 of the control logic decoded to no tap (caught by logic_bench) and
the n1 clamp tied to vss, which is not caught and stays pending with its
reason.

`make crossings` runs the shortest testbenches at the crossings of the
specification's ranges that no sign-off corner holds. Its results and
misses are recorded in the crossings report.

## 3. Ports

The top cell `busrill` (`circuits/busrill.sp`) has these ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | core supply |
| vss | ground | 0 V | |
| vref | input | 0.3 V through 10 kOhm | reference |
| ibias | input | 10 uA sourced into the pin | bias current |
| en | input | vdd logic | high enables the regulator |
| sel1, sel0 | input | vdd logic, static | 00 gives 0.4 V, 01 gives 0.5 V, 10 gives 0.6 V, 11 gives 0.4 V |
| vout | output | 0.4, 0.5 or 0.6 V | 2 to 10 mA |

## 4. Use

Two commands are needed. The first installs the Python packages, runs every
testbench through signoff on every configuration in `signoff/`, and prints the
results table and the open items. The second is the test command, which runs
the measurement tests and then signoff on every configuration, and fails on a
failed test or a SIGNOFF FAIL.

```
make signoff
make check
```

`make sim BENCH=loop CORNER=ss_hot` runs one testbench at one corner while
designing. `make logic` runs the control logic's testbench and reset test in
Icarus, and `make flow` takes it through the OpenROAD flow, fails when
`circuits/ctrl.sp` is not the routed netlist, and leaves the run in
`build/flow`. After a change to `rtl/ctrl.sv`, `make flow` and then `python3
circuits/make_ctrl.py` renew the subcircuit. `make crossings` runs the
shortest benches at the corner crossings that no sign-off corner holds, and
`make mismatch` runs 300 mismatch samples of the output error and 30 seeds of
the input pair alone (`JOBS=N` sets the number of ngspice runs at once).
`make yield` runs the model's accuracy-yield Monte Carlo, `make noise` the
noise model against the whole circuit's `.noise` run, and `make model-psrr`
the model's supply rejection against the psrr testbench at the five corners;
their results are recorded in `doc/model.rst` and `doc/noise.rst`. `make
datasheet` draws the datasheet's curves from the last runs. None of these is
part of CI, which runs the static model as the signoff bench `model`. `bash
.ci/run` is what CI runs.

## 5. Tools

The project needs these tools on the path: `signoff` (the project's sign-off
command, described by `signoff help`), ngspice 45, Icarus Verilog 13, Yosys
with the slang front end, OpenROAD with OpenROAD-flow-scripts at
`$FLOW_HOME`, KLayout, GNU make and Python 3 with the packages of
`requirements.txt`. The IHP SG13G2 PDK is read from
`$PDK_ROOT/ihp-sg13g2`. Only the last line SIGNOFF PASS of `signoff run` is a
sign-off. SIGNOFF OPEN means that every failure is on the pending list, which
is the state of this release. The drawn cells are laid out by `make layout`
with KLayout's Python module and the kit's PCells.

The kit's latch-up rule LU.b and its wide-metal spacing rules (M1.e, M1.f,
Mn.e, Mn.f, TM2.bR) are checked by signoff's drc, which runs the kit's main
KLayout deck with the recommended rules on, on every drawn cell. The
project therefore has no rule script of its own, because it would repeat a
check that signoff makes.

## 6. Contents

The repository holds these parts.

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, the wiring cell `busrill_open` (three loops open at port pairs) and the top cell `busrill` |
| `circuits/make_divider.py`, `circuits/make_cout.py`, `circuits/make_ctrl.py` | generators of `circuits/divider.sp`, `circuits/cout.sp` and, from the routed netlist, `circuits/ctrl.sp` |
| `rtl/` | SystemVerilog of the control logic |
| `flow/` | the control logic's OpenROAD flow: design configuration, constraints, tracks, supply grid and the run script |
| `benches/` | ngspice testbenches: function, loop, step, psrr, static, iq, ring, cvg, the cells' own benches, the model's block runs (`benches/model`), the noise runs (`benches/noise`), the device spread of the yield run (`benches/yield`), and the crossings and mismatch targets |
| `benches/logic/` | Icarus testbench and reset test of the control logic, and their runner |
| `layout/` | one klayout.db script per drawn cell (pair, buffer, divider), writing GDS under `build/gds` and a plot into `doc/` |
| `busrill/` | measurement code that the testbenches run as post scripts (raw files, phase margin, droop, start-up), the model (`model.py`, `noise.py`) and its bench and runs (`model_bench.py`, `model_yield.py`, `model_psrr.py`) |
| `tests/` | pytest cases, with project-written inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | datasheet and its curves (`make_datasheet.py`), architecture, control logic, design review, design notes, model, noise, crossings and mismatch reports, layout plots |
