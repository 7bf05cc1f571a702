.. ---------------------------------------------------------------------------
.. bench_start_states.rst   Starting states of the stored-data benches
.. ---------------------------------------------------------------------------

Starting states of the stored-data benches
==========================================

1 Failure
---------

The read, write, energy, column and keeper benches load their stored data
as initial conditions and start without an operating point. Until commit
e99282a a stored 0 started with A at 0.4 V and a stored 1 with B at 0.7 x
VDD. In the write bench at slow_cold of that commit (rerun with the cell
nodes saved, schematic), the far cell that is written with 1 sat at
QB2 = 0.53 V and QB1 = 0.87 V before its write, so it was not a held 0, and
the write of 1 took 3.61 ns with B reaching 0.81 V.

With the cell started at its standby level (QB1 = QB2 = VDD, A low), QB2
stays at 0.90 V before the write, and on the same bootstrap (rail peak
1.39 V) the write of 1 did not complete at slow_cold: B reached 0.56 V and
QB1 fell from 0.95 V to 0.53 V over the cycle (write bench, slow_cold,
commit 2953ae2, schematic). A bench-held rail showed the level that the
write needs at slow_cold: 1.35 V wrote in 7.4 ns, 1.40 V in 2.9 ns and
1.45 V in 1.7 ns (scratch copies of that deck with VB held by a source).

2 Fix
-----

Every deck now takes its cell states from one helper in benches/stimulus.py,
which starts a stored 0 with A at 0.25 V and a stored 1 with B at 0.14 V,
the levels that the leakage bench finds at typical over its data patterns
with the write bitlines floating. The bootstrap was then rebuilt to hold
the rail near 1.46 V through the write at 0.9 V (note on the bound on the
bootstrapped write-wordline rail).
