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
against 6. Sizing alone cannot meet both rows, so the write of 1 needs
the bootstrap of the write wordline that the plan keeps as its fallback. The
bootstrap is not built yet and stands in the pending list. The write time,
the corner function and the mismatch rows stay pending until then.
