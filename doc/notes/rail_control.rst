.. ---------------------------------------------------------------------------
.. rail_control.rst         Write-wordline rail need and its control
.. ---------------------------------------------------------------------------

Write-wordline rail need and its control
========================================

1 Need
------

The rail need is the lowest level of the write-wordline rail VB, held by
the testbench, at which a write of 1 over a held 0 in the far cell (row 15,
column 15) completes. A write completes when Q is within 10% of VDD of its
level by 8 ns after WWL15 crosses half of VDD and is still there at the end
of its cycle. The testbench ``benches/need.sp`` simulates the write path
(``illum_write_path``, with the VB well junction) at the datasheet cycle,
which is 20 ns below 1.0 V and 10 ns from 1.0 V up. VB rests at VDD and
steps to the held level as the dummy write wordline passes 60% of VDD,
where the bootstrap starts its kick, because the row level shifters can
select a row only with VB at VDD. It returns to VDD as the dummy wordline
falls. One ngspice run tries the rail at VDD, then at VDD + 0.64 V, and
bisects between them to 10 mV, so each figure is the lowest rail that
passed and the need lies within 10 mV below it.

The table below gives the need in volts. "VDD" marks a write that completes
with the rail at VDD. It was made on commit fe2d516 by ``make need``, that
is ``signoff sim crossings/crossings.toml need --corner
slow_cold,slow_hot,sf_cold,sf_hot,ss_cold_fast_passives,ss_hot_fast_passives
--at vdd=0.9,...,1.32 -j 2`` and ``benches/need_table.py``, on schematic
cells with the extracted slice. The crossing ss_cold_high is slow_cold at
another supply, so the sweep covers it. The crossing sf_hot was added for
this table, because the fast P1 and P2 of sf hold QB against the slow N1
and N2 at either temperature.

======  =======  =======  =========  ========  ===============  ===============
VDD     sf_cold  sf_hot   slow_cold  slow_hot  ss_cold_fast_    ss_hot_fast_
(V)                                            passives         passives
======  =======  =======  =========  ========  ===============  ===============
0.90    1.28     1.00     1.36       1.08      1.36             1.08
0.95    1.29     1.02     1.37       1.09      1.37             1.09
1.00    1.33     1.08     1.42       1.16      1.41             1.16
1.05    1.34     1.09     1.42       1.17      1.42             1.16
1.10    1.34     1.11     1.43       1.17      1.42             1.17
1.15    1.35     VDD      1.43       1.18      1.43             1.18
1.20    1.36     VDD      1.43       VDD       1.43             VDD
1.25    1.37     VDD      1.44       VDD       1.44             VDD
1.30    1.39     VDD      1.44       VDD       1.44             VDD
1.32    1.39     VDD      1.45       VDD       1.44             VDD
======  =======  =======  =========  ========  ===============  ===============

The band at each supply runs from the need to 1.65 V. The cold slow
corners set it, and it is narrowest at 1.32 V, where it is 0.20 V wide.
The need rises at 1.0 V because the cycle halves there. From 1.0 V up a
write at the need takes about 4 ns, and a weaker rail fails because Q is
not yet within 10% of VDD when the 10 ns cycle ends, not because of the
8 ns limit. The ramp bench runs a 20 ns cycle at every supply, so it is
gentler than this table from 1.0 V up.

2 Scheme A: latched kick size
-----------------------------

2.1 Design
~~~~~~~~~~

