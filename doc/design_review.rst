.. ---------------------------------------------------------------------------
.. design_review.rst        Review findings and where each stands
.. ---------------------------------------------------------------------------

Design review of Illum
======================

1 Findings of the plan's review
-------------------------------

The plan was reviewed before design by working concrete cases through it at
the worst corner, from the plan's figures and without simulation. The table gives each
finding, its failing case, its severity, the fix taken, the run that covers
it and where it stands. Unless a status names another run, its figures are
from the spec run of commit d55cac2 that the faults check makes on an
unpatched copy (``signoff run signoff/illum.toml --only faults``, on this
machine, not in CI), with the extracted slice in column 15 and the other
blocks from their schematics. Section 2 adds the findings of the review of
the first cut's results.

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
     - open: 9 of 32 cases flip Q at every corner, and struck floating nodes never recover within 5 us; three attempts are recorded (Strikes that flip the 13T cell, sections 4 and 5)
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
     - met: the write of 1 into word 0, a drawn cell, takes 6.06 ns at slow_cold, 7.46 ns at slow_hot and 4.53 ns at sf_cold at 0.9 V (write bench, commit 835872f); function_corners has 0 errors at every corner
   * - DR-4
     - With 225 cells as capacitors, a supply current divided by 256
       under-reads leakage by about six times, and a drawn slice would leave
       3 leaking read devices on the keeper's bitline instead of 15.
     - high
     - Leakage per bit is the worse stored value of one transistor cell plus
       the periphery over 256. Column 15 keeps 16 transistor cells.
     - leakage and keeper benches at fast_hot
     - met: 9.29 nA per bit at fast_hot in the pattern of one 1 among fifteen 0s, on a full transistor column (DR-13); keeper bench met with 15 transistor cells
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
     - met: the macro bench has 0 errors at every corner, and the write bitline of column 14 now falls while the precharge still holds RBL15 (keeper bench, 0 edges and 631 mV above the trip point at fast_hot)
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
     - met: 3.74 ns at slow_cold and 3.61 ns at slow_hot, the worse of three timed reads (DR-11, DR-18); keeper bench 0 edges at fast_hot
   * - DR-9
     - The first plan's CI did not fit 30 minutes.
     - medium
     - One ngspice process a corner for the bisection, writes and reads
       overlapped in the macro bench, faults aimed at short benches.
     - timed ``signoff run`` in a clean clone
     - changed: the clean-clone CI run of commit bd517fa took 31 min 39 s of wall time and 204 CPU-minutes on 8 cores, and its spec check started the 0.8 V macro run of the stretch row only at 1313 s, once the 60 mismatch samples of the column bench (from 295 to 1232 s) had finished. The mismatch samples now run at ngspice's default relative tolerance (1e-3 against the configuration's 1e-4). All 60 took 476 s on 8 cores and 59 CPU-minutes alone, against 110 CPU-minutes in that CI run, with 0 errors and a sense margin of at least 406 mV (``signoff sim signoff/illum.toml column -j 8``)
   * - DR-10
     - With CLK driven by the bench, the clock's energy came from the bench
       source.
     - low
     - CLK is buffered inside the macro from VDD.
     - energy bench at typical
     - met: 1.81 pJ at typical with the clock buffer and the bitline restore counted (DR-17)

2 Findings from the first cut's results
---------------------------------------

