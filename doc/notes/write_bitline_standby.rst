.. ---------------------------------------------------------------------------
.. write_bitline_standby.rst  Standby level of the write bitlines
.. ---------------------------------------------------------------------------

Standby level of the write bitlines
===================================

1 Failure
---------

The first cut held every read and write bitline at VDD while the macro was
idle. A stored 0 then paid the full off-current of N7 into B and of N8 into
Q on top of N1 and N2, and the leakage bench printed 13.76 nA per bit at
fast_hot against the 10 nA limit (cell_leakage.rst). The read bitlines now
float while idle and are precharged by a pulse at the start of each access.
The write driver drives WBL only inside the write window, and two standby
choices were built and measured for the rest of the time.

2 Choices
---------

Parked low
  The driver is an AND of DIN and WEN, so WBL rests at 0 V. A of every
  stored 0 then rests near ground, which lets P1 and P2 restore QB1 and QB2
  at full drive, but N6 of every stored 1 keeps the whole supply across it.

Floating
  The driver is a tristate stage with a stacked pull-up and pull-down, so
  WBL settles where the access devices of its column leak equally. In a
  column of ones it rises to about 1.28 V at fast_hot, which removes the N6
  term of a stored 1. A lone 0 in a column of ones sees WBL near 0.82 V,
  and its A rises with it to 1.12 V.

3 Results
---------

Both choices were run on the same periphery. The leakage figure is the worst
of five data patterns of a full transistor column (all 0, all 1,
alternating, one 0 among fifteen 1s and one 1 among fifteen 0s), plus the
shared periphery over 256. The table gives the figures of
``signoff sim signoff/illum.toml leakage --corner fast_hot`` and
``signoff sim signoff/illum.toml strike --corner typical`` (schematic).

==============================  ===================  ===================
Figure                          Parked low (2953ae2) Floating
==============================  ===================  ===================
Leakage per bit, worst pattern  13.55 nA (all 1)     10.37 nA (one 0)
Stored 0, one cell              7.38 nA              7.38 to 7.39 nA
Stored 1, one cell              11.70 nA             8.28 to 11.70 nA
Strike flips at typical         6 of 32              9 of 32
A of a stored 0 in service      0.12 V               0.86 V
==============================  ===================  ===================

The six flips of the parked bitline are the cases that flipped in the first
cut (+QB1 of a stored 1 in service, +QB2 of a stored 1, -A of a stored 1 in
service and +B of a stored 0). A floating WBL adds three: a -50 fC strike at
B of a stored 1 pulls the light floating bitline below ground through N7,
and N6 then pulls A down with it (-B of a stored 1, written and in service,
and -A of a stored 1 just written).

4 Choice
--------

The floating bitline is kept. The leakage row is binding and can be met
with it, while a parked bitline leaves the stored 1 at 11.70 nA before any
periphery, which no sizing attempt on record brings under 10 nA. Neither
choice meets the strike row, whose open cases are analysed in
strike_upsets.rst, and the three added flips are listed there.
