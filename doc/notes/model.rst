.. ---------------------------------------------------------------------------
.. model.rst                Real-number model of the macro and its bench
.. ---------------------------------------------------------------------------

Real-number model of the macro
==============================

1 Design
--------

The model (model/illum_rf16x16.sv) is real-number SystemVerilog for Icarus
Verilog 13 (``iverilog -g2012``), with the pins of the macro. The array is
``mem`` (16 words of 16 bits), and the event ``written`` is triggered after
each write has updated it, so a testbench can read, overwrite or disturb any
cell through hierarchical references. Like the macro it has no input
register. Every input is taken at the rising edge of CLK and must be held
through the window of section 1.2.

1.1 Cycle
~~~~~~~~~

The table gives what one cycle does, timed from the rising edge of CLK.

======================  ===================================================
Inputs                  Behaviour
======================  ===================================================
WE high                 ``mem[WA] = DIN`` at T_WRITE_NS, then ``written``
RE high                 ``mem[RA]`` is taken at T_DECODE_NS, and each DOUT
                        bit that changes moves at the time of its own edge
RE low                  DOUT holds
RE and WE, RA equal WA  DOUT goes to X at the earlier edge time, and the
                        write lands
======================  ===================================================

A read of 0 after a read of 1 waits for the far read wordline, discharges
the read bitline from the precharge level to the trip point of the sense
stage with the read current of one cell, and then passes the sense
inverter, the latch and the output driver::

    t_fall = T_DECODE_NS + C_RBL_FF * (V_PRECHARGE_V - V_TRIP_V) / I_READ_UA
             + T_SENSE_FALL_NS

A read of 1 after a read of 0 leaves the bitline precharged, so DOUT rises
through the latch and the output pull-up once the latch opens::

    t_rise = T_LATCH_NS + T_LATCH_RISE_NS

Capacitance in fF times volts over current in uA gives ns. Because the
model takes the data at the read wordline, no bit moves before it. The
read bench times an access from the later of the far read wordline and the
latch opening (LAT), both crossing 50%, to DOUT crossing 50%, and the model
bench times the model the same way from its ``rwl_time`` and
``latch_time``.

1.2 Setup and hold window
~~~~~~~~~~~~~~~~~~~~~~~~~

The window runs from T_SETUP_NS before the rising edge of CLK to T_HOLD_NS
after its falling edge. It ends after the falling edge because the write
drivers and the write wordlines are released only once the dummy write
wordline has fallen. Every change of RA, RE, WA, WE or DIN inside the
window adds one to ``hold_violations`` and prints a line that starts with
``illum_rf16x16: hold window``. A ``final`` block prints the count of
reads, writes and violations, both edge times, the read energy of all
reads and the leakage of 256 bits.

1.3 Parameters
~~~~~~~~~~~~~~

Every parameter is real, with its unit in its name. The defaults are the
typical figures of the model bench in section 3.

2 Characterisation
------------------

The model bench (``python3 -m illum.model``, bench ``model`` of
signoff/illum.toml) runs at each corner that signoff asks for. It writes
its own decks into the run folder, includes the device models and the cells
that signoff supplies, with the drawn slice extracted, and runs ngspice on
one thread for each deck. Every measure starts from a sentinel, and an
ngspice error, a failed measure, a missing or garbled line or a failed
Icarus run ends the bench with a non-zero exit. The table gives the deck
and the measure of each parameter.

===============  =========  ================================================
Parameter        Deck       Measure
===============  =========  ================================================
T_DECODE_NS      periphery  CLK to RWL15 at 50%, reading word 15 (all 0)
T_LATCH_NS       periphery  CLK to LAT at 50%, same read
V_PRECHARGE_V    periphery  RBL0 as RWL15 crosses 50% in the second read
E_READ_PJ        periphery  VDD energy from the rising edge of the second
                            read of word 15 to the next rising edge
T_WRITE_NS       write      CLK to Q of word 0, column 15, a drawn cell,
                            within 10% of VDD, writing 1 over 0
