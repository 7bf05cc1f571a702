.. ---------------------------------------------------------------------------
.. strike_upsets.rst        Strikes that flip the 13T cell
.. ---------------------------------------------------------------------------

Strikes that flip the 13T cell
==============================

1 Failure
---------

The strike bench at typical (``signoff sim strike typical``, schematic)
flips Q in 6 of its 32 struck cells. The table lists them.

=========  ========  =======  ==================  =======================
Node       Strike    Stored   Precondition        Recovery
=========  ========  =======  ==================  =======================
QB1        +50 fC    1        service             never (5000 ns window)
QB2        +50 fC    1        written, service    never
A          -50 fC    1        service             never
B          +50 fC    0        written, service    never
=========  ========  =======  ==================  =======================

Strikes at A of a stored 0 and at B of a stored 1, toward the far rail, hold
Q but leave the node away from its level for the whole window, so the
recovery row is missed as well (DR-1).

2 Cause
-------

- +QB2 of a stored 1: QB2 turns N4 on against P3, and the minimum-length N4
  is about five times stronger than the 0.5 um P3, so Q falls. QB2 also turns
  N5 on, which pulls B down to the falling Q, so N2 cannot restore QB2.
- +QB1 and -A of a stored 1 in service: B is drained to about 0.1 V by the
  write bitline, so N1 and N2 are off and nothing restores a QB that rises.
  A lowered A turns P1 and P2 on and raises both QB nodes.
- +B of a stored 0: for the 400 ps in which the strike current exceeds what
  N5 can sink, B is at VDD and N1 and N2 pull QB1 and QB2 down. At full gate
  drive the minimum NMOS beats the narrow P1 and P2, which are narrow so that
  N1 wins the write of 1.

The last case sets the limit. Any P1 and P2 strong enough to hold QB against
N1 at full drive is also strong enough to stop the write of 1, which already
stalls at the slow corners.

3 Attempts
----------

Each attempt changed a scratch copy of the cell and ran the strike bench at
typical (schematic). The table gives the result of each.

=======  ============================================  =====  ===============================
Attempt  Change                                        Flips  Cases flipped
=======  ============================================  =====  ===============================
0        cell as committed                             6      as in section 1
1        P3, P4 at 0.60/0.25 um (balanced Q drivers)   5      +QB2 of a stored 1 now holds;
                                                              -QB1 of a stored 0 in service
                                                              now flips
2        attempt 1 and N5 at 0.5 um                    5      as attempt 1
3        attempt 2 and P5 at 0.5 um                    5      as attempt 1
4        attempt 1 and P1, P2 at 0.45/0.13 um          6      -A of a stored 1 just written
                                                              now flips as well
=======  ============================================  =====  ===============================

No sizing of the fixed 13 devices removed the +B flip of a stored 0 without
giving up the write of 1, and the rows stay pending with their best figure of
5 flips. The committed cell is unchanged, because attempt 1 trades one flip
for another and raises the stored-0 leakage.
