.. ---------------------------------------------------------------------------
.. datasheet.rst            Illum 16 x 16 two-port register file
.. ---------------------------------------------------------------------------

Illum 16 x 16 two-port register file
====================================

1 Design
--------

Illum is a 16-word by 16-bit register file with one write port and one read
port, for the safety controller of an automotive chip, in IHP SG13G2 on
1.2 V ``sg13_lv`` devices. Both ports act in the same clock cycle at
different addresses, from 0.9 to 1.32 V and from -40 to 125 C. The macro is
hand-written SPICE, and a real-number SystemVerilog model and a march C-
self-test controller go with it.

The bitcell is the dual-driven separated-feedback 13T cell (Low-Voltage
Radiation-Hardened SRAM, section "Proposed 13T SRAM Radiation Hardened
Bitcell"). Q is driven by two inverters, from QB1 and from QB2. The weak
feedback nodes A and B hold QB1 and QB2, and both are written through their
own access devices (N6, N7) from one write bitline. The cell reads
single-ended through N8 onto a read bitline. Its main figure is the
tolerance of a 50 fC strike on one node, given case by case in section 5.

The diagram shows one of the 16 columns in full. One clock times both ports
and is buffered inside the macro from VDD.

.. code-block:: text

             RA[3:0] RE                                  WA[3:0] WE
                |                                            |
      +---------v---------+                        +---------v---------+
      | read row decoder  |                        | write row decoder |
      | NAND wordline drv |                        | shifted drv on VB |
      +---------+---------+                        +---------+---------+
                | RWL[15:0]                                  | WWL[15:0]
                v                                            v
      +----------------------------------------------------------------+
      |  16 x 16 array of 13T cells          column c                  |
      |                                      RBL[c]        WBL[c]      |
      +--------------------------------------+-------------+-----------+
                                             |             ^
                          +------------------v---+   +-----+---------+
      CLK -> clock buffer>| precharge + keeper   |   | write driver  |<-- DIN[c], WE
                          | sense stage + latch  |   | (tristate)    |
                          +----------+-----------+   +---------------+
                                     v
                                  DOUT[c]

The blocks are listed in the table below, each with its file.

=====================  ================================  ======================================
Block                  File                              Function
=====================  ================================  ======================================
Bitcell                cells/illum_cell13t.spice         13T cell, 7.76 x 3.60 um drawn pitch
Read row decoder       cells/illum_row_decoder.spice     static NAND predecode and RWL drivers
Write row decoder      cells/illum_write_decoder.spice   NAND decode, gates level-shifted to VB
Clock                  cells/illum_clock.spice           clock buffer, precharge pulse, replica
Wordline bootstrap     cells/illum_wwl_boost.spice       two MIM kick capacitors, supply detector
Write driver           cells/illum_wbl_driver.spice      tristate inverter chain on WBL
Precharge and keeper   cells/illum_precharge.spice       stacked PMOS precharge, gated keeper
Sense stage            cells/illum_sense.spice           skewed inverter, latch, output driver
Column slice           cells/illum_slice.spice           four cells and one column's periphery
=====================  ================================  ======================================

The macro netlist holds the critical row (word 15) and the critical column
(bit 15) as transistors, and the other cells as their wire, junction and
coupling loads. Column 15 holds the drawn slice of rows 0 to 3 with its
periphery, extracted from its layout, and twelve transistor cells.

2 Ports
-------

The macro subcircuit ``illum_rf16x16`` has the ports in the table below.

==========  =========  ======================================================
Port        Direction  Description
==========  =========  ======================================================
VDD, VSS    supply     0.9 to 1.32 V, one supply for the array and periphery
CLK         input      high phase accesses, low phase idle
RA[3:0]     input      read address
RE          input      read enable
WA[3:0]     input      write address
WE          input      write enable
DIN[15:0]   input      write data
DOUT[15:0]  output     read data, held until the next read (30 fF load)
==========  =========  ======================================================

The macro has no input register. Every input must be steady from the setup
time before the rising edge of CLK to the hold time after its falling edge
(section 3).

3 Operation and timing
----------------------

3.1 Cycle
~~~~~~~~~

While the macro is idle no bitline is held. The read bitlines float, and the
write driver leaves its bitline floating outside the write window. At the
rising edge of CLK the clock buffer starts a precharge pulse on the read
bitlines. The pulse ends on WRD, the output of a half-scale replica of the
path from the write window to a write bitline, so any write bitline of the
cycle has moved before a read bitline is released. ACK then raises the read
wordline of RA, opens the output latch and enables the keeper.

A write starts at the rising edge without waiting for the pulse. The write
wordline of WA rises on a rail (VB) that a MIM capacitor kicks above VDD.
A detector on VB stops the kick at a fixed rail level, a supply detector
slows the kick above about 1.0 V so that the stop comes late by little,
and below about 0.93 V a second, smaller capacitor adds to the kick.
Where VDD already lies above the stop level, the kick is withheld and the
rail is held at VDD. The rail stays under 1.65 V from 0.9 to 1.32 V at the
five corners. The write
driver drives WBL only
inside the write window, and the window closes only after a dummy write
wordline at the far end has fallen below 10% of VDD. That release, after
the falling edge, ends the hold time.

The output latch is transparent while ACK and RE are both high, so DOUT
holds the last read through cycles without one. A read and a write of one
address in one cycle write the new data correctly, but DOUT is undefined in
that cycle. The self-test controller never issues one.

The read wordline and the output latch close a fixed delay after the
falling edge, so the high phase must let DOUT pass before the latch closes.
The cycle is stated by supply in the table below, with the clock high for
half of it. Each step holds from its lower supply up to the lower supply of
the next.

==============  ==========  ==========
Supply (V)      Cycle (ns)  High (ns)
==============  ==========  ==========
0.90 to 1.15    20          10
1.15 to 1.32    14          7
==============  ==========  ==========

The next table gives the least high phase and the least cycle at each
supply, the worst of slow_cold, slow_hot and sf_cold. The reads are those
of the read bench at commit ba6bfb2. The write is the write of 1 into
word 0, a drawn cell, which must
reach Q within 10% of VDD before its wordline falls; its least high phase
is the stated high phase less the time left between Q and the wordline's
fall (run D). Every stated high phase is at least 1.2 times the least one
of its step. The write of 1 sets both steps. The figures of the reads are
recorded in the design note on the read cycle over the supply range.

======  ==========  ==========  ==========  ==========
Supply  Least high  Least high  Least high  Least
(V)     phase,      phase,      phase (ns)  cycle (ns)
        reads (ns)  write (ns)
======  ==========  ==========  ==========  ==========
0.90    7.70        8.07        8.07        16.1
1.00    5.64        6.04        6.04        12.1
1.05    5.03        6.74        6.74        13.5
1.10    4.52        5.95        5.95        11.9
1.15    4.11        5.15        5.15        10.3
1.20    3.77        4.49        4.49        9.0
1.25    3.48        5.22        5.22        10.4
1.32    3.14        3.59        3.59        7.2
======  ==========  ==========  ==========  ==========

3.2 Timing
~~~~~~~~~~

The benches run the stated cycle of their supply and load each DOUT with
30 fF. The table gives the
timing at each corner. Read access runs from the far read wordline crossing
50% to DOUT crossing 50%, and for a read of 1 from the later of the
wordline and the latch opening. Clock to DOUT runs from CLK crossing 50%.
The write time runs from the write wordline crossing 50% of VDD to Q within
10% of its final level.

=========  =====  =====  =================  ========  ======  ========  ========
Corner     Setup  Hold   CLK to DOUT,       CLK to    Read    Write     Write
           (ns)   (ns)   read of 0 (ns)     DOUT,     access  of 1      of 0
                                            read of   (ns)    (ns)      (ns)
                                            1 (ns)
=========  =====  =====  =================  ========  ======  ========  ========
typical    0.62   1.47   3.79 (3.87)        3.21      1.41    2.65      0.60
slow_cold  1.20   3.95   10.14 (10.27)      8.45      3.74    5.97      1.78
slow_hot   1.37   3.68   9.48 (9.64)        7.87      3.61    7.21      1.68
fast_hot   0.58   1.17   2.95 (3.02)        2.54      1.10    1.09      0.52
sf_cold    0.95   2.97   7.85 (7.95)        6.51      2.91    4.49      1.36
=========  =====  =====  =================  ========  ======  ========  ========

Setup and hold come from the model bench (run M) and the read columns from
the read bench (run R), with the extracted slice in column 15. The write
columns come from the write bench (run H) and are of word 0 (write of 1)
and word 1 (write of 0), drawn cells of the extracted slice. The clock to DOUT of a read of 0 is
given alone and, in parentheses, while a 1 is written into another row of
the same column, which is the slower case. Read access is the worst of the
three reads of the read bench, as the read-access row judges it (at most
8 ns at slow_cold and slow_hot). The setup time is the slowest address edge
to a predecoded line, and the hold time runs from the falling edge to the
last of the read wordline, the latch enable, the write wordline and the
write window falling through 10% of VDD.

At 0.9 V a read of 0 reaches DOUT after the falling edge (10.14 ns at
slow_cold with a 10 ns high phase), while the output latch is still open,
and DOUT then holds until the next read. A user samples DOUT at the next
rising edge. The self-test runs from 1.08 to 1.32 V, and its flow takes
the macro's times at 1.08 V from the table below (runs M and R with
``--at vdd=1.08``).

