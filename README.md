# Illum

Illum is a 16-word by 16-bit two-port register file for the safety controller
of an automotive chip, in IHP SG13G2 on 1.2 V `sg13_lv` devices. Its bitcell
is the dual-driven separated-feedback 13T cell (Low-Voltage Radiation-Hardened
SRAM, section "Proposed 13T SRAM Radiation Hardened Bitcell"), in which Q is
driven by two inverters from QB1 and QB2, and the weak feedback nodes A and B
are written through their own access devices from one write bitline. The cell
reads single-ended through N8 onto a precharged read bitline. One write port
and one read port act in the same cycle at different addresses, from 0.9 to
1.32 V and from -40 to 125 C.

The macro is hand-written SPICE. It writes and reads at every corner, and the
column slice of four cells with its precharge, keeper, sense stage and write
driver is drawn, passes DRC and LVS, and is simulated extracted in column 15
of every macro bench. A real-number SystemVerilog model of the macro and a
march C- self-test controller go with it. The strike rows are not met, and
section 4 says where each open item stands. The datasheet
(doc/datasheet.rst) gives the timing, the electrical figures at every
corner, the upset tolerance case by case, the model and the self-test.

## 1 Block diagram

The diagram shows one of the 16 columns in full. One clock times both ports
and is buffered inside the macro from VDD.

```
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
```

While the macro is idle no bitline is held. The read bitlines float, and a
precharge pulse at the start of each high phase restores them. The pulse
ends on a half-scale replica of the write path from the write window to a
write bitline, so the read wordline and the output latch open only after
any write bitline of the cycle has moved. The write driver drives its
bitline only inside the write window and leaves it floating outside. In a
write cycle the write wordline rail (VB) is kicked above VDD by a MIM
capacitor, and a detector on VB stops the kick at a fixed rail level. A
supply detector slows the kick above about 1.0 V, and below about 0.93 V a
second, smaller capacitor adds to it, so the rail stays under 1.65 V from
0.9 to 1.32 V at the five corners. Where VDD already lies above the stop
level, the kick is withheld and the rail is held at VDD. The write window
closes only after a dummy write wordline has fallen below 10% of VDD. The
output latch is open while ACK and RE are both high, so DOUT holds the last
read through cycles without a read.

## 2 Results

Column 15 of the macro holds the drawn slice as extracted by the sign-off
(rows 0 to 3, the precharge and keeper, the sense stage and the write
driver); every other block is simulated from its schematic with estimated
junction and wire loads. "Ext." marks a figure from a bench that holds the
extracted slice, "Sch." one from schematics alone. The runs are these:

