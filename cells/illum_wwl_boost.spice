* ---------------------------------------------------------------------------
* illum_wwl_boost.spice    Write-wordline bootstrap with a latched kick size
* ---------------------------------------------------------------------------

.subckt illum_wwl_boost CK DWL WE VB VDD VSS

* ---------------------------------------------------------------------------
* Restore
* ---------------------------------------------------------------------------
* RG follows KN, level-shifted onto VB, so XPR is off with its gate at VB
* while the rail is up and never bleeds the kick back into VDD. XRK is off
* in standby with VDD across it, so it is long.
XPR    VDD    RG     VB     VB   sg13_lv_pmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XRS    KN     VDD    RG     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XRK    RG     D3     VB     VB   sg13_lv_pmos w=0.15u l=0.50u as=0.045p ad=0.045p ps=0.90u pd=0.90u

* ---------------------------------------------------------------------------
* Kick timing
* ---------------------------------------------------------------------------
* The kick waits for the dummy write wordline. D1 is a NAND with WE that
* trips near 60% of VDD, so a cycle without a write never kicks the rail.
XP1A   D1     DWL    VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XP1B   D1     WE     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XN1A   D1     DWL    N1S    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XN1B   N1S    WE     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XP2    KN     D1     VDD    VDD  sg13_lv_pmos w=1.00u l=0.25u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XN2    KN     D1     VSS    VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u

XP3    D3     KN     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XN3A   D3     KN     N3S    VSS  sg13_lv_nmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XN3B   N3S    KN     VSS    VSS  sg13_lv_nmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.60u pd=4.60u

* ---------------------------------------------------------------------------
* Decision window
* ---------------------------------------------------------------------------
* EV is high from the rising clock edge of a write cycle until the kick
* starts. The supply is measured only inside it, and the decision is held
* from its end through the kick and the standby that follows.
XEPA   EVB    CK     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XEPB   EVB    WE     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XEPC   EVB    D1     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XENA   EVB    CK     ENS    VSS  sg13_lv_nmos w=1.50u l=0.13u as=0.450p ad=0.450p ps=3.60u pd=3.60u
XENB   ENS    WE     ENT    VSS  sg13_lv_nmos w=1.50u l=0.13u as=0.450p ad=0.450p ps=3.60u pd=3.60u
XENC   ENT    D1     VSS    VSS  sg13_lv_nmos w=1.50u l=0.13u as=0.450p ad=0.450p ps=3.60u pd=3.60u

XEVA   EVA    EVB    VDD    VDD  sg13_lv_pmos w=3.00u l=0.13u as=0.900p ad=0.900p ps=6.60u pd=6.60u
XEVP   EV     EVB    EVA    VDD  sg13_lv_pmos w=3.00u l=0.13u as=0.900p ad=0.900p ps=6.60u pd=6.60u
XEVN   EV     EVB    VSS    VSS  sg13_lv_nmos w=1.50u l=0.13u as=0.450p ad=0.450p ps=3.60u pd=3.60u

XEWP   EWB    EV     VDD    VDD  sg13_lv_pmos w=3.00u l=0.13u as=0.900p ad=0.900p ps=6.60u pd=6.60u
XEWN   EWB    EV     EWS    VSS  sg13_lv_nmos w=3.00u l=0.13u as=0.900p ad=0.900p ps=6.60u pd=6.60u
XEWM   EWS    EV     VSS    VSS  sg13_lv_nmos w=3.00u l=0.13u as=0.900p ad=0.900p ps=6.60u pd=6.60u