The cell ``illum_wwl_boost`` kicks VB through a base capacitor C0 and any
of three binary-weighted capacitors C1 to C3. The size of the kick is
decided before the kick starts, so nothing has to stop a kick once it is
under way. In a write cycle the window EV opens with CK (a NAND of CK, WE
and D1) and closes when D1 falls, which is where the kick starts. Inside
the window a divider of rppd resistors (36 kOhm) puts VDD on seven taps,
and each tap drives the gate of an NMOS comparator input (0.6/0.25 um)
against a PMOS mirror load. The load current is mirrored from an rhigh
reference, so a comparator trips near the threshold of its own NMOS input
and the PMOS corner does not enter. Seven static latches take the
comparator outputs while LE is high, that is from EV delayed by four slow
stages until D1 falls, and hold them through the kick and the standby that
follows. The count of thresholds that lie above VDD is the code, 0 to 7.
It is encoded into three bits that connect C1, C2 and C3 to the kick
driver alongside C0.

While a latch holds "below", a small extra load (XHP, 0.15/1.0 um) is
switched onto its comparator, so a supply must pass a threshold by about
20 mV to change the decision (static sweep at slow_cold, 18 to 23 mV,
measured with the final devices before the last placement of the taps). The detector draws no
current outside the window. Every device that is off in standby with VDD
across it is stacked or long, because a single 1 um device leaks 15 to
35 nA at fast_hot.

The ports are those of the committed cell.

====  =====  ==============================================
Port  Dir    Function
====  =====  ==============================================
CK    in     Write clock, opens the window in a write cycle
DWL   in     Dummy write wordline, starts the kick at 60%
WE    in     Write enable
VB    inout  Bootstrapped write-wordline rail
VDD   in     Supply, 0.9 to 1.32 V
VSS   in     Ground
====  =====  ==============================================

2.2 Capacitors and thresholds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The capacitors are given below. The kick share r (rail / VDD - 1) was
read from the peaks of a slow_cold supply staircase, one write at each
20 mV step from 0.88 to 1.32 V. It rises linearly with the code.

=========  ============  ===========  ====================================
Capacitor  Size (um)     Units        Share at slow_cold
=========  ============  ===========  ====================================
C0         8.03 x 8.03   base         r = 0.209 with code 0
C1         4.07 x 4.07   1            + 0.061 per unit of code
C2         5.78 x 5.78   2
C3         8.19 x 8.19   4
=========  ============  ===========  ====================================

C0 alone keeps 1.32 V at 1.60 V, which is the top of the band less 50 mV.
Code 7 (r = 0.64) gives 1.47 V at 0.9 V. Between these, each threshold
must lie where the larger code still stays below 1.61 V and the smaller
code already reaches the need plus 30 mV. These placement windows follow
from the slow_cold need of section 1 and are 58 to 101 mV wide.

The thresholds are set by the tap shares. A comparator does not settle
fully inside the window, which is 1.1 ns long at 1.32 V, so its
threshold in a write cycle differs from its static trip point by up to
0.1 V. The shares were therefore set on the slow_cold staircase, and the
table gives the supply step at which each decision changes there,
together with its placement window. The steps are those of the
100-cycle ramp at slow_cold (4.2 mV) on commit 42df909.

==========  ==========  ==================  ==============
Comparator  Tap share   Changes between     Window
                        (V)                 (V)
==========  ==========  ==================  ==============
1           0.6385      0.935 and 0.939     0.883 to 0.984
2           0.6186      0.972 and 0.977     0.921 to 1.022
3           0.5940      1.031 and 1.035     0.993 to 1.063
4           0.5781      1.073 and 1.077     1.042 to 1.108
5           0.5656      1.115 and 1.119     1.097 to 1.156
6           0.5532      1.170 and 1.174     1.150 to 1.209
7           0.5381      1.237 and 1.241     1.210 to 1.268
==========  ==========  ==================  ==============

The input width sets how far the thresholds fall at 125 C. With a
1.2 um input (commit 19544ae) the static trips fell by 0.17 to 0.22 V from
slow_cold to slow_hot, code 1 was chosen at 0.90 V, and two writes of 1
failed on the 100-cycle ramp at slow_hot. The kicked rail droops during
a write at 125 C, so a peak of 1.15 V did not write there although the
held need is 1.08 V. With the 0.6 um input the trips fall by 0.09 to
0.11 V, and code 4 is chosen at 0.90 V on the 100-cycle ramp (rail
1.31 V, where commit 19544ae reached 1.15 V).