T_HOLD_NS        periphery  falling CLK at 50% to the last of RWL15, LAT,
                            WWL15 and WEN falling through 10% of VDD
T_SETUP_NS       decoders   slowest address edge to predecoded line, both
                            decoders, both directions, 50% to 50%
V_TRIP_V         trip       RBL at which SO crosses VDD/2, DC sweep with the
                            footer on
I_READ_UA        cell       stored 0 with RWL at VDD while RBL is pulled from
                            1.15 x VDD to 0 in 2 ns, as the swing from trip
                            to precharge level over the integral of dV/I
C_RBL_FF         column     column 15 (extracted slice and 12 cells) pulled
                            by I_READ_UA from the precharge level, footer on,
                            precharge and keeper off, charge over the last
                            90% of the swing to the trip
T_SENSE_FALL_NS  sense      drawn slice with its cells idle, RBL following
                            the cell's own discharge of C_RBL_FF, RBL at the
                            trip to DOUT falling through 50%
T_LATCH_RISE_NS  sense      same deck before the discharge, LAT rising on a
                            held 0 at its slope in the periphery deck, LAT
                            to DOUT rising, both at 50%
LEAK_BIT_NA      leakage    mean of a stored 0 and a stored 1, plus the
                            precharge, sense stage and write driver of one
                            column over 16, averaged over the last quarter
                            of a 1 s run from the standby levels
===============  =========  ================================================

The periphery deck holds the macro netlist with column 15 replaced by a
schematic column of one cell and 15 junction loads, as columns 0 to 14
are, so the clock buffer, both decoders and the boost drive the loads of
the macro. LEAK_BIT_NA leaves out the shared periphery (clock buffer,
decoders and boost), which the leakage bench adds over 256 bits.

The write deck is the macro netlist with the extracted slice in column 15,
because a drawn cell writes more slowly than a schematic one. The
transistor reference is the same netlist (access deck). It runs cycles 0 to 3 of the read bench with the
same sources, loads, stored data and cycle: idle, a read of 1 from word 14,
a read of 0 from word 15 and a read of 1 from word 12. The model runs
through the same reads in Icarus with the parameters just derived, and its
access times must equal the equations of section 1.1 within 5 ps. The
bench prints ``agreement_pct``, the larger over both edges of
\|model - transistors\| / transistors x 100, ``agreement_edge`` (0 for the
read of 0, 1 for the read of 1), both access times of each edge, the
bitline term and every parameter.

3 Figures
---------

The figures below come from ``signoff sim signoff/illum.toml model --corner
CORNER -j 1 --out build/scratch/model/...`` at commit 7112a70 with the
model, its bench and this note uncommitted. Commit 8b99052 changes none of
the files that the bench reads. Model access times are from
Icarus, transistor access times from the macro with the extracted slice,
and the parameters from the decks of section 2 (schematic blocks, with the
drawn slice extracted in the column and sense decks).

============================  ========  =========
Figure                        typical   slow_cold
============================  ========  =========
agreement_pct                 9.22      9.57
Read of 0, model (ns)         1.253     3.540
Read of 0, transistors (ns)   1.380     3.705
Read of 1, model (ns)         0.808     1.827
Read of 1, transistors (ns)   0.787     2.021
T_DECODE_NS                   2.446     6.713
T_LATCH_NS                    2.446     6.428
C_RBL_FF                      19.95     20.57
V_PRECHARGE_V                 1.250     0.947
V_TRIP_V                      0.619     0.501
I_READ_UA                     60.31     11.77
T_SENSE_FALL_NS               1.045     2.760
T_LATCH_RISE_NS               0.808     2.111
T_WRITE_NS (word 15)          2.898     8.028
LEAK_BIT_NA                   0.104     0.0027
E_READ_PJ                     1.741     0.923
T_SETUP_NS                    0.622     1.199
T_HOLD_NS                     1.467     3.952
============================  ========  =========

