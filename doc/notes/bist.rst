.. ---------------------------------------------------------------------------
.. bist.rst                 March C- self-test controller
.. ---------------------------------------------------------------------------

March C- self-test controller
=============================

1 Design
--------

The controller (rtl/illum_bist.sv) runs march C- over the macro twice,
first on a solid background and then on a checkerboard, in which words
alternate between 5555 and AAAA (hex) so that neighbouring bits of a word
and of adjacent words hold opposite values. A value of 1 in the march is
the background inverted. One operation is issued per cycle, a read on the
read port or a write on the write port, so a read and a write never meet
in one cycle and no address is read and written together.

The elements are run in the order of the table, over words 0 to 15 or 15
to 0.

=======  ==========  ==========  ====================
Element  Order       Operations  Cycles a background
=======  ==========  ==========  ====================
0        ascending   w0          16
1        ascending   r0, w1      32
2        ascending   r1, w0      32
3        descending  r0, w1      32
4        descending  r1, w0      32
5        ascending   r0          16
=======  ==========  ==========  ====================

A full test is 320 operations (160 reads and 160 writes), and in the
testbench done rises 324 cycles after start. The controller has the ports below.

=========  =========  =====  =================================================
Port       Direction  Width  Function
=========  =========  =====  =================================================
clk        in         1      Clock, shared with the macro's CLK
rst_n      in         1      Reset, asserted low at once and released on the
                             second rising edge
start      in         1      Starts the test when high in the idle state
ra, re     out        4, 1   Read address and read enable to the macro
wa, we     out        4, 1   Write address and write enable to the macro
din        out        16     Write data to the macro
dout       in         16     Read data from the macro
done       out        1      Test finished, held until reset
pass       out        1      High with done when no read mismatched
fail       out        1      Set at the first mismatching read, held
fail_addr  out        4      Word of the first mismatching read
fail_bit   out        4      Lowest mismatching bit of that read
=========  =========  =====  =================================================

Every output is reset to 0. A new test needs a reset, because start is
taken only in the idle state.

2 Timing against the macro
--------------------------

The macro has no input register, so its inputs must be steady from its
setup time before the rising edge of CLK to its hold time after the
falling edge, when the write is released. RA, RE, WA, WE and DIN are
launched from falling-edge registers, and the flow delays them past the
hold time. An operation decided after rising edge k is launched on the
falling edge of cycle k and sampled by the macro on edge k+1. DOUT is
captured on edge k+2, a full cycle after the macro's edge, and compared on
edge k+3, when fail, fail_addr and fail_bit are set.

The SDC (flow/illum_bist.sdc) holds the macro's times as constants, the
worst of the model bench (setup and hold) and the read bench (DOUT) at
slow_cold and slow_hot with a 1.08 V supply, the lowest of the self-test
(``signoff sim signoff/illum.toml model --corner slow_cold,slow_hot --at
vdd=1.08`` and the same for ``read``, commit 8b99052 with the model
uncommitted). The model's own defaults are its typical figures, a setup
time of 0.62 ns and a hold time of 1.47 ns.

=====================  =======  ==============================================
Constant               Value    Use
=====================  =======  ==============================================
macro_setup_ns         1.0 ns   -max output delay on the macro inputs, from
                                the rising edge (0.95 ns at slow_hot)
macro_hold_ns          2.4 ns   -min output delay of minus this, from the
                                falling edge (2.36 ns at slow_hot)
macro_dout_max_ns      6.2 ns   -max input delay on DOUT (6.17 ns at
                                slow_hot)
macro_dout_min_ns      1.0 ns   -min input delay on DOUT
=====================  =======  ==============================================

The clock is 20 ns with an uncertainty of 0.2 ns for setup and 0.05 ns for
hold. The derate is 5% early and late on cells and nets. Both output delays
count from the clock at the controller's port, so the macro's CLK pin is
taken to see the same arrival.

3 Testbench
-----------

``python3 -m illum.bist`` compiles the controller, the model
(model/illum_rf16x16.sv) and benches/bist_tb.sv with Icarus
(``iverilog -g2012``) and runs them, then does the same with the reset
test benches/bist_reset_tb.sv. The path from the falling-edge registers to
the macro pins is a transport delay in the testbench, set once to the
model's T_HOLD_NS plus 0.25 ns (early) and once to half the period less
T_SETUP_NS and 0.25 ns (late), the two ends of what the flow's output
delays allow. With the model's defaults these are 1.72 ns and 9.13 ns. A
fault is planted from the testbench at the start of a run and again on
each ``written`` event of the model, so a write cannot clear it. Every case
starts from an unknown array and a fresh reset.

The cases are listed below with their launch delay.

====================  =========  ======================================  ======
Case                  Kind       Fault                                   Launch
====================  =========  ======================================  ======
clean_early           clean      none                                    early
clean_late            clean      none                                    late
stuck0_word0_bit3     stuck-at   word 0 bit 3 at 0                       early
stuck1_word0_bit15    stuck-at   word 0 bit 15 at 1                      early
stuck0_word15_bit0    stuck-at   word 15 bit 0 at 0                      early
stuck1_word15_bit12   stuck-at   word 15 bit 12 at 1                     late
rise_forces1_2to9     coupling   rise of word 2 bit 5 forces word 9      early
                                 bit 5 to 1