=========  ===========  ==========  ===================  ===================
Corner     Setup (ns)   Hold (ns)   CLK to DOUT, read    CLK to DOUT, read
           at 1.08 V    at 1.08 V   of 0 (ns)            of 1 (ns)
=========  ===========  ==========  ===================  ===================
slow_cold  0.75         2.17        5.58 (5.67)          4.66
slow_hot   0.95         2.36        6.03 (6.17)          5.02
=========  ===========  ==========  ===================  ===================

The figure shows the read of 0 after a read of 1 and the read of 1 after a
read of 0 at slow_cold (run P), and the write of 1 into word 0 at sf_cold
(doc/plots/write_sf_cold.py on commit 835872f, the case of run D), where
the bootstrapped rail lifts the write wordline above VDD.

.. image:: plots/read_slow_cold.png
   :width: 90%

.. image:: plots/write_sf_cold.png
   :width: 90%

4 Electrical figures
--------------------

Leakage per bit is the worst of five data patterns of a full transistor
column in standby, split into the column's cells over 16 bits, the column
periphery (precharge, sense stage and write driver) over 16 bits and the
shared periphery (clock buffer, both decoders and the bootstrap) over 256
bits. The read energy is the VDD energy of the second of two reads of a word
that discharges all 16 bitlines, from its rising edge to the next one, with
the clock buffer counted. The table gives both at every corner, the leakage
from run H and the read energy from run E. At slow_cold the leakage bench
finds no operating point on the current periphery, so that row is of run E.

