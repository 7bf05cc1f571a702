.. ---------------------------------------------------------------------------
.. crossings.rst            The blocks at the crossing corners
.. ---------------------------------------------------------------------------

The blocks at the crossing corners
==================================

1 Runs
------

The specification's ranges allow process corners that do not follow supply
and temperature. ``make crossings`` runs the shortest bench of each block
once at each crossing of crossings/crossings.toml: the read bench for the
read path, the write bench for the write path and the bootstrap, and the
keeper bench for the idle read bitline. These runs are outside CI. Each run
is ``signoff sim crossings/crossings.toml BENCH --corner CORNER -j 1`` at
commit d55cac2 (the keeper bench also at commit 77ad953, section 4), with the extracted slice in column 15 and the other blocks
from their schematics.

===========================  =======  =======  ======  ==========
Crossing                     Process  VDD (V)  T (C)   Passives
===========================  =======  =======  ======  ==========
fs_cold_low                  fs       0.90     -40     typical
fs_hot_high                  fs       1.32     125     typical
ff_hot_low                   ff       0.90     125     best case
ss_cold_high                 ss       1.32     -40     worst case
ss_cold_fast_passives        ss       0.90     -40     best case
ss_hot_fast_passives         ss       0.90     125     best case
ff_hot_slow_passives         ff       1.32     125     worst case
===========================  =======  =======  ======  ==========

2 Read
------

Access is the worst of a read of 0 after a read of 1, a read of 1 after a
read of 0, and a read of 0 while a 1 is written into another row of the same
column, each from the later of the read wordline at 50% and the latch
opening. Decode is CLK to the far read wordline. Every read returned its
value.

===========================  ======  ======  ============  ======  ======
Crossing                     Read 0  Read 1  Read 0 under  Access  Decode
                             (ns)    (ns)    write (ns)    (ns)    (ns)
===========================  ======  ======  ============  ======  ======
fs_cold_low                  2.54    1.56    2.57          2.57    4.96
fs_hot_high                  1.21    0.73    1.25          1.25    2.20
ff_hot_low                   2.05    1.21    2.09          2.09    3.65
ss_cold_high                 1.26    0.69    1.29          1.29    2.15
ss_cold_fast_passives        3.56    1.95    3.58          3.58    6.27
ss_hot_fast_passives         3.44    1.91    3.48          3.48    5.76
ff_hot_slow_passives         1.10    0.64    1.14          1.14    1.93
===========================  ======  ======  ============  ======  ======

The slowest crossing, ss at 0.9 V and -40 C with best-case passives, stays
under the 3.74 ns of slow_cold, whose worst-case wire slows it more.

3 Write
-------

The write of 1 and of 0 into the far cell, the rail's peak and its level as
Q crosses 50%, and the release check of the dummy write wordline.

===========================  ==========  ==========  =========  ===========  =======
Crossing                     Write of 1  Write of 0  Rail peak  Rail at Q    Release
                             (ns)        (ns)        (V)        50% (V)      errors
===========================  ==========  ==========  =========  ===========  =======
fs_cold_low                  3.43        0.73        1.448      1.406        0
fs_hot_high                  1.09        0.30        1.560      1.285        0
ff_hot_low                   2.44        0.62        1.063      1.044        0
ss_cold_high                 2.31        0.32        1.558      1.531        0
ss_cold_fast_passives        5.99        1.00        1.447      1.412        0
ss_hot_fast_passives         4.15        0.93        1.445      1.398        0
ff_hot_slow_passives         0.91        0.28        1.574      1.307        0
===========================  ==========  ==========  =========  ===========  =======

These write figures are of the two-kick bootstrap of commit d55cac2,
whose rail stays under 1.65 V at every crossing at the crossing's own
supply. At ff, 0.9 V and 125 C the
supply detector's threshold lies below 0.9 V, so only the small capacitor
kicks and the rail rises by 0.16 V; the write of 1 still takes 2.44 ns,
because the fast NMOS at 125 C need less overdrive. The slowest write of 1,
5.99 ns at ss, 0.9 V and -40 C with best-case passives, is slower than
slow_cold's 5.70 ns because the best-case MIM capacitors give a smaller
kick, and stays under the 8 ns of the write row.

4 Keeper
--------

