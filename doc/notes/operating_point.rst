.. ---------------------------------------------------------------------------
.. operating_point.rst      Macro operating point at slow_cold
.. ---------------------------------------------------------------------------

Macro operating point at slow_cold
==================================

1 Failure
---------

The write bench at slow_cold took 725 s of CPU time against 68 s at typical.
ngspice failed gmin and source stepping on the whole macro with its cells
loaded by ``.ic``, then fell back on a transient operating point, which took
most of the run.

2 Cause
-------

At -40 C the off-currents are in the femtoampere range, so most nodes of the
macro are set by conductances near gmin, and the Newton iteration for the
operating point converges poorly.

3 Fix
-----

The decks that load stored data (read, write, energy and column) start the
transient with ``uic``. The stored cells start from their ``.ic`` levels, the
periphery starts at 0 V, and the 10 ns before the first clock edge and the
first idle cycle settle it. The same write bench at slow_cold then took 79 s.
The macro bench starts from a supply ramp and needs no operating point.