=========  ==============  =======  ========  ========  =======  ======
Corner     Worst pattern   Cells    Column    Shared    Per bit  Read
                           (nA)     (nA)      (nA)      (nA)     (pJ)
=========  ==============  =======  ========  ========  =======  ======
typical    all 0           0.162    0.0107    0.0164    0.189    1.81
slow_cold  all 1           0.0023   0.00024   0.00048   0.0031   0.95
slow_hot   all 0           0.228    0.0622    0.112     0.402    1.00
fast_hot   alternating     7.39     0.767     1.47      9.62     2.36
sf_cold    all 1           0.0084   0.00091   0.0022    0.0116   0.98
=========  ==============  =======  ========  ========  =======  ======

The leakage is from schematic blocks and the read energy from the macro
with the extracted slice. The leakage limit of 10 nA applies at fast_hot,
where the macro leaks 9.62 nA per bit. The 2 pJ limit on read energy
applies at typical, where a read takes 1.81 pJ. At fast_hot, 1.32 V, a read
takes 2.36 pJ, which no row judges.

.. image:: plots/leakage_corners.png
   :width: 90%

The table gives the other electrical figures that a row judges (run C,
with the extracted slice).

=====================================  ==========================  ==========
Figure                                 Value                       Corner
=====================================  ==========================  ==========
Write-wordline rail peak (VB)          1.421, 1.469, 1.467,        typical,
                                       1.563, 1.463 V              slow_cold,
                                                                   slow_hot,
                                                                   fast_hot,
                                                                   sf_cold