The keeper bench holds a read of 1 on RBL15 for 10 ns from RWL15 against
fifteen leaking read devices, while a write of 0 pulls the floating write
bitline of column 14 down beside it. DOUT changes count the crossings of
DOUT15 in the window, and the margin is the lowest RBL15 over the window
above the sense stage's trip point.

The first runs of the bench at the crossings (commit d55cac2) gave no
value at five of the seven, for three faults of the bench, not of the
column:

- At fs the floating WBL14 of the bench's data rests below VDD/2, so the
  falling edge that the case needs never came and the bench forced its
  figures to fail. The bench now starts WBL14 at VDD, as a column of ones
  leaves it, which is the worst case at every corner.
- At ss and 0.9 V the read wordline rises up to 7 ns after CLK, and the
  10 ns window ran past the end of the simulation. CLK now stays high
  18 ns.
- At ss and -40 C the operating point was singular at the isolated gates of
  the write decoder. The deck now puts 1 Tohm from every node to ground
  (about 1 pA a node), and the replica's DC sweep runs 0.1 V past VDD,
  because the kept RBL can end a few mV above it.

The table gives the mended bench of commit 77ad953, whose circuits are
those of commit d55cac2, at each crossing and at fast_hot, the row's corner
(``signoff sim signoff/illum.toml keeper --corner fast_hot``), where the
margin moved from 632.0 mV to 631.3 mV. The
write bitline falls before the precharge releases at every crossing, so its
coupling lands on a driven RBL15.

===========================  =======  ========  ========  ========  ======  =======
Crossing                     DOUT     Margin    RWL15     WBL14     Trip    Keeper
                             changes  (mV)      after     falls     point   at VDD
                                                CLK (ns)  (ns)      (V)     -0.1 V
                                                                            (nA)
===========================  =======  ========  ========  ========  ======  =======
fs_cold_low                  0        450       5.45      2.49      0.451   523
fs_hot_high                  0        642       2.25      1.05      0.631   544
ff_hot_low                   0        436       3.71      1.75      0.459   393
ss_cold_high                 0        617       2.36      1.09      0.704   924
ss_cold_fast_passives        0        401       7.01      3.20      0.501   479
ss_hot_fast_passives         0        406       5.98      2.77      0.499   289
ff_hot_slow_passives         0        606       1.96      0.93      0.651   600
fast_hot (row corner)        0        631       1.91      0.91      0.651   600
===========================  =======  ========  ========  ========  ======  =======

5 Supply ramp
-------------

The bootstrap is now a kick stopped on the rail, and its rail is judged
over a supply ramp from 0.9 to 1.32 V. The 100-cycle ramp bench was run
at ss_cold_fast_passives, ss_hot_fast_passives, fs_cold_low and
ff_hot_slow_passives (``signoff sim crossings/crossings.toml ramp
--corner CORNER --samples 0``) on commit ae2218f; the figures and their
cause are in the design note on the write-wordline rail, section 3.5. The
rail reaches 1.697 V at ss_cold_fast_passives and 1.648 V at
ss_hot_fast_passives, both at 1.32 V, and one write of 1 at 1.304 V
fails at fs_cold_low, where the kick ends at once and leaves the rail at
VDD. The ceiling is therefore not held at ss_cold_fast_passives, which
stays open with the rail control. The crossings fs_hot_high, ff_hot_low,
ss_cold_high and sf_hot were not run on the ramp; ss_cold_high is
slow_cold at another supply, which the ramp covers.

6 Result
--------

At the crossings' own supplies, with the two-kick bootstrap of commit
d55cac2, no block stops working and no row is missed: every read
returns its value, every write completes with the rail under 1.65 V, and
the keeper holds. Over the supply ramp the stopped kick misses the
ceiling at ss_cold_fast_passives and one write at fs_cold_low
(section 5); both stand in signoff/pending under the key
crossing_ramp. No crossing is added to CI. The figures at the crossings'
own supplies stay inside the margins of the row corners that CI runs,
except the write of 1 at ss, 0.9 V and -40 C with best-case passives
(5.99 ns against 5.70 ns at slow_cold), which still leaves 2 ns to the
write row. The ramp misses at two crossings are listed rather than made
rows, because they are known misses of the present cell.
