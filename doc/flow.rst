Logic flow
==========

The logic (``rx_logic`` and every module in ``rtl/``) goes through the stock
OpenROAD-flow-scripts (ORFS) of the PDK's platform ihp-sg13g2: Yosys with its built-in slang
front end, floorplan, placement, clock tree, global and detailed routing, and the final report
on the routed layout with OpenRCX parasitics. We keep only a configuration, the constraints and
a short script in ``flow/``:

=============================  ================================================================
File                           Contents
=============================  ================================================================
``flow/run.sh``                runs ORFS's Makefile with ``flow/config.mk``, results under
                               ``build/flow`` (or the folder given), nothing in ``$FLOW_HOME``
``flow/config.mk``             the design's ORFS variables
``flow/rx_logic.sdc``          clocks, derate, port delays and exceptions
``flow/make_tracks.tcl``       routing tracks on the cells' grid
``flow/fastroute.tcl``         global routing layers and their capacity
``flow/corner_slack.tcl``      hook after the final report, writes the worst slack of each corner
``flow/layout_png.py``         the picture at the end of this page
=============================  ================================================================

``python3 -m hipvue.flowbench`` is the ``flow`` bench of ``signoff/lane.toml``. It runs the
script and prints the figures of the four flow rows and route_violations, with the clocks and
the derate that the flow finished with and its CPU time. A flow that stops, a missing report, a
missing corner or a line it cannot read makes it exit non-zero without printing any figure.

Clocks
------

``ck160`` arrives from the analog's last TSPC divider. The word clock ``ck80`` is the
``rx_deser`` register that toggles on every ck160 edge, and its generated clock sits on that
register's output pin. The clock tree is built from there, so the word clock's latency includes
the divider's clock-to-output delay.

=======  ==========  ===========================================  =====================
Clock    Period      Source                                       Uncertainty
=======  ==========  ===========================================  =====================
ck160    6.25 ns     port ``ck160``                               0.15 ns setup, 0.05 ns hold
ck80     12.5 ns     divide by 2 of ck160, at the divider's Q     the same
=======  ==========  ===========================================  =====================

Cells and nets are derated by 0.95 early and 1.05 late (``set_timing_derate``), on data and
clock paths alike.

Constraints
-----------

===============================  =======  =========  =========  =====================================
Ports                            Clock    Max (ns)   Min (ns)   Why
===============================  =======  =========  =========  =====================================
data[7:0], err[7:0]              ck160    4.4        2.5        demux B changes them at the falling
                                                                edge (3.125 ns), plus 1.3 ns for its
                                                                delay at the slow corner, less 0.6 ns
                                                                for duty cycle and skew
cal_out                          ck80     20         0          comparator decision after cal_clk,
                                                                read 8 word clocks later
reg_addr, reg_write, reg_wdata   ck80     6.0        0.5        the chip's logic, launched by the
                                                                forwarded ck80
codes, phase, cal_clk,           ck80     6.25       0          DACs and switches without a clock,
cal_swap, cal_en (outputs,                                      settled within half a word clock;
40 fF)                                                          the deskew filters each phase bit
div_rst (40 fF)                  ck160    3.125      0          the dividers' reset pulse is made
                                                                from its rising edge
rx_word, reg_rdata, locked,      ck80     5.0        0          sampled by the chip on the forwarded
timeout, cal_fail (20 fF)                                       ck80
===============================  =======  =========  =========  =====================================

Three exceptions carry their reason in the SDC:

* cal_out has a multicycle of 8 for setup and 7 for hold, because term_cal reads it 100 ns
  after the word clock edge that raises cal_clk.
* rst_n is bounded by one ck160 period to the two reset synchronisers and has no hold check.
  Its release is timed only after the synchronisers.
* The word register (``u_deser.word_data_o``, ``u_deser.word_err_o``) has a hold multicycle of
  1 towards ck80. It loads only on the ck160 edge where ck80 falls, so it never changes at a
  rising edge of ck80. This holds only while ``rx_deser`` keeps that edge.

The ck80 output port is the forwarded clock and has no output delay. Inputs are driven by
sg13g2_buf_2 (ck160 by sg13g2_buf_8).

