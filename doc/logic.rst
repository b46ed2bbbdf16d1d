========================
Busrill control logic
========================

1. Design
=========

ctrl decodes the two select straps of the regulator into exactly one high
tap select and inverts the enable for the disable clamps. The decode does not
depend on en, so while the regulator is off the Miller segment of the selected
tap is already switched in and is charged by the disable clamp. The logic is
written in SystemVerilog (``rtl/ctrl.sv``) and implemented in kit cells by the
stock OpenROAD flow. The routed netlist is the subcircuit ``circuits/ctrl.sp``
that every regulator testbench simulates.

2. Ports
========

The subcircuit ``ctrl`` has these ports, in this order. The RTL has the same
ports without the supplies.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - core supply, 1.08 to 1.32 V
   * - en
     - input
     - high enables the regulator
   * - sel1, sel0
     - input
     - select straps, static from power-up
   * - s04, s05, s06
     - output
     - tap selects of the divider and the Miller segments, exactly one high
   * - enb
     - output
     - inverse of en, high while disabled

3. Decode
=========

The select code gives the taps of this table whether en is high or low.
enb is the inverse of en at every code.

.. list-table::
   :header-rows: 1

   * - sel1 sel0
     - Output
     - s04
     - s05
     - s06
   * - 00
     - 0.4 V
     - 1
     - 0
     - 0
   * - 01
     - 0.5 V
     - 0
     - 1
     - 0
   * - 10
     - 0.6 V
     - 0
     - 0
     - 1
   * - 11
     - 0.4 V
     - 1
     - 0
     - 0

4. Netlist
==========

The routed netlist holds four cells: sg13g2_xnor2_1 for s04, two
sg13g2_nor2b_1 for s05 and s06, and sg13g2_inv_1 for enb. The flow places no
port buffers, because the inputs come from the regulator's own wiring, the
outputs drive switch gates beside the block, and the regulator with the
buffered netlist met no operating point at ss_cold (Busrill design notes,
section 19). ``circuits/make_ctrl.py`` writes ``circuits/ctrl.sp`` from the
flow's ``6_final.v`` with the kit's SPICE pin order. Cells that have only
supply pins (fill and decap) are dropped, and every other cell is kept. The
flow fails when its freshly routed netlist does not give the committed
``circuits/ctrl.sp`` line for line, so ngspice always simulates what was
routed.

The extracted wiring of the flow's own floorplan (2.0 to 6.1 fF a net,
largest on the runs to the pins at the die edge) is not carried into the
subcircuit, because it belongs to that floorplan and not to the block's place
in the regulator. The outputs drive switch gates of some tens of fF.

5. Verification
===============

5.1 Testbench
-------------

``benches/logic/ctrl_tb.sv`` holds a reference model that computes the
selected output voltage from the code and marks the one tap at that voltage.
It shares nothing with the gate equations of the RTL. The testbench applies
every ordered pair of the eight input states (56 changes of one, two or three
bits, all bits of a change at once) and, 10 ns after each state is applied,
compares the four outputs with the model. An x or z, a wrong level or a count
of high taps other than one is a failure.

The testbench runs twice: on ``rtl/ctrl.sv``, and on a Verilog view that
``circuits/make_ctrl.py`` reads back from the instances of
``circuits/ctrl.sp`` with the kit's cell Verilog. The netlist run therefore
simulates exactly the cells and wiring that ngspice simulates.
``benches/logic/run.py`` prints the sum of both runs as ``failures``.

5.2 Reset test
--------------

``benches/logic/ctrl_reset_tb.sv`` starts with every input unknown. sel1 and
sel0 are read as static straps, known from power-up, so the test drives en
low together with the straps, once for each of the four codes, starting from
all inputs unknown each time. After 10 ns every output must be known (neither
x nor z). The test then drives en low with the straps still unknown and
requires enb to be known.

With the straps unknown, s04, s05 and s06 stay unknown. This follows from the
architecture, because the taps are decoded while disabled so that the clamp
charges the segment in use. A purely combinational decoder cannot give known
taps from unknown straps, and the test prints their state for information
only. ``benches/logic/run.py`` prints the sum over the RTL and netlist runs
as ``unknown_outputs``.

6. Implementation flow
======================

``flow/run.py`` takes ``rtl/ctrl.sv`` through OpenROAD-flow-scripts
(platform ihp-sg13g2) to the finished, routed and extracted block, then runs
the platform's KLayout DRC deck on its GDS. It works in ``$SIGNOFF_DIR``, or
in ``build/flow`` when that is unset, and takes about 40 s. The settings are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Synthesis
     - Yosys with the slang front end
   * - Corners
     - sg13g2_stdcell_slow_1p08V_125C (slow) and
       sg13g2_stdcell_fast_1p32V_m40C (fast), the kit's Liberty
   * - Derate
     - 1.05 late, 0.95 early
   * - Clock
     - virtual clock vclk of 10 ns
   * - Port budgets
     - 2 ns input and output delay, sg13g2_buf_1 driving each input,
       50 fF on each output
   * - Port buffers
     - none
   * - Die and core
     - 60 by 60 um, core from 17.5 to 42.5 um (six rows), placement
       density 0.65
   * - Supply grid
     - TopMetal1 and TopMetal2 ring, Metal1 rails joined to the ring, no
       TopMetal straps (the stock straps need a core 53.6 um wide)
   * - Tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, global routing
       adjustment 0.3
   * - Fill
     - sg13g2_fill_1 and sg13g2_fill_2, placed before detailed routing, no
       decap cells
   * - Threads
     - 2

``slack_ns`` is the smallest of the worst setup and hold slacks at both
corners, from OpenSTA on the final database with its extracted parasitics.
``violations`` is the sum of the detailed router's DRC count, the antenna net
and pin violations after routing, and the results of the KLayout deck. The
deck's global density rules and its coverage rules over 800 um windows
(Activ, GatPoly, Metal1 to Metal5 and their fill) report 13 results on the
60 um die. They hold over a whole chip and are met by the chip's fill, so the
flow prints their count and does not add it to ``violations``.

7. Results
==========

The figures below are from the whole ``signoff run signoff/busrill.toml``
of the signoff run of commit 923eabc, whose rows logic_bench, logic_reset,
logic_slack and logic_route run ``python3 benches/logic/run.py`` and
``python3 flow/run.py``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - failures (RTL, netlist)
     - 0 (0, 0)
     - 0
   * - unknown_outputs (RTL, netlist)
     - 0 (0, 0)
     - 0
   * - setup slack, slow and fast
     - 5.247 and 5.700 ns
     -
   * - hold slack, slow and fast
     - 4.243 and 4.098 ns
     -
   * - slack_ns
     - 4.098 ns
     - 0 min
   * - violations (router, antenna nets, antenna pins, KLayout)
     - 0 (0, 0, 0, 0)
     - 0

The regulator starts at every code with this netlist. In the same run, over
the four codes at 2 and 10 mA and the five corners, the output error after
start-up is 0.662 % at most, the start-up time 5.29 us at most (ss_cold),
the pass-gate capacitance 0.674 pF at most (cvg), the supply rejection at
1 MHz 30.4 dB at least (psrr) and the static output error 2.66 mV at most
(static), each on the extracted core.

The planted fault ``tests/faults/ctrl_code11_no_tap.patch`` changes the RTL so
that code 11 selects no tap and carries the netlist that the flow makes from
that RTL. It gives 28 failures on each view, 56 in all, which fail
logic_bench (``signoff run ... --only spec --items logic_bench`` on a patched
copy). The faults group of the same run applies it and catches it with
the same 56 failures.
