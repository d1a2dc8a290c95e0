Termination bench
=================

The 100 ohm termination sits in the front end: a fixed rppd leg and five binary trim legs, each
switched by a transmission gate at its centre. ``term_cal`` holds a replica of it at ten times the
resistance, which carries the same current as the board's 1000 ohm reference resistor on pin
``rref``, and a clocked comparator that reads 1 while the replica is above the reference. The
logic searches trim from the MSB down with one comparator decision a bit, then again with
``cal_swap`` set, and takes the mean of the two codes so that the comparator's offset cancels
(``doc/logic.rst``). ``cal_en`` turns the cell's current on for the search and off after it.

``python3 -m hipvue.termination`` is the ``termination`` bench of ``signoff/lane.toml``. It runs
this calibration with the real logic and the cell on transistors, sets the code found in the
front end and measures the termination and its return loss at the pads. The rows termination,
termination_mismatch and return_loss take their figures from it.

Calibration
-----------

``rx_logic`` runs from reset in Icarus under cocotb, built by ``hipvue/logicbench.py`` with the
same wrapper as the logic bench, and the run stops when the sequencer leaves ``term_cal``. The
logic's data inputs are held at zero, which the calibration never reads. Every decision the
logic asks for comes from ngspice:

1. At a rising edge of ``cal_clk`` the bench drives ``cal_out`` to X and waits for the falling
   edge, which gives the clock period.
2. A short deck runs ``term_cal`` with the lane's bias cell (50 uA times iref_scale into its
   ``iref`` pin), the board resistor of 1000 ohm times 1+rref_tol from ``rref`` to ground (an ideal
   resistor, because it is off chip), and one logic input (a minimum inverter) on ``cal_out``.
   The logic's own trim, ``cal_swap``, ``cal_en`` and ``cal_clk`` waveforms drive it through
   50 ohm with 100 ps edges, from 62.5 ns before the clock edge, so the code's last change and
   its settling are simulated. For the first decision this includes ``cal_en`` rising.
3. ``cal_out`` is read one clock period (100 ns) after the rising edge. It must be above 90% or
   below 10% of vdd.
4. The answer reaches the logic 1 ns before the logic samples it.

Because ``cal_out`` is X until then, a logic that samples early gets an unknown trim, which
stops the bench. The bench also fails when trim, ``cal_swap`` or ``cal_en`` change between a
clock edge and its read, when ``cal_en`` is low at a clock edge, when ``cal_en`` does not rise
and fall exactly once, or when the sequencer stays in ``term_cal`` for 4000 ck160 cycles.

Once the search is over, one more deck replays the logic from the last decision until 1 us after
``cal_en`` falls and gives the cell's idle supply current, averaged over the last 200 ns. An
operating point with ``cal_en`` low is no use for that, because it can leave the comparator's
latch at its metastable point with a crowbar current (69 uA in a run at tt and 105 C), which the
cell never has after a decision.

Every decision deck has the same netlist, so in a mismatch sample ngspice draws the same
replica and comparator in each of them. The pad deck draws the front end's own mismatch.

Pads
----

The pad deck holds the bias cell, both ``pad_esd`` cells, ``frontend`` at the code found and
``ctle`` at boost 7, each with its estimated wires, as in the lane. The host is a common-mode
source with a differential source and 50 ohm a side. ``vd`` is the pad voltage difference and
``id`` half of the current into ``pad_p`` less the current into ``pad_n``.

The differential resistance comes from two dc sweeps of the common mode over 0.2, 0.4, 0.6, 0.8
and 1.0 V, one with +5 mV and one with -5 mV across the pads:

.. math::

   R_\mathrm{diff} = \frac{v_{d+} - v_{d-}}{i_{d+} - i_{d-}}

An ac run at each common mode from 10 MHz to 1.28 GHz in 10 MHz steps gives
:math:`Z = v_d / i_d`, the return loss :math:`-20 \log_{10} |(Z - 100)/(Z + 100)|` against
100 ohm differential, and the capacitance per side :math:`2\,\mathrm{Im}(1/Z)/\omega`, since two
equal sides in series give half of one side differentially. For example, 100 ohm with 750 fF on
each pad gives 16.5 dB at 1.28 GHz, and 108 ohm with 850 fF gives 15.0 dB.

Figures
-------

