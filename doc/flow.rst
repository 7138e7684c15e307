Controller flow
===============

We take ``ptap_ctrl`` (``rtl/ptap_ctrl.sv``) to a routed block with the kit's
stock OpenROAD-flow-scripts flow for asap7 in ``$FLOW_HOME``. ``flow/run.sh``
runs its ``finish`` target on ``flow/config.mk`` and ``flow/ptap_ctrl.sdc``,
from synthesis to the merged GDS, in a work folder under ``build/``
(``build/flow`` unless one is named). Every result stays in that folder, so
nothing is written into the tree or the kit. The flow uses two cores.

The flow bench (``make flow``) runs the flow in its own folder and judges the
routed block by three rows at tt. The rows have no transistor corner, because
the flow times the controller on the kit's own slow and fast libraries.

.. image:: ctrl_layout.png
   :width: 320

``doc/ctrl_layout.png`` shows metal 1 to metal 7 and the boundary of the
routed block. ``flow/layout_plot.py`` renders it from the final GDS with the
kit's KLayout (``make ctrl-layout``, which runs the flow in ``build/flow``
first).

Settings
--------

- Yosys reads the SystemVerilog through its built-in slang front end and maps
  to the slow library (``CORNER = WC``).
- ``CORNERS = slow fast``, with the WC and BC NLDM lists, so every step after
  synthesis times and repairs both library corners. The platform alone repairs
  one.
- The floorplan is square at 40% core utilization with a 2 um margin, and
  placement density is 0.6. Detailed routing ends clean after four
  iterations.
- Hold is repaired to a 20 ps margin (``HOLD_SLACK_MARGIN``).
- ``flow/corner_slack.tcl`` runs after the final report, on the extracted
  parasitics, and writes each corner's worst setup and hold slack to
  ``6_corner_slack.rpt``. The stock report gives only the worst of both.

Constraints
-----------

The SDC is in ps and fF, as the kit's libraries are.

- ``clk_ctrl`` on ``clk`` has an 8 ns period, the reference over four at the
  fastest reference (500 MHz). At 400 MHz the period is 10 ns.
- A 5% derate is set early and late on cells and nets.
- Every input is driven by ``BUFx2_ASAP7_75t_R`` and gets a delay of a fifth
  of the period (1.6 ns) at ``-max`` and 0 at ``-min``. Every output gets the
  same budget and a 4 fF load.
- ``rst_n`` is timed like the other inputs, so recovery and removal are
  checked at every flop. Its release must therefore be timed to ``clk_ctrl``
  where the IP drives it.

Every input but the reset passes two flops before any logic, and every
output comes from a flop, so the port budgets are loose. The delays count
from the ideal clock edge. Against the tree's latency (74 to 154 ps), an input
delay of 0 at ``-min`` misses hold, and the flow buffers the inputs for it.

The bench
---------

``benches/flow/flow.py`` clears its folder's earlier run, because the stock
flow skips every step whose results are newer than its inputs. It then runs
``flow/run.sh`` and reads three reports of the run.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Figure
     - Source
     - Row
   * - ``violations``
     - entries of the router's ``5_route_drc.rpt``, which must equal the last
       count in the route log, plus the nets of the route step's last antenna
       check
     - ``flow_violations``, at most 0
   * - ``setup_slack_ns``
     - worst of the slow and fast setup slack in ``6_corner_slack.rpt``
     - ``flow_setup_slack``, at least 0
   * - ``hold_slack_ns``
     - worst of the slow and fast hold slack in ``6_corner_slack.rpt``
     - ``flow_hold_slack``, at least 0

The bench exits non-zero and prints no figure when the flow fails, a report is
missing, a line can't be read, or a slack is infinite because no path was
timed. ``tests/test_flow.py`` holds the parsers to reports with known answers
and to missing and garbled ones.

The violations are those of the router and the antenna checker. The kit's
KLayout DRC deck and the flow's ``make lvs`` are not run on this block.

Results
-------

``signoff sim signoff/ptap.toml flow`` on the commit that added the flow
(2026-12-23) gave these figures and met all three rows. An earlier run on the
same settings gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow
     - fast
     - Row figure
   * - setup slack (ns)
     - 5.913
     - 6.175
     - 5.9134
   * - hold slack (ns)
     - 0.052
     - 0.024
     - 0.0237
   * - DRC violations, antenna nets
     -
     -
     - 0, 0

The flow took 316 s of wall time in that run, against the 10 minutes that the
bench is budgeted. The routed controller has 2334 standard cells with 268.2 um2
of area, in a core of 554.3 um2 (48%) and a die 27.7 um square.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Cells
     - Count
     - Area (um2)
   * - flops (``DFFASRHQNx1``)
     - 238
     - 90.22
   * - combinational cells of two or more inputs
     - 993
     - 114.76
   * - inverters
     - 259
     - 11.37
   * - timing repair buffers (259 of them for hold)
     - 404
     - 29.99
   * - clock buffers and inverters
     - 28
     - 6.34
   * - tie cells
     - 238
     - 10.41
   * - tap cells
     - 174
     - 5.07

The kit's flop with asynchronous reset also has a set input, and each of the
238 flops takes a tie cell to hold it off.

OpenSTA warns (STA-1111) that the fast library's XOR, XNOR and half-adder
cells carry an unconditional arc that the slow library lacks. The fast corner
times those cells on the conditional arcs that both libraries hold.

Planted fault
-------------

``tests/faults/flow_period_in_ns.patch`` writes the period as 8, in ns, where
the SDC counts in ps, so every path must close in 8 ps. In a patched copy of
the tree, ``signoff sim signoff/ptap.toml flow`` gave a setup slack of
-1.094 ns and a hold slack of -0.150 ns with no violation (2026-12-23), so
``flow_setup_slack`` fails, and ``flow_hold_slack`` with it. After the clock
tree, 299 endpoints missed setup, and the repair left some of the 263 hold
misses unrepaired (RSZ-0064). That run took 6.5 minutes of wall time.

A period taken from the reference itself (2 ns) can't serve as the fault. A
run of ``flow/run.sh`` on a copy with the period at 2000 ps still closed, with
0.724 ns of setup slack at slow (2026-12-23).
