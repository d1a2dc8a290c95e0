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

Schematic (xschem netlists of ``term_cal``, ``frontend``, ``ctle``, ``pad_esd`` and ``bias`` with
estimated wires, the front end as of commit 7e5f038), from
``signoff sim signoff/lane.toml termination --corner CORNER -j 2``, with ``--samples 0`` at ss_hot
and ff_cold. The mismatch samples run at tt and 27 C.

=============  ======  =============  =================  ======  =========  ========  =====
Corner         Temp    trim (passes)  rdiff_ohm          rl_db   pad_node   cal_on    CPU
=============  ======  =============  =================  ======  =========  ========  =====
tt             -40 C   16 (16, 16)    99.92 to 100.33    15.41   856 fF     540 uA    26 s
tt             105 C   16 (16, 16)    100.17 to 100.42   15.57   838 fF     546 uA    23 s
tt sample 1    27 C    17 (18, 15)    99.10 to 99.41     15.63   831 fF     542 uA    21 s
tt sample 2    27 C    17 (15, 18)    99.64 to 99.95     15.67   823 fF     554 uA    22 s
tt sample 3    27 C    16 (15, 17)    100.65 to 100.94   15.54   844 fF     554 uA    20 s
tt sample 4    27 C    16 (16, 16)    100.86 to 101.16   15.55   844 fF     550 uA    21 s
tt sample 5    27 C    17 (17, 16)    99.35 to 99.65     15.62   833 fF     543 uA    20 s
ss_hot         -40 C   24 (24, 24)    99.26 to 101.21    16.99   712 fF     480 uA    31 s
ss_hot         105 C   23 (23, 23)    100.86 to 101.57   17.02   713 fF     489 uA    18 s
ff_cold        -40 C   9 (9, 9)       99.43 to 99.57     13.93   1019 fF    602 uA    23 s
ff_cold        105 C   9 (9, 9)       99.48 to 99.58     14.00   1006 fF    602 uA    21 s
=============  ======  =============  =================  ======  =========  ========  =====

The termination holds within 1.6% of 100 ohm in every run. The mismatch samples show the
swapped pass at work: the two passes land up to three codes apart, either way, and their mean
is 16 or 17 in every sample. cal_off_na is 0.3 to 152 nA, highest at ff_cold and 105 C.
The worst return loss falls at 1.28 GHz in every run. At ff_cold the code is low, so most trim
legs are off and their gates load the pads. The pad node then carries about 1 pF per side
against the 750 fF budget, and the return loss misses 15 dB (``doc/failures/termination.rst``).
The 11 runs of CI take about 4.1 CPU minutes together, 31 s at the most.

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
