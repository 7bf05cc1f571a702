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
VDD     sf_cold  sf_hot   slow_cold  slow_hot  ss_cold_fast\_   ss_hot_fast\_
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

3 Scheme B: kick stopped on the rail
------------------------------------

3.1 Design
~~~~~~~~~~

One kick capacitor (16.5 x 16.5 um) lifts VB, and a detector on VB ends
the kick once the rail passes the stop level. Below a low-supply level a
second, smaller capacitor kicks late in the main kick (section 3.4). The kick is large enough to
write a 1 at 0.9 V, where the rail never reaches the stop level. From
about 1.0 V up the stop ends it. Two things keep the stop close to its
level. The kick slope is chosen before the kick starts, and a slow kick
approaches the level at about a third of the fast slope. The stop switches
sit next to K, so no charge stored in the driver follows the stop.

The stop level comes from S, which is VB less a long NMOS diode (1/1 um),
divided by two rppd resistors (36 and 78 um) and compared against the
NMOS threshold of a comparator (2/0.25 um) with a rhigh load. The diode's
current density is near its zero-temperature point, so the level falls
only about 0.14 V from -40 to 125 C at slow, and it follows the NMOS from
corner to corner as the write of 1 does. The comparator's output feeds
back through XDF, so it snaps once it starts to fall. A latch holds the
stop until KN clears it, and a capacitor across the upper resistor passes
a fast rail edge to S at once.

The slope is chosen by a supply detector, VDD less a wide NMOS diode
across an rppd resistor, with its own comparator. It is enabled with the
write clock, settles while the rail still sits at VDD, and is sampled when
the kick starts. Below about 1.0 V at slow_cold the kick runs through the
fast path alone. Above it a 24 um rppd resistor carries the kick. At
125 C the detector trips lower and the slow kick serves every supply.

Where VDD already lies above the stop level, as at typical and slow_hot
from about 1.25 V and at fast_hot from about 1.05 V, the stop comparator
trips before the kick starts and the kick is withheld. Its output is
sampled as the kick starts, and in that case XRA holds the restore device
on for the cycle. A rail left floating there gives the rising wordline its
charge and sags about 0.1 V below VDD, which the write of 1 into a drawn
cell at 1.25 V does not survive (Write of 1 at the 0.9 V cold corners,
section 5).

The detector draws from VB only between the start of the kick and the
stop, or until K is within about 15% of VDD in a cycle that never
reaches the stop level. All detector and stop logic sits on VDDD, which a
2/0.25 um PMOS connects only in the high phase of a write cycle, so the
standby current is that of one long PMOS. The diode chain on VB is cut by
a PMOS header in standby.

The table below gives the devices that set the figures.

==========  ====================  ==========================================
Device      Size                  Sets
==========  ====================  ==========================================
XC1         cap_cmim 16.5x16.5    Kick, rail about 1.44 V at 0.9 V slow_cold
XC2         cap_cmim 9.0x9.0      Second kick, rail 1.51 V at 0.9 V slow_cold
XLT, XLB    rppd 0.5/63.5, 56.5   Low-supply level, 0.92 V static at slow_cold
XN3A, XN7A  nmos 2.0/0.13         Kick start, about 1 ns after DWL passes 60%
XDD         nmos 1.0/1.0          Stop level and its temperature change
XDRB, XDR   rppd 0.5/36, 0.5/78   Stop level, 1.40 to 1.50 V static at slow
XDN, XDP    nmos 2/0.25, rhigh    Stop comparator threshold
XAD, XAR    nmos 4/0.5, rppd 78   Slope choice near 1.0 V at slow_cold
XKRS        rppd 1.0/24           Slow kick slope
XWT..XRA    nmos 1.0/0.13 (XRA)   Restore held on where the kick is withheld
XHD         pmos 2.0/0.25         Standby current of the detector supply
==========  ====================  ==========================================

3.2 Results
~~~~~~~~~~~

