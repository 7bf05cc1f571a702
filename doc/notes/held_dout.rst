.. ---------------------------------------------------------------------------
.. held_dout.rst            Held read data across a cycle without a read
.. ---------------------------------------------------------------------------

Held read data across a cycle without a read
============================================

1 Failure
---------

With the output latch opened by CLK alone, a cycle with RE low passes the
precharged read bitlines to the latch, so DOUT of a word of 0 is replaced by
all ones while CLK is high and held that way.

2 Fix
-----

The latch enable in the clock buffer is LAT = NOR(CLKB, REB), so the latch
opens only when CLK and RE are both high. The macro bench follows each read
of word 15 with a cycle in which RE is low and checks all 16 held bits
(``macro.held_errors``, a row of the project's configuration). In the
clean-clone CI run of commit 778c54b the macro bench printed
``held_errors = 0`` over 32 held bits at every corner (schematic).
