* ---------------------------------------------------------------------------
* illum_wbl_driver.spice   Write-bitline driver, floating while idle
* ---------------------------------------------------------------------------
* WBL is driven to DIN while WEN is high and left floating otherwise, so it
* settles where the access devices of its column leak equally.
* Junctions are as = ad = W x 0.3 um and ps = pd = 2 x (W + 0.3 um).

.subckt illum_wbl_driver DIN WEN WBL VDD VSS

* ---------------------------------------------------------------------------
* Data inverter
* ---------------------------------------------------------------------------
XP1 DINB DIN  VDD VDD sg13_lv_pmos w=0.30u l=0.25u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN1 DINB DIN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* ---------------------------------------------------------------------------
* Pull-up gate, X = NAND(WEN, DIN)
* ---------------------------------------------------------------------------
XP2 X    WEN  VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XP3 X    DIN  VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN2 X    WEN  N2S VSS sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.2u pd=2.2u
XN3 N2S  WEN  N3S VSS sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.2u pd=2.2u
XN4 N3S  DIN  VSS VSS sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.2u pd=2.2u

* ---------------------------------------------------------------------------
* Pull-down gate, Z = WEN and DINB
* ---------------------------------------------------------------------------
XP4 Y    WEN  VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XP5 Y    DINB VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN5 Y    WEN  N5S VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN6 N5S  WEN  N6S VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN7 N6S  DINB VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

XP6 Z    Y    P6S VDD sg13_lv_pmos w=0.60u l=0.18u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XP7 P6S  Y    VDD VDD sg13_lv_pmos w=0.60u l=0.18u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN8 Z    Y    VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

* ---------------------------------------------------------------------------
* Output onto WBL, both sides off while idle
* ---------------------------------------------------------------------------
XP8 WBL  X    P8S VDD sg13_lv_pmos w=2.00u l=0.18u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XP9 P8S  X    VDD VDD sg13_lv_pmos w=2.00u l=0.18u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XN9 WBL  Z    N9S VSS sg13_lv_nmos w=1.20u l=0.13u as=0.360p ad=0.360p ps=3.0u pd=3.0u
XN10 N9S Z    VSS VSS sg13_lv_nmos w=1.20u l=0.13u as=0.360p ad=0.360p ps=3.0u pd=3.0u

.ends illum_wbl_driver