The supply-ramp bench writes word 15 with 1 and 0 in turn while VDD
ramps from 0.9 to 1.32 V, and prints the rail peak of each write. The
10-cycle ramp (``signoff sim signoff/illum.toml ramp --corner CORNER
--samples 0 --at cycles=10``) gave the peaks below, in volts, with no
failed write. slow_cold and sf_cold are from commit 76c12ca. slow_hot,
typical and fast_hot are from the cut before it, whose slope detector had
a 34 um load instead of 17 um (build r36), which moves only the supply at
which the slow kick starts.

=========  =====  =====  =====  =====  =====  =====  =====  =====  =====
VDD (V)    0.91   0.95   0.99   1.04   1.08   1.12   1.20   1.25   1.32
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====
slow_cold  1.447  1.521  1.462  1.499  1.527  1.546  1.576  1.588  1.602
sf_cold    1.446  1.414  1.441  1.470  1.495  1.512  1.540  1.551  1.560
slow_hot   1.337  1.371  1.397  1.416  1.433  1.444  1.461  1.464  1.320
typical    1.309  1.338  1.363  1.380  1.395  1.404  1.418  1.415  1.320
fast_hot   1.182  1.193  1.200  1.120  1.108  1.151  1.235  1.277  1.320
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====

The highest rail lies at slow_cold, at 1.32 V in the slow kick and near
0.95 V at the end of the fast kick, where the rail is a full kick of about
1.59 x VDD. The slope detector therefore has a narrow window at -40 C. It
must hand over to the slow kick below about 1.0 V at slow_cold, where a
full kick stays under 1.65 V, and above 0.9 V at sf_cold, where a slow
kick writes a 1 in 9.0 ns instead of 4.3 ns (write bench at 0.9 V, commit
76c12ca and the cut before it). The 100-cycle ramps at the five corners
and the 30 mismatch samples from 0.95 to 1.10 V at slow_cold are rows of
the spec run (rail_peak, ramp_writes, ramp_mismatch_peak and
ramp_mismatch_writes), and the CI run of the commit that brings this note
prints them. On the cut before 76c12ca, whose slope detector handed over
near 1.04 V, 10 of 25 samples exceeded 1.65 V by up to 10 mV at 1.044 V,
and the hand-over spread by about 15 mV over the samples (build r35).

On the cell of attempt 1 (section 3.4, commit ae2218f) the 100-cycle ramp
(``signoff sim signoff/illum.toml ramp --corner CORNER --samples 0``,
builds n100sc and n100) gave the peaks below, in volts, with no failed
write at any corner. The fast kick's highest rail is the last one before
the hand-over.

=========  ==============  ==============  ============
Corner     Rail peak       Fast kick's     Hand-over
                           highest rail
=========  ==============  ==============  ============
slow_cold  1.607 (0.998)   1.607 (0.998)   1.00 V
sf_cold    1.563 (1.32)    1.514 (0.943)   0.945 V
slow_hot   1.470 (1.245)   \-              no step seen
typical    1.423 (1.220)   \-              no step seen
fast_hot   1.320 (1.32)    1.211 (1.002)   1.05 V
=========  ==============  ==============  ============

The supply of each peak is in brackets. "No step seen" means that the
rail rises smoothly from 0.9 V, with no hand-over in the range. Attempt 3 changes the rail only
below the low-supply level, which lies under 0.9 V at every corner but
slow_cold (0.92 V static), so these figures stand for the committed cell
from 0.94 V up; its own 100-cycle ramps are rows of the spec run.

The 100-cycle ramps of the cell of commit 3b20ff2 ran longer than those of
attempt 1. In a clean-clone CI run of commit 2fd936f, whose ramp bench
had a 20-minute budget, all five stopped unfinished, so rail_peak and
ramp_writes gave no value there; the budget is now 60 minutes. With it,
the five ramps of that cell finished in about 25 minutes on an
otherwise idle machine (build rail_supply, the run of the datasheet's rail
figure): peaks 1.613 V at slow_cold (1.002 V), 1.567 V at sf_cold,
1.477 V at slow_hot, 1.429 V at typical and 1.320 V at fast_hot, with no
failed write, and 1.562 V at 0.930 V at slow_cold with the second kick. The same
run judged the other rows of this note: write_time 5.73 and 6.71 ns,
leakage 9.80 nA per bit, mismatch_function 0 of 60, ramp_mismatch_peak
1.627 V and ramp_mismatch_writes 2 writes in sample 27.

