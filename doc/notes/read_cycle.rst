.. ---------------------------------------------------------------------------
.. read_cycle.rst           Read cycle over the supply range
.. ---------------------------------------------------------------------------

Read cycle over the supply range
================================

1 Design
--------

One clock times both ports. In the high phase the precharge pulse restores
the read bitlines, and ACK then raises the read wordline and opens the output
latch. The read wordline and the latch close a fixed number of gates after
CLK falls, so a read is correct only if DOUT has passed before the latch
closes. The least high phase of a read is therefore its delay from CLK
rising to DOUT crossing 50%, less the delay from CLK falling to LAT falling
through 50%. The read bench prints the worst of its three timed reads as
``phase_ns``.

The read bench also writes a 1 into word 11 of the read column and reads it
back in the next cycle, so the write must be past its point of no return
before its wordline falls. The bench prints ``write_phase_ns``, the delay
from CLK rising to Q of that cell crossing 50%, less the delay from CLK
falling to WWL11 falling through 50%.

The clock is high from 25% to 75% of the period, so the least cycle is twice
the least high phase. The stated cycle of each supply is kept in one table
(``PERIOD_STEPS`` and ``PERIOD_TOP_NS`` of the bench stimulus), and every
deck takes its period from that table.

2 Stated cycle
--------------

The cycle is stated as a step table. Each step holds from its lower supply
up to, but not including, the next step's lower supply.

==============  ==========  ==========
Supply (V)      Cycle (ns)  High (ns)
==============  ==========  ==========
0.90 to 1.15    20          10
1.15 to 1.32    14          7
==============  ==========  ==========

Until the write of 1 was timed on a drawn cell, the table had four steps:
20 ns from 0.90 V, 14 ns from 1.05 V, 10 ns from 1.15 V and 14 ns from
1.25 V. The figures of sections 3 and 4 were made for that table. Each
step of the present table is at least as long as the old steps it covers,
so no read of those sections is cut shorter. The write of 1 into a drawn
cell set the present steps (section 6).

Each step gives a high phase of at least 1.2 times the least high phase at
every supply of the step, at slow_cold, slow_hot and sf_cold. The margin
is kept for mismatch in the read path and for the crossing corners, neither
of which the table runs. Every delay of the read path falls as the supply
rises, so the lowest supply of a step bounds it. The write of 1 does not fall
steadily with the supply on the present rail, so it is checked at every
supply of the step.

A write is counted only where it meets the write-time row (Q within 10%
within 8 ns of its wordline). A write that misses that row is a failure of
the rail, which no cycle repairs, and section 6 lists those cases. In the
four-step table the top step was set by the write of 1 into word 11 at
slow_cold and 1.30 V and at sf_cold and 1.25 V, and the read path alone
would allow 10 ns there.

3 Least high phase
------------------

The table gives ``phase_ns`` and ``write_phase_ns`` at each supply. They come
from ``signoff sim signoff/illum.toml read --corner slow_cold,slow_hot,sf_cold
--at vdd=0.9,0.95,1.0,1.05,1.1,1.15,1.2,1.25,1.3,1.32 --at period=20n -j 2``
at commit ba6bfb2, with the extracted slice in column 15 and the other
blocks from their schematics. The 20 ns cycle gives a 10 ns high phase,
longer than any least high phase of a read, so no read is cut short while
it is timed. A write marked "none" does not reach Q 50% within that run,
and the bench prints two periods for it.

======  =========  =========  =========  =========  =========  =========
Supply  Read,      Read,      Read,      Write,     Write,     Write,
(V)     slow_cold  slow_hot   sf_cold    slow_cold  slow_hot   sf_cold
        (ns)       (ns)       (ns)       (ns)       (ns)       (ns)
======  =========  =========  =========  =========  =========  =========
0.90    7.70       7.41       6.16       none       5.88       none
0.95    6.34       6.41       5.18       none       4.92       5.99
1.00    5.35       5.64       4.45       6.62       4.21       3.97
1.05    4.61       5.03       3.90       4.29       3.84       3.12
1.10    4.04       4.52       3.46       3.36       4.34       2.63
1.15    3.59       4.11       3.12       2.81       3.59       none
1.20    3.22       3.77       2.83       2.43       3.06       9.54
1.25    2.93       3.48       2.59       2.53       2.67       4.45
1.30    2.68       3.23       2.39       5.60       2.36       2.83
1.32    2.59       3.14       2.32       4.37       2.26       2.50
======  =========  =========  =========  =========  =========  =========

The worst read is always the read of 0 while a 1 is written into another
row of the same column. The write at sf_cold and 1.20 V misses the
write-time row and is not counted (section 6).

The next table takes the worst counted figure of each supply, adds the
margin and doubles it for the cycle.

======  =========  ===========  ===========  ===========
Supply  Least      High phase   Least cycle  Stated
(V)     high       with margin  with margin  cycle
        phase (ns) (ns)         (ns)         (ns)