=====================  ==========================================================================
Figure                 Meaning
=====================  ==========================================================================
rref_ohm               board resistor applied
trim_code              code the logic left in trim, which the pad deck uses
direct_code            result of the direct pass
swapped_code           result of the pass with cal_swap set
cal_fail               1 when either pass saturated and trim kept its default 16
decisions              comparator decisions the logic asked for (10)
cal_en_us              time cal_en was high
cal_on_ua              term_cal's supply current at the reads, its bias and reference included
cal_off_na             its supply current 1 us after cal_en has fallen, in nA
pad_step_mv            differential step applied at the pads, plus to minus
common_mode_v          common mode of the rdiff_ohm line after it
rdiff_ohm              differential resistance, one line per common mode
rdiff_worst_ohm        the one farthest from 100 ohm, and rdiff_worst_vcm its common mode
rl_db                  lowest return loss over frequency and common mode
rl_worst_vcm           its common mode, and rl_worst_mhz its frequency
pad_node_ff            capacitance per side at 1.28 GHz at rl_worst_vcm (budget 750 fF)
calibration_cpu_s      CPU time of the calibration, Icarus and ngspice included
pads_cpu_s, cpu_s      CPU time of the pad deck, and of the whole run
=====================  ==========================================================================

Each decision is also printed as a line of text with its time, trim, cal_swap and cal_out.

Results
-------

Transistors with the front end extracted from its layout and every other cell its schematic,
from the ``signoff run`` of the clean-clone CI run at commit f73d824. The mismatch samples run
at tt and 27 C.

=============  ======  =============  =================  ======  =========  ========  =====
Corner         Temp    trim (passes)  rdiff_ohm          rl_db   pad_node   cal_on    CPU
=============  ======  =============  =================  ======  =========  ========  =====
tt             -40 C   14 (14, 14)    100.12 to 100.40   18.89   535 fF     636 uA    22 s
tt             105 C   14 (14, 14)    100.30 to 100.46   18.89   535 fF     643 uA    21 s
tt sample 1    27 C    15 (16, 13)    99.36 to 99.57     18.98   527 fF     641 uA    26 s
tt sample 2    27 C    15 (14, 15)    100.12 to 100.33   19.09   525 fF     654 uA    25 s
tt sample 3    27 C    15 (14, 15)    99.82 to 100.03    19.03   527 fF     654 uA    20 s
tt sample 4    27 C    15 (15, 14)    100.13 to 100.35   19.05   529 fF     648 uA    22 s
tt sample 5    27 C    15 (13, 16)    99.50 to 99.71     19.03   525 fF     641 uA    18 s
ss_hot         -40 C   24 (24, 24)    100.20 to 101.67   21.32   425 fF     564 uA    39 s
ss_hot         105 C   24 (24, 24)    100.58 to 101.14   21.33   426 fF     576 uA    24 s
ff_cold        -40 C   5 (5, 5)       99.25 to 99.30     16.71   667 fF     713 uA    27 s
ff_cold        105 C   5 (5, 5)       99.12 to 99.17     16.67   666 fF     713 uA    25 s
=============  ======  =============  =================  ======  =========  ========  =====

The termination holds within 1.7% of 100 ohm in every run. The mismatch samples show the
swapped pass at work: the two passes land up to three codes apart, either way, and their mean
is 15 in every sample. The worst return loss falls at 1.28 GHz in every run, and is least at
ff_cold, where the code is low and most trim legs are off and load the pads. With the first
front end (commit 7e5f038, schematic) ff_cold calibrated to code 9 with about 1 pF per side on
the pad node and 13.9 dB of return loss; the load work that mended it is in
``doc/frontend.rst`` and ``doc/failures/termination.rst``. The 11 runs of CI take about
4.4 CPU minutes together, 39 s at the most, with eight runs on the machine at once.

Calibration for the lane
------------------------

``calibrate(corner, folder)`` in the same module runs the calibration alone and returns
``trim``, ``direct``, ``swapped``, ``cal_fail``, ``decisions``, ``cal_en_us``, ``on_ua``,
``off_ua`` and ``rref_ohm``. It takes 10 to 25 CPU seconds.
The corner may be the lane bench's own (``dir``, ``header``, ``netlist``, ``vdd``, ``iref_scale``),
and rref_tol then comes from ``SIGNOFF_RREF_TOL``. Its netlist must hold ``term_cal`` and
``bias``.

Tests
-----

``tests/test_termination.py`` checks the measurements on known answers: 100 ohm and 400 fF per
side across the pads against the return loss computed by hand, an rppd network against a dc run
of it alone, the decision reader on a written ``cal_out`` waveform, the worst picked in both
orders, and garbled or missing inputs and an ngspice error, which must fail. The calibration
loop runs on a stand-in comparator (``tests/cases/term_cal_standin.spice``, the front end's legs
at a tenth of their size with an ideal current and 20 mV of input offset), where the direct and
swapped passes must land six or more codes apart at the codes that its dc run predicts, and
their mean must be the trim left in the logic. The tests that run ngspice or Icarus fail
without them.
