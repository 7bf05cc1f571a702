.. ---------------------------------------------------------------------------
.. strike_upsets.rst        Strikes that flip the 13T cell
.. ---------------------------------------------------------------------------

Strikes that flip the 13T cell
==============================

1 Design
--------

Q of the 13T cell is driven by two inverters, P3 and N3 from QB1 and P4 and
N4 from QB2. QB1 and QB2 are driven by P1, P2 from A and N1, N2 from B. A
and B are weak feedback nodes, fed from Q through P5 and N5 under QB2, and
both are written through N6 and N7 from the one write bitline. In a stored 0
the node A is floating, and in a stored 1 the node B is floating. While the
macro is idle the write bitline floats as well, so the floating nodes follow
their column's data (Standby level of the write bitlines, section 2).

The strike bench injects 50 fC (10 ps rise, 100 ps fall) at QB1, QB2, A or
B, of either polarity, into a cell holding either value. Each case starts
from two preconditions: just written (the write wordline high on a
full-swing write bitline, solved as an operating point) and in service (both
bitlines at the rail that the other 15 cells of the column pull them to in
the worst case). The cell is judged 5 us after the strike. The two rows that
the bench serves are listed in the table below.

===================  ====================================  ===========
Row                  Figure                                Limit
===================  ====================================  ===========
strike_upsets        strike.upsets, Q flipped at the end   0 flips
strike_recovery      strike.recovery_ns, slowest node      20 ns
===================  ====================================  ===========

A node that is still more than 10% of VDD away from its level at the end of
the window is printed with the window length, 5000 ns.

2 Failure
---------

At commit 5385f14 the bench flips Q in 9 of its 32 cases at typical,
slow_cold and sf_cold (``signoff sim signoff/illum.toml strike --corner
CORNER``, schematic). The same 9 cases flip at each of the three corners,
and they are listed in the table below.

=========  ========  =======  ==================
Node       Strike    Stored   Precondition
=========  ========  =======  ==================
QB1        +50 fC    1        service
QB2        +50 fC    1        written, service
A          -50 fC    1        written, service
B          +50 fC    0        written, service
B          -50 fC    1        written, service
=========  ========  =======  ==================

The recovery row is missed by every run at the window length. At typical,
15 of the 32 struck nodes return within 20 ns, and at slow_cold only 10 do.

3 Cause
-------

The waveforms behind this section come from the same deck rerun over its
first 200 ns with the cell nodes saved (typical, commit 5385f14, schematic).
The flip counts of that shorter run equal those of the full window.

Two facts account for most cases. First, a 50 fC strike overwhelms every
device of the cell for about 100 ps. A positive strike drives QB1 or QB2 to
about 2.2 V, and the inverter it feeds pulls Q to below 0.1 V within 100 ps,
whatever the ratio of the Q drivers. Second, B of a stored 1 in service rests
near 0.1 V, because the write bitline of a lone 1 among zeros floats near
ground and N7 leaks B down to it. N1 and N2 are then off, and in a stored 1
nothing drives QB1 or QB2 in either direction.

+QB1 of a stored 1 in service
  QB1 stays at VDD after the strike because N1 is off. N3 holds Q low, P5
  carries A down with Q, and P2 raises QB2. Holding Q against N3 at full
  drive needs a P4 several times stronger than N3. The size that held this
  case in an earlier trial on the first cut (1.2/0.13 um, with P5 at
  0.6/0.13 um) leaks about 20 nA in a stored 0 at fast_hot.

+QB2 of a stored 1
  N4 pulls Q down, and the struck QB2 turns N5 fully on, so B is emptied
  into Q within 200 ps (from 1.07 V in the written case). N2 then cannot
  pull QB2 back, and QB2 is still at 1.8 V after 200 ns.

-A and -B of a stored 1
  The struck node is clamped near -0.95 V by the junction of its access
  device. That device turns on with its source below ground and pulls the
  floating write bitline to about -0.65 V, and through the other access
  device the other node follows it. B falls below ground within 200 ps even
  in the written case, so N1 and N2 cannot resist P1 and P2, whose gate A is
  below ground. QB1 and QB2 rise, QB2 turns P5 off, and A, which shares its
  charge with the bitline, is still at -0.26 V after 10 ns.

