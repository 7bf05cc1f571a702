.. ---------------------------------------------------------------------------
.. floating_levels.rst      In-service levels of the floating cell nodes
.. ---------------------------------------------------------------------------

In-service levels of the floating cell nodes
============================================

1 Failure
---------

The plan expected A of a stored 0 to settle near 0.4 to 0.5 V, and B of a
stored 1 to stay high except where column writes of 0 drain it. The benches
show otherwise. The table gives the settled levels on the schematic.

================================  ========  ========  ===============================
Node                              typical   fast_hot  Run
================================  ========  ========  ===============================
A of a stored 0, standby          0.86 V    1.12 V    leakage bench, 1 s transient
B of a stored 1, standby          0.25 V    0.39 V    leakage bench, 1 s transient
A of a stored 0, operating point  0.858 V             strike bench, service precondition
B of a stored 1, WBL held low     0.115 V             strike bench, service precondition
================================  ========  ========  ===============================

2 Cause
-------

A of a stored 0 sits between N6, whose drain is on the write bitline at VDD,
and P5, whose drain is on Q at 0 V. Both are off, and the minimum-length N6
leaks far more than the 1 um P5, so A floats up to within a few hundred
millivolts of VDD and P1 and P2 are nearly off. B of a stored 1 sits between
N5 and N7, both with a negative gate drive, and the gate and junction
leakage of N1 and N2 pull it down. Under writes of 0 to other rows, N7 then
sees its source at 0 V and drains B to about 0.1 V, which turns N1 and N2 off.

3 Fix
-----

No device is added, because the cell is fixed. The strike bench solves both
levels at each corner as operating points of a bare cell and strikes from
them (the service precondition), so every strike case sees them. The column,
keeper and read benches still start a stored 0 with A at 0.4 V, which the
first cycles move toward its balance only slowly. What the levels do to the
strike figures is in strike_upsets.rst.
