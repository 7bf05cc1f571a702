.. ---------------------------------------------------------------------------
.. threshold_sweep.rst      Cell channel lengths from the threshold sweep
.. ---------------------------------------------------------------------------

Cell channel lengths from the threshold sweep
=============================================

1 Sweep
-------

The bench ``benches/vth_sweep.sp`` (``make vth``) sweeps the gate of one
``sg13_lv`` device of W = 0.3 um at each length, with \|VDS\| = VDD. The
threshold is the gate voltage at 100 nA x W/L, and the off-current is the drain
current at VGS = 0. ``vthb`` is the NMOS threshold with 0.3 V from source to
bulk, as N6 and N7 see it while they pull A and B up. The figures below were
printed by ``signoff sim signoff/illum.toml vth_sweep`` at each corner, on the
schematic devices.

The table gives the thresholds at slow_cold (ss, 0.9 V, -40 C).

=========  ========  ========  ========
L (um)     NMOS (V)  NMOS,     PMOS (V)
                     0.3 V
                     body (V)
=========  ========  ========  ========
0.13       0.524     0.565     0.541
0.18       0.464     0.507     0.509
0.25       0.417     0.459     0.487
0.5        0.353     0.394     0.457
1          0.317     0.356     0.442
10         0.252     0.291     0.430
=========  ========  ========  ========

The table gives the off-currents at fast_hot (ff, 1.32 V, 125 C), for W = 0.3 um.

=========  ==========  ==========  ========  ========
L (um)     NMOS (nA)   PMOS (nA)   NMOS (V)  PMOS (V)
=========  ==========  ==========  ========  ========
0.13       2.06        5.39        0.232     0.213
0.18       5.35        2.21        0.159     0.233
0.25       10.8        1.32        0.108     0.231
0.5        19.5        0.66        0.050     0.215
1          18.2        0.38        0.022     0.204
10         3.91        0.08        -0.012    0.193
=========  ==========  ==========  ========  ========

2 What the curves mean for the cell
-----------------------------------

The NMOS threshold falls with length (reverse short-channel effect), so a
longer NMOS is stronger at slow_cold and leaks more at fast_hot, up to nine
times the minimum length's off-current at 0.5 um. The PMOS behaves as usual:
longer is weaker and leaks less. At fast_hot every long NMOS has a threshold
near 0 V.

3 Chosen lengths
----------------

The table gives each length and its reason.

======  ========  ==========================================================
Device  L (um)    Reason
======  ========  ==========================================================
N1, N2  0.13      least off-current of any NMOS length; a longer N1 would
                  win against P1 at a lower B but leaks up to nine times more
N5      1.0       weak feedback that fights N7 in a write of 1; in a stored 1
                  it sits between Q and floating B, so its leakage only moves B
N6, N7  0.13      the longer, lower-threshold access raises B by about 0.1 V at
                  slow_cold but N7 leaks in every stored 0 at fast_hot
N8      0.13      the least leaky NMOS; a longer N8 would leak more in every
                  stored 0 on the read bitline
P1, P2  0.18      high threshold, so N1 wins at low B, and half the PMOS
                  off-current of 0.13 um in a stored 1
P3, P4  0.50      one eighth of the minimum length's off-current in a stored 0
P5      1.0       weak feedback, minimum width
======  ========  ==========================================================

Note that N8 is not long, which the first plan asked for, because a long
NMOS in this PDK is not weak at fast_hot.