fall_inverts_6to14    coupling   fall of word 6 bit 0 inverts word 14    early
                                 bit 11
rise_forces1_13to4    coupling   rise of word 13 bit 0 forces word 4     early
                                 bit 7 to 1
rise_forces0_11to1    coupling   rise of word 11 bit 8 forces word 1     late
                                 bit 8 to 0
====================  =========  ======================================  ======

A clean case checks that done rises within 330 cycles, that pass is high
and fail low, that 160 reads and 160 writes reached the macro with no read
and write of one word in a cycle, that no captured read was unknown, and
that the array ends on the checkerboard. A fault case is flagged when the
run ends with fail high, pass low, and fail_addr and fail_bit on the
planted victim. Case rise_forces1_13to4 is seen only by the descending
element 3.

The reset test runs the controller alone with the clock running, start low
and DOUT at 0. It counts unknown output bits 1 ns after rst_n falls between
edges, three cycles into reset, and four cycles after release.

The bench prints the figures below (``signoff sim signoff/illum.toml bist
-j 1``, commit 8b99052 with the model and this work uncommitted).

================  =====  ==========================================
Figure            Value  Meaning
================  =====  ==========================================
failures          0      failed checks of the clean cases
stuck_at_flagged  1      every stuck-at case flagged
coupling_flagged  1      every coupling case flagged
hold_flags        0      the model's hold-window count, whole run
reset_unknowns    0      unknown output bits over the three samples
================  =====  ==========================================

The planted fault tests/faults/march_element_upward.patch selects the descending elements
with ``e > 3`` in place of ``e >= 3``, so element 3 runs upward. On a
patched scratch copy the bench printed coupling_flagged = 0, with
rise_forces1_13to4 missed and every other case as above.

4 Flow
------

``python3 -m illum.bist_flow`` runs the stock OpenROAD flow
(``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish``)
with its work folder in the bench's run folder, then times the final
database once at each library corner in its own OpenROAD session, with the
committed SDC, propagated clocks and the flow's extracted SPEF
(flow/timing.tcl). A run in which a connected driver is left without
parasitics fails. The derate is read back from the constraints that the
timing session writes out, and the route violations from the detailed
router's DRC report.

The settings are these.

==========================  ==============================================
Setting                     Value
==========================  ==============================================
PLATFORM                    ihp-sg13g2
CORNERS                     slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
LIB_FILES (synthesis)       the slow library
CORE_UTILIZATION            30%
PLACE_DENSITY               0.60
CTS_CLUSTER_SIZE            8
CTS_BUF_DISTANCE            100 um
HOLD_SLACK_MARGIN           0.1 ns
SETUP_SLACK_MARGIN          0.05 ns
SKIP_CTS_REPAIR_TIMING      1, with flow/post_cts.tcl
MAKE_TRACKS                 0.48 um in x and 0.42 um in y, Metal1 to Metal5
FASTROUTE_TCL               layer adjustment 0.3, Metal2 to Metal5
FILL_CELLS                  sg13g2_fill_1 and sg13g2_fill_2
OR_SEED                     1
NUM_CORES                   2
==========================  ==============================================

The kit's libraries stop at 1.08 V, so the controller is timed from 1.08
to 1.32 V. The macro's times in the SDC are the worst of the model bench
and the read bench at slow_cold and slow_hot with a 1.08 V supply: setup
1.0 ns (0.95 ns), hold 2.4 ns after the falling edge (2.36 ns) and DOUT
6.2 ns after the rising edge (6.17 ns). The same hold is held at the fast
corner, where the macro releases sooner, so the fast corner needs the most
delay cells. An earlier run with a 3.0 ns hold inserted 92 hold buffers
after the tree, while the stock repair there adds at most 20% of the
instance count. The post-tree script
therefore sources the SDC with the tree marked as built and repairs with
no buffer cap.

The figures are from ``signoff sim signoff/illum.toml bist_flow -j 1``
(commit 8b99052 with this work uncommitted), which took 185 s wall and
288 s CPU on two cores.

=========================  =========  =========
Figure                     slow       fast
=========================  =========  =========
Setup slack                1.035 ns   5.537 ns
Hold slack                 0.270 ns   0.124 ns
=========================  =========  =========

The detailed router left 0 violations, the derate read back is 5.0%, and
the block holds 577 cells besides its fill cells.

5 Failures
----------

Yosys's Verilog front end stopped on a function that returned a logical
expression (``return (e >= 3'd3) && ...``, syntax error at the ``&&``).
The functions now assign their result to the function name.

Icarus stopped on a testbench variable named ``before``, which is a
SystemVerilog keyword. It was renamed.

The first flow run held placeholder macro times (setup 1.5 ns, hold
3.0 ns) and missed hold at the fast corner by 0.240 ns. Those times left
5.5 ns of each 20 ns cycle in which the inputs may change, and the delay
cell that hold repair uses (sg13g2_dlygate4sd3_1) takes 0.24 ns at the fast
corner and 0.64 ns at the slow corner, derated, so the 3 ns that hold needs
at the fast corner became about 8 ns at the slow corner, against the
8.3 ns that setup left. The repair stopped where setup would fail. With the
macro's times characterised at 1.08 V (section 2) both corners close.