The first cut was run at four corners and the plan was revised on its
results. The review of those results gave the findings below. The figures
are from the same spec run of commit d55cac2 as section 1 unless the status
names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 26 16 18

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-11
     - The read row timed only the read of 0. A read of 1 after a read of 0
       raised DOUT through a 0.3/1.0 um pull-up in 4.53 ns from RWL at
       slow_cold, against the 3.13 ns that the row printed.
     - medium
     - The output pull-up is a 1.5/0.25 um stack of two, and the read bench
       times a read of 0 after a read of 1, a read of 1 after a read of 0
       and a read of 0 under a same-column write of 1, each from the later
       of RWL 50% and the latch opening, and prints the worst.
     - read bench at slow_cold and slow_hot (read_access), and at sf_cold
       (read_access_sf_cold)
     - met: at slow_cold the read of 0 takes 3.70 ns, the read of 1 2.02 ns
       and the read of 0 under a write 3.74 ns; at slow_hot 3.56, 1.96 and
       3.61 ns
   * - DR-12
     - The bootstrapped rail reached 1.79 V at fast_hot, above the 1.65 V to
       which the kit characterises its sg13_lv cells.
     - high
     - Two MIM capacitors, of which a supply detector joins the larger only
       below its threshold, so the kick is about 0.6 x VDD at 0.9 V and
       0.2 x VDD above the threshold. The write bench prints the rail's peak
       and its level as Q crosses 50%, and the project row rail_peak holds
       the peak to 1.65 V at every corner.
     - write bench at every corner (rail_peak); crossings (note on the
       crossing corners)
     - met at every corner: peak 1.42 V at typical, 1.47 V at slow_cold and
       slow_hot, 1.56 V at fast_hot and 1.46 V at sf_cold, at most 1.57 V
       at the crossings. Open between corners: the rail reaches 1.87 V at
       slow_cold and 1.15 V (``signoff sim signoff/illum.toml write --corner
       slow_cold --at vdd=1.15``, commit d55cac2), listed in the pending
       list as bootstrap_midsupply
   * - DR-13
     - With both bitlines held at VDD while idle, a stored 0 leaked through
       N1, N2, N7 and N8 and the row could not close.
     - high
     - The read bitlines float while idle and are precharged in a pulse at
       the start of each access; the write bitlines float outside the write
       window. The leakage bench takes a full transistor column with its
       periphery in five data patterns and prints the worst.
     - leakage bench at fast_hot (leakage)
     - met: 9.29 nA per bit in the pattern of one 1 among fifteen 0s; a
       stored 0 leaks 7.38 to 7.41 nA and a stored 1 6.69 to 10.22 nA, the
       column's periphery 12.29 nA over 16 and the shared periphery
       244.5 nA over 256
   * - DR-14
     - No sizing removes every strike flip, and no device restores a struck
       floating node.
     - high
     - Three recorded attempts on different levers (the length of P1, an
       8 um N5, a wider P3 with a longer P4), each with its flips, recovery,
       leakage and write of 1, and a case-by-case analysis of what remains.
     - strike bench at every corner (strike_upsets, strike_recovery)
     - open: 9 of 32 flips and recovery at the 5000 ns window at every
       corner on the committed cell; the best attempt flips 7 but leaks
       20.6 nA per bit (Strikes that flip the 13T cell, sections 3 to 5);
       both rows pending
   * - DR-15
     - The unselected write-wordline driver PMOS and the restore device,
       gated at VDD, clipped the kicked rail, and at sf_cold the write of 1
       never completed.
     - high
     - The write decoder's row gates and the restore gate are level-shifted
       onto the rail, so they stay off while it is up.
     - write bench at sf_cold and fast_hot (write.vb_at_q50_v printed);
       macro bench at every corner (function_corners)
     - met: the rail holds 1.42 V as Q crosses 50% at sf_cold and the write
       of 1 takes 3.63 ns; function_corners has 0 errors at every corner
   * - DR-16
     - Neither standby choice of WBL closed the leakage row as first
       revised: the keeper held the idle read bitline at VDD and the
       precharge device's off-current recharged it.
     - high
     - The keeper is off while idle (KEEP_N), the precharge device is a
       stack of two 1.0/0.25 um PMOS, the sense footer is a stacked NMOS on
       SEN, and the write driver's pull-up is a stack of two 2.0/0.25 um
       PMOS. Both standby choices of WBL were built and measured (Standby
       level of the write bitlines).
     - leakage bench at fast_hot, with every block's current
     - met with a floating WBL at 9.29 nA per bit; a WBL parked low on the
       same periphery gives 11.30 nA per bit in the all-1 pattern (scratch
       copy of commit d55cac2 with the parked driver, leakage bench at
       fast_hot)
   * - DR-17
     - With the precharge at the start of the next access, an energy window
       of one read would miss the restore of the bitlines that it
       discharged.
     - medium
     - The energy bench reads the same word in two consecutive cycles and
       integrates the supply over the second, edge to edge.
     - energy bench at typical (read_energy)
     - met: 1.81 pJ
   * - DR-18
     - A write of 1 couples into a read of 0 in the same column if the
       precharge ends before the write bitline moves.
     - medium
     - The precharge pulse ends on a half-scale replica of the write path
       from the write window to a write bitline, and the read wordline and
       the output latch wait for it (ACK).
     - read bench at slow_cold, slow_hot and sf_cold (the timed read of 0
       under a same-column write of 1)
     - met: the replica bitline follows WBL15 by 0.22 ns and the pulse ends
       1.15 ns later at slow_cold (Access timing after the precharge pulse);
       the read of 0 under a write takes 3.74 ns at slow_cold and 2.91 ns at
       sf_cold

