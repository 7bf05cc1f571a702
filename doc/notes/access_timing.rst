.. ---------------------------------------------------------------------------
.. access_timing.rst        Access timing after the precharge pulse
.. ---------------------------------------------------------------------------

Access timing after the precharge pulse
=======================================

1 Design
--------

The read bitlines float while the macro is idle and are precharged by a
pulse at the start of each high phase. The clock buffer starts the pulse
one stage after CLKB and ends it on WRD, the output of a half-scale replica
of the path from the write window to a write bitline, loaded like WEN and
like a write bitline. The read wordlines, the output latch and the keepers
wait for ACK, which is CK and WRD and the precharge gate back high. The
write wordlines and the dummy write wordline follow CK, so a write starts
without waiting for the pulse.

The table gives the stages of the read path at slow_cold, from the read
bench's deck rerun with these nodes saved (commit d55cac2, the extracted
slice in column 15 and the other blocks from their schematics). Times are
from CLK crossing 50%, and each event is its node crossing 50%. The first
column is a read of 0 alone (cycle 2, word 15), the second a read of 0 of
word 13 while a 1 is written into word 11 of the same column (cycle 4).

==============================  ===========  =================
Event                           Read 0 (ns)  Read 0 under a
                                             write of 1 (ns)
==============================  ===========  =================
Precharge pulse starts (PRE_N)  1.36         1.35
Replica enable REN              1.58         1.67
Write wordline WWL11            none         2.74
Real write bitline WBL15        none         2.96
Replica bitline RBLW            3.08         3.18
Precharge released (PRE_N)      4.23         4.33
ACK                             4.90         4.99
Far read wordline               6.44         6.53
DOUT of the read of 0           10.14        10.27
Latch closes (LAT falls)        12.56        12.56
==============================  ===========  =================

The replica bitline follows the real one by 0.22 ns, and the pulse ends
1.15 ns after it. The read bench prints these two reads as 3.70 ns and
3.74 ns, from the later of the read wordline and the latch opening.

2 Failure
---------

In the first version of this scheme the write wordlines waited for ACK too,
so that a floating write bitline could not disturb the selected row before
its driver moved it. At slow_cold the write wordline then rose 7.4 ns after
CLK, the kick reached the boost capacitors only after CLK had fallen, and
the kick was withdrawn with CK before it lifted the rail (peak 1.26 V). The
write of 1 never completed (write bench, slow_cold, between commits 5385f14
and its parent, schematic).

3 Cause and fix
---------------

The write cannot wait for the end of a pulse that is itself timed from the
write path. The write decoder and the dummy write wordline were moved back
onto CK. The selected row may then see its write bitline at the column's
standby level for the few stages before the driver moves it, which at worst
starts a write of the opposite value in a cell that the same cycle rewrites.
With that change the write of 1 takes 5.70 ns at slow_cold and 3.63 ns at
sf_cold (write bench, commit e505d59).

The read path stays long. CLK to the far read wordline is 6.4 ns at
slow_cold against the 1.5 ns that the plan first budgeted for decode,
because the read wordline waits for the write bitlines. The read access row
runs from the read wordline and is met, and the latch closes 2.3 to 2.4 ns
after DOUT of a read of 0 has crossed 50% at slow_cold.