* ---------------------------------------------------------------------------
* Supply divider
* ---------------------------------------------------------------------------
* 24 equal units below the first tap and 24 above the last, so the
* tap ratios hold against the mismatch of single resistors. The header is
* off in standby, which leaves the divider at 0 V.
XDA    DA     EWB    VDD    VDD  sg13_lv_pmos w=6.00u l=0.13u as=1.800p ad=1.800p ps=12.60u pd=12.60u
XDH    H      EWB    DA     VDD  sg13_lv_pmos w=6.00u l=0.13u as=1.800p ad=1.800p ps=12.60u pd=12.60u
XRT1   H     DT1   VSS rppd w=2.0u l=1.912u
XRT2   DT1   DT2   VSS rppd w=2.0u l=1.912u
XRT3   DT2   DT3   VSS rppd w=2.0u l=1.912u
XRT4   DT3   DT4   VSS rppd w=2.0u l=1.912u
XRT5   DT4   DT5   VSS rppd w=2.0u l=1.912u
XRT6   DT5   DT6   VSS rppd w=2.0u l=1.912u
XRT7   DT6   DT7   VSS rppd w=2.0u l=1.912u
XRT8   DT7   DT8   VSS rppd w=2.0u l=1.912u
XRT9   DT8   DT9   VSS rppd w=2.0u l=1.912u
XRT10  DT9   DT10  VSS rppd w=2.0u l=1.912u
XRT11  DT10  DT11  VSS rppd w=2.0u l=1.912u
XRT12  DT11  DT12  VSS rppd w=2.0u l=1.912u
XRT13  DT12  DT13  VSS rppd w=2.0u l=1.912u
XRT14  DT13  DT14  VSS rppd w=2.0u l=1.912u
XRT15  DT14  DT15  VSS rppd w=2.0u l=1.912u
XRT16  DT15  DT16  VSS rppd w=2.0u l=1.912u
XRT17  DT16  DT17  VSS rppd w=2.0u l=1.912u
XRT18  DT17  DT18  VSS rppd w=2.0u l=1.912u
XRT19  DT18  DT19  VSS rppd w=2.0u l=1.912u
XRT20  DT19  DT20  VSS rppd w=2.0u l=1.912u
XRT21  DT20  DT21  VSS rppd w=2.0u l=1.912u
XRT22  DT21  DT22  VSS rppd w=2.0u l=1.912u
XRT23  DT22  DT23  VSS rppd w=2.0u l=1.912u
XRT24  DT23  T1    VSS rppd w=2.0u l=1.912u
XRM1   T1    T2    VSS rppd w=2.0u l=1.898u
XRM2   T2    T3    VSS rppd w=2.0u l=1.242u
XRM3   T3    T4    VSS rppd w=2.0u l=1.850u
XRM4   T4    T5    VSS rppd w=2.0u l=2.118u
XRM5   T5    T6    VSS rppd w=2.0u l=1.806u
XRM6   T6    T7    VSS rppd w=2.0u l=1.915u
XRB1   T7    DB1   VSS rppd w=2.0u l=1.776u
XRB2   DB1   DB2   VSS rppd w=2.0u l=1.776u
XRB3   DB2   DB3   VSS rppd w=2.0u l=1.776u
XRB4   DB3   DB4   VSS rppd w=2.0u l=1.776u
XRB5   DB4   DB5   VSS rppd w=2.0u l=1.776u
XRB6   DB5   DB6   VSS rppd w=2.0u l=1.776u
XRB7   DB6   DB7   VSS rppd w=2.0u l=1.776u
XRB8   DB7   DB8   VSS rppd w=2.0u l=1.776u
XRB9   DB8   DB9   VSS rppd w=2.0u l=1.776u
XRB10  DB9   DB10  VSS rppd w=2.0u l=1.776u
XRB11  DB10  DB11  VSS rppd w=2.0u l=1.776u
XRB12  DB11  DB12  VSS rppd w=2.0u l=1.776u
XRB13  DB12  DB13  VSS rppd w=2.0u l=1.776u
XRB14  DB13  DB14  VSS rppd w=2.0u l=1.776u
XRB15  DB14  DB15  VSS rppd w=2.0u l=1.776u
XRB16  DB15  DB16  VSS rppd w=2.0u l=1.776u
XRB17  DB16  DB17  VSS rppd w=2.0u l=1.776u
XRB18  DB17  DB18  VSS rppd w=2.0u l=1.776u
XRB19  DB18  DB19  VSS rppd w=2.0u l=1.776u
XRB20  DB19  DB20  VSS rppd w=2.0u l=1.776u
XRB21  DB20  DB21  VSS rppd w=2.0u l=1.776u
XRB22  DB21  DB22  VSS rppd w=2.0u l=1.776u
XRB23  DB22  DB23  VSS rppd w=2.0u l=1.776u
XRB24  DB23  VSS   VSS rppd w=2.0u l=1.776u