2.3 Results
~~~~~~~~~~~

The supply-ramp bench was run from the worktree root with
``signoff sim signoff/illum.toml ramp --corner CORNER -j 2``, adding
``--at cycles=10`` for the 10-cycle ramp. The table gives the rail peak
(vb_peak_v) and the failed writes per corner. A dash marks a run that
was not made.

=========  ===============  ===============  ===============  ===============
Corner     42df909          42df909          19544ae          19544ae
           100 cycles       10 cycles        100 cycles       10 cycles
=========  ===============  ===============  ===============  ===============
typical    1.588 V, 0       1.588 V, 0       1.588 V, 0       1.588 V, 0
slow_cold  1.695 V, 0       1.594 V, 0       1.594 V, 0       1.597 V, 0
slow_hot   1.598 V, 0       1.598 V, 0       1.598 V, 2       1.598 V, 0
fast_hot   \-               1.584 V, 0       1.584 V, 0       1.584 V, 0
sf_cold    1.593 V, 0       1.593 V, 0       1.596 V, 0       1.595 V, 0
=========  ===============  ===============  ===============  ===============

The 10-cycle figures of 19544ae come from the same devices before the
comments of the cell were rewritten. The rail at slow_cold on the
100-cycle ramp of 42df909 is given below at a few supplies.

==========  ==========  ==========
VDD (V)     Rail (V)    Need (V)
==========  ==========  ==========
0.901       1.479       1.36
1.002       1.523       1.42
1.103       1.550       1.43
1.199       1.526       1.43
1.320       1.594       1.45
==========  ==========  ==========

The standby current of the cell was measured with
``signoff sim signoff/illum.toml leakage --corner fast_hot`` on 42df909.
The write time was measured with ``signoff sim signoff/illum.toml write
--corner slow_cold,slow_hot``.

====================  ============  =========================================
Figure                Value         Limit
====================  ============  =========================================
boost_avg             98.2 nA       49.2 nA of the committed cell plus 51 nA
Row leakage           9.480 nA/bit  10 nA/bit, and 9.49 by the added 0.2
write1_ns, slow_cold  6.62 ns       8 ns
write1_ns, slow_hot   6.15 ns       8 ns
====================  ============  =========================================

2.4 Assessment
~~~~~~~~~~~~~~

Scheme A does not yet meet the band. On the 100-cycle ramp at slow_cold,
42df909 holds the rail between 1.48 and 1.60 V at every supply but one.
At 1.077 V, where comparator 4 changes its decision, a single write
kicked with code 6 and the rail reached 1.695 V, 45 mV over the limit.
Comparator 4 sets the top bit, and the two lower bits are decoded from
the other latches through two NAND stages. A latch that is still
resolving when the kick starts is read as "below" by the driver of C3
and as "above" by the decoder, so the code jumps from 3 or 4 to 6 or 7.
Commit 19544ae has the same hazard and did not meet it on its ramp, and
it fails two writes at slow_hot instead.

The hazard can be removed by closing the latches one or two gate delays
before D1 starts the kick, so that they have regenerated when the bits
are read, or by decoding all three bits from the same latched nodes
through one stage that is enabled after LE closes. Capacitors weighted as
a thermometer (seven equal units) would limit a late decision to one
unit. None of these was built or simulated.

The other limits of the work are these. The thresholds come from the
settling of the comparators within the window, not from a static trip,
so they depend on the length of the window and were placed at slow_cold
only. Mismatch was not simulated. The leakage meets its limit by
0.01 nA/bit. The hysteresis was checked only on a static sweep, and no
falling supply was run. The crossings ss_cold_fast_passives,
ss_hot_fast_passives, sf_hot and fs_cold_low were not run on the ramp,
because the ramp rows do not name them.