+B of a stored 0
  No junction clamps B above VDD, so the strike lifts it to about 14 V. N1
  and N2 pull both QB nodes near ground within 50 ps, and as QB2 falls N5
  turns off, which removes the only path that could drain B. B is still at
  2.6 V after 200 ns. P1 and P2 could hold QB only if they beat N1 and N2 at
  full drive, which would stop the write of 1.

The recovery row fails for a further reason. A of a stored 0 and B of a
stored 1 are floating by design, so a strike that moves them away from their
level is undone only by leakage, which takes longer than the window at every
corner. In service, a stored 1 also leaves QB1 and QB2 floating, so a
negative strike on either never recovers.

4 Attempts
----------

Three attempts were committed and run in turn, each on a different lever.
Attempts 2 and 3 add to the one before.

Attempt 1, the length of P1
  P1 and P2 leak in every stored 1 with A at VDD. P1 was made 0.35 um long,
  and P2 was left at 0.18 um, because a scratch run with both at 0.35 um
  over a 200 ns window flipped the -QB2 strikes of a stored 0 at slow_cold.
  Over the full window those two cells hold and recover after 885 ns
  (strike bench at slow_cold, commit cde864d), so the committed cell has
  both devices at 0.35 um.

Attempt 2, the length of N5
  N5 was made 8 um long. Its gate, about 1.2 um2 between QB2 and the channel
  from B to Q, couples a positive strike at QB2 onto B (2.8 V), and the long
  channel drains B into the falling Q slowly, so N2 pulls QB2 back. A 3 um N5
  was not enough in a scratch run at typical. The gate carries the whole
  supply in every stored 0, and an operating point of the device alone at
  fast_hot (scratch deck) draws 12.5 nA through the 8 um gate against
  1.54 nA through the 1 um gate.

Attempt 3, the ratio of the Q drivers
  P3 was made 0.6 um wide, so that Q climbs back against N4 while a struck
  QB2 is pulled down, and P4 was made 1 um long, so that Q stays low while
  P2 restores a QB2 struck below ground in a stored 0. A scratch run of the
  same two changes on attempt 1, without the long N5, still flipped all 9
  cases at typical and slow_cold, so the ratio helps only once B survives
  the strike.

The table gives the figures of each attempt and of the committed cell. The
strike figures are from ``signoff sim signoff/illum.toml strike --corner
CORNER``, the leakage from ``signoff sim signoff/illum.toml leakage --corner
fast_hot`` (worst of the five data patterns, with the cell terms over the
patterns), and the write figures from ``signoff sim signoff/illum.toml write
--corner CORNER``, all on the schematic at the commit named.

==========================  ===========  ===========  ===========  ===========  ===========
Figure                      Cell as was  Attempt 1    Attempt 2    Attempt 3    Committed
==========================  ===========  ===========  ===========  ===========  ===========
Commit                      5385f14      076f669      c7de6d0      9f04f93      cde864d
P1 (W/L, um)                0.15/0.18    0.15/0.35    0.15/0.35    0.15/0.35    0.15/0.35
P2 (W/L, um)                0.15/0.18    0.15/0.18    0.15/0.18    0.15/0.18    0.15/0.35
N5 (W/L, um)                0.15/1.0     0.15/1.0     0.15/8.0     0.15/8.0     0.15/1.0
P3 (W/L, um)                0.3/0.5      0.3/0.5      0.3/0.5      0.6/0.5      0.3/0.5
P4 (W/L, um)                0.3/0.5      0.3/0.5      0.3/0.5      0.3/1.0      0.3/0.5
Flips, typical              9            9            7            7            9
Flips, slow_cold            9            9            8            7            9
Flips, sf_cold              9            9            7            7            9
Within 20 ns, typical       15 of 32     15 of 32     16 of 32     16 of 32     15 of 32
Slowest recovery (ns)       5000         5000         5000         5000         5000
Leakage per bit (nA)        10.30        9.72         20.46        20.58        9.54
Worst pattern               one 0        alternating  all 0        all 0        one 1
Stored 0, cell (nA)         7.38-7.39    7.38-7.41    18.04-18.43  18.10-18.55  7.39-7.42
Stored 1, cell (nA)         8.28-11.66   7.19-10.42   7.19-10.61   7.34-10.79   6.09-9.20
Write of 1, slow_cold (ns)  5.73         5.73         6.06         5.94         5.56
Write of 1, sf_cold (ns)    3.82         3.69         4.33         4.25         3.66
Write of 0, slow_cold (ns)  1.04         1.13         1.15         1.32         1.15
Rail peak, slow_cold (V)    1.470        1.470        1.469        1.469        1.471
Rail peak, sf_cold (V)      1.464        1.464        1.463        1.463        1.465
Release errors              0            0            0            0            0
==========================  ===========  ===========  ===========  ===========  ===========