The ramp bench now writes word 0, a drawn cell. With the slow-kick
resistor at 24 um and the withheld kick held at VDD (commit 835872f), the
five 100-cycle ramps (``signoff sim signoff/illum.toml ramp --corner
slow_cold,slow_hot,typical,fast_hot,sf_cold --samples 0 -j 5``, build
ramp3) gave the peaks below, with no failed write. At typical the kick is
withheld from about 1.29 V, and the rail then follows VDD (1.306 V at
1.300 V) instead of sagging below it.

=========  ==============
Corner     Rail peak (V)
=========  ==============
slow_cold  1.629 (1.32)
sf_cold    1.587 (1.32)
slow_hot   1.499 (1.250)
typical    1.449 (1.220)
fast_hot   1.320 (1.32)
=========  ==============

The same ramps with a 20 um resistor (build ramp2) reached 1.653 V at
slow_cold and 1.32 V, over the ceiling.

The write bench at 0.9 V gave the write times below on commit 76c12ca.

==========  ==========  ===========
Corner      write1_ns   Rail (V)
==========  ==========  ===========
slow_cold   7.36        1.413
slow_hot    7.46        1.299
sf_cold     4.34        1.417
==========  ==========  ===========

The leakage bench at fast_hot (``signoff sim signoff/illum.toml leakage
--corner fast_hot``, commit 76c12ca) gave boost_avg = 80.9 nA against
49.2 nA for the two-kick cell, that is 31.7 nA or 0.12 nA per bit more,
and the leakage row at 9.41 nA per bit. The control re-arms every cycle
from KN and holds no state across cycles, so it has no start-up of its
own. Its stop is a one-shot per cycle, so it has no loop to be unstable.

3.3 Steps of the design
~~~~~~~~~~~~~~~~~~~~~~~

The first cuts failed as listed below, each with its cause and the change
that followed. The figures are from 10-cycle ramps at slow_cold.

==  =========================================  =========================================
#   Failure                                    Cause and fix
==  =========================================  =========================================
1   Rail 1.71 V at 1.32 V                      A 1.2 kOhm slope resistor let VB rise in
                                               about 0.2 ns. The kick runs through a
                                               slope resistor or current path.
2   No stop at all, rail 2.0 V                 The detector was disabled once K neared
                                               VDD, before it had tripped. The divider
                                               now settles at VDD before the kick.
3   S lagged the rail by 0.5 ns                S started from a floating level and the
                                               divider was slow. S is reset, enabled
                                               with the clock and compensated.
4   Overshoot hidden by the bench              A 200 ps maximum step put the peak at
                                               1.636 V; at 25 ps it is 1.677 V. The ramp
                                               bench steps at 25 ps at most.
5   Rail crept 30 to 80 mV after the stop      Charge on the driver's inner nodes
                                               followed the stop. The stop switches sit
                                               next to K.
6   Stop level rose with VDD, 1.45 to 1.64 V   Overshoot is slope times comparator
                                               delay. The slope is now chosen before the
                                               kick, and the slow kick ends the approach.
7   Slope choice slowed the 0.9 V kick         A choice taken during the kick cut in at
                                               low supply. It is sampled at the kick
                                               start from a VDD detector.
8   Stop level 0.12 V higher at fast           rhigh spans 1020 to 1700 ohm/sq over the
    passives                                   corners. The divider is rppd (234 to 286).
9   Leakage 230 nA, row 9.997 nA/bit           Off devices leak 7 (NMOS) to 15 (PMOS)
                                               nA/um at fast_hot, and NMOS leak more at
                                               longer L. The detector supply is gated
                                               and the off PMOS are 0.25 um long.
10  Write of 1 failed at 0.9 V, 20 ns          The kick starts 2.5 ns after DWL passes
                                               60% at slow_cold, and a series resistor
                                               slowed it. The fast path has no resistor,
                                               wider PMOS and a 15.5 um capacitor.
==  =========================================  =========================================

3.4 Margin at the hand-over and over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of commit 886b795, the cell of commit 76c12ca, missed three rows
at slow_cold:

