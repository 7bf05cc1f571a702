.. ---------------------------------------------------------------------------
.. design_review.rst        Review findings and where each stands
.. ---------------------------------------------------------------------------

Design review of Illum
======================

1 Findings of the plan's review
-------------------------------

The plan was reviewed before design by working concrete cases through it at
the worst corner, by hand and without simulation. The table gives each
finding, its failing case, its severity, the fix taken, the run that covers
it and where it stands. The figures are from the clean-clone CI run of
commit 778c54b on the schematic netlist, except the rail peak at fast_hot,
which is from the write bench at that corner.

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 26 16 18

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - A +50 fC strike at A of a stored 0 (or -50 fC at B of a stored 1)
       leaves the node to leakage alone, and QB can drift until Q flips after
       a fixed 25 ns window.
     - high
     - Q is judged once every node is static, after a 5 us window with 1 ns
       steps. A node that never recovers prints the window length. No
       restoring device is added, because the cell is fixed.
     - strike bench, 16 cases from two preconditions
     - open: 6 of 32 cases flip Q at typical, fast_hot and slow_hot, 7 at slow_cold and sf_cold, and struck floating nodes never recover within 5 us (strike_upsets.rst)
   * - DR-2
     - A strike right after a write misses the in-service levels (A of a
       stored 0 at its leakage balance, B of a stored 1 drained by column
       writes of 0).
     - high
     - Each case also starts from the service state, solved as the operating
       point of a bare cell at the corner.
     - strike bench
     - in the bench, see DR-1
   * - DR-3
     - A write of 1 at 0.9 V cold stalls with B near 0.25 V against N5, and
       a long P1 would be stronger, not weaker.
     - high
     - P1 and P2 narrow at 0.18 um, N5 and P5 long at minimum width,
       lengths of N1, N2, N6 and N7 from the threshold sweep. The bootstrap
       fallback is not built yet.
     - threshold sweep (``make vth``), write bench at slow_cold and sf_cold
     - met at the row's corners with the write-wordline bootstrap (3.61 ns at slow_cold, 3.86 ns at slow_hot); sf_cold still fails to write 1, and the boosted rail reaches 1.79 V at fast_hot (write_of_one.rst)
   * - DR-4
     - With 225 cells as capacitors, a supply current divided by 256
       under-reads leakage by about six times, and a drawn slice would leave
       3 leaking read devices on the keeper's bitline instead of 15.
     - high
     - Leakage per bit is the worse stored value of one transistor cell plus
       the periphery over 256. Column 15 keeps 16 transistor cells.
     - leakage and keeper benches at fast_hot
     - open: 13.76 nA per bit at fast_hot, of which the stored 0 is 11.66 nA (cell_leakage.rst); keeper bench met with 15 transistor cells
   * - DR-5
     - Six minimum off devices in a stored 0 and about 200 periphery gates
       exceed the leakage budget at fast, 1.32 V, 125 C.
     - high
     - Lengths from the off-current sweep, stacked periphery off networks,
       each block's current printed. N8 is kept at minimum length, because a
       long NMOS in this PDK leaks more at fast_hot.
     - threshold sweep and leakage bench at fast_hot
     - see DR-4
   * - DR-6
     - A write of 0 couples about 3 fF into a read bitline held only by its
       keeper, which can trip the sense stage on a read of 1.
     - medium
     - The precharge releases after the write bitlines have moved, and the
       wire loads are split into ground and coupling parts (RBL to its own
       and to the next column's WBL).
     - macro bench (each read of column 15 meets a write of the opposite
       value in its column), keeper bench
     - met: the macro bench has 0 errors at typical, fast_hot, slow_cold and slow_hot, and the dip on RBL15 is 63 mV at fast_hot (keeper bench)
   * - DR-7
     - The write bitline returns to VDD before the far-end wordline falls,
       so the far cell briefly sees a write of 1 after a write of 0.
     - medium
     - The write enable is released by a dummy write wordline that must fall
       below 10% of VDD first.
     - write bench (write of 0, idle cycle, then Q, A and B of the far cell)
     - met: A, B and Q of the far cell stay low after the idle cycle (release_errors = 0 at every corner of the write bench)
   * - DR-8
     - The latch passes the precharged bitline at the clock edge, so a read
       of 1 timed from RWL is negative or stale, and the keeper bench would
       count that edge.
     - medium
     - Access is timed on a read of 0 after a read of 1, reads of 1 are
       checked, and keeper edges count from RWL 50%.
     - read bench (reads 1, 0, 0, 1), keeper bench
     - met: 3.13 ns at slow_cold and 2.90 ns at slow_hot on the schematic, reads of 1 held; keeper bench 0 edges at fast_hot
   * - DR-9
     - The first plan's CI did not fit 30 minutes.
     - medium
     - One ngspice process a corner for the bisection, writes and reads
       overlapped in the macro bench, faults aimed at short benches.
     - timed ``signoff run`` in a clean clone
     - the clean-clone CI run of commit 778c54b took 20 minutes and 119 CPU-minutes; one macro run takes 403 s of CPU at typical and 414 s at slow_cold, and one column sample 89 s at slow_cold
   * - DR-10
     - With CLK driven by the bench, the clock's energy came from the bench
       source.
     - low
     - CLK is buffered inside the macro from VDD.
     - energy bench at typical
     - met: 1.47 pJ at typical with the clock buffer counted

2 Cases from the second review
------------------------------

A second reading of the plan found the cases below. Each is listed with what
was done and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Status
   * - 1
     - A stored 1 whose column sees endless writes of 0 to other rows has B
       drained near 0.1 V, far below the level left after 100 writes, so N1
       and N2 are off and a strike on QB1 is restored by nothing.
     - The service precondition of a stored 1 is B's steady state with its
       write bitline held low, solved at each corner as an operating point.
     - handled: B settles at 0.09 V at typical, and the +QB1 strike of a stored 1 in that state flips Q, which the strike bench prints as an upset
   * - 2
     - The self-test controller launches inputs on a clock edge that falls
       inside the macro's hold window, so a row can receive the next row's
       data on silicon while a model that samples on the rising edge passes.
     - The controller must launch the macro's inputs from falling-edge
       registers with the hold time as a minimum output delay, and the model
       must flag an input change inside the hold window.
     - not built yet (the model and the controller), listed as pending
   * - 3
     - A cycle with RE low reopens the output latch on precharged bitlines,
       so DOUT changes to all ones after a read of 0.
     - The latch enable is CLK and RE, so the latch stays closed in a cycle
       without a read. The macro bench adds a cycle with RE low after each
       read of word 15 and checks all 16 held bits (``macro.held_errors``).
     - fixed: held_errors = 0 at every corner of the macro bench
   * - 4
     - Drawing a four-cell slice could drop the wire and coupling loads of
       the twelve undrawn cells and shorten the read access by about 38%.
     - The slice's configuration must keep the estimated wire and coupling
       loads of the twelve undrawn cells and the neighbouring-column
       coupling of all sixteen, and every read-access row uses the full
       column.
     - not built yet (the slice), listed as pending