* ---------------------------------------------------------------------------
* Supply comparators
* ---------------------------------------------------------------------------
* Comparator i trips as its tap Ti passes the input device's threshold,
* so its supply threshold tracks the NMOS threshold of the cell's write
* path. Xi high means VDD below threshold i. The node is held by a weak
* keeper, which the comparator overrides only beyond its trip, so the
* previous decision gives hysteresis and survives standby.

XCN1   X1     T1     CS1    VSS  sg13_lv_nmos w=4.00u l=0.50u as=1.200p ad=1.200p ps=8.60u pd=8.60u
XCE1   CS1    EV     VSS    VSS  sg13_lv_nmos w=4.00u l=0.13u as=1.200p ad=1.200p ps=8.60u pd=8.60u
XCA1   CA1    EWB    VDD    VDD  sg13_lv_pmos w=2.00u l=0.25u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XCB1   CL1    EWB    CA1    VDD  sg13_lv_pmos w=2.00u l=0.25u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XCR1   X1    CL1   VSS rppd w=2.0u l=80.0u
XYP1   Y1     X1     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYN1   Y1     X1     YS1    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYM1   YS1    X1     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XKP1   X1     Y1     VDD    VDD  sg13_lv_pmos w=0.15u l=8.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XKN1   X1     Y1     KS1    VSS  sg13_lv_nmos w=0.15u l=8.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XKM1   KS1    Y1     VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XZP1   Z1     Y1     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XZN1   Z1     Y1     ZS1    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XZM1   ZS1    Y1     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XCN2   X2     T2     CS2    VSS  sg13_lv_nmos w=4.00u l=0.50u as=1.200p ad=1.200p ps=8.60u pd=8.60u
XCE2   CS2    EV     VSS    VSS  sg13_lv_nmos w=4.00u l=0.13u as=1.200p ad=1.200p ps=8.60u pd=8.60u
XCA2   CA2    EWB    VDD    VDD  sg13_lv_pmos w=2.00u l=0.25u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XCB2   CL2    EWB    CA2    VDD  sg13_lv_pmos w=2.00u l=0.25u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XCR2   X2    CL2   VSS rppd w=2.0u l=80.0u
XYP2   Y2     X2     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYN2   Y2     X2     YS2    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYM2   YS2    X2     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XKP2   X2     Y2     VDD    VDD  sg13_lv_pmos w=0.15u l=8.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XKN2   X2     Y2     KS2    VSS  sg13_lv_nmos w=0.15u l=8.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XKM2   KS2    Y2     VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XZP2   Z2     Y2     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XZN2   Z2     Y2     ZS2    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XZM2   ZS2    Y2     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XCN3   X3     T3     CS3    VSS  sg13_lv_nmos w=4.00u l=0.50u as=1.200p ad=1.200p ps=8.60u pd=8.60u
XCE3   CS3    EV     VSS    VSS  sg13_lv_nmos w=4.00u l=0.13u as=1.200p ad=1.200p ps=8.60u pd=8.60u
XCA3   CA3    EWB    VDD    VDD  sg13_lv_pmos w=2.00u l=0.25u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XCB3   CL3    EWB    CA3    VDD  sg13_lv_pmos w=2.00u l=0.25u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XCR3   X3    CL3   VSS rppd w=2.0u l=80.0u
XYP3   Y3     X3     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYN3   Y3     X3     YS3    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYM3   YS3    X3     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XKP3   X3     Y3     VDD    VDD  sg13_lv_pmos w=0.15u l=8.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XKN3   X3     Y3     KS3    VSS  sg13_lv_nmos w=0.15u l=8.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XKM3   KS3    Y3     VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XZP3   Z3     Y3     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XZN3   Z3     Y3     ZS3    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XZM3   ZS3    Y3     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XCN4   X4     T4     CS4    VSS  sg13_lv_nmos w=4.00u l=0.50u as=1.200p ad=1.200p ps=8.60u pd=8.60u
XCE4   CS4    EV     VSS    VSS  sg13_lv_nmos w=4.00u l=0.13u as=1.200p ad=1.200p ps=8.60u pd=8.60u
XCA4   CA4    EWB    VDD    VDD  sg13_lv_pmos w=2.00u l=0.25u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XCB4   CL4    EWB    CA4    VDD  sg13_lv_pmos w=2.00u l=0.25u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XCR4   X4    CL4   VSS rppd w=2.0u l=80.0u
XYP4   Y4     X4     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYN4   Y4     X4     YS4    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYM4   YS4    X4     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XKP4   X4     Y4     VDD    VDD  sg13_lv_pmos w=0.15u l=8.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XKN4   X4     Y4     KS4    VSS  sg13_lv_nmos w=0.15u l=8.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XKM4   KS4    Y4     VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XZP4   Z4     Y4     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XZN4   Z4     Y4     ZS4    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XZM4   ZS4    Y4     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XCN5   X5     T5     CS5    VSS  sg13_lv_nmos w=4.00u l=0.50u as=1.200p ad=1.200p ps=8.60u pd=8.60u
XCE5   CS5    EV     VSS    VSS  sg13_lv_nmos w=4.00u l=0.13u as=1.200p ad=1.200p ps=8.60u pd=8.60u
XCA5   CA5    EWB    VDD    VDD  sg13_lv_pmos w=2.00u l=0.25u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XCB5   CL5    EWB    CA5    VDD  sg13_lv_pmos w=2.00u l=0.25u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XCR5   X5    CL5   VSS rppd w=2.0u l=80.0u
XYP5   Y5     X5     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYN5   Y5     X5     YS5    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYM5   YS5    X5     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XKP5   X5     Y5     VDD    VDD  sg13_lv_pmos w=0.15u l=8.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XKN5   X5     Y5     KS5    VSS  sg13_lv_nmos w=0.15u l=8.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XKM5   KS5    Y5     VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XZP5   Z5     Y5     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XZN5   Z5     Y5     ZS5    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XZM5   ZS5    Y5     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XCN6   X6     T6     CS6    VSS  sg13_lv_nmos w=4.00u l=0.50u as=1.200p ad=1.200p ps=8.60u pd=8.60u
XCE6   CS6    EV     VSS    VSS  sg13_lv_nmos w=4.00u l=0.13u as=1.200p ad=1.200p ps=8.60u pd=8.60u
XCA6   CA6    EWB    VDD    VDD  sg13_lv_pmos w=2.00u l=0.25u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XCB6   CL6    EWB    CA6    VDD  sg13_lv_pmos w=2.00u l=0.25u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XCR6   X6    CL6   VSS rppd w=2.0u l=80.0u
XYP6   Y6     X6     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYN6   Y6     X6     YS6    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYM6   YS6    X6     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XKP6   X6     Y6     VDD    VDD  sg13_lv_pmos w=0.15u l=8.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XKN6   X6     Y6     KS6    VSS  sg13_lv_nmos w=0.15u l=8.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XKM6   KS6    Y6     VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XZP6   Z6     Y6     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XZN6   Z6     Y6     ZS6    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XZM6   ZS6    Y6     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XCN7   X7     T7     CS7    VSS  sg13_lv_nmos w=4.00u l=0.50u as=1.200p ad=1.200p ps=8.60u pd=8.60u
XCE7   CS7    EV     VSS    VSS  sg13_lv_nmos w=4.00u l=0.13u as=1.200p ad=1.200p ps=8.60u pd=8.60u
XCA7   CA7    EWB    VDD    VDD  sg13_lv_pmos w=2.00u l=0.25u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XCB7   CL7    EWB    CA7    VDD  sg13_lv_pmos w=2.00u l=0.25u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XCR7   X7    CL7   VSS rppd w=2.0u l=80.0u
XYP7   Y7     X7     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYN7   Y7     X7     YS7    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYM7   YS7    X7     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XKP7   X7     Y7     VDD    VDD  sg13_lv_pmos w=0.15u l=8.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XKN7   X7     Y7     KS7    VSS  sg13_lv_nmos w=0.15u l=8.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XKM7   KS7    Y7     VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XZP7   Z7     Y7     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XZN7   Z7     Y7     ZS7    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XZM7   ZS7    Y7     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