| Run | What was run |
|---|---|
| A | the spec run that `signoff run signoff/illum.toml --only faults` makes on an unpatched copy of commit d55cac2, on this machine (33 minutes, 214 CPU-minutes) |
| K | `signoff sim signoff/illum.toml keeper --corner fast_hot` at commit 77ad953, the keeper bench as CI runs it now |
| S | `signoff run signoff/slice.toml` at commit e8cb970, SIGNOFF PASS |
| M | `signoff sim signoff/illum.toml write --corner CORNER --at vdd=V` at commit d55cac2 |
| M | `signoff sim signoff/illum.toml model --corner typical` with the model and its bench as committed in 1833d74, on commit 7112a70 |
| B | `signoff sim signoff/illum.toml bist` and `bist_flow` with the controller and its flow as committed in de31192, on commit 8b99052 |
| R | `signoff sim signoff/illum.toml ramp`, `write`, `leakage` and `column` at the corners named, and `signoff sim crossings/crossings.toml ramp` at the crossings, on commits ae2218f and 3b20ff2, and the 100-cycle ramp of the committed cell (commit 2fd936f with the ramp bench's budget of 516a131); each figure names its commit, and the builds are named in the design note on the write-wordline rail, sections 3.2 to 3.5 |
| D | `signoff sim signoff/illum.toml write --corner slow_cold,slow_hot,typical,sf_cold,fast_hot --at vdd=0.9,1.0,1.05,1.1,1.15,1.2,1.25,1.32 -j 3` and `signoff sim signoff/illum.toml ramp --corner slow_cold,slow_hot,typical,fast_hot,sf_cold --samples 0 -j 5` at commit 835872f, with the mismatch runs `signoff sim signoff/illum.toml column --corner slow_cold,slow_hot --samples 30` and `signoff sim signoff/illum.toml ramp --corner slow_cold --samples 30 --at ramp_from=0.95 --at ramp_to=1.10 --at cycles=6`; all write word 0 of column 15, a drawn cell of the extracted slice |
| H | `signoff sim signoff/illum.toml retention --corner slow_cold,slow_hot --samples 30`, `write` at the five corners and the eight supplies of run D, `column --corner slow_cold,slow_hot --samples 30`, `leakage` at typical, slow_hot, fast_hot and sf_cold (at slow_cold it finds no operating point), and `signoff run signoff/slice.toml` (SIGNOFF PASS), at commit 716e37f, and the clean-clone CI run of commit 303e595 (`.ci/run` with an empty HOME: illum SIGNOFF OPEN on the pending list, slice SIGNOFF PASS) for the ramp rows |
| X | `signoff sim signoff/illum.toml read --corner slow_cold,slow_hot --schematic` on a scratch copy of commit e8cb970 whose decks name the slice's nets hierarchically, as its schematic does (the committed decks name them as extraction flattens them); the slice's schematic carries no wire load over its four rows, which its extraction holds |

The first table holds the specification's rows and the project's own, with
the corner at which each figure is worst.

| Row | Limit | Figure | Corner | Run | Netlist | Status |
|---|---|---|---|---|---|---|
| Function, typical | 0 bits | 0 of 94 checks | typical | A | Ext. | met |
| Function, every corner | 0 bits | 0 at every corner | all five | A | Ext. | met |
| Read access, worst of three reads | at most 8 ns | 3.74 ns (3.61 at slow_hot) | slow_cold | A | Ext. | met |
| Write, WWL to Q within 10% | at most 8 ns | 7.21 ns (5.97 at slow_cold), word 0, a drawn cell | slow_hot | H | Ext. | met |
| Strike upsets, 50 fC | 0 flips | 9 of 32 | every corner | A | Sch. | pending |
| Strike recovery | at most 20 ns | never (5000 ns window) | every corner | A | Sch. | pending |
| Mismatch, 30 samples each | 0 bits | 0 in all 60 samples, word 0, a drawn cell | slow_cold, slow_hot | H | Ext. | met |
| Keeper, DOUT changes | 0 edges | 0 | fast_hot | K | Ext. | met |
| Keeper, RBL above trip | at least 100 mV | 631 mV | fast_hot | K | Ext. | met |
| Leakage per bit | at most 10 nA | 9.62 nA, leakage bench, commit 716e37f | fast_hot | H | Sch. | met |
| Read energy, 16 bits | at most 2 pJ | 1.81 pJ | typical | A | Ext. | met |
| Critical charge ratio (stretch) | at least 2 | 4.64 | fast_hot | A | Sch. | met |
| Function at 0.8 V (stretch) | 0 bits | 47 | slow_cold | A | Ext. | missed |
| Held DOUT after RE low (project) | 0 bits | 0 | every corner | A | Ext. | met |
| Writes into drawn cells at the stated cycle, 0.9 to 1.32 V (project) | 0 | 0 in 40 runs | five corners | H | Ext. | met |
| Held values lost over 1 s, 16 drawn cells of each value in 30 samples (project) | 0 bits | 0 of 960 at each corner | slow_cold, slow_hot | H | Ext. | met |
| Rail peak over the supply ramp, 0.9 to 1.32 V (project) | at most 1.65 V | 1.629 V on the 100-cycle ramp of the committed cell; 1.697 V at the crossing ss_cold_fast_passives (commit ae2218f, before the drawn-cell fix) | slow_cold | D, R | Ext. | met at the five corners; crossing pending |
| Failed writes over the supply ramp (project) | 0 | 0 on the 100-cycle ramp of the committed cell at the five corners; 1 at the crossing fs_cold_low (commit ae2218f, before the drawn-cell fix) | every corner | D, R | Ext. | met at the five corners; crossing pending |
| Rail peak over 30 mismatch samples, 0.95 to 1.10 V (project) | at most 1.65 V | 1.627 V (sample 22) | slow_cold | D | Ext. | met |
| Failed writes over 30 mismatch samples (project) | 0 | 4 writes in 4 samples, all at 1.006 V | slow_cold | H | Ext. | pending |
| Read access at sf_cold (project) | at most 8 ns | 2.91 ns | sf_cold | A | Ext. | met |
| Slice read access (slice configuration) | at most 8 ns | 3.40 ns (3.31 at slow_hot) | slow_cold | S | Ext. | met |
| Model agreement | at most 15% | 9.22% (read of 0) | typical | M | model against Ext. | met |
| Self-test, failed checks | 0 | 0 | typical | B | model | met |
| Self-test, stuck-at cells flagged | at least 1 | 1 (4 of 4 cases) | typical | B | model | met |
| Self-test, coupling faults flagged | at least 1 | 1 (4 of 4 cases) | typical | B | model | met |
| Self-test, unknown outputs after reset | 0 bits | 0 | typical | B | RTL | met |
| Self-test, inputs inside the hold window (project) | 0 | 0 | typical | B | model | met |
| Self-test flow, route violations | 0 | 0 | slow, fast libraries | B | routed | met |
| Self-test flow, setup slack | at least 0 | 1.035 ns | slow library | B | routed | met |
| Self-test flow, hold slack | at least 0 | 0.124 ns | fast library | B | routed | met |
| Self-test flow, derate | at least 5% | 5% | both | B | routed | met |

The second table gives figures that no row judges.

| Figure | Value | Corner | Run | Netlist |
|---|---|---|---|---|
| Read of 0, read of 1, read of 0 under a same-column write | 3.70, 2.02, 3.74 ns | slow_cold | A | Ext. |
| The same three reads | 3.56, 1.96, 3.61 ns | slow_hot | A | Ext. |
| The same three reads, slice from its schematic | 3.33, 1.78, 3.37 ns (3.25, 1.77, 3.31 at slow_hot) | slow_cold | X | Sch. |
| Slice alone, read of 0 and read of 1 | 3.40, 2.29 ns (3.31, 2.14 at slow_hot) | slow_cold | S | Ext. |
| Decode, CLK to far-end RWL | 6.44 ns | slow_cold | A | Ext. |
| Precharge released after CLK | 4.23 ns | slow_cold | A, rerun with nodes saved | Ext. |
| Write of 0, WWL to Q, word 1, a drawn cell | 1.77 ns | slow_cold | D | Ext. |
| Write of 1 at sf_cold, word 0, a drawn cell | 4.53 ns | sf_cold | D | Ext. |
| Rail as Q crosses 50% | 1.42 V | sf_cold | D | Ext. |
| Leakage, stored 0 and stored 1 cells | 7.38 to 7.41 nA, 6.69 to 10.22 nA | fast_hot | A | Sch. |
| Leakage, column periphery and shared periphery | 12.29 nA over 16, 244.5 nA over 256 | fast_hot | A | Sch. |
| Sense trip point | 0.651 V | fast_hot | K | Sch. |
| Critical charge at Q, 13T and 6T | 40.3 fC, 7.37 fC | typical | A | Sch. |
| Slice area | 295.19 um2 (cell pitch 7.76 x 3.60 um) | | S | drawn |

The crossings of process against supply and temperature are run outside CI
(`make crossings`), and doc/notes/crossings.rst tables each run.

## 3 Use

Two commands cover the project. `make sim` runs the macro bench at typical
and prints every check of what was written and read. `make test` regenerates
the netlists and decks, runs the Python tests and then `signoff run`, whole,
on each configuration in `signoff/`.

The project needs these tools on the machine: `signoff` (the sign-off
command, which runs the benches at their corners and judges each figure
against the specification), ngspice with the SG13G2 models under
`$PDK_ROOT`, Icarus Verilog 13 for the model and the self-test benches,
OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD for the
controller's flow, GNU make, patch, and Python 3 with pytest, numpy and
gdstk. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

`make layout` draws the column slice into build/gds/illum_slice.gds with
gdstk, and `make signoff` builds it first. `make crossings` runs the read,
write and keeper benches at the crossing corners of crossings/crossings.toml.
`make vth` runs the threshold and off-current sweep at slow_cold and fast_hot
(doc/notes/threshold_sweep.rst), and `make plots` redraws its plot in
doc/plots/, which needs matplotlib. `make datasheet-plots` reruns the
benches behind the datasheet's plots and redraws them.

## 4 Open items

`signoff/pending` is the one list of what is not met or not built yet, each
with its best figure and the reason. The review findings and where each
stands are in doc/design_review.rst, and each design failure met so far has a
short note in doc/notes/.

## 5 Files

The table lists where each part of the design is kept.

| Path | Content |
|---|---|
| cells/ | one SPICE subcircuit a block: bitcell, reference 6T cell, read and write row decoders, clock buffer, wordline bootstrap, write driver, precharge and keeper, sense stage, and the column slice |
| netlists/ | the column and the critical row-and-column macro, written by netlists/generate.py |
| benches/ | ngspice decks, several written by the generators beside them, and the self-test benches (SystemVerilog) |
| illum/ | the critical-charge bisection, the model's characterisation bench, and the self-test bench and flow script (Python) |
| model/ | the real-number SystemVerilog model of the macro |
| rtl/ | the march C- self-test controller (SystemVerilog) |
| flow/ | the controller's configuration and constraints for the stock OpenROAD flow |
| layout/ | the gdstk script that draws the column slice |
| crossings/ | the configuration of the crossing corners, run outside CI |
| tests/ | pytest tests, and the planted faults under tests/faults/ |
| signoff/ | the locked limits, the main and slice configurations and the pending list |
| doc/ | the datasheet, the review table, the design notes and the plots with their generators |