Keeper, DOUT edges over 10 ns          0                           fast_hot
Keeper, read bitline above the trip    631.3 mV                    fast_hot
=====================================  ==========================  ==========

These rail figures are of the two-kick bootstrap of run C. The bootstrap
is now a kick stopped on the rail, at a slope chosen from the supply
before the kick, with a second kick below a low-supply level, and its
rail is judged over a supply ramp from 0.9 to 1.32 V rather than at the
corners' supplies. On the 100-cycle ramp of the committed cell, writing
word 0, a drawn cell (run D), the rail stays at or below 1.629 V at
slow_cold, 1.587 V at sf_cold, 1.499 V at slow_hot, 1.449 V at typical and
1.320 V at fast_hot, with no failed write. Where the kick is withheld, the
rail follows VDD. Below about 0.93 V at slow_cold the second kick lifts it
to 1.50 to 1.56 V (Write-wordline rail need and its control, sections 3.2
and 3.4). At the crossing ss_cold_fast_passives the rail
reaches 1.697 V at 1.32 V, over the ceiling, and this stays open (same
note, section 3.5). The figure, made by doc/plots/rail_supply.py from
that run, gives the rail of each write of the ramp against its supply.

.. image:: plots/rail_supply.png
   :width: 90%

5 Upset tolerance
-----------------

The strike bench injects a double-exponential current of 50 fC (10 ps rise,
100 ps fall) between one node and VSS, at QB1, QB2, A or B, of either
polarity, into a cell holding 0 or 1. Each of the 16 cases starts from two
preconditions: the cell just written (the write wordline high on a
full-swing write bitline, solved as an operating point) and the cell in
service (its floating node at the level that the worst standby bias of its
column leaves). Q is judged 5 us after the strike, once every node is
static, and a struck node has recovered when it is back within 10% of VDD
of its level before the strike. The table gives every case at typical, with
the recovery time in ns, or 5000 where the node is still away at the end of
the window (run U, schematic cells).

======  ======  ======  ==================  ==================
Node    Strike  Stored  Just written        In service
======  ======  ======  ==================  ==================
QB1     +50 fC  0       holds, 0.46         holds, 1.12
QB1     +50 fC  1       holds, 0.33         **flips**
QB1     -50 fC  0       holds, 0.54         holds, 35.1
QB1     -50 fC  1       holds, 0.29         holds, 116.9
QB2     +50 fC  0       holds, 0.53         holds, 2.18
QB2     +50 fC  1       **flips**           **flips**
QB2     -50 fC  0       holds, 2.17         holds, 2.90
QB2     -50 fC  1       holds, 0.30         holds, 332.3
A       +50 fC  0       holds, 5000         holds, 5000
A       +50 fC  1       holds, 0.73         holds, 0.70
A       -50 fC  0       holds, 179.7        holds, 5000
A       -50 fC  1       **flips**           **flips**
B       +50 fC  0       **flips**           **flips**
B       +50 fC  1       holds, 5000         holds, 5000
B       -50 fC  0       holds, 0.51         holds, 0.50
B       -50 fC  1       **flips**           flips, 0.72
======  ======  ======  ==================  ==================

Q flips in 9 of the 32 cases at every corner (run C), and at typical they
are the cases marked in the table.
Of the 32 struck nodes, 15 return within 20 ns at typical. B holds only n+
diffusions, which collect electrons and pull it down, so a positive strike
at B has no physical collector in bulk CMOS. Without those four cases the
cell flips in 7 of 28 cases. The specification asks for both polarities at
every node, so the bench and its rows keep all 32.

Three mechanisms account for the flips, and the design note on strikes
(Strikes that flip the 13T cell) works each case through with its
waveforms:

- A strike below ground at A or B of a stored 1 is clamped by the junction
  of its access device, which then pulls the floating write bitline below
  ground and the other feedback node with it. QB1 and QB2 then rise.