* ---------------------------------------------------------------------------
* Kick code
* ---------------------------------------------------------------------------
* The count of comparators below their threshold is the code, in binary:
* B2 = Z4, B1 = Z2 + Z6 Y4, B0 = Z1 + Z3 Y2 + Z5 Y4 + Z7 Y6.
XA1P0  A1     Z6     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XA1P1  A1     Y4     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XA1N0  A1     Z6     XA1S0  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XA1N1  XA1S0  Y4     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XB1P0  B1     Y2     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XB1P1  B1     A1     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XB1N0  B1     Y2     XB1S0  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XB1N1  XB1S0  A1     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XA3P0  A3     Z3     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XA3P1  A3     Y2     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XA3N0  A3     Z3     XA3S0  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XA3N1  XA3S0  Y2     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XA5P0  A5     Z5     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XA5P1  A5     Y4     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XA5N0  A5     Z5     XA5S0  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XA5N1  XA5S0  Y4     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XA7P0  A7     Z7     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XA7P1  A7     Y6     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XA7N0  A7     Z7     XA7S0  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XA7N1  XA7S0  Y6     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XB0P0  B0     Y1     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XB0P1  B0     A3     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XB0P2  B0     A5     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XB0P3  B0     A7     VDD    VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XB0N0  B0     Y1     XB0S0  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XB0N1  XB0S0  A3     XB0S1  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XB0N2  XB0S1  A5     XB0S2  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XB0N3  XB0S2  A7     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

