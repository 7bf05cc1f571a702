* ---------------------------------------------------------------------------
* illum_wwl_boost.spice    Write-wordline bootstrap of the driver rail
* ---------------------------------------------------------------------------
* VB feeds the sources and wells of the 16 write-wordline driver PMOS. It
* sits at VDD while the clock is low and is kicked above VDD through the
* MIM capacitor once the write wordline is up, so the selected wordline,
* and with it A and B of the written cell, rises by about 0.5 V at 0.9 V.
* Junctions are as = ad = W x 0.3 um and ps = pd = 2 x (W + 0.3 um).

.subckt illum_wwl_boost DWL WE VB VDD VSS

* ---------------------------------------------------------------------------
* Restore
* ---------------------------------------------------------------------------
* On while KN is low, so VB follows VDD in standby. While boosting its gate
* is at VDD, so it bleeds the boost back into VDD once VB exceeds VDD by
* its threshold (0.54 V at slow_cold, 0.21 V at fast_hot). It acts too
* slowly to clamp the peak, which reaches about 1.8 V at fast_hot.
XPR  VDD   KN    VB    VB  sg13_lv_pmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.6u pd=4.6u

* ---------------------------------------------------------------------------
* Kick timing
* ---------------------------------------------------------------------------
* The kick waits for the clock buffer's dummy write wordline, which rises
* no sooner than a real one. Were the restore device off while the selected
* wordline still charges, that charge would come out of the boost. D1 is a
* NAND with WE that trips high, near 70% of VDD, so a cycle without a write
* never kicks the rail, and K follows KN by two stages.
XP1A D1    DWL   VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XP1B D1    WE    VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN1A D1    DWL   N1S   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XN1B N1S   WE    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u

XP2  KN    D1    VDD   VDD sg13_lv_pmos w=0.60u l=0.35u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN2  KN    D1    VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

XP3  D3    KN    VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN3A D3    KN    N3S   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN3B N3S   KN    VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

* K drives the boost capacitor.
XP4  K     D3    VDD   VDD sg13_lv_pmos w=3.00u l=0.35u as=0.900p ad=0.900p ps=6.6u pd=6.6u
XN4  K     D3    VSS   VSS sg13_lv_nmos w=1.50u l=0.13u as=0.450p ad=0.450p ps=3.6u pd=3.6u

* ---------------------------------------------------------------------------
* Boost capacitor
* ---------------------------------------------------------------------------
* About 96 fF against about 60 fF on VB (the selected wordline with its 32
* access gates, and the 16 driver PMOS) for a kick near 0.5 V at 0.9 V.
XCB  VB    K     cap_cmim w=8.0u l=8.0u

.ends illum_wwl_boost