======  =========  ===========  ===========  ===========
0.90    7.70       9.25         18.5         20
0.95    6.41       7.70         15.4         20
1.00    6.62       7.95         15.9         20
1.05    5.03       6.03         12.1         14
1.10    4.52       5.43         10.9         14
1.15    4.11       4.93         9.9          10
1.20    3.77       4.52         9.0          10
1.25    4.45       5.34         10.7         14
1.30    5.60       6.72         13.4         14
1.32    4.37       5.24         10.5         14
======  =========  ===========  ===========  ===========

The least high phase predicts the read bench. At slow_hot and 1.0 V the
bench prints 5.66 ns, and with the cycle forced to 12 ns (a 6 ns high
phase) every read is correct, while at 11 ns (5.5 ns) both reads of 0 return
1 and ``read_errors`` is 2 (``signoff sim signoff/illum.toml read --corner
slow_hot --at vdd=1.0 --at period=12n``, and ``period=11n``, commit ba6bfb2).
The 10 ns cycle that the benches used before fails there in the same way
(``read_errors = 2``, commit f91ec6c).

4 Runs at the stated cycle
--------------------------

Below 1.05 V the runs of section 3 are already at the stated cycle. The
read bench was also run at the stated cycle at the supplies that the row
``read_supply`` holds, at 1.05 and 1.15 V where the 14 ns and 10 ns steps
are tightest, and at the two supplies that set the top step. The runs of
1.0 and 1.1 V are ``signoff sim signoff/illum.toml read --corner
slow_cold,slow_hot --at vdd=1.0,1.1 -j 2`` at commit 1fcede4, and the others
``signoff sim signoff/illum.toml read --corner CORNER --at vdd=SUPPLY`` at
commit ba6bfb2.

=========  ======  =====  ======  ======  ============
Corner     Supply  Cycle  Read    Access  CLK to DOUT,
           (V)     (ns)   errors  (ns)    read of 0
                                          (ns)
=========  ======  =====  ======  ======  ============
slow_cold  1.00    20     0       2.60    7.13
slow_hot   1.00    20     0       2.76    7.35
slow_hot   1.05    14     0       2.46    6.55
slow_cold  1.10    14     0       1.97    5.39
slow_hot   1.10    14     0       2.22    5.91
slow_hot   1.15    10     0       2.03    5.37
sf_cold    1.25    14     0       1.27    3.39
slow_cold  1.30    14     0       1.33    3.60
=========  ======  =====  ======  ======  ============

The clock to DOUT column is the read of 0 under a write of 1, the slower of
the two reads of 0.

The low phase must hold the inputs until the release after the falling
edge has ended, and the inputs change 25% of the period after that edge.
The write bench checks that the written cell keeps its data through the
idle cycle after the release. It prints ``release_errors = 0`` at slow_hot
and 1.15 V, the lowest supply of the 10 ns step, and at slow_cold and
1.05 V, the lowest supply of the lower 14 ns step (``signoff sim
signoff/illum.toml write --corner slow_hot --at vdd=1.15``, and
``--corner slow_cold --at vdd=1.05``, commit ba6bfb2).

5 Choice
--------

A read that ends on its own completion, a replica read bitline that closes
the wordline and the latch once it has tripped, would make the high phase
only a lower bound, and the cycle could fall toward the clock-to-DOUT time
plus the release. At slow_hot and 1.0 V that is 7.35 ns plus the release,
against the stated 20 ns. It would add a replica column to the drawn slice
and a completion path to the clock buffer, and the replica would have to
trip after the slowest column over mismatch, which is a margin of its own
to verify at every corner.

The longer stated cycle was chosen. It changes no circuit, the figures above
show that it holds every read at every supply of the range wherever the
write of section 6 completes, and the specification sets no cycle. The
cost is speed between 1.0 and 1.15 V and above 1.25 V.

6 Writes that the cycle does not cover
--------------------------------------

On the present rail the write of 1 into word 11 does not reach Q 50%
within a 10 ns high phase at some supplies, so the read bench's read-back
of that word returns 0 and ``read_errors`` is 1 there. In the runs of
section 3 that is slow_cold at 0.90 and 0.95 V and sf_cold at 0.90 and
1.15 V. At sf_cold and 1.20 V the write completes, but the write bench
gives 8.47 ns against the 8 ns of the write-time row even with a 20 ns
cycle (``signoff sim signoff/illum.toml write --corner sf_cold --at
vdd=1.2 --at period=20n``, commit ba6bfb2), so the stated 10 ns cycle does
not hold it. These cases belong to the write-wordline rail over the whole
supply range (Illum architecture, section 12.1). The stated cycle must be
checked again on the rail that comes from that work, and the top step can
return to 10 ns wherever the write there no longer needs a 7 ns high
phase.

The write bench now writes word 0, a drawn cell, at the stated cycle of
each supply (row write_supply), and the least high phase of that write
set the present table (Write of 1 at the 0.9 V cold corners, section 5).
