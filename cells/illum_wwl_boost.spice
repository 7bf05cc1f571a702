* ---------------------------------------------------------------------------
* illum_wwl_boost.spice    Write-wordline bootstrap of the driver rail
* ---------------------------------------------------------------------------
* VB feeds the 16 write-wordline drivers. It sits at VDD while the clock is
* low and is kicked through C1 alone above the detector threshold (about
* 1.0 V at typical), or through C1 and C2 below it, so that it stays near
* 1.4 to 1.6 V from 0.9 to 1.32 V instead of following a fixed share of VDD.
* Junctions are as = ad = W x 0.3 um and ps = pd = 2 x (W + 0.3 um).

.subckt illum_wwl_boost CK DWL WE VB VDD VSS

* ---------------------------------------------------------------------------
* Restore
* ---------------------------------------------------------------------------
* RG follows KN, level-shifted onto VB, so XPR is off with its gate at VB
* while the rail is up and never bleeds the boost back into VDD. XRS passes
* KN up to a threshold below VDD and isolates it, and XRK lifts RG the rest
* of the way. XRK is off in standby with VDD across it, so it is long.
XPR  VDD   RG    VB    VB  sg13_lv_pmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XRS  KN    VDD   RG    VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XRK  RG    D3    VB    VB  sg13_lv_pmos w=0.15u l=0.50u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* ---------------------------------------------------------------------------
* Kick timing
* ---------------------------------------------------------------------------
* The kick waits for the clock buffer's dummy write wordline, which rises
* no sooner than a real one. D1 is a NAND with WE that trips near 60% of
* VDD, and a cycle without a write never kicks the rail.
XP1A D1    DWL   VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XP1B D1    WE    VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN1A D1    DWL   N1S   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN1B N1S   WE    VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

XP2  KN    D1    VDD   VDD sg13_lv_pmos w=0.60u l=0.35u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN2  KN    D1    VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

XP3  D3    KN    VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN3A D3    KN    N3S   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN3B N3S   KN    VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

* ---------------------------------------------------------------------------
* Supply detector
* ---------------------------------------------------------------------------
* Enabled from CK in a write cycle only, so it draws nothing in standby and
* has settled about 0.2 ns before KN at typical. The CK device is doubled
* in the enable stack to cut its off-current.
XEPA ENB   CK    VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XEPB ENB   WE    VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XENA ENB   CK    ENS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XENB ENS   CK    ENT   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XENC ENT   WE    VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

* S = VDD less one PMOS diode, loaded by about 74 kOhm of rhigh. The
* resistor grows at cold, which offsets the rise of both thresholds, so
* the threshold moves by about 0.2 V from 125 to -40 C rather than 0.4 V
* with an NMOS load. The header is long for its off-current, and its drop
* is part of the threshold.
XSH  H     ENB   VDD   VDD sg13_lv_pmos w=1.00u l=0.50u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XSD  S     S     H     H   sg13_lv_pmos w=0.75u l=0.13u as=0.225p ad=0.225p ps=2.1u pd=2.1u
XSR  S     VSS   VSS rhigh w=0.5u l=25u

* The first stage trips near the NMOS threshold, set by its weak PMOS, so
* the threshold does not scale with VDD.
XLP  SB    S     VDD   VDD sg13_lv_pmos w=0.15u l=1.00u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XLN  SB    S     SBS   VSS sg13_lv_nmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u
XLE  SBS   CK    VSS   VSS sg13_lv_nmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u pd=1.5u

* HI drives the C2 switch, so its PMOS is wider than its leakage suggests.
XHP  HI    SB    VDD   VDD sg13_lv_pmos w=0.45u l=0.35u as=0.135p ad=0.135p ps=1.5u pd=1.5u
XHN  HI    SB    VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XOP  LO    HI    VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XON  LO    HI    LOS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XOE  LOS   CK    VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

* ---------------------------------------------------------------------------
* Kick driver
* ---------------------------------------------------------------------------
* K1B also falls with CK, so both kicks are withdrawn before the write
* wordline is released and the driver PMOS of the released row sees VB
* near VDD.
XP7A K1B   KN    VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XP7B K1B   CK    VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN7A K1B   KN    N7S   VSS sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.6u pd=1.6u
XN7B N7S   CK    VSS   VSS sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.6u pd=1.6u

* Two PMOS in series, both off in standby, drive C1 and C2 together.
XP4S KS    D3    VDD   VDD sg13_lv_pmos w=6.00u l=0.35u as=1.800p ad=1.800p ps=12.6u pd=12.6u
XP4  K     K1B   KS    VDD sg13_lv_pmos w=6.00u l=0.25u as=1.800p ad=1.800p ps=12.6u pd=12.6u
XN4  K     K1B   VSS   VSS sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u

* C2 switch. Below the threshold K2 follows K through the transmission
* gate. Above it HI opens the gate and XN6 holds K2 low, so only C1 kicks.
* HI must rise before K, which it does by about 0.45 ns at typical. At
* slow_cold and 1.32 V it rises only as K starts, and K2 reaches 0.1 V
* before the gate opens. The switch well is tied to K.
XP6  K2    HI    K     K   sg13_lv_pmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XN6T K2    LO    K     VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN6  K2    HI    VSS   VSS sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u

* ---------------------------------------------------------------------------
* Boost capacitors
* ---------------------------------------------------------------------------
* About 38 fF and 86 fF against about 75 fF on VB (the selected wordline,
* the 16 drivers and their shifters, and the wire). C1 alone lifts VB by
* about 0.2 x VDD, and both by about 0.6 x VDD.
XC1  VB    K     cap_cmim w=5.0u l=5.0u
XC2  VB    K2    cap_cmim w=7.5u l=7.5u

.ends illum_wwl_boost