- In a stored 1 in service B rests near 0.1 V, so N1 and N2 are off and
  nothing restores a QB strike. A positive strike at QB2 also turns N5 on,
  which empties B into the falling Q.
- A positive strike at B of a stored 0 lifts B far above VDD, where no
  junction clamps it, and N1 and N2 pull both QB nodes down.

A floating node struck away from its rest level (A of a stored 0, B of a
stored 1) has no device that conducts back toward it, so it returns only by
leakage, which takes longer than the window. Three attempts on the cell's
sizes are recorded in that note, with the leakage and write figures beside
each. The best, an 8 um N5 with a stronger P3 and a longer P4, flipped in 7
cases at typical, slow_cold and sf_cold but leaked 20.6 nA per bit, twice
the leakage limit. Both strike rows stay open (section 11).

The critical charge at Q, found by bisection in the same bench for the 13T
cell and for a minimum 6T cell, is 40.3 fC against 7.37 fC at typical (run A, schematic cells), and the
ratio is at least 4.64 at every corner, the least at fast_hot (run C). The stretch row asks for 2.

The figure shows the +50 fC strike at QB1 of a stored 1 in both
preconditions at typical (run P, schematic cell). Just written, B holds N1
on and QB1 returns within 0.33 ns. In service, B rests near 0.1 V, N1 is
off, and Q flips.

.. image:: plots/strike.png
   :width: 90%

6 Mismatch
----------

The mismatch run writes, holds and reads both values in word 0 of column
15, a drawn cell (the column bench), with the other 15 cells of the column
storing 0. It runs 30 fixed-seed samples at slow_cold and 30 at slow_hot,
on the extracted slice, at ngspice's default relative tolerance (1e-3),
which halves their time. All 60 samples write, hold and read both values,
with a sense margin of at least 402 mV at slow_cold and 424 mV at slow_hot
(run H).

The retention bench holds 16 drawn cells of each value, in four copies of
the extracted slice, for 1 s in each of 30 fixed-seed samples at slow_cold
and slow_hot. Each cell is written first, and then a stored 1 sees its
write and read bitlines at 0 V, the level that writes of 0 into other
words leave, and a stored 0 sees both at VDD. No held value is lost (run
H). The table gives the levels of the held nodes at the end of the run,
the worst over all cells and samples.

==============================  ============  ============
Level                           slow_cold     slow_hot
==============================  ============  ============
Highest QB1 or QB2, held 1      344 mV        147 mV
Lowest QB1 or QB2, held 0       721 mV        687 mV
Lowest B, held 1                156 mV        73 mV
Highest A, held 0               696 mV        832 mV
==============================  ============  ============

A held 1 keeps QB1 and QB2 low only by the subthreshold current of N1 and
N2, whose gate B rests near 0.1 V at 125 C, and at -40 C the gate current
of P3, P4 and P5 lifts them further. Q stays within 10% of its rail in
every cell (Retention of a held 1 under mismatch).

The supply ramp from 0.95 to 1.10 V at slow_cold, where the kick slope is
chosen, runs over 30 samples as well. Its rail stays at or below 1.627 V,
and 4 samples miss a write of 1 into word 0 by the 8 ns of the write-time
row just above the hand-over to the slow kick, each at 1.006 V, which stays
open (run H).

7 Drawn slice
-------------

The drawn core is one column slice, ``illum_slice``: four cells, the
precharge and keeper, the sense stage and the write driver. A gdstk script
(layout/illum_slice.py) draws it with the PDK's devices. The cells are placed
in a mirrored pitch along the bitlines, a supply track runs between RBL and
WBL, and the sense stage's devices sit side by side in one orientation.

.. image:: plots/slice_layout.png
   :width: 90%

The table gives the slice's figures.

================================  ============================  =====
Figure                            Value                         Run
================================  ============================  =====
Slice outline                     7.76 x 38.04 um (295.19 um2)  drawn
Cell pitch                        7.76 x 3.60 um                drawn
KLayout DRC                       0 errors                      C
netgen LVS                        match                         C
Slice read access, worse corner   3.40 ns at slow_cold          C
================================  ============================  =====

