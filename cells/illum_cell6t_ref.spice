* ---------------------------------------------------------------------------
* illum_cell6t_ref.spice   Minimum 6T reference cell for critical charge
* ---------------------------------------------------------------------------
* Used only by the critical-charge bench, as the baseline that the 13T cell
* is compared with. Pull-down twice the access width for a read-stable ratio.

.subckt illum_cell6t_ref BL BLB WL VDD VSS

* ---------------------------------------------------------------------------
* Cross-coupled inverters
* ---------------------------------------------------------------------------
XPL Q   QB  VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XNL Q   QB  VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XPR QB  Q   VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XNR QB  Q   VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

* ---------------------------------------------------------------------------
* Access
* ---------------------------------------------------------------------------
XAL BL  WL  Q   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XAR BLB WL  QB  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u

.ends illum_cell6t_ref
