.. ---------------------------------------------------------------------------
.. bootstrap_bound.rst      Bound on the bootstrapped write-wordline rail
.. ---------------------------------------------------------------------------

Bound on the bootstrapped write-wordline rail
=============================================

1 Design
--------

The 16 write-wordline drivers sit on the rail VB, which ``illum_wwl_boost``
holds at VDD while the clock is low and kicks above VDD once the dummy write
wordline has risen in a write cycle. Three changes bound the rail and keep it
at its level through the write.

The write port has its own decoder, ``illum_write_decoder``. In each row an
NMOS passes the NAND3 row gate to the gate of the driver PMOS and then
isolates it, and a long PMOS on VB, on while the wordline is low, lifts that
gate to VB. An unselected driver therefore has its gate at VB and never
conducts from the kicked rail. The driver NMOS still takes the row gate, so
the wordline falls without waiting for the shifter. The read port keeps
``illum_row_decoder`` as before.

The gate of the restore PMOS, which ties VB to VDD in standby, is shifted
onto VB in the same way, so it is off while the rail is up.

The kick is split over two MIM capacitors, C1 (about 38 fF) and C2 (about
86 fF), against about 75 fF on VB. A supply detector, enabled from CK in
write cycles only, compares VDD less a PMOS diode, loaded by 74 kOhm of
``rhigh``, against an NMOS threshold. Above its threshold only C1 kicks and
VB rises by about 0.2 x VDD. Below it a transmission gate joins C2 to the
same driver and VB rises by about 0.6 x VDD. The negative temperature
coefficient of ``rhigh`` offsets most of the rise of the two thresholds at
cold. Both kicks are withdrawn as CK falls, so VB is back near VDD when the
selected wordline is released.

A DC sweep of the block alone (scratch deck, not kept in the configuration)
placed the detector threshold at the VDD values in the table below.

=========  ===================
Corner     Threshold (V)
=========  ===================
typical    1.02
fast_hot   0.80
slow_cold  1.20
slow_hot   1.02
sf_cold    1.10
=========  ===================

2 Earlier behaviour and its cause
---------------------------------

Before this change the kick was a fixed share of VDD, so the rail rose
furthest at the highest supply. The 15 unselected driver PMOS, with their
gates at VDD, and the restore PMOS, with its gate at VDD, conducted once VB
exceeded VDD by a PMOS threshold. At sf_cold the PMOS threshold is low, so
the rail fell from its peak and the write of 1 never completed. The table
gives the write bench at commit e99282a (``signoff sim signoff/illum.toml
write --corner CORNER``, schematic). The slow_hot row was run from an export
of that commit.

=========  ==============  ==========  ==========  ==========
Corner     Rail peak (V)   Write of 1  Write of 0  Peak B (V)
=========  ==============  ==========  ==========  ==========
typical    1.72            1.41 ns     0.37 ns     1.16
fast_hot   1.79            0.74 ns     0.30 ns     1.30
slow_cold  1.39            3.61 ns     0.90 ns     0.81
slow_hot   1.33            3.86 ns     0.95 ns     0.84
sf_cold    1.35            never       0.70 ns     0.58
=========  ==============  ==========  ==========  ==========

3 Results
---------