- ramp_writes: two writes of 1, at 0.993 and 1.002 V on the 100-cycle
  ramp, the first two after the hand-over to the slow kick (rails 1.443
  and 1.460 V). On a 4-cycle ramp from 0.985 to 1.005 V (build r1) Q of
  the write at 0.996 V reached 90% 8.1 ns after DWL passed half VDD: D3
  fell 1.6 ns after that point, through D1, KN and D3, whose 0.3 to
  0.6 um devices drive the 12 um kick switches, and the slow kick reached
  1.40 V 4.9 ns after D3 fell.
- mismatch_function: 7 of 30 samples failed the write of 1 at 0.9 V,
  where the rail reached 1.41 V.
- ramp_mismatch_writes: 5 of 30 samples (9, 15, 25, 27 and 30) failed 7
  writes of 1, all slow kicks from 0.99 to 1.10 V.

The cause of the last two is the spread of the cell's need. In copies of
the failing column decks with a larger XC1 (builds s21 and s27, on the
cut of attempt 1), samples 21 and 27 failed at 1.471 and 1.473 V and
wrote at 1.493 and 1.496 V, so they need about 1.48 to 1.49 V at 0.9 V
against 1.36 V at the nominal sample. A full kick of that ratio, 1.65 x
VDD, reaches the ceiling at 1.0 V, where the slow kick must not yet take
over, so no single kick ratio serves both ends. Three attempts followed.

==  =======================================  =======================================
#   Change                                   Result
==  =======================================  =======================================
1   Wider NMOS in D1 (0.6 um), D3 and K1B    D3 falls 0.37 ns sooner (build r3).
    (2.0 um), XP2 1.2/0.25 um, and XC1       Without the wider D1, Q reached 90% 7.7
    16.5 um (commit ae2218f).                ns after DWL passed half VDD (build
                                             r2). The slope detector then has less
                                             time to settle and hands over near 1.00
                                             V instead of 0.99 V (build r5).
                                             100-cycle ramps: no failed write at the
                                             five corners. Mismatch: 2 of 30 fail at
                                             0.9 V (samples 21, 27, build mc1); 2 of
                                             30 fail on the ramp (sample 25 at 1.006
                                             V, rail 1.487 V; sample 27 at 1.006,
                                             1.056 and 1.100 V, rails 1.474, 1.505
                                             and 1.524 V, build rm1).
2   A second capacitor (9.75 um) joined      At 0.9 V the rail is 1.507 V and no
    the kick below a low-supply detector     mismatch sample fails (build mc2, first
    (rppd divider against an NMOS            cut). Not kept: the detector is sampled
    comparator), sampled at the kick start   with the slope choice at the kick
    like the slope choice (not committed).   start, about 2.3 ns after it is
                                             enabled, and settles only with some
                                             overdrive, so the second kick ran up to
                                             0.98 V against a static trip of 0.95 V
                                             (peak 1.629 V, build r8). The first cut
                                             also loaded VDDD and drooped it by
                                             0.1 V, which kept the second kick on to
                                             1.02 V (1.667 V, build r7).
3   The second capacitor (9.0 um) kicks      Static trip 0.92 V at slow_cold, 0.94 V
    late in the main kick: KD falls once K   at ss_cold_fast_passives. On a 16-cycle
    passes about two thirds of VDD, samples  ramp from 0.90 to 1.02 V the second
    the detector and starts the second       kick ends between 0.932 and 0.939 V at
    kick, which STOP and the comparator's    slow_cold (1.568 V before, 1.507 V
    output also hold off. The detector and   after, peak 1.608 V at 0.999 V, build
    its header hang from VDD, and its header r12) and between 0.954 and 0.962 V at
    has its own buffer (commit 3b20ff2).     ss_cold_fast_passives (1.554 V, build
                                             r12x). Write of 1 at 0.9 V: 5.73 ns at
                                             1.508 V (slow_cold), 6.71 ns (slow_hot),
                                             3.63 ns (sf_cold). Mismatch at 0.9 V:
                                             0 of 30 fail at slow_cold (build mc3)
                                             and 0 of 30 at slow_hot (build mc3h).
                                             Ramp mismatch: 1 of 30 samples fails
                                             (sample 27 at 1.006 and 1.056 V, rails
                                             1.479 and 1.515 V), and the highest
                                             rail is 1.627 V at 1.006 V, where some
                                             samples still kick fast (build rm3).
                                             Leakage row 9.80 nA per bit at
                                             fast_hot, of which about 56 nA (0.22
                                             nA per bit) is the off-current of the
                                             6 um header XLH.
