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

5 Drawn cell over the supply range
----------------------------------

5.1 Failure
~~~~~~~~~~~

Until commit 3abaa37 every write bench wrote word 15, a schematic cell.
The write bench then moved to word 0, a drawn cell of the extracted slice,
and ran at the stated cycle of each supply (row write_supply). On the
circuit of that commit 4 of its 40 runs missed. At slow_cold the write of 1 did
not complete before its wordline fell at 1.05 V (7 ns high phase) and at
1.15 V (5 ns), and it took 9.27 ns at 1.0 V and 4.67 ns at 1.2 V, within
0.4 ns of the wordline's fall. At typical and slow_hot it failed at
1.25 V. The write-time row read 8.04 ns at slow_hot and 0.9 V.

5.2 Cause
~~~~~~~~~

Three causes were found on the waveforms of that run.

* Above about 1.0 V at slow_cold the kick is slope-limited. At 1.15 V the
  write wordline is at VDD 2 ns after the rising edge, the kick starts
  0.7 ns later, and the rail reaches 1.57 V only after the falling edge.
  At 125 C the slow kick serves 0.9 V as well.
* The drawn cell couples QB2 to the write wordline (0.53 fF) and to A
  (0.49 fF). The rising wordline lifted QB2 to 1.37 V at 1.15 V, so N5,
  whose gate is QB2, fought N7 harder and B stalled near 0.6 V. As QB2
  then falls, it pulls A down through the same coupling and turns P1 and
  P2 on against the write. B's own wire load, 0.84 fF to VSS, does not
  matter: halving it moved B's peak by 1 mV.
* Where VDD lies above the stop level (typical and slow_hot at 1.25 V),
  the stop comparator tripped before the kick started. The kick was then
  withheld with the restore device already off, and the rising wordline
  took its charge from the floating rail, which sagged to 1.16 V.

5.3 Attempts
~~~~~~~~~~~~

Each attempt changed a scratch copy of the run's extracted deck at
slow_cold. The table gives the write of 1 (Q within 10% of VDD) and the
write bench's rail peak at 1.32 V, with "never" for a write that does not
complete before the wordline falls.

=========================================  ===========  ===========  =========
Change                                     1.05 V,      1.15 V,      Rail at
                                           7 ns high    5 ns high    1.32 V
=========================================  ===========  ===========  =========
none                                       never        never        1.601
B's load to VSS halved                     never                     
QB2 to WWL coupling moved to VSS           never                     
QB2 to WWL and to A coupling to VSS        6.08 ns      4.47 ns      
Same couplings at 38% and 72%              never        never        
N5 at 2 um (no room in the pitch)          6.35 ns      never        
N7 at 0.45 um (no room in the pitch)       6.52 ns      never        
Slow-kick resistor 20 um instead of 28     6.09 ns      4.49 ns      1.640
Slow-kick resistor 17 um                                4.14 ns      1.662
Slow-kick resistor 14 um                   5.15 ns      3.81 ns      
=========================================  ===========  ===========  =========

With the rail held at VDD instead of sagging, the write at typical and
1.25 V took 4.17 ns. N5 and N7 cannot grow in the 7.76 um pitch. With the
wordline drop of section 5.4 and a 20 um resistor, the write at 1.15 V
left 0.32 ns between Q and the wordline's fall, and the 100-cycle ramp at
slow_cold reached 1.653 V at 1.32 V (build ramp2), so a 5 ns high phase at
1.15 V and the ceiling at 1.32 V could not both be met.

5.4 Fix
~~~~~~~

Three circuit changes were made, and the cycle table changed with them.

* The write wordline drops to its gate bar from the right of the cell,
  beside Q, instead of from the left across QB2. QB2's strap starts at the
  wordline track, so it runs beside A's for half the cell. The extracted
  couplings fell from 0.53 to 0.35 fF (QB2 to WWL) and from 0.49 to
  0.38 fF (QB2 to A).
* The slow-kick resistor is 24 um instead of 28 um.
* The stop comparator's output is sampled as the kick starts, and where it
  has already tripped, a device on the restore gate holds the restore on
  for the cycle, so the rail stays at VDD.
* The stated cycle is 20 ns up to 1.15 V and 14 ns above it, so the 10 ns
  step is gone.

5.5 Results
~~~~~~~~~~~

The write bench at the stated cycle of each supply (run D of the
datasheet, commit 835872f) gave the write of 1 into word 0 below, in ns,
with the time left between Q and the wordline's fall in brackets. No run
missed, and every read-back was correct.

======  ============  ============  ============  ============  ============
VDD     slow_cold     slow_hot      sf_cold       typical       fast_hot
(V)
======  ============  ============  ============  ============  ============
0.90    6.06 (3.60)   7.46 (1.93)   4.53 (4.97)   6.35 (3.08)   2.97 (6.42)
1.00    5.59 (4.05)   5.38 (4.07)   5.63 (3.97)   4.52 (5.00)   2.25 (7.17)
1.05    6.40 (3.26)   4.65 (4.82)   4.64 (5.00)   3.89 (5.67)   2.00 (7.45)
1.10    5.63 (4.05)   4.07 (5.44)   3.95 (5.72)   3.38 (6.21)   1.73 (7.76)
1.15    4.85 (1.85)   3.59 (2.95)   3.42 (3.27)   2.97 (3.64)   1.51 (5.01)
1.20    4.21 (2.51)   3.18 (3.37)   3.00 (3.71)   2.63 (4.00)   1.34 (5.21)
1.25    3.69 (3.04)   4.75 (1.78)   2.68 (4.04)   4.47 (2.15)   1.20 (5.38)
1.32    3.14 (3.60)   3.16 (3.41)   2.33 (4.41)   2.75 (3.90)   1.05 (5.56)
======  ============  ============  ============  ============  ============

At slow_hot and typical from 1.25 V, and at fast_hot from 1.05 V, the kick
is withheld and the rail is VDD. Over 10 fixed-seed mismatch samples
(``--samples 10``, same commit) the time left was 1.43 to 2.53 ns at
slow_cold and 1.15 V, the least of the nominal runs below 1.25 V, and
1.48 to 3.79 ns at slow_hot and 1.25 V, where the kick is withheld in some
samples and small in others (rail 1.250 to 1.326 V). No sample missed.

The write of 0 into word 1 took at most 1.77 ns (slow_cold, 0.9 V). The
100-cycle ramps of the same commit are in the note on the write-wordline
rail, section 3.2. The leakage row gave 9.80 nA per bit at fast_hot
(``signoff sim signoff/illum.toml leakage --corner fast_hot``, commit
835872f). The model takes its write time from the same write of 1 into
word 0 (3.74 ns from CLK at typical, Real-number model of the macro,
section 3).