The write bench now also prints the rail at the moment the far cell's Q
crosses 50% in the write of 1 (``write.vb_at_q50_v``), and the project row
``rail_peak`` holds ``write.vb_peak_v`` to at most 1.65 V at every corner.
The table gives the write bench on the bootstrap branch before its cells
were merged in commit 5385f14 (``signoff sim signoff/illum.toml write
--corner CORNER``, schematic; the branch's own commits are not kept). Release errors were 0
at every corner.

=========  ==============  ===============  ==========  ==========  ==========
Corner     Rail peak (V)   Rail at Q 50%    Write of 1  Write of 0  Peak B (V)
                           (V)
=========  ==============  ===============  ==========  ==========  ==========
typical    1.44            1.41             1.68 ns     0.29 ns     0.99
fast_hot   1.59            1.31             0.73 ns     0.17 ns     1.25
slow_cold  1.52            1.46             3.59 ns     0.83 ns     0.90
slow_hot   1.51            1.45             3.69 ns     0.83 ns     0.90
sf_cold    1.51            1.46             3.04 ns     0.64 ns     0.90
=========  ==============  ===============  ==========  ==========  ==========

The rail holds flat from the kick to the end of the clock's high phase. Its
peak comes as CK falls, when the driver gates couple the capacitor plates up
by a few tens of millivolts before they are pulled down, about 25 mV above
the held level at typical. At fast_hot the cell flips before the kick, while
the selected wordline is still drawing charge from VB, so the rail at Q 50%
is below VDD.

In the macro bench at sf_cold (``signoff sim signoff/illum.toml macro
--corner sf_cold``, the same branch, schematic) all 94 checks now pass. The
other corners of that bench were not rerun.

4 Standby leakage
-----------------

The table gives the leakage bench at fast_hot (``signoff sim
signoff/illum.toml leakage --corner fast_hot``, schematic) before and after.
The boost figure includes the 16 driver PMOS on VB, which leak about 2 nA
each. Their width was cut from 1.2 um to 0.9 um to pay for the detector and
the second capacitor's driver, and every new device that is off in standby
is stacked or long.

========================  ==================  ==================
Figure                    e99282a (nA)        branch (nA)
========================  ==================  ==================
boost_na                  49.8                49.4
write_decoder_na          59.4                59.3
read_decoder_na           98.2                98.2
per_bit_na                13.76               13.76
========================  ==================  ==================

5 Limits
--------

The detector threshold still rises at cold, to about 1.20 V at slow_cold, so
at -40 C every supply below that value gets the full kick. At the crossing
of ss, 1.32 V and -40 C only C1 kicks, and the rail peaks at 1.56 V (write
bench at the crossing ss_cold_high, commit d55cac2; note on the crossing
corners) against 1.93 V before the change. The detector decides there only
as the kick starts, so C2's plate rises by about 0.1 V before its gate
opens.

Between 0.9 V and the threshold the rail exceeds 1.65 V. On commit d55cac2
it peaks at 1.87 V at slow_cold and 1.15 V (``signoff sim
signoff/illum.toml write --corner slow_cold --at vdd=1.15``, schematic
cells) and at 1.62 V at typical and 1.0 V (``--corner typical --at
vdd=1.0``). No row covers these supplies, and the case is listed in the
pending list as bootstrap_midsupply. Bounding them needs a detector whose
threshold moves less with temperature, or a kick that stops on the rail
itself.

6 Results on the committed design
---------------------------------

The spec run of commit d55cac2 that the faults check makes on an unpatched
copy (``signoff run signoff/illum.toml --only faults``, on this machine)
gives the rail_peak row below, with the write of 1 from the write bench at
the same corners. The slow_cold figures before the revised bench starting
states (Starting states of the stored-data benches) came from cells that
did not start as a held 0, and are superseded by these.

=========  ==============  ===============  ==========  ==========
Corner     Rail peak (V)   Rail at Q 50%    Write of 1  Write of 0
                           (V)              (ns)        (ns)
=========  ==============  ===============  ==========  ==========
typical    1.421           1.395            1.94        0.35
fast_hot   1.563           1.308            0.86        0.30
slow_cold  1.469           1.435            5.70        1.06
slow_hot   1.467           1.415            4.37        0.96
sf_cold    1.463           1.421            3.63        0.80
=========  ==============  ===============  ==========  ==========

The detector sees mismatch only in the column bench's 60 samples at
slow_cold and slow_hot, which run the whole macro at 0.9 V and write both
values in every sample (mismatch_function, 0 failures); no sample has been
run near the threshold itself. The threshold sits 0.12 V above 0.9 V at
slow_hot, and the kit's mismatch coefficients give the diode and the
first-stage NMOS a combined offset of about 20 mV at one sigma (computed
from the coefficients, not simulated).