==  =======================================  =======================================

Attempts 1 and 3 are the cell. The write of 1 over mismatch on the ramp
from 1.0 to 1.1 V, where the slow kick serves, is not met: the slow kick
reaches 1.47 to 1.52 V there, and the worst samples need more. A faster
slow kick would raise the rail at 1.32 V, which is 1.603 V at slow_cold
and higher at the fast-passives crossings (section 3.5). Over 30 samples
the cell's need spreads by about 0.13 V at 0.9 V; its write of 1 runs
through minimum-width devices (N1, N2, P1 and P2 are 0.15 um wide), and
which of them dominates was not analysed.

The ramp bench now writes word 0, a drawn cell, and the slow kick runs
through 24 um (commit 835872f). Over the same 30 samples the rail stays at
or below 1.627 V, and 5 samples miss a write of 1 by 8 ns, at 1.006 V with
the rail at 1.49 to 1.50 V and in one sample also at 1.056 V (build rmm3).
The faster slow kick brings the rail at 1.32 V to 1.629 V at slow_cold.

The builds named here are runs of ``signoff sim`` outside the project
tree; their decks are the project's benches, and their folders were not
kept.

3.5 Ramp at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~

The 100-cycle ramp was run at four crossings with ``signoff sim
crossings/crossings.toml ramp --corner CORNER --samples 0`` on the cell of
attempt 1 (build x100). Attempt 3 adds only the second kick, below
0.96 V at these corners, so the figures from 0.96 V up stand for the
committed cell; below it, the 16-cycle ramp of attempt 3 at
ss_cold_fast_passives (build r12x) gave 1.465 to 1.554 V with no failed
write.

=====================  ===========  ==================  ====================
Crossing               Rail peak    Where               Failed writes
=====================  ===========  ==================  ====================
ss_cold_fast_passives  1.697 V      1.32 V              0
ss_hot_fast_passives   1.648 V      1.32 V              0
fs_cold_low            1.396 V      1.23 V              1, at 1.304 V
ff_hot_slow_passives   1.320 V      1.32 V (VDD)        0
=====================  ===========  ==================  ====================

ss_cold_fast_passives exceeds the 1.65 V ceiling from about 1.20 V up, and
its fast kick runs on to about 1.06 V (1.658 V at 1.052 V). Both
comparators of the stop and of the slope choice have rhigh loads, which
span 1020 to 1700 ohm/sq over the passives corners: with the lower load
the stop comparator trips at a higher input, and the stop level rises by
about 0.08 V on a static sweep, while the supply detector trips later.
At fs_cold_low the stop level lies near VDD from about 1.29 V up, the kick
ends at once, and one write of 1 at 1.304 V with the rail at VDD + 3 mV does
not complete, while those at 1.296 and 1.313 V do. The low-supply
comparator, whose load is rppd (234 to 286 ohm/sq), moves its static trip
by only 28 mV between the two passives corners; the same load for the stop
and slope comparators is the next change, and it was not made or
simulated in this work.

4 Choice
--------

Scheme B is the cell. It holds the rail under 1.65 V at the five
corners on the 100-cycle ramp with no failed write, it writes a 1 within
8 ns at 0.9 V at the slow corners and in every mismatch sample there, and
it adds 0.51 nA per bit at fast_hot against the two-kick cell (leakage
row 9.80 nA per bit). It does not yet hold the ceiling at the crossing
ss_cold_fast_passives, nor write every mismatch sample on the slow kick
(section 3.4 and 3.5). Scheme A sizes the kick before it starts, which removes the
race with the comparator, but its seven thresholds must each fall in a
window 58 to 101 mV wide at slow_cold and were placed by settling rather
than by a static trip, and its decode glitch took one write to 1.695 V.
Scheme B needs one accurate level, the stop, and one coarse decision,
the slope, whose window at -40 C is the tightest figure left.