Attempts 2 and 3 remove the +QB2 flips of a stored 1. Attempt 2 holds the
written case at every corner run and the service case at typical and
sf_cold, and attempt 3 holds both at all three corners. The other seven
cases flip in every attempt.

5 Result
--------

The cell chosen from the attempts is attempt 1 with P2 at 0.35 um as well
(commit cde864d). It flips the same cases as the cell it replaces at every
corner, and it brought the leakage row under its limit at 9.54 nA per bit.
The 8 um N5 of attempts 2 and 3 removes two flips but more than doubles the
leakage of a stored 0, so it is not taken. The table gives the remaining
runs of that cell at commit cde864d (schematic).

====================  ==================================================
Run                   Result
====================  ==================================================
strike, fast_hot      9 flips, the same cases
strike, slow_hot      9 flips, the same cases
write, slow_hot       4.44 ns (write of 1), rail 1.469 V, 0 release errors
write, fast_hot       0.86 ns (write of 1), rail 1.565 V, 0 release errors
macro, typical        0 errors in 94 checks (also 0 at 0.8 V)
macro, sf_cold        0 errors in 94 checks (also 0 at 0.8 V)
====================  ==================================================

The drawn cell holds P1 and P2 at most 0.27 um long at its 7.76 by 3.60 um
pitch, so the committed cell has both at 0.27 um (commit e505d59, on the
periphery with the read-wordline header and the leaner replica). The table
gives its runs (``signoff sim signoff/illum.toml BENCH --corner CORNER``,
schematic cells; the write bench holds the extracted slice).

====================  ==================================================
Run                   Result
====================  ==================================================
strike, typical       9 flips, the same cases
strike, slow_cold     9 flips, the same cases
leakage, fast_hot     9.29 nA per bit (one 1 among fifteen 0s); stored 0
                      7.38 to 7.41 nA, stored 1 6.69 to 10.22 nA
write, slow_cold      5.70 ns (write of 1), rail 1.469 V, 0 release errors
write, sf_cold        3.63 ns (write of 1), rail 1.463 V, 0 release errors
====================  ==================================================

Both strike rows stay pending. Five of the nine flips come from the floating
write bitline (-A and -B of a stored 1) and from the floating B of a stored 1
in service (+QB1). The two +B flips of a stored 0 are held by no size that
still writes a 1, and the two +QB2 flips of a stored 1 are held only at the
gate leakage of attempt 2.

6 Kick held to the end of the write
-----------------------------------

Holding the bootstrap until the write wordline has fallen, so that B of a
just-written 1 is left higher, was considered and not built. At slow_cold
the write bench (commit 5385f14, rerun with its nodes saved) shows B at 0.88
V while the wordline is high, a level that the bitline at VDD bounds, and at
0.62 V after the wordline falls. The loss comes through the gate of N7 as
the wordline falls, and a longer kick would not reduce it, because the
wordline would fall from the same boosted level. The written precondition of
the bench already holds B at 1.07 V at typical and 0.71 V at slow_cold, and
the written cases of a stored 1 still flip there, because in each of them B
is discharged within 200 ps of the strike. A scratch run of the bench on the
committed cell, with the written precondition solved at a wordline of VDD +
0.6 V so that B of a written 1 starts at VDD, flipped the same 9 cases at
typical and at slow_cold. No end state of B left by the write removes a flip
at those corners, so the preconditions of the bench are unchanged.
