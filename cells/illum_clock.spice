* ---------------------------------------------------------------------------
* illum_clock.spice        Clock buffer, precharge, latch and write enables
* ---------------------------------------------------------------------------
* Every net that moves on the rising clock edge is pulled by the device that
* is off in standby (CLK low), so those devices are long PMOS or stacked
* NMOS, and the falling edges are left fast.
* Junctions are as = ad = W x 0.3 um and ps = pd = 2 x (W + 0.3 um).

.subckt illum_clock CLK RE WE CK PRE_N LAT LAT_N WEN DWL VDD VSS

* ---------------------------------------------------------------------------
* Clock input and CK buffer
* ---------------------------------------------------------------------------
XP1  CLKB  CLK   VDD   VDD sg13_lv_pmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XN1A CLKB  CLK   N1S   VSS sg13_lv_nmos w=2.50u l=0.13u as=0.750p ad=0.750p ps=5.6u pd=5.6u
XN1B N1S   CLK   VSS   VSS sg13_lv_nmos w=2.50u l=0.13u as=0.750p ad=0.750p ps=5.6u pd=5.6u

* 0.25 um is the best drive for its off-current and gate load on CLKB.
XP2  CK    CLKB  VDD   VDD sg13_lv_pmos w=4.00u l=0.25u as=1.200p ad=1.200p ps=8.6u pd=8.6u
XN2  CK    CLKB  VSS   VSS sg13_lv_nmos w=1.50u l=0.13u as=0.450p ad=0.450p ps=3.6u pd=3.6u

* ---------------------------------------------------------------------------
* Latch enables
* ---------------------------------------------------------------------------
XP3  REB   RE    VDD   VDD sg13_lv_pmos w=0.30u l=0.35u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN3A REB   RE    N3S   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN3B N3S   RE    VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

* LAT is a NOR of CLKB, one gate after the input, so it closes the latch
* well ahead of the precharge.
XP4A P4S   REB   VDD   VDD sg13_lv_pmos w=2.00u l=0.35u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XP4B LAT   CLKB  P4S   VDD sg13_lv_pmos w=2.00u l=0.35u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XN4A LAT   CLKB  VSS   VSS sg13_lv_nmos w=1.50u l=0.13u as=0.450p ad=0.450p ps=3.6u pd=3.6u
XN4B LAT   REB   VSS   VSS sg13_lv_nmos w=1.50u l=0.13u as=0.450p ad=0.450p ps=3.6u pd=3.6u

XP5  LAT_N LAT   VDD   VDD sg13_lv_pmos w=1.50u l=0.13u as=0.450p ad=0.450p ps=3.6u pd=3.6u
XN5A LAT_N LAT   N5S   VSS sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XN5B N5S   LAT   VSS   VSS sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u

* ---------------------------------------------------------------------------
* Precharge release
* ---------------------------------------------------------------------------
* Six stages after CK, so PRE_N rises after the write bitlines have moved
* and falls after LAT.
XP6  PD1   CK    VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN6A PD1   CK    N6S   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN6B N6S   CK    VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

XP7  PD2   PD1   VDD   VDD sg13_lv_pmos w=0.30u l=0.35u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN7  PD2   PD1   VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

* Two more stages, so the release follows the write bitlines, which move
* three gates after WEN, rather than WEN itself.
XP7B PE1   PD2   VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN7B PE1   PD2   N7S   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN7C N7S   PD2   VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

XP7C PE2   PE1   VDD   VDD sg13_lv_pmos w=0.30u l=0.35u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN7D PE2   PE1   VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

XP8  PD3   PE2   VDD   VDD sg13_lv_pmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XN8A PD3   PE2   N8S   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN8B N8S   PE2   VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

XP9  PRE_N PD3   VDD   VDD sg13_lv_pmos w=2.00u l=0.35u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XN9  PRE_N PD3   VSS   VSS sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u

* ---------------------------------------------------------------------------
* Dummy write wordline
* ---------------------------------------------------------------------------
* Replica of the decoder's NAND3 and wordline inverter. The whole NMOS stack
* is gated by CK to keep its standby leakage low, and two PMOS are held off
* so that the rising edge, which times the release, has one PMOS as in the
* decoder. The inverter's NMOS is kept weak so the dummy line falls no
* sooner than the far end of a real write wordline.
XP10A DN   CK    VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XP10B DN   VDD   VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XP10C DN   VDD   VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN10A DN   CK    N10S  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN10B N10S CK    N10T  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN10C N10T CK    VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

XP11 DWL   DN    VDD   VDD sg13_lv_pmos w=0.50u l=0.50u as=0.150p ad=0.150p ps=1.6u pd=1.6u
XN11 DWL   DN    VSS   VSS sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.6u pd=1.6u

* line load, 32 access gates and the wire
XL1  VSS   DWL   VSS   VSS sg13_lv_nmos w=4.80u l=0.13u as=1.440p ad=1.440p ps=10.2u pd=10.2u
XL2  VSS   DWL   VSS   VSS sg13_lv_nmos w=4.80u l=0.13u as=1.440p ad=1.440p ps=10.2u pd=10.2u
XCW  DWL   VSS   cparasitic c=12.8f

* ---------------------------------------------------------------------------
* Dummy line detector
* ---------------------------------------------------------------------------
* Low trip, because the NMOS stack is far stronger than the long PMOS. The
* trip is still near the NMOS threshold, so two more stages delay DLO until
* the line is below 10% of VDD.
XP12 DLT   DWL   VDD   VDD sg13_lv_pmos w=0.15u l=0.50u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XN12A DLT  DWL   N12S  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN12B N12S DWL   VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

XP13 DLD   DLT   VDD   VDD sg13_lv_pmos w=0.30u l=0.35u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN13 DLD   DLT   VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

XP14 DLO   DLD   VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN14A DLO  DLD   N14S  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN14B N14S DLD   VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

* ---------------------------------------------------------------------------
* Write enable
* ---------------------------------------------------------------------------
* WIN = CK or dummy line not yet low (taken from CLKB, one stage earlier)
XP15A WIN  CLKB  VDD   VDD sg13_lv_pmos w=0.45u l=0.35u as=0.135p ad=0.135p ps=1.5u pd=1.5u
XP15B WIN  DLO   VDD   VDD sg13_lv_pmos w=0.45u l=0.35u as=0.135p ad=0.135p ps=1.5u pd=1.5u
XN15A WIN  CLKB  N15S  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN15B N15S DLO   VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

* WIN is split into two series NMOS, so the stack stays two deep in standby
* when WE is high.
XP16A WENB WE    VDD   VDD sg13_lv_pmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XP16B WENB WIN   VDD   VDD sg13_lv_pmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XN16A WENB WIN   N16S  VSS sg13_lv_nmos w=1.20u l=0.13u as=0.360p ad=0.360p ps=3.0u pd=3.0u
XN16B N16S WIN   N16T  VSS sg13_lv_nmos w=1.20u l=0.13u as=0.360p ad=0.360p ps=3.0u pd=3.0u
XN16C N16T WE    VSS   VSS sg13_lv_nmos w=1.20u l=0.13u as=0.360p ad=0.360p ps=3.0u pd=3.0u

XP17 WEN   WENB  VDD   VDD sg13_lv_pmos w=2.50u l=0.25u as=0.750p ad=0.750p ps=5.6u pd=5.6u
XN17 WEN   WENB  VSS   VSS sg13_lv_nmos w=1.50u l=0.13u as=0.450p ad=0.450p ps=3.6u pd=3.6u

.ends illum_clock
