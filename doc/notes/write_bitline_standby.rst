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

==============================  =====================  =====================
Figure                          Parked low (2953ae2)   Floating (c3bc040)
==============================  =====================  =====================
Leakage per bit, worst pattern  13.55 nA (all 1)       10.37 nA (one 0)
Stored 0, one cell              7.38 nA                7.38 to 7.39 nA
Stored 1, one cell              11.70 nA               8.28 to 11.70 nA
Strike flips at typical         6 of 32                9 of 32
A of a stored 0 in service      0.12 V                 0.86 V
==============================  =====================  =====================
                       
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

5 On the final periphery
------------------------

The periphery was cut further after the choice (a header on the read
wordline drivers, stacks in the clock gates, a stacked sense footer, a
leaner replica), and P1 and P2 were lengthened. Both choices were run again
on that periphery at fast_hot: the floating bitline on commit d55cac2, and
the parked bitline on a scratch copy of the same commit whose write driver
is the parked AND of commit 2953ae2 with the final output stack (a stack of
two 2.0/0.25 um PMOS and a 0.6/0.13 um NMOS). The cell terms are the range
over the five patterns, the column's periphery is that of the worst
pattern, and the shared periphery (clock, both decoders, bootstrap and
input buffers) is 244.5 nA over 256 in both.

==============================  ===================  ===================
Figure                          Parked low           Floating
==============================  ===================  ===================
Leakage per bit, worst pattern  11.30 nA (all 1)     9.29 nA (one 1)
Stored 0, one cell              7.39 nA              7.38 to 7.41 nA
Stored 1, one cell              9.83 to 11.52 nA     6.69 to 10.22 nA
Column periphery                8.21 nA              12.29 nA
  precharge                     0.04 nA              1.59 nA
  sense stage                   4.56 nA              4.48 nA
  write driver                  3.61 nA              6.23 nA
Shared periphery over 256       0.96 nA              0.96 nA
==============================  ===================  ===================

The floating bitline still wins by 2 nA: the parked bitline costs every
stored 1 its full N6 term, which is more than the floating driver's larger
tristate leaks. The strike figures of section 3 were not rerun for the
parked choice on this periphery.
