.. ---------------------------------------------------------------------------
.. retention.rst            Retention of a held 1 under mismatch
.. ---------------------------------------------------------------------------

Retention of a held 1 under mismatch
====================================

1 Failure
---------

A stored 1 in a drawn cell was lost at slow_hot with its write bitline at
0 V, the level that writes of 0 into other words of the column leave. No
bench held a value for longer than a few cycles, and none did so on a drawn
cell under mismatch.

The retention bench (``benches/retention.sp``, row ``retention``) now holds
16 drawn cells of each value, in four copies of the extracted slice, for
1 s at slow_cold and slow_hot over 30 fixed-seed samples. Each cell is
written through its own access devices, and then a stored 1 sees both
bitlines at 0 V and a stored 0 both at VDD. A cell has lost its value when
Q is outside 10% of its rail at the end. On the cell with N1 and N2 at
0.15 um, 2 of the 480 held 1s at slow_hot were lost (samples 11 and 21),
and none at slow_cold.

2 Cause
-------

In a held 1, B drains through N7 to about 0.1 V at 125 C, so N1 and N2
hold QB1 and QB2 low only by subthreshold current against the off-current
of P1 and P2, whose gates are at VDD. At slow_hot N1 at 0.1 V of gate drive
carries about 50 pA against 31 pA in P1. N1 is the smallest device of the
cell, with a threshold spread of about 28 mV, and in the lost samples QB1
rose to 0.25 V with B still at 0.11 V before Q fell. B reaching 0 V is the
result of the flip, as N5 then ties B to the falling Q.

At -40 C the off-currents fall to femtoamperes, and QB of a held 1 is
lifted by the gate current of P3, P4 and P5 as well. QB1 or QB2 of a held
1 settles at 0.15 V in the nominal cell and up to 0.45 V over mismatch,
while both Q drivers still hold Q.

In this PDK a 0.15 um NMOS at minimum length leaks more at fast_hot than a
wider one (2.21 nA at 0.15 um, 1.71 nA at 0.2 um and 2.06 nA at 0.3 um), so
a wider N1 and N2 costs no standby current.

3 Attempts
----------

Each attempt changed the device sizes in a scratch copy of the extracted
slice and ran the retention bench over the 30 samples at both corners. The
write bench ran at its three tightest points (slow_hot 0.9 and 1.25 V,
slow_cold 1.15 V) on the same copies. The table gives the results.

========================================  =========  =========  ==============================
Change                                    Lost at    Lost at    Write of 1
                                          slow_hot   slow_cold
========================================  =========  =========  ==============================
none                                      2          0          met
P5 at 0.3/0.13 um                         3          0          not run
N5 at 0.3/1.0 um, P5 at 0.3/0.13 um,      0          0          misses at slow_cold 1.15 V and
P3 and P4 at 0.15/0.35 um                                       slow_hot 1.25 V
N5 at 0.3/2.0 um, P5 at 0.3/0.13 um,      0          0          misses at slow_hot 1.25 V, and
P3 and P4 at 0.15/0.25 um                                       8.40 um wide against the pitch
P1 and P2 at 0.5 um long, P5 at 0.3/0.13  3          0 (28)     not run
um, P3 and P4 at 0.15/0.5 um
N1 and N2 at 0.2 um wide, with the P5,    2          0 (29)     not run
P3 and P4 sizes above
N1 and N2 at 0.3 um wide                  0          0          met, 7.21 ns at slow_hot 0.9 V
========================================  =========  =========  ==============================

Where a count of runs is given, the other runs stopped on a time step too
small, before the bench start of section 6 was settled. A wider N5 holds B
higher, but N5 fights N7 in a write of 1 and the write
misses where the kick is withheld. P5 at 0.3/0.13 um lowers A of a held 0
and holds QB of a held 0 higher, but does nothing for the held 1.

4 Fix
-----

N1 and N2 are 0.3 um wide, which halves their threshold spread and adds a
fifth to their subthreshold current at slow_hot. The N row of the drawn
cell is already 0.3 um tall for N6 and N7, so the pitch is unchanged, and
the slice is clean in DRC and LVS.

5 Results
---------

The table gives the figures of the drawn slice after the fix (run H in the
README), each over 30 samples.

========================================  ============  ============
Figure                                    slow_cold     slow_hot
========================================  ============  ============
Held values lost (of 960)                 0             0
Highest QB of a held 1                    344 mV        147 mV
Lowest QB of a held 0                     721 mV        687 mV
Lowest B of a held 1                      156 mV        73 mV
Highest A of a held 0                     696 mV        832 mV
========================================  ============  ============

The write of 1 is faster (7.21 ns at slow_hot, 0.9 V, against 7.46 ns),
the write bench misses none of its 40 points, the column bench keeps a
sense margin of at least 402 mV over its 60 samples, and the leakage row
falls from 9.80 to 9.62 nA per bit at fast_hot.

6 Bench start
-------------

The bench first started every cell from an operating point with ``.ic``.
At -40 C with mismatch ngspice found no operating point, because the
stacked nodes of the idle periphery carry almost no current, and its
transient fallback left A and B near 60 mV in every sample, which a
nominal run does not do. The bench therefore starts with a 5 ns power-up,
writes the cells with the write wordline at 1.5 V, keeps the sense stage
and its latch enabled on the forced read bitline, and runs with a current
tolerance of 1 fA. With these, every sample at both corners completes.

The critical-charge command solves its bare cells at an operating point
selected by nodesets. With the wider N1 and N2, that point at slow_cold
took more than the default 100 iterations, and the gmin stepping that
ngspice fell back on settled the stored 1 in its other state, so the
stretch row was not measured there (clean-clone CI of commit 303e595).
Its deck now allows 1000 iterations, and the ratio at slow_cold is 20.1
(``signoff sim signoff/illum.toml qcrit --corner slow_cold``).
