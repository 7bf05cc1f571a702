* ---------------------------------------------------------------------------
* illum_wbl_driver.spice   Write-bitline driver, idles at VDD
* ---------------------------------------------------------------------------
* WBL follows DIN while WEN is high and is held at VDD otherwise. In standby
* WEN is low, so X is high and its NMOS pair is off; with DIN low, N2 alone
* blocks it and leaks about 4 nA at fast_hot.

.subckt illum_wbl_driver DIN WEN WBL VDD VSS

* ---------------------------------------------------------------------------
* Data inverter
* ---------------------------------------------------------------------------
XP1 DINB DIN  VDD VDD sg13_lv_pmos w=0.30u l=0.25u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN1 DINB DIN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* ---------------------------------------------------------------------------
* Enable gate, X = NAND(WEN, DINB)
* ---------------------------------------------------------------------------
XP2 X    WEN  VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XP3 X    DINB VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN2 X    WEN  N2S VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN3 N2S  DINB VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

* ---------------------------------------------------------------------------
* Two-stage buffer onto WBL
* ---------------------------------------------------------------------------
* Y idles low, so its PMOS is off in standby and is made long.
XP4 Y    X    VDD VDD sg13_lv_pmos w=0.60u l=0.35u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN4 Y    X    VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

* The output NMOS sets the write-of-0 edge on about 20 fF and leaks in
* standby, so it is no wider than that edge needs.
XP5 WBL  Y    VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XN5 WBL  Y    VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

.ends illum_wbl_driver
