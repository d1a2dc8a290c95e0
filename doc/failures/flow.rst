Logic flow: design failures
===========================

These were met while the logic was first taken through the stock OpenROAD flow
(``flow/run.sh``, ``doc/flow.rst``). Slack figures are from the flow's own timing of the
routed layout with its OpenRCX extraction, at the slow and fast Liberty corners, unless a
stage is named.

The word register left the LMS half a word clock
------------------------------------------------

``rx_deser`` loads the 16-bit word on the ck160 edge where ck80 falls, and every ck80 register
that reads the word captures it on the next rising edge of ck80, one ck160 period (6.25 ns)
later. ``rx_lms`` added the 16 sign-sign products one after another into each gradient and
the gradient into a 17-bit accumulator in that same period, which needs about 10 ns at the slow
corner. The synthesised netlist of commit 0242b45 missed setup by 3.7 ns at the slow corner
before placement (``u_lms.u_tap1.acc_q``), and the routed logic by 3.447 ns on 111 endpoints.
The timing repair of every stage worked on those paths in vain, and the run took 64 CPU
minutes.

Commit c88b318 sums the products in adder trees into gradient registers on ck80, so the
accumulators get a whole word clock. The path from the word register into the gradient
registers now has 1.38 ns of setup slack at the slow corner, and every flow row is met
(``doc/flow.rst``). The hold multicycle on the word register in ``flow/rx_logic.sdc`` stays
valid only while ``rx_deser`` loads the word where ck80 falls.

The port buffer on ck80 hid the word clock from the tree builder
----------------------------------------------------------------

The flow buffers every port before global placement. The buffer on the ck80 output sat on
the word clock's net of 568 pins, so the tree builder took that net as buffered already
(CTS-0105) and built no tree for ck80. In that run (on the copy described under CPU time) the
unbuffered net gave -12 ns of setup slack at the divider's own input after the tree stage, and
global routing took about 11 CPU minutes. Only inputs are buffered now (``BUFFER_PORTS_ARGS = -inputs``), and the
generated clock on the divider's output gets its tree of 4 to 5 levels.

PDN rings outside the die
-------------------------

With a core margin of 10 um the power rings did not fit inside the die (PDN-0351, 6.4 um
short in x). The platform's margin of 17.5 um is kept.

Synthesis mapped with a zero delay target
-----------------------------------------

The flow takes the clock period for ABC from the text of the SDC, and the first SDC gave the
period as a Tcl variable, so ABC ran with ``-D 0``. The period is now written out on the
``create_clock`` line.

Slack of each corner
--------------------

The flow's reports and metrics give one worst slack over both corners, so a failing corner
could not be told from the other. A hook after the final report (``flow/corner_slack.tcl``)
writes the worst setup and hold slack of each corner, and the bench reads that file.

Via-in-pin on Metal1
--------------------

A trial with ``VIA_IN_PIN_MIN_LAYER`` and ``VIA_IN_PIN_MAX_LAYER`` at Metal1, to shorten pin
access, stopped the detailed router at once (DRT-0073, no access point for a nand4 input).
Those variables stay unset.

CPU time
--------

The flow needs far more than the 10 CPU minutes planned for it. The run of commit c88b318
(6591 cells) took 36 CPU minutes, 30 of them in detailed routing, which needs 5 iterations from
about 2500 violations after the first. Two trials ran outside the project on a copy of the
earlier RTL with one more ck80 register on the word (6939 cells, 25 CPU minutes of detailed
routing). With one thread instead of two, pin access and the router's first two iterations
took 3% more CPU time. At 60% utilisation instead of 45% the first iteration left 1972 to 2416
violations against 2084. No way to route the logic within 10 CPU minutes was found, and the
budget is open.

Most of the router's violations sat on Metal2, beside the cells' pins, and the global router
had put nearly half the wire there. Full runs of the flow on the RTL of commit c88b318, each
with two threads beside other runs on the machine, gave the following (CPU time of the whole
flow, detailed routing in brackets; the first-iteration count is the detailed router's):

=============================================  ===========  ======================  ============
Change from the settings of the run above      First iter.  CPU time                Slack, slow
=============================================  ===========  ======================  ============
none (45% utilisation, adjustment 0.3)         2563         36 min (30)             1.27 ns
tracks at 0.48 um on Metal2 to Metal5          2077         stopped, 9.4 min first
the platform's own tracks                      4512         stopped, 11.9 min first
utilisation 65%, density 0.78                  3320         stopped, 15.2 min first
utilisation 30%, density 0.45                  2372         33 min (20)             1.35 ns
utilisation 20%, density 0.35                  2223         29 min (15)             1.09 ns
30%, Metal2 at 0.6                             1492         22 min (12)             1.35 ns
20%, Metal2 at 0.6                             1413         21 min (11)             1.11 ns
30%, Metal2 0.8, Metal3 0.5 (kept)             1234         20 min (10)             1.34 ns
30%, Metal2 0.9, Metal3 0.7, Metal4 0.4        1008         23 min (8, and an       1.38 ns
                                                            antenna pass)
=============================================  ===========  ======================  ============

Fewer wires on Metal2 left fewer violations, and the detailed router's time follows them. The
kept settings still take about twice the 10 CPU minutes planned (``signoff/pending``,
budget_flow_cpu).