Every macro bench simulates column 15 with the slice extracted (capacitance
only) and the other twelve cells of the column from their schematic with
their estimated wire and coupling loads.

8 Model
-------

The model (model/illum_rf16x16.sv) is real-number SystemVerilog for
Icarus Verilog, with the macro's pins and a 16 x 16 array. Like the macro
it has no input register. A cycle with WE high writes DIN to word WA, and a
cycle with RE high moves each DOUT bit that changes at the time of its own
edge. DOUT holds through cycles with RE low, a read and a write of one
address drive X on DOUT, and every input change inside the setup and hold
window is counted and reported. Each DOUT edge follows the read path, in
time from the rising edge of CLK::

    DOUT falls:  T_DECODE + C_RBL * (V_PRECHARGE - V_TRIP) / I_READ + T_SENSE_FALL
    DOUT rises:  T_LATCH + T_LATCH_RISE

T_DECODE is the far read wordline and T_LATCH the latch opening, and the
model times an access from the later of the two, as the read bench does.

The model bench (``python3 -m illum.model``) simulates each block at the
corner in its own deck: the clock and decoders for the decode, latch,
precharge level, write time, hold time and read energy, the decoders alone
for the setup time, the sense stage's DC trip, one cell's read current,
the capacitance of column 15 with the extracted slice, and the slice's
sense, latch and output delays driven by the cell's own discharge. It then
runs the model in Icarus with these parameters and times the same reads on
the column with the extracted slice. The table gives the parameters and
both access times at typical, where the model-agreement row applies, and
at slow_cold (run M).

=================================  =========  =========
Figure                             typical    slow_cold
=================================  =========  =========
CLK to far read wordline (ns)      2.446      6.713
CLK to latch opening (ns)          2.446      6.428
Read bitline capacitance (fF)      19.95      20.57
Precharge level (V)                1.250      0.947
Sense trip (V)                     0.619      0.501
Cell read current (uA)             60.31      11.77
Sense, latch and output, 0 (ns)    1.045      2.760
Latch and output, 1 (ns)           0.808      2.111
Write, CLK to Q (ns)               2.898      8.028
Leakage per bit (nA)               0.104      0.0027
Read energy (pJ)                   1.741      0.923
Setup (ns)                         0.622      1.199
Hold after the falling edge (ns)   1.467      3.952
Read of 0, model (ns)              1.253      3.540
Read of 0, transistors (ns)        1.380      3.705
Read of 1, model (ns)              0.808      1.827
Read of 1, transistors (ns)        0.787      2.021
Agreement, worse edge              9.22%      9.57%
=================================  =========  =========

The model agrees with the extracted transistors within 9.22% at typical,
against the 15% of its row, and within 8.19% at slow_hot, 8.61% at
fast_hot and 10.55% at sf_cold (run M), which no row judges. The precharge
level exceeds VDD because the rising read wordline couples into the
bitline. The leakage parameter holds the cells and one column's periphery
over 16 bits and leaves out the shared periphery, which the leakage bench
adds (0.183 nA per bit at typical in section 4). The read energy comes from
the deck in which column 15 is a schematic column like the others, and it
reads 1.741 pJ at typical against the 1.81 pJ of the energy bench.

The planted circuit fault that the model tracks enters the replica
bitline's wire load in the clock buffer as 57.5 fF instead of 5.75 fF. The
precharge pulse then ends late, and the model bench's decode grows from
2.45 to 3.24 ns at typical. At slow_cold the reads of 0 of the read bench
leave DOUT high, and the read-access row fails.

9 Self-test
-----------

The self-test controller (rtl/illum_bist.sv) runs march C- over the
macro for the production tester: w0, up (r0, w1), up (r1, w0), down (r0,
w1), down (r1, w0), r0, first on a solid background and then on a
checkerboard in which words alternate between 5555 and AAAA (hex). It
issues one operation a cycle, a read on the read port or a write on the
write port, so a read and a write of one address never meet. Every input
to the macro is launched from a falling-edge register, and the flow delays
it past the macro's hold time. DOUT is captured a full cycle after the
macro's edge. A test takes 324 cycles. The controller has the ports in the
table below.

