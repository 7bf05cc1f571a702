.. ---------------------------------------------------------------------------
.. corner_figures.rst      Leakage and read energy at every corner
.. ---------------------------------------------------------------------------
.. Written by doc/plots/leakage_corners.py; rerun it, do not edit.

Leakage and read energy at every corner
=======================================

1 Figures
---------

The leakage per bit is that of the worst of the five data patterns of the
leakage bench, split into the cells of the column, the column periphery
(precharge, sense stage and write driver, over 16 bits) and the shared
periphery (clock buffer, decoders and bootstrap, over 256 bits). The read
energy is that of one 16-bit read of the energy bench. The table gives both
at the five corners.

=========  ==============  ==========  ===========  ===========  ============  =========
Corner     Worst pattern   Cells (nA)  Column (nA)  Shared (nA)  Per bit (nA)  Read (pJ)
=========  ==============  ==========  ===========  ===========  ============  =========
typical    all 0           0.1574      0.01068      0.01466      0.1827        1.811
slow_cold  all 1           0.002338    0.0002419    0.0004754    0.003055      0.9544
slow_hot   all 0           0.1998      0.06218      0.06371      0.3257        0.9954
fast_hot   one 1 among 0s  7.566       0.7683       0.9552       9.289         2.358
sf_cold    all 1           0.00906     0.000908     0.002103     0.01207       0.9816
=========  ==============  ==========  ===========  ===========  ============  =========

2 Runs
------

Both benches were run unchanged with the command below, at commit
8b99052 with uncommitted changes.

::

    signoff sim signoff/illum.toml leakage energy --corner typical,slow_cold,slow_hot,fast_hot,sf_cold -j 1 --out build/plots/corner_figures

The leakage bench is built of schematic blocks, and the energy bench holds
the extracted slice in column 15.
