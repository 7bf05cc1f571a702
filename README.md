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
works at the typical corner. Several of the specification's rows are not met
yet at their corners, and section 4 lists each with its figure.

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
are asserted. The precharge is released after the write bitlines have moved,
and each write bitline returns to VDD only after a dummy write wordline has
fallen below 10% of VDD. The output latch is open while CLK and RE are both
high, so DOUT holds the last read through cycles without a read.

## 2 Results

The table gives each row's figure from the run named beside it. Every
figure is from the schematic netlist with estimated junction and wire loads;
nothing is extracted yet. `signoff sim BENCH CORNER` is one bench at one
corner (`signoff sim signoff/illum.toml BENCH --corner CORNER`).

RESULTS_TABLE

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
(doc/notes/threshold_sweep.rst).

## 4 Open items

`signoff/pending` is the one list of what is not met or not built yet, each
with its best figure and the reason. The review findings and where each
stands are in doc/design_review.rst, and each design failure met so far has a
short note in doc/notes/.

## 5 Files

The table lists where each part of the design is kept.

| Path | Content |
|---|---|
| cells/ | one SPICE subcircuit a block: bitcell, reference 6T cell, row decoder, clock buffer, write driver, precharge and keeper, sense stage |
| netlists/ | the column and the critical row-and-column macro, written by netlists/generate.py |
| benches/ | ngspice decks, several written by the generators beside them |
| illum/ | the critical-charge bisection (Python) |
| tests/ | pytest tests, and the planted fault under tests/faults/ |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | the review table and the design notes |
