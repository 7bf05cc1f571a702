* ---------------------------------------------------------------------------
* illum_cell13t.spice      Dual-driven separated-feedback 13T bitcell
* ---------------------------------------------------------------------------
* Stored 1: Q = A = 1, QB1 = QB2 = 0, B high and floating.
* Stored 0: Q = B = 0, QB1 = QB2 = 1, A low and floating.
* Junctions are as = ad = W x 0.3 um and ps = pd = 2 x (W + 0.3 um).

.subckt illum_cell13t WBL RBL WWL RWL VDD VSS

* ---------------------------------------------------------------------------
* Q drivers
* ---------------------------------------------------------------------------
* P3 and P4 leak in every stored 0, so they are 0.5 um long, where the
* PMOS off-current at fast_hot is an eighth of the minimum length's.
XP3 Q   QB1 VDD VDD sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN3 Q   QB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XP4 Q   QB2 VDD VDD sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN4 Q   QB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* ---------------------------------------------------------------------------
* QB1 and QB2 drivers
* ---------------------------------------------------------------------------
* N1 and N2 must beat P1 and P2 while B is only a threshold below VDD, so
* both PMOS are narrow. Both leak in every stored 1 with A at VDD, so they
* are as long as the drawn pitch allows, 0.27 um, where they leak about
* half as much as at 0.18 um.
* In a held 1, B drains to about 0.1 V and N1 and N2 hold QB1 and QB2 only
* by subthreshold current against P1 and P2, so they are 0.3 um wide. That
* halves their threshold spread and, through the narrow-width effect of
* this PDK, leaks less at fast_hot than 0.15 um.
XP1 QB1 A   VDD VDD sg13_lv_pmos w=0.15u l=0.27u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XN1 QB1 B   VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XP2 QB2 A   VDD VDD sg13_lv_pmos w=0.15u l=0.27u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XN2 QB2 B   VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

* ---------------------------------------------------------------------------
* Weak feedback to A and B
* ---------------------------------------------------------------------------
* N5 fights N7 for the whole of a write of 1, so it is long and narrow.
XP5 A   QB2 Q   VDD sg13_lv_pmos w=0.15u l=1.00u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XN5 B   QB2 Q   VSS sg13_lv_nmos w=0.15u l=1.00u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* ---------------------------------------------------------------------------
* Write access
* ---------------------------------------------------------------------------
* Minimum length. Longer NMOS has a lower threshold in this PDK, which
* would raise B in a write of 1 but leaks more in every stored 0 (N7).
XN6 A   WWL WBL VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN7 B   WWL WBL VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

* ---------------------------------------------------------------------------
* Read access
* ---------------------------------------------------------------------------
* Minimum size is the weakest and the least leaky choice. A read needs
* only a few uA, and N8 leaks in every stored 0.
XN8 RBL RWL Q   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u

.ends illum_cell13t
