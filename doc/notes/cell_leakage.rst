.. ---------------------------------------------------------------------------
.. cell_leakage.rst         Standby leakage of the 13T cell at fast_hot
.. ---------------------------------------------------------------------------

Standby leakage of the 13T cell at fast_hot
===========================================

1 Failure
---------

The leakage bench at fast_hot prints 13.7 nA per bit against the 10 nA
limit (``signoff sim leakage fast_hot``, schematic). A cell storing 0 draws
11.7 nA and a cell storing 1 draws 8.3 nA, and the periphery adds 525 nA over
256 bits, or 2.05 nA. The table lists the largest currents of the cell.

=======  =============  ====================================
Device   Current (nA)   Bias
=======  =============  ====================================
N1, N2   2.21 each      stored 0, QB at VDD, gate B at 0 V
N8       2.21           stored 0, RBL precharged, Q at 0 V
N7       2.05           stored 0, WBL at VDD, B at 0 V
N3, N4   2.21 each      stored 1, Q at VDD, gate QB at 0 V
P1, P2   1.80 each      stored 1, gate A at VDD
P3, P4   0.65 each      stored 0
=======  =============  ====================================

2 Cause
-------

A stored 0 has four NMOS with the whole supply across them, and at fast_hot
the least leaky NMOS of this PDK (minimum length) leaks 2.06 nA for
W = 0.3 um, with narrow devices leaking more per micrometre. The budget of
the plan assumed about 1 nA per off device. Every longer NMOS leaks more
(threshold_sweep.rst).

3 Attempts
----------

Each attempt changed a scratch copy of the cell and ran the leakage bench at
fast_hot (schematic). The table gives the results.

=======  =========================================  ========  ========  =========
Attempt  Change                                     Stored 0  Stored 1  Per bit
=======  =========================================  ========  ========  =========
0        cell as committed                          11.66     8.29      13.72
1        P3, P4 at 1 um                             11.07     8.42      13.12
2        attempt 1 and N7 at W = 0.15 um            11.22     8.41      13.28
3        attempt 2 and P1, P2 at 0.35 um            11.23     6.23      13.29
=======  =========================================  ========  ========  =========

No sizing of the fixed devices brings the stored 0 below 10 nA, because its
four NMOS are already at minimum width and the least leaky length. The row
can only be met by changing the bias of the bitlines in standby (letting
RBL and WBL float or sit lower while the macro is idle), which removes the
N8 and N7 currents. That is a change of the architecture, which needs its
own review, so the row stays pending with its best figure of 13.1 nA.