=========  =========  =====  =================================================
Port       Direction  Width  Function
=========  =========  =====  =================================================
clk        in         1      clock, shared with the macro's CLK
rst_n      in         1      reset, asserted low at once, released on the
                             second rising edge
start      in         1      starts a test in the idle state
ra, re     out        4, 1   read address and enable to the macro
wa, we     out        4, 1   write address and enable to the macro
din        out        16     write data to the macro
dout       in         16     read data from the macro
done       out        1      test finished, held until reset
pass       out        1      high with done when no read mismatched
fail       out        1      set by the first mismatching read
fail_addr  out        4      word of the first mismatching read
fail_bit   out        4      lowest mismatching bit of that read
=========  =========  =====  =================================================

The bist bench runs the controller on the model in Icarus, with the launch
delay set once just after the model's hold time and once just before its
setup time. It plants four stuck-at cells (stuck at 0 and at 1, in words 0
and 15) and four coupling faults between cells of different words, with
aggressors below and above their victims, from the bench side through the
model's write event. A fault counts as flagged when fail is set on the
planted victim's word and bit. The reset test runs the controller alone
with the clock running and counts unknown output bits during and after
reset. The flow script takes the controller through the PDK's stock
OpenROAD flow at a 20 ns clock with the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) libraries, a 5% derate early and late, and the macro's
times at 1.08 V as output and input delays, then times each library
corner on its own. The table gives the figures (run B).

=========================================  =========  ===========
Figure                                     Value      Limit
=========================================  =========  ===========
Failed checks on a clean model             0          0
Stuck-at cells flagged                     4 of 4     every one
Coupling faults flagged                    4 of 4     every one
Inputs changed inside the hold window      0          0
Unknown outputs after reset                0 bits     0
Route violations                           0          0
Setup slack, slow and fast                 1.035 ns,  at least 0
                                           5.537 ns
Hold slack, slow and fast                  0.270 ns,  at least 0
                                           0.124 ns
Derate                                     5%         at least 5%
Standard cells (without fill)              577
=========================================  =========  ===========

The planted logic fault runs element 3 upward. The coupling fault whose
aggressor (word 13) lies above its victim (word 4) then goes unflagged, and
the coupling row fails.

10 Changes from the reference design
------------------------------------

The macro keeps the cell's mechanism and changes three things, each given
with its reason below.

