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

The macro is hand-written SPICE. Its first cut is complete as transistors and
writes and reads at typical, fast_hot, slow_cold and slow_hot. Several of the
specification's rows are not met yet, and section 4 says where each stands.

## 1 Block diagram

The diagram shows one of the 16 columns in full. One clock times both ports
and is buffered inside the macro from VDD.

```
          RA[3:0] RE                                  WA[3:0] WE
             |                                            |
   +---------v---------+                        +---------v---------+
   | read row decoder  |                        | write row decoder |
   | NAND wordline drv |                        | NAND wordline drv |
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
                       | sense stage + latch  |   | (inv. chain)  |
                       +----------+-----------+   +---------------+
                                  v
                               DOUT[c]
```

While CLK is low, every read bitline is precharged and every wordline is
low. While CLK is high, the read wordline of RA and the write wordline of WA
are asserted, and in a write cycle the write wordline is bootstrapped about
0.5 V above VDD at 0.9 V, so that a 1 can be passed onto B. The precharge is released after the write bitlines have moved,
and each write bitline returns to VDD only after a dummy write wordline has
fallen below 10% of VDD. The output latch is open while CLK and RE are both
high, so DOUT holds the last read through cycles without a read.

## 2 Results

The figures below are from the schematic netlist with estimated junction
and wire loads; nothing is extracted yet. "CI" is the whole
`signoff run signoff/illum.toml` that `.ci/run` made in a clean clone of
commit 778c54b (20 minutes, 119 CPU-minutes). "Sim" is
`signoff sim signoff/illum.toml write --corner CORNER` of commit efd394d,
for corners that no row of the write bench runs at; the circuit is the same.
The first table holds the specification's rows, with the corner at which
each figure is worst.

| Row | Limit | Figure | Corner | Run | Status |
|---|---|---|---|---|---|
| Function, typical | 0 bits | 0 of 94 checks | typical | CI | met |
| Function, every corner | 0 bits | 6 (0 at the other four) | sf_cold | CI | pending |
| Read access, RWL to DOUT | at most 8 ns | 3.13 ns (2.90 at slow_hot) | slow_cold | CI | met |
| Write, WWL to Q within 10% | at most 8 ns | 3.86 ns (3.61 at slow_cold) | slow_hot | CI | met |
| Strike upsets, 50 fC | 0 flips | 7 of 32 (6 at the other three) | slow_cold, sf_cold | CI | pending |
| Strike recovery | at most 20 ns | never (5000 ns window) | every corner | CI | pending |
| Mismatch, 30 samples each | 0 bits | 0 in all 60 samples | slow_cold, slow_hot | CI | met |
| Keeper, DOUT changes | 0 edges | 0 | fast_hot | CI | met |
| Keeper, RBL above trip | at least 100 mV | 635 mV | fast_hot | CI | met |
| Leakage per bit | at most 10 nA | 13.76 nA | fast_hot | CI | pending |
| Read energy, 16 bits | at most 2 pJ | 1.47 pJ | typical | CI | met |
| Critical charge ratio (stretch) | at least 2 | 3.56 | fast_hot | CI | met |
| Function at 0.8 V (stretch) | 0 bits | 23 | slow_cold | CI | missed |
| Model agreement | at most 15% | not built | | | pending |
| Self-test rows (8) | | not built | | | pending |

The second table gives figures that no row judges.

| Figure | Value | Corner | Run |
|---|---|---|---|
| Decode, CLK to far-end RWL | 1.33 ns | slow_cold | CI |
| Write of 0, WWL to Q | 0.90 ns | slow_cold | CI |
| Peak B in a write of 1 | 0.81 V (0.58 V at sf_cold, no write) | slow_cold | CI, Sim |
| Bootstrapped rail peak | 1.79 V | fast_hot | Sim |
| RBL dip from a write of 0 in its column | 63 mV | fast_hot | CI |
| Sense trip point | 0.623 V | fast_hot | CI |
| Leakage, stored 0 and stored 1 | 11.66 nA, 8.29 nA | fast_hot | CI |
| Leakage, periphery over 256 bits | 2.10 nA | fast_hot | CI |
| Critical charge at Q, 13T and 6T | 43.7 fC, 7.37 fC | typical | CI |
| Held DOUT bits lost after RE low | 0 of 32 | every corner | CI |

## 3 Use

Two commands cover the project. `make sim` runs the macro bench at typical
and prints every check of what was written and read. `make test` regenerates
the netlists and decks, runs the Python tests and then `signoff run`, whole,
on each configuration in `signoff/`.

The project needs these tools on the machine: `signoff` (the sign-off
command, which runs the benches at their corners and judges each figure
against the specification), ngspice with the SG13G2 models under
`$PDK_ROOT`, GNU make and Python 3 with pytest. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

`make vth` runs the threshold and off-current sweep at slow_cold and fast_hot
(doc/notes/threshold_sweep.rst), and `make plots` redraws its plot in
doc/plots/, which needs matplotlib.

## 4 Open items

`signoff/pending` is the one list of what is not met or not built yet, each
with its best figure and the reason. The review findings and where each
stands are in doc/design_review.rst, and each design failure met so far has a
short note in doc/notes/.

## 5 Files

The table lists where each part of the design is kept.

| Path | Content |
|---|---|
| cells/ | one SPICE subcircuit a block: bitcell, reference 6T cell, row decoder, clock buffer, wordline bootstrap, write driver, precharge and keeper, sense stage |
| netlists/ | the column and the critical row-and-column macro, written by netlists/generate.py |
| benches/ | ngspice decks, several written by the generators beside them |
| illum/ | the critical-charge bisection (Python) |
| tests/ | pytest tests, and the planted fault under tests/faults/ |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | the review table, the design notes and the plots with their generators |