* ---------------------------------------------------------------------------
* Kick drivers
* ---------------------------------------------------------------------------
* The base capacitor kicks in every write. Each code capacitor kicks with
* it when its bit is set. Two PMOS in series, both off in standby, drive
* each bottom plate, sized with its capacitor.
XP7A   K1B    KN     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XP7B   K1B    CK     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XN7A   K1B    KN     N7S    VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XN7B   N7S    CK     VSS    VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u

XKDS   KS     D3     VDD    VDD  sg13_lv_pmos w=3.00u l=0.35u as=0.900p ad=0.900p ps=6.60u pd=6.60u
XKDP   K      K1B    KS     VDD  sg13_lv_pmos w=3.00u l=0.25u as=0.900p ad=0.900p ps=6.60u pd=6.60u
XKDN   K      K1B    VSS    VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u

XKAPA  KA1B   KN     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XKAPB  KA1B   CK     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XKAPC  KA1B   B0     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XKANA  KA1B   KN     KAS1   VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XKANB  KAS1   CK     KAS2   VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XKANC  KAS2   B0     VSS    VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XKADS  KAS    D3     VDD    VDD  sg13_lv_pmos w=1.00u l=0.35u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XKADP  KA     KA1B   KAS    VDD  sg13_lv_pmos w=1.00u l=0.25u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XKADN  KA     KA1B   VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XKBPA  KB1B   KN     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XKBPB  KB1B   CK     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XKBPC  KB1B   B1     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XKBNA  KB1B   KN     KBS1   VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XKBNB  KBS1   CK     KBS2   VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XKBNC  KBS2   B1     VSS    VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XKBDS  KBS    D3     VDD    VDD  sg13_lv_pmos w=2.00u l=0.35u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XKBDP  KB     KB1B   KBS    VDD  sg13_lv_pmos w=2.00u l=0.25u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XKBDN  KB     KB1B   VSS    VSS  sg13_lv_nmos w=0.33u l=0.13u as=0.100p ad=0.100p ps=1.27u pd=1.27u

XKCPA  KC1B   KN     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XKCPB  KC1B   CK     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XKCPC  KC1B   Z4     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XKCNA  KC1B   KN     KCS1   VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XKCNB  KCS1   CK     KCS2   VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XKCNC  KCS2   Z4     VSS    VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XKCDS  KCS    D3     VDD    VDD  sg13_lv_pmos w=4.00u l=0.35u as=1.200p ad=1.200p ps=8.60u pd=8.60u
XKCDP  KC     KC1B   KCS    VDD  sg13_lv_pmos w=4.00u l=0.25u as=1.200p ad=1.200p ps=8.60u pd=8.60u
XKCDN  KC     KC1B   VSS    VSS  sg13_lv_nmos w=0.67u l=0.13u as=0.200p ad=0.200p ps=1.93u pd=1.93u

* ---------------------------------------------------------------------------
* Boost capacitors
* ---------------------------------------------------------------------------
* Base about 98 fF and code units of about 26 fF against about 170 fF
* on VB.
XC0  VB    K    cap_cmim w=8.03u l=8.03u
XC1  VB    KA   cap_cmim w=4.07u l=4.07u
XC2  VB    KB   cap_cmim w=5.78u l=5.78u
XC3  VB    KC   cap_cmim w=8.19u l=8.19u

.ends illum_wwl_boost