10.1 Separate read and write addresses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference design's 4x4 array has one set of row and column decoders for
both operations (Low-Voltage Radiation-Hardened SRAM, section "4*4 Memory
array"). The safety controller writes a result and reads an operand in the
same cycle, so Illum has a read decoder on RA and a write decoder on WA. The 13T cell already has
a separate read wordline and read bitline, so the second port costs no
device in the cell. What it costs is in the periphery: a write of one row and
a read of another meet in every column whose bits differ. A write bitline
edge couples into a read bitline, which is why the precharge pulse ends on
a replica of the write path and a supply track runs between the two
bitlines, and why the read bench times a read of 0 while a 1 is written
into its own column (3.74 ns at slow_cold, run C). A read and a write of one
address leave DOUT undefined, and the self-test never issues one.

10.2 Sizing for SG13G2 thresholds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``sg13_lv`` NMOS threshold falls with channel length, from 0.524 V at
0.13 um to 0.317 V at 1 um at slow_cold, while its off-current at fast_hot
rises up to nine times (threshold sweep, ``make vth``). N7 passes a 1 to B as
a source follower, so at 0.9 V and -40 C B stopped near 0.27 V against a
0.52 V threshold of N1 and N2, and the cell would not write a 1. No sizing of
the minimum-length cell closed both the write and the leakage row. The cell
therefore keeps N1, N2, N6, N7 and N8 at minimum length, makes N5 and P5
long and narrow so that they lose the write fight, makes P3 and P4 0.5 um
long and P1 and P2 0.27 um long against their leakage, makes N1 and N2
0.3 um wide so that they hold QB of a held 1 over mismatch, and raises the write
wordline above VDD with a bootstrap that stays under 1.65 V. The device
sizes and their reasons are beside each device in the cell's netlist.

10.3 Automotive temperature range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference design targets low-voltage space use. It shows the cell's
waveforms at a 500 mV supply and names no temperature range (Low-Voltage
Radiation-Hardened SRAM, section "4*4 Memory array"). Illum must work from -40 to 125 C, which sets the two hardest
cases: the write of 1 at slow and sf, 0.9 V and -40 C, where thresholds are
highest, and the leakage and the keeper at fast, 1.32 V and 125 C. At 125 C
a floating node leaks back within microseconds, which shapes the standby
levels of A and B, and at -40 C it stays where a strike left it for much
longer than the 5 us window. Every row is therefore held at both ends of the
range, and the floating nodes of the cell and of the bitlines are biased in
the benches at the levels that they reach in service at each corner.

11 Open items
-------------

The rows below are not met, and each stays in the pending list with its
best figure.

====================  ===================================================
Item                  Where it stands
====================  ===================================================
Strike upsets         9 of 32 cases flip Q at every corner (run C). Three
                      recorded attempts reached 7 flips at best, at a
                      leakage of 20.6 nA per bit (section 5).
Strike recovery       5000 ns, the window length, at every corner (run C).
                      A struck floating node returns only by leakage.
0.8 V (stretch)       Tried once on the stopped kick. The write of 1
                      does not complete because the rail reaches only
                      1.10 V (write bench at 0.8 V, slow_cold, commit
                      596445b), and the read wordline of row 15 rises
                      10.6 ns after CLK, past the 10 ns high phase (read
                      bench, commit f91ec6c). A stretch row gates
                      nothing.
====================  ===================================================

12 Runs
-------

Each figure in this datasheet names one of the runs in the table below, its
corner, and whether it comes from the model, the schematic or the extracted
slice.

=====  ======================================================================
Run    What was run
=====  ======================================================================
A      the spec run that ``signoff run signoff/illum.toml --only faults``
       makes on an unpatched copy of commit d55cac2, on this machine
C      the clean-clone CI run of commit 7112a70 (``.ci/run`` with an empty
       HOME): illum SIGNOFF OPEN on the pending list, slice SIGNOFF PASS
R      ``signoff sim signoff/illum.toml read --corner CORNER`` at commit
       8b99052, at the five corners and at slow_cold and slow_hot with
       ``--at vdd=1.08``
D      ``signoff sim signoff/illum.toml write --corner
       slow_cold,slow_hot,typical,sf_cold,fast_hot --at
       vdd=0.9,1.0,1.05,1.1,1.15,1.2,1.25,1.32 -j 3`` and ``signoff sim
       signoff/illum.toml ramp --corner
       slow_cold,slow_hot,typical,fast_hot,sf_cold --samples 0 -j 5`` at
       commit 835872f, with the mismatch runs ``column --corner
       slow_cold,slow_hot --samples 30`` and ``ramp --corner slow_cold
       --samples 30 --at ramp_from=0.95 --at ramp_to=1.10 --at cycles=6``;
       all write word 0 of column 15, a drawn cell
H      ``signoff sim signoff/illum.toml retention --corner
       slow_cold,slow_hot --samples 30``, ``write`` at the corners and
       supplies of run D, ``column --corner slow_cold,slow_hot --samples
       30``, ``leakage`` at every corner but slow_cold and ``signoff run
       signoff/slice.toml`` (SIGNOFF PASS), at commit 716e37f, and the
       clean-clone CI run of commit 303e595 for the mismatch ramp
U      ``signoff sim signoff/illum.toml strike --corner typical`` at commit
       8b99052
E      ``signoff sim signoff/illum.toml leakage energy`` at the five corners
       at commit 8b99052 (doc/plots/corner_figures.rst)
M      ``signoff sim signoff/illum.toml model --corner CORNER`` with the
       model and its bench as committed in 1833d74: typical and slow_cold
       on commit 7112a70, the other corners and 1.08 V on commit 8b99052
B      ``signoff sim signoff/illum.toml bist`` and ``bist_flow`` with the
       controller, its benches and the flow as committed in de31192, on
       commit 8b99052 and the model
P      the plot generators in doc/plots (``make datasheet-plots``) at commit
       8b99052
=====  ======================================================================