3 Cases from the second review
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
     - built: the controller launches every macro input from falling-edge
       registers, the flow holds the macro's 2.4 ns hold time as a minimum
       output delay (hold slack 0.124 ns at the fast library, 0 route
       violations), and the bist bench counts 0 inputs changed inside the
       model's window (``signoff sim signoff/illum.toml bist`` and
       ``bist_flow``, commit 8b99052 with the controller of de31192)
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
     - built: column 15 holds the extracted slice of rows 0 to 3 and twelve transistor cells with their estimated wire and coupling, and the neighbouring-column coupling stays for all sixteen; every read row runs on it
   * - 5
     - A write of 1 into a drawn cell failed at slow_cold, 1.05 and 1.15 V.
     - Benches write a drawn cell at each supply's cycle; wordline
       rerouted, faster slow kick, withheld kick holds VB, cycle 20/14 ns.
     - met: 0 of 40 runs, commit 835872f
   * - 6
     - A held 1 was lost at slow_hot over mismatch, its write bitline at
       0 V.
     - Retention bench, 960 drawn cells per corner for 1 s; N1 and N2
       0.3 um wide.
     - met: 0 lost at both corners, commit 716e37f

4 Findings of the supply-range review
-------------------------------------

The review of the macro between the corners' own supplies gave the findings
below. Each names the run that covers it. "CI" is the clean-clone CI run of
the commit that brings this table, whose spec run judges the rows named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 24 18 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-19
     - Reads of 0 return 1 at slow_hot and 1.0 V with a 10 ns cycle, because
       the far read wordline rises late in the high phase.
     - high
     - The datasheet gives the least high phase and the cycle at each
       supply (section 3.1), every bench runs at that cycle, and a project
       row holds the reads at 1.0 and 1.1 V.
     - read bench at slow_cold and slow_hot with ``--at vdd=1.0,1.1``
       (read_supply)
     - met: read_errors = 0 at both corners and supplies (commit f65257d,
       Read cycle over the supply range); judged again in CI
   * - DR-20
     - The rail reaches 1.87 V at slow_cold and 1.15 V.
     - high
     - The kick stops on the rail, at a slope chosen from the supply
       before the kick (Write-wordline rail need and its control, section 3).
     - ramp bench at every corner, 100 cycles from 0.9 to 1.32 V
       (rail_peak, ramp_writes)
     - built: at most 1.602 V at slow_cold on the 10-cycle ramp, commit
       76c12ca; the 100-cycle rows are judged in CI
   * - DR-21
     - No single threshold between two kicks fits the band.
     - high
     - The need was measured first, from 0.9 to 1.32 V at the slow corners
       and crossings, and the control was chosen against it; two schemes
       were built and recorded.
     - need bench (``make need``) and ramp bench
     - done: need table in the note, section 1; scheme A misses by 45 mV,
       scheme B is the cell
   * - DR-22
     - A comparator cannot stop a 0.13 ns kick, and at 0.9 V it would drain
       VB for the whole phase.
     - high
     - The kick is slope-limited above the slope detector's level, and
       the stop detector is disabled once K nears VDD. The write of 1 was
       checked at 0.9 V.
     - ramp bench at every corner; write bench at 0.9 V
     - met on the 100-cycle ramp at the five corners (commit ae2218f);
       write of 1 at 0.9 V in 5.73, 6.71 and 3.63 ns at slow_cold,
       slow_hot and sf_cold (commit 3b20ff2); the ceiling is missed at the
       crossing ss_cold_fast_passives (1.697 V), which is pending
   * - DR-23
     - Five supplies miss the worst rail, and no mismatch run prints it.
     - high
     - A 100-cycle supply ramp prints the highest rail, and the slope
       decision is judged over 30 fixed-seed samples from 0.95 to 1.10 V at
       slow_cold.
     - ramp_mismatch_peak and ramp_mismatch_writes
     - judged in CI; on the cut before 76c12ca, 10 of 25 samples exceeded
       1.65 V by up to 10 mV, which moved the slope decision down; the
       write of 1 on the slow kick misses in some samples after three
       recorded attempts (rail note, section 3.4) and is pending
   * - DR-24
     - The supply detector has no hysteresis, so the kick driver could
       crowbar near its threshold.
     - medium
     - The detector is replaced. The size of the kick is set by the stop,
       and the slope decision is sampled once, before the kick, and
       buffered to a full-swing gate.
     - ramp bench, which crosses the decision at every corner
     - built: either decision near the level is safe on the 10-cycle ramp
   * - DR-25
     - The VB well is in neither the schematic nor the extraction.
     - high
     - The well is two kit diodes of 57.6 by 1.5 um on VB (about 93 fF at
       1.5 V), and the kick is sized with it.
     - write-row netlist (netlists/illum_write_row.spice), ramp and write
       benches
     - built: commit f91ec6c; the well is still not drawn
