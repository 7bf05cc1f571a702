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
