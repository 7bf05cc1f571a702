.. ---------------------------------------------------------------------------
.. precharge_release.rst    Precharge release ahead of the write bitlines
.. ---------------------------------------------------------------------------

Precharge release ahead of the write bitlines
=============================================

1 Failure
---------

In the keeper bench at fast_hot, PRE_N crossed 50% 0.59 ns after CLK while
WBL15 crossed it at 0.61 ns, so the falling write bitline coupled into a read
bitline already held by its keeper alone. The dip was 133 mV at fast_hot and
210 mV at typical.

2 Cause
-------

The release chain had four stages after CK and so followed WEN, but the write
bitlines move three gates after WEN, in the write driver.

3 Fix
-----

Two more inverters were placed in the release chain of the clock buffer. In
the keeper bench at fast_hot (``signoff sim keeper fast_hot``, schematic),
PRE_N now crosses 50% at 0.71 ns, 0.1 ns after WBL15, the dip is 63 mV and
the read-bitline margin over the trip point is 635 mV.
