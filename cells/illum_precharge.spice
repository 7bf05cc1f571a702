* ---------------------------------------------------------------------------
* illum_precharge.spice    Read-bitline precharge and keeper
* ---------------------------------------------------------------------------
* RBL is precharged only by a pulse at the start of each access, and floats
* while the macro is idle, so no device holds it at VDD in standby.
* Junctions are as = ad = W x 0.3 um and ps = pd = 2 x (W + 0.3 um).

.subckt illum_precharge RBL PRE_N KEEP_N SO VDD VSS

* ---------------------------------------------------------------------------
* Precharge
* ---------------------------------------------------------------------------
* Restores about 25 fF from ground inside the pulse at slow, 0.9 V, -40 C.
* Stacked, so its off-current cannot lift a floating RBL of zeros.
XP1 RBL PRE_N P1S VDD sg13_lv_pmos w=1.50u l=0.25u as=0.450p ad=0.450p ps=3.6u pd=3.6u
XP2 P1S PRE_N VDD VDD sg13_lv_pmos w=1.50u l=0.25u as=0.450p ad=0.450p ps=3.6u pd=3.6u

* ---------------------------------------------------------------------------
* Keeper
* ---------------------------------------------------------------------------
* On while SO is low during an access. It must supply three times the
* leakage of 15 read devices at fast_hot (tens of nA) yet lose quickly to
* one read device at slow_cold (a few uA), hence the long channel.
XP3 RBL SO     P3S VDD sg13_lv_pmos w=0.15u l=2.00u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XP4 P3S KEEP_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

.ends illum_precharge