T_WRITE_NS is now taken on word 0, a drawn cell. The bench at commit
835872f gave 3.738 ns at typical, with the other parameters within 1% of
the table and agreement_pct 9.17; slow_cold was not run there.

The precharge level lies above VDD because the rising read wordline couples
into the bitline through the read devices of its row. At slow_cold the
latch opens 0.28 ns before the read wordline, so the read of 1 is timed
from the wordline. The hold time is set by the release of WEN at both
corners. The bench took 201 s of CPU at typical and 336 s at slow_cold on
this machine, shared with other runs, of which the periphery and access
decks take nine tenths.

4 Failures
----------

4.1 Read of 0 short by 18%
~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first version the sense deck drove the schematic sense stage with a
straight bitline ramp at I_READ_UA / C_RBL_FF. The model's read of 0 at
typical was 1.137 ns against 1.380 ns, 17.6% short. A straight ramp keeps
the full read current below the trip, where the cell's current falls with
its drain voltage, and the schematic sense stage lacks the wiring of the
drawn one. The sense deck now holds the drawn slice, extracted, and its
bitline follows the cell's own discharge of C_RBL_FF along the current
measured in the cell deck. The read of 0 is then 1.253 ns, 9.2% short,
while the time from precharge level to trip is unchanged. The column deck
of that first version also left the keeper on, which added 1% to C_RBL_FF
at typical and 2.5% at slow_cold. The keeper is now off, so C_RBL_FF is the
bitline alone.

4.2 Cell flipped in a DC sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The read current was first taken from a DC sweep of RBL. At slow_cold the
stored 0 settled as a 1 (Q at 0.9 V), because node A floats and RBL was
held at VDD for as long as the solver needed. A read discharges its
bitline within nanoseconds, so the current is now taken in a 2 ns
transient from the stored levels. At typical both methods give 60.3 to
60.5 uA.

4.3 Leakage operating point at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An operating point of the standby cells failed at slow_cold after gmin and
source stepping, and ngspice still printed values, with the stored 1 at 0 V.
The leakage deck now runs 1 s from the standby levels, as the leakage bench
does, and the bench fails if either cell has lost its data. A stepping
method that fails is accepted only when a later one completes.

4.4 Precharge level above VDD
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench first required the precharge level to lie within 5% of VDD, and
slow_cold stopped at 0.947 V. The coupling of section 3 is real, so the
bound is now the top of the cell sweep, 1.15 x VDD.

5 Planted fault
---------------

The patch replica_load_decimal (tests/faults/) enters the wire load of the
replica write bitline in the clock buffer as 57.5 fF instead of 5.75 fF. The
replica ends the precharge pulse late, and ACK, LAT and the read wordlines
follow it. The clock buffer is not part of the drawn slice, so the layout
and schematic of the slice still match. The table gives the figures of
``signoff sim signoff/illum.toml BENCH --corner CORNER -j 1``. The clean
model figures are those of section 3, and the others come from two scratch
copies of the project (commit 7112a70 with uncommitted work, whose read
bench deck is that of commit 8b99052), one with the patch and one without.

================================  =======  ========  ==================
Figure                            Clean    Patched   Bench, corner
================================  =======  ========  ==================
T_DECODE_NS (ns)                  2.446    3.240     model, typical
E_READ_PJ (pJ)                    1.741    1.855     model, typical
V_PRECHARGE_V (V)                 1.250    1.302     model, typical
agreement_pct                     9.22     8.02      model, typical
decode_ns, CLK to RWL15 (ns)      6.44     8.84      read, slow_cold
access_ns (ns)                    3.74     20        read, slow_cold
access_ns (ns)                             3.72      read, slow_hot
================================  =======  ========  ==================

At slow_cold both reads of 0 of the read bench leave DOUT high, so the read
bench gives the whole cycle (20 ns) and the row ``read_access`` fails. At
slow_hot the reads still complete. The fault is listed in
signoff/illum.toml with ``fails = "spec:read_access"``. The model bench
tracks the fault, so ``model_agreement`` does not catch it.
