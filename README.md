# Busrill

Busrill is a capacitor-less low-dropout regulator for IHP SG13G2. It supplies
the 0.4 V rail of a MIPI display transmitter driver (0.5 V and 0.6 V are
selectable) from the 1.08 to 1.32 V core supply over -40 to 125 C, and drives
2 to 10 mA into the driver's 600 fF and its own 100 pF cap_cmim output
capacitor. Nothing is off the chip and nothing is trimmed.

The loop is a Miller-compensated two-stage amplifier around a common-source
sg13_lv PMOS pass device. A class-AB buffer drives the pass gate. Its output is
a common-source push-pull pair under local shunt feedback referenced to vdd, so
the gate node is low-impedance, swings close to both rails, and follows supply
ripple. The reference reaches the PMOS-input pair through an on-chip filter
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
corners, as `signoff run signoff/busrill.toml` printed it. Every figure comes
from the schematic (transistors, with estimated wire loads), because no block
is drawn yet. Rows that are missed stand in `signoff/pending` with their
reasons.

| Row | Limit | Worst figure | Bench | Corner | Status |
|---|---|---|---|---|---|
| function_typical (output error after start-up) | within 2.5 % | 0.17 % | function | tt | met |
| function (output error after start-up) | within 2.5 % | -0.58 % | function | ff_hot | met |
| startup_time | 10 us max | 5.32 us | function | ss_cold | met |
| startup_overshoot | 80 mV max | 0.27 mV | function | ff_hot | met |
| vout_before_enable (project row) | within 20 mV | 1.33 mV | function | ff_hot | met |
| phase_margin_main | 45 deg min | 50.2 deg | loop | tt | met |
| phase_margin_main | 45 deg min | 44.4 deg | loop | ss_cold | missed |
| phase_margin_buffer | 45 deg min | 74.8 deg | loop | ff_hot | met |
| phase_margin_miller | 45 deg min | 46.1 deg | loop | tt | met |
| phase_margin_miller | 45 deg min | 39.6 deg | loop | ff_cold | missed |
| undershoot | 80 mV max | 73.2 mV | step | tt | met |
| undershoot | 80 mV max | 132.6 mV | step | ss_hot | missed |
| overshoot | 80 mV max | 55.0 mV | step | tt | met |
| overshoot | 80 mV max | 562.7 mV | step | ss_cold | missed |
| psrr_1mhz | 20 dB min | 24.3 dB | psrr | tt | met |
| psrr_1mhz | 20 dB min | 17.9 dB | psrr | ss_hot | missed |
| output_error (supply and temperature swept) | within 10 mV | -2.07 mV | static | ff_hot, 1.32 V, 125 C | met |
| output_error_mismatch (mean and 3 sigma, 30 seeds) | within 10 mV | 7.02 mV | static | tt | met |
| quiescent_current | 160 uA max | 156.2 uA | iq | tt (0.6 V, 2 mA) | met |
| quiescent_current_corners (project, stretch) | 160 uA max | 187.5 uA | iq | ff_hot | printed only |
| model_agreement | within 1.5 mV | not built | model | | pending |
| logic_bench, logic_reset, logic_slack, logic_route | | not built | logic, flow | | pending |

The stretch rows are missed: undershoot_stretch (40 mV) reads 132.6 mV at
ss_hot and 73.2 mV at tt (step, schematic), and psrr_1mhz_stretch (30 dB) reads
17.9 dB at ss_hot and 24.3 dB at tt (psrr, schematic). The loop testbench
prints each loop's crossover beside its margin. At tt the main loop crosses
over at 9.5 to 10.4 MHz, the buffer's local loop at 140 to 161 MHz and the
Miller loop at 16 to 37 MHz (loop, tt, schematic).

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
designing. `bash .ci/run` is what CI runs.

## 5. Tools

The project needs these tools on the path: `signoff` (the project's sign-off
command, described by `signoff help`), ngspice 45, GNU make and Python 3 with
the packages of `requirements.txt`. The IHP SG13G2 PDK is read from
`$PDK_ROOT/ihp-sg13g2`. Only the last line SIGNOFF PASS of `signoff run` is a
sign-off. SIGNOFF OPEN means that every failure is on the pending list, which
is the state of this release.

## 6. Contents

The repository holds these parts.

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block, the wiring cell `busrill_open` (three loops open at port pairs) and the top cell `busrill` |
| `circuits/make_divider.py`, `circuits/make_cout.py` | generators of `circuits/divider.sp` and `circuits/cout.sp` |
| `benches/` | ngspice testbenches: function, loop, step, psrr, static, iq |
| `busrill/` | measurement code that the testbenches run as post scripts (raw files, phase margin, droop, start-up) |
| `tests/` | pytest cases, with project-written inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review and design notes |
