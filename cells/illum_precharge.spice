* ---------------------------------------------------------------------------
* illum_precharge.spice    Read-bitline precharge and keeper
* ---------------------------------------------------------------------------

.subckt illum_precharge RBL PRE_N SO VDD VSS

* ---------------------------------------------------------------------------
* Precharge
* ---------------------------------------------------------------------------
* Restores about 25 fF from ground within the 10 ns low phase at slow, 0.9 V.
XP1 RBL PRE_N VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u

* ---------------------------------------------------------------------------
* Keeper
* ---------------------------------------------------------------------------
* On while SO is low. It must supply three times the leakage of 15 read
* devices at fast_hot (tens of nA) yet lose quickly to one read device at
* slow_cold (a few uA), hence the long channel.
XP2 RBL SO    VDD VDD sg13_lv_pmos w=0.15u l=2.00u as=0.045p ad=0.045p ps=0.9u pd=0.9u

.ends illum_precharge
