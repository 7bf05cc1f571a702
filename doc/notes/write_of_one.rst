.. ---------------------------------------------------------------------------
.. write_of_one.rst         Write of 1 at the 0.9 V cold corners
.. ---------------------------------------------------------------------------

Write of 1 at the 0.9 V cold corners
====================================

1 Failure
---------

The write bench writes 1 over 0 into the far cell of word 15. At typical the
write takes 3.69 ns with B peaking at 0.78 V. At slow_cold the cell never
writes within the 15 ns window and B peaks at 0.27 V (``signoff sim write
slow_cold``, schematic), and sf_cold behaves the same way.

2 Cause
-------

N7 passes the 1 to B as a source follower, so B can reach at most VDD less
the NMOS threshold with body effect, 0.565 V at slow_cold for the minimum
length, which leaves about 0.34 V. N5 pulls B back toward Q for the whole
write, so B stops near 0.27 V, well below the 0.52 V threshold of N1 and N2.
The NMOS threshold of this PDK falls with length, so longer devices raise B
and lower the threshold that it must pass, but they leak up to nine times
more at fast_hot (threshold_sweep.rst).

3 Attempts
----------

Each attempt changed a scratch copy of the cell and ran the write bench at
slow_cold (schematic). The table gives the results.

=======  ===========================================  ==========  ==========
Attempt  Change                                       Peak B (V)  Write of 1
=======  ===========================================  ==========  ==========
0        cell as committed                            0.272       never
1        N5 at 2 um                                   0.317       never
2        N6 and N7 at 0.5 um                          0.356       never
3        attempt 2 and N1, N2 at 0.5 um               0.376       never
4        attempt 3 and N5 at 2 um                     0.499       7.15 ns
=======  ===========================================  ==========  ==========

Attempt 4 meets the write row at slow_cold but raises the leakage per bit at
fast_hot from 13.7 nA to 66.2 nA (leakage bench on the same scratch cell), so
it is not taken. It also flips Q in 7 of the 32 strike cases at typical
against 6. Sizing alone cannot meet both rows, so the plan's fallback, a
bootstrap of the write wordline, was taken.

4 Bootstrap
-----------

A first check held the source of the write-wordline drivers at a fixed
VDD + 0.4 V from the bench. The write of 1 then took 1.94 ns at slow_cold,
5.51 ns at sf_cold and 1.58 ns at slow_hot, while VDD + 0.25 V still failed.

The block ``illum_wwl_boost`` now feeds the 16 driver PMOS of the write
decoder from a rail that a MIM capacitor kicks above VDD. The first cut
kicked two stages after CK, while the selected wordline was still rising,
so the wordline's own charge came out of the boost and the rail rose by
only 0.13 V. The kick now waits for the clock buffer's dummy write
wordline. The table gives the write bench with the committed cell
(``signoff sim write``, schematic).

=========  ==========  ==========  ==========  ============
Corner     Write of 1  Write of 0  Peak B (V)  Rail peak (V)
=========  ==========  ==========  ==========  ============
slow_cold  3.80 ns     0.90 ns     0.81        1.39
slow_hot   4.11 ns     0.95 ns     0.83        1.32
sf_cold    never       0.70 ns     0.60        1.35
typical    1.49 ns     0.37 ns     1.16        1.72
fast_hot   0.74 ns     0.30 ns     1.30        1.79
=========  ==========  ==========  ==========  ============

Two items stay open. At sf_cold the fast PMOS P1 and P2 still hold QB
against the slow N1 and N2 with B at 0.60 V, so the corner function row
misses there. The rail reaches 1.79 V at fast_hot, 0.47 V above the supply,
because the boost scales with VDD and the restore device bleeds it too
slowly to act as a clamp. The gate stress of the driver PMOS and of N6 and
N7 against the rating of the ``sg13_lv`` devices has not been checked, and a
clamp that holds the rail at an absolute level is not built yet.
