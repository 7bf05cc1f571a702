.. ---------------------------------------------------------------------------
.. sparse_solver.rst        Macro runs timing out at slow_cold
.. ---------------------------------------------------------------------------

Macro runs timing out at slow_cold
==================================

1 Failure
---------

In the whole sign-off run of commit bd24136, the macro bench at slow_cold and
at slow_cold 0.8 V had not finished after 30 minutes, and both rows that use
it gave no value. The same bench took about 5 CPU-minutes at typical.

2 Cause
-------

The first 25 ns of the slow_cold run took 80 s for only 144 time points.
ngspice's rusage showed 63 s in matrix factoring, with 119834 fill-in
entries against 25072 original ones. At -40 C most conductances are tiny,
so the default sparse solver pivots badly and refactors a dense matrix at
every iteration.

3 Fix
-----

Every run now uses KLU (``klu`` in the ``[spice]`` options of the
configuration). The same 25 ns then took 4.5 s with 1870 fill-in entries,
and a whole macro run at slow_cold takes 414 s of CPU time. KLU breaks
``.noise``, which no bench here uses.
