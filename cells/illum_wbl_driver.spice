* ---------------------------------------------------------------------------
* illum_wbl_driver.spice   Write-bitline driver, parked low while idle
* ---------------------------------------------------------------------------
* WBL = DIN and WEN, so a write of 1 is the only edge inside the window and
* WBL rests at 0 V outside it. A resting WBL at 0 V keeps A of every stored
* 0 near ground, and N7 of a stored 0 sees no drain voltage.
* Junctions are as = ad = W x 0.3 um and ps = pd = 2 x (W + 0.3 um).

.subckt illum_wbl_driver DIN WEN WBL VDD VSS

* ---------------------------------------------------------------------------
* Enable gate, X = NAND(WEN, DIN)
* ---------------------------------------------------------------------------
* X idles high with WEN low, so its NMOS stack is the off network. WEN
* drives two of its series NMOS, so two are off whatever DIN is.
XP1 X    WEN  VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XP2 X    DIN  VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN1 X    WEN  N1S VSS sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.2u pd=2.2u
XN2 N1S  WEN  N2S VSS sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.2u pd=2.2u
XN4 N2S  DIN  VSS VSS sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.2u pd=2.2u

* ---------------------------------------------------------------------------
* Output onto WBL
* ---------------------------------------------------------------------------
* The pull-up is off whenever the macro is idle, so it is a stack of two.
* Together they lift about 20 fF as fast as the single 1.0 um device did.
XP3 WBL  X    P3S VDD sg13_lv_pmos w=2.00u l=0.18u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XP4 P3S  X    VDD VDD sg13_lv_pmos w=2.00u l=0.18u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XN3 WBL  X    VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

.ends illum_wbl_driver
