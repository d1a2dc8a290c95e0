Measurement and ngspice reader failures
=======================================

Phantom figure from a merged log
--------------------------------

We first read ngspice's stdout and stderr through one pipe. On the CTLE deck
at tt this printed a figure ``OM = 27`` that no bench asked for: a stderr note
on gmin stepping had landed in the middle of the stdout line ``Doing analysis
at TEMP = 27.000000 and TNOM = 27.000000``, because ngspice buffers stdout into
a pipe in blocks and writes stderr at once. A figure line can be cut the same
way. ``spice.run`` now captures the two streams apart and returns stdout
followed by stderr.

Void runs that exit with status 0
---------------------------------

ngspice 45 in batch mode exits with status 0 when a command in the control
section fails. A ``wrdata`` of a vector that does not exist writes no file and
leaves only ``Error: no such vector`` in the log, so a file from an earlier run
would have been read as this run's. ``spice.run`` now removes the outputs it
is told about before the run, requires them afterwards, and treats every
``Error`` line as fatal. A failed ``meas`` voids the run too, unless the
measure is listed in ``may_fail``.

Bits compared at the best cyclic shift
--------------------------------------

The lane first compared 127 received bits, starting at a fixed word, with every cyclic shift of
the pattern and kept the best. Any window of a periodic stream matches some shift, so the count
could not say which sent bits it had judged, and the window could hold bits whose history was
the bench's start-up rather than the pattern. ``measure.stream_errors`` now takes the index of
the first received bit and counts errors over a given window of sent bits only. A bit of the
window that was never received or was undecided counts as an error, and bits outside it are not
looked at. The lane finds that index from the run itself (``lane.compare_words``).