Floorplan
---------

The core is square at 30% utilisation with the platform's margin of 17.5 um for the power
rings, and placement aims at a density of 0.45. The sparse core is there for the detailed
router's run time, not for timing (``doc/failures/flow.rst``). The pins are placed by the flow, and the power grid is the platform's (Metal1
rails, TopMetal1 and TopMetal2 stripes and ring).

Settings
--------

These settings differ from the platform's defaults:

================================  ============================  ======================================
Variable                          Value                         Why
================================  ============================  ======================================
SYNTH_HDL_FRONTEND                slang                         SystemVerilog through yosys's built-in
                                                                read_slang (no plugin to load)
CORNERS, SLOW_LIB_FILES,          slow fast, 1.08 V 125 C,      the flow repairs both corners, not one
FAST_LIB_FILES                    1.32 V -40 C
SETUP_SLACK_MARGIN,               0.1, 0.1 ns                   repair aims past zero, so the slack
HOLD_SLACK_MARGIN                                               stays positive after extraction
BUFFER_PORTS_ARGS                 -inputs                       a buffer on the ck80 port hides the
                                                                word clock from the tree builder
MAKE_TRACKS                       0.48 um in x, 0.42 um in y,   the platform's tracks miss the cells'
                                  Metal1 to Metal5              grid
FASTROUTE_TCL                     layer adjustment 0.8 on       keeps long wires off Metal2, where the
                                  Metal2, 0.5 on Metal3, 0.3    detailed router's violations sit beside
                                  above                         the pins
CTS_CLUSTER_SIZE,                 8, 100 um                     the Liberty fanout limit of 8 binds
CTS_BUF_DISTANCE                                                the clock tree as well
FILL_CELLS                        fill_1, fill_2                decap cells break detailed routing
DETAILED_ROUTE_END_ITERATION      10                            a run that does not converge stops
                                                                with its violations counted
POST_FINAL_REPORT_TCL             ``flow/corner_slack.tcl``     the flow reports only the worse of the
                                                                two corners
NUM_CORES                         2                             CI shares the machine
================================  ============================  ======================================

Neither LVS nor the PDK's KLayout DRC deck was run on the logic's GDS. The detailed router's
own checks and the flow's antenna check are the only layout checks here.

Results
-------

Figures from the flow bench in the signoff run of the clean-clone CI run of commit 7892d93.
Slack is the flow's timing of the routed layout with its OpenRCX parasitics, at the slow and
fast Liberty corners, with the 5% derate.

=================================  ==========  ==========================
Figure                             Limit       Result
=================================  ==========  ==========================
route_violations                   0           0
setup_slack_slow_ns                at least 0  0.686
hold_slack_slow_ns                 at least 0  0.175
setup_slack_fast_ns                at least 0  1.477
hold_slack_fast_ns                 at least 0  0.098
cells (fill left out)                          10708
cell area                                      174,690 um²
die                                            577,486 um² (760 by 760 um)
CPU time                                       1210 s (20 minutes) beside the rest of CI
=================================  ==========  ==========================

The phase scan's counts (128 steps of four bits, 512 flops) and their read-out took the logic
from 6651 cells to 10708. At the slow corner the worst setup path is in the 1:2 stage, where
the ck80 divider's output is used as data and the larger ck80 clock tree eats into the margin. The LMS gradients, registered since
commit c88b318, follow it with a similar margin. The detailed router needed four iterations
from 1234 violations in a trial run with the same settings (``doc/failures/flow.rst``).

The first run, on commit 0242b45, missed setup at the slow corner by 3.447 ns on the word
register's paths into ``rx_lms`` and took 64 CPU minutes, most of the difference in timing
repair. ``doc/failures/flow.rst`` has the cause and the RTL change that closed it.

Picture
-------

.. image:: logic_layout.png
   :width: 600

Metal1 to Metal5 of the routed logic (``build/flow/.../6_final.gds``) from the run above, drawn
by ``klayout -b -r flow/layout_png.py -rd gds=GDS -rd png=doc/logic_layout.png``.
