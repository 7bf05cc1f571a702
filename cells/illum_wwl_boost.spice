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
XPR    VDD   RG    VB    VB   sg13_lv_pmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XRS    KN    VDD   RG    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XRK    RG    D3    VB    VB   sg13_lv_pmos w=0.15u l=0.50u as=0.045p ad=0.045p ps=0.90u pd=0.90u

* ---------------------------------------------------------------------------
* Kick timing
* ---------------------------------------------------------------------------
* The kick waits for the dummy write wordline. D1 is a NAND with WE that
* trips near 60% of VDD, so a cycle without a write never kicks the rail.
XP1A   D1    DWL   VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XP1B   D1    WE    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XN1A   D1    DWL   N1S   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XN1B   N1S   WE    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XP2    KN    D1    VDD   VDD  sg13_lv_pmos w=0.60u l=0.35u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XN2    KN    D1    VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u

XP3    D3    KN    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XN3A   D3    KN    N3S   VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XN3B   N3S   KN    VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u

* ---------------------------------------------------------------------------
* Decision window
* ---------------------------------------------------------------------------
* EV is high from the rising clock of a write cycle until D1 falls, when
* the kick starts. LE opens the latches only once EVD, EV behind four slow
* stages, is high, so the comparators settle against the held decision
* first. HB keeps the detector on until EVD falls, after LE has closed, so
* the collapse of the divider is never latched.
* Every device that is off in standby with VDD across it is stacked or
* long, because at fast_hot a single 1 um device leaks 15 to 35 nA.
XEPA   EVB   CK    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XEPB   EVB   WE    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XEPC   EVB   D1    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XENA   EVB   CK    ENS   VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XENB   ENS   CK    ENT   VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XENC   ENT   WE    ENU   VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XEND   ENU   D1    VSS   VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.60u pd=2.60u

XEVP   EV    EVB   VDD   VDD  sg13_lv_pmos w=0.80u l=0.50u as=0.240p ad=0.240p ps=2.20u pd=2.20u
XEVN   EV    EVB   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XQP1   EQ1   EV    VDD   VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XQN1   EQ1   EV    QS1   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XQM1   QS1   EV    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XQP2   EQ2   EQ1   VDD   VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XQN2   EQ2   EQ1   QS2   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XQM2   QS2   EQ1   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XQP3   EQ3   EQ2   VDD   VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XQN3   EQ3   EQ2   QS3   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XQM3   QS3   EQ2   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XQP4   EVD   EQ3   VDD   VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XQN4   EVD   EQ3   QS4   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XQM4   QS4   EQ3   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XLBPA  LEB   EV    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XLBPB  LEB   EVD   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XLBNA  LEB   EV    LBS   VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLBNB  LBS   EVD   VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLEP   LE    LEB   VDD   VDD  sg13_lv_pmos w=0.60u l=0.50u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLEN   LE    LEB   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XHXPA  HXA   EV    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XHXPB  HX    EVD   HXA   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XHXNA  HX    EV    HXS   VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XHXMA  HXS   EV    VSS   VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XHXNB  HX    EVD   HXT   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XHXMB  HXT   EVD   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XHIP   HI    HX    VDD   VDD  sg13_lv_pmos w=0.60u l=0.50u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XHIN   HI    HX    VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XHBP   HB    HI    VDD   VDD  sg13_lv_pmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XHBN   HB    HI    HBS   VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XHBM   HBS   HI    VSS   VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XFP    FN    HB    VDD   VDD  sg13_lv_pmos w=0.60u l=0.50u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XFN    FN    HB    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

* ---------------------------------------------------------------------------
* Supply divider
* ---------------------------------------------------------------------------
* Tap Ti sits at a falling share of VDD. The shares were set on the
* slow_cold supply staircase, so they include the settling of the
* comparators within the window. The header is off in standby, which
* leaves every tap at 0 V.
XHDA   HD    HB    VDD   VDD  sg13_lv_pmos w=3.00u l=0.25u as=0.900p ad=0.900p ps=6.60u pd=6.60u
XHDB   H     HB    HD    VDD  sg13_lv_pmos w=3.00u l=0.25u as=0.900p ad=0.900p ps=6.60u pd=6.60u
XRD0   H     T1    VSS  rppd w=1.0u l=50.083u
XRD1   T1    T2    VSS  rppd w=1.0u l=2.501u
XRD2   T2    T3    VSS  rppd w=1.0u l=3.156u
XRD3   T3    T4    VSS  rppd w=1.0u l=1.944u
XRD4   T4    T5    VSS  rppd w=1.0u l=1.470u
XRD5   T5    T6    VSS  rppd w=1.0u l=1.456u
XRD6   T6    T7    VSS  rppd w=1.0u l=1.832u
XRD7   T7    VSS   VSS  rppd w=1.0u l=74.682u

* ---------------------------------------------------------------------------
* Comparator bias
* ---------------------------------------------------------------------------
* The load current of every comparator is a mirror of the rhigh reference,
* so the trip point of the NMOS input follows its own threshold and not
* the PMOS corner.
XMP    PB    PB    VDD   VDD  sg13_lv_pmos w=2.00u l=0.30u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XMR    PB    MR    VSS  rhigh w=0.5u l=2.000u
XMS    MR    FN    MS    VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XMT    MS    FN    VSS   VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XMU    PB    FN    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

* ---------------------------------------------------------------------------
* Supply comparators
* ---------------------------------------------------------------------------
* X rises while tap Ti is below the trip of XCN, that is, while VDD is below
* threshold i. B holds the decision, high for a supply below the threshold,
* from one window into the next. XHP adds to the load while L is low, so a
* supply must pass a threshold by 15 to 20 mV to change its decision.
* X is held low outside the window, so a comparator that has not settled
* when LE closes reads as above its threshold, the small kick.
* XLP is stronger than the rest of the latch, so the operating point of a
* standby simulation lands on a stored state and not on the balanced one,
* which draws several microamperes.

XPS1   PS1   HB    VDD   VDD  sg13_lv_pmos w=1.00u l=0.30u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XPL1   X1    PB    PS1   VDD  sg13_lv_pmos w=1.00u l=0.30u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XHP1   HP1   PB    PS1   VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XHS1   X1    L1    HP1   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XCN1   X1    T1    VSS   VSS  sg13_lv_nmos w=0.60u l=0.25u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XRN1   X1    HB    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XYP1   Y1    X1    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYN1   Y1    X1    YS1   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYM1   YS1   X1    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTA1   TA1   LEB   VDD   VDD  sg13_lv_pmos w=0.60u l=0.50u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XTP1   B1    Y1    TA1   VDD  sg13_lv_pmos w=0.60u l=0.50u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XTN1   B1    Y1    TB1   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTB1   TB1   LE    TC1   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTC1   TC1   LE    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XLP1   L1    B1    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLN1   L1    B1    LS1   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XLM1   LS1   B1    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFA1   FA1   LE    VDD   VDD  sg13_lv_pmos w=0.30u l=0.30u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XFP1   B1    L1    FA1   VDD  sg13_lv_pmos w=0.30u l=1.00u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XFN1   B1    L1    FB1   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFM1   FB1   L1    FC1   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFB1   FC1   LEB   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u

XPS2   PS2   HB    VDD   VDD  sg13_lv_pmos w=1.00u l=0.30u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XPL2   X2    PB    PS2   VDD  sg13_lv_pmos w=1.00u l=0.30u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XHP2   HP2   PB    PS2   VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XHS2   X2    L2    HP2   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XCN2   X2    T2    VSS   VSS  sg13_lv_nmos w=0.60u l=0.25u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XRN2   X2    HB    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XYP2   Y2    X2    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYN2   Y2    X2    YS2   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYM2   YS2   X2    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTA2   TA2   LEB   VDD   VDD  sg13_lv_pmos w=0.60u l=0.50u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XTP2   B2    Y2    TA2   VDD  sg13_lv_pmos w=0.60u l=0.50u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XTN2   B2    Y2    TB2   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTB2   TB2   LE    TC2   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTC2   TC2   LE    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XLP2   L2    B2    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLN2   L2    B2    LS2   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XLM2   LS2   B2    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFA2   FA2   LE    VDD   VDD  sg13_lv_pmos w=0.30u l=0.30u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XFP2   B2    L2    FA2   VDD  sg13_lv_pmos w=0.30u l=1.00u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XFN2   B2    L2    FB2   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFM2   FB2   L2    FC2   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFB2   FC2   LEB   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u

XPS3   PS3   HB    VDD   VDD  sg13_lv_pmos w=1.00u l=0.30u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XPL3   X3    PB    PS3   VDD  sg13_lv_pmos w=1.00u l=0.30u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XHP3   HP3   PB    PS3   VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XHS3   X3    L3    HP3   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XCN3   X3    T3    VSS   VSS  sg13_lv_nmos w=0.60u l=0.25u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XRN3   X3    HB    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XYP3   Y3    X3    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYN3   Y3    X3    YS3   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYM3   YS3   X3    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTA3   TA3   LEB   VDD   VDD  sg13_lv_pmos w=0.60u l=0.50u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XTP3   B3    Y3    TA3   VDD  sg13_lv_pmos w=0.60u l=0.50u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XTN3   B3    Y3    TB3   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTB3   TB3   LE    TC3   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTC3   TC3   LE    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XLP3   L3    B3    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLN3   L3    B3    LS3   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XLM3   LS3   B3    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFA3   FA3   LE    VDD   VDD  sg13_lv_pmos w=0.30u l=0.30u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XFP3   B3    L3    FA3   VDD  sg13_lv_pmos w=0.30u l=1.00u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XFN3   B3    L3    FB3   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFM3   FB3   L3    FC3   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFB3   FC3   LEB   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u

XPS4   PS4   HB    VDD   VDD  sg13_lv_pmos w=1.00u l=0.30u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XPL4   X4    PB    PS4   VDD  sg13_lv_pmos w=1.00u l=0.30u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XHP4   HP4   PB    PS4   VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XHS4   X4    L4    HP4   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XCN4   X4    T4    VSS   VSS  sg13_lv_nmos w=0.60u l=0.25u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XRN4   X4    HB    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XYP4   Y4    X4    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYN4   Y4    X4    YS4   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYM4   YS4   X4    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTA4   TA4   LEB   VDD   VDD  sg13_lv_pmos w=0.60u l=0.50u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XTP4   B4    Y4    TA4   VDD  sg13_lv_pmos w=0.60u l=0.50u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XTN4   B4    Y4    TB4   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTB4   TB4   LE    TC4   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTC4   TC4   LE    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XLP4   L4    B4    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLN4   L4    B4    LS4   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XLM4   LS4   B4    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFA4   FA4   LE    VDD   VDD  sg13_lv_pmos w=0.30u l=0.30u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XFP4   B4    L4    FA4   VDD  sg13_lv_pmos w=0.30u l=1.00u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XFN4   B4    L4    FB4   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFM4   FB4   L4    FC4   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFB4   FC4   LEB   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u

XPS5   PS5   HB    VDD   VDD  sg13_lv_pmos w=1.00u l=0.30u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XPL5   X5    PB    PS5   VDD  sg13_lv_pmos w=1.00u l=0.30u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XHP5   HP5   PB    PS5   VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XHS5   X5    L5    HP5   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XCN5   X5    T5    VSS   VSS  sg13_lv_nmos w=0.60u l=0.25u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XRN5   X5    HB    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XYP5   Y5    X5    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYN5   Y5    X5    YS5   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYM5   YS5   X5    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTA5   TA5   LEB   VDD   VDD  sg13_lv_pmos w=0.60u l=0.50u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XTP5   B5    Y5    TA5   VDD  sg13_lv_pmos w=0.60u l=0.50u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XTN5   B5    Y5    TB5   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTB5   TB5   LE    TC5   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTC5   TC5   LE    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XLP5   L5    B5    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLN5   L5    B5    LS5   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XLM5   LS5   B5    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFA5   FA5   LE    VDD   VDD  sg13_lv_pmos w=0.30u l=0.30u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XFP5   B5    L5    FA5   VDD  sg13_lv_pmos w=0.30u l=1.00u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XFN5   B5    L5    FB5   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFM5   FB5   L5    FC5   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFB5   FC5   LEB   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u

XPS6   PS6   HB    VDD   VDD  sg13_lv_pmos w=1.00u l=0.30u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XPL6   X6    PB    PS6   VDD  sg13_lv_pmos w=1.00u l=0.30u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XHP6   HP6   PB    PS6   VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XHS6   X6    L6    HP6   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XCN6   X6    T6    VSS   VSS  sg13_lv_nmos w=0.60u l=0.25u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XRN6   X6    HB    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XYP6   Y6    X6    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYN6   Y6    X6    YS6   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYM6   YS6   X6    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTA6   TA6   LEB   VDD   VDD  sg13_lv_pmos w=0.60u l=0.50u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XTP6   B6    Y6    TA6   VDD  sg13_lv_pmos w=0.60u l=0.50u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XTN6   B6    Y6    TB6   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTB6   TB6   LE    TC6   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTC6   TC6   LE    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XLP6   L6    B6    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLN6   L6    B6    LS6   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XLM6   LS6   B6    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFA6   FA6   LE    VDD   VDD  sg13_lv_pmos w=0.30u l=0.30u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XFP6   B6    L6    FA6   VDD  sg13_lv_pmos w=0.30u l=1.00u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XFN6   B6    L6    FB6   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFM6   FB6   L6    FC6   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFB6   FC6   LEB   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u

XPS7   PS7   HB    VDD   VDD  sg13_lv_pmos w=1.00u l=0.30u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XPL7   X7    PB    PS7   VDD  sg13_lv_pmos w=1.00u l=0.30u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XHP7   HP7   PB    PS7   VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XHS7   X7    L7    HP7   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XCN7   X7    T7    VSS   VSS  sg13_lv_nmos w=0.60u l=0.25u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XRN7   X7    HB    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XYP7   Y7    X7    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYN7   Y7    X7    YS7   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XYM7   YS7   X7    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTA7   TA7   LEB   VDD   VDD  sg13_lv_pmos w=0.60u l=0.50u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XTP7   B7    Y7    TA7   VDD  sg13_lv_pmos w=0.60u l=0.50u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XTN7   B7    Y7    TB7   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTB7   TB7   LE    TC7   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XTC7   TC7   LE    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XLP7   L7    B7    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLN7   L7    B7    LS7   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XLM7   LS7   B7    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFA7   FA7   LE    VDD   VDD  sg13_lv_pmos w=0.30u l=0.30u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XFP7   B7    L7    FA7   VDD  sg13_lv_pmos w=0.30u l=1.00u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XFN7   B7    L7    FB7   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFM7   FB7   L7    FC7   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFB7   FC7   LEB   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u

* ---------------------------------------------------------------------------
* Kick code
* ---------------------------------------------------------------------------
* The code is the count of thresholds above VDD, in binary. Bit 2 is B4,
* bit 1 is B2 + B6 L4, and bit 0 is B1 + B3 L2 + B5 L4 + B7 L6. Each NAND
* is footed by two CK devices, so its stack is open in standby.
XM6P0  M6    B6    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM6P1  M6    L4    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM6N0  M6    B6    M6S0  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM6N1  M6S0  L4    M6S1  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM6N2  M6S1  CK    M6S2  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM6N3  M6S2  CK    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XG1P0  BIT1  L2    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XG1P1  BIT1  M6    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XG1N0  BIT1  L2    G1S0  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XG1N1  G1S0  M6    G1S1  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XG1N2  G1S1  CK    G1S2  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XG1N3  G1S2  CK    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XM3P0  M3    B3    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM3P1  M3    L2    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM3N0  M3    B3    M3S0  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM3N1  M3S0  L2    M3S1  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM3N2  M3S1  CK    M3S2  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM3N3  M3S2  CK    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM5P0  M5    B5    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM5P1  M5    L4    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM5N0  M5    B5    M5S0  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM5N1  M5S0  L4    M5S1  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM5N2  M5S1  CK    M5S2  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM5N3  M5S2  CK    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM7P0  M7    B7    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM7P1  M7    L6    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM7N0  M7    B7    M7S0  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM7N1  M7S0  L6    M7S1  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM7N2  M7S1  CK    M7S2  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XM7N3  M7S2  CK    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XG0P0  BIT0  L1    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XG0P1  BIT0  M3    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XG0P2  BIT0  M5    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XG0P3  BIT0  M7    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XG0N0  BIT0  L1    G0S0  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XG0N1  G0S0  M3    G0S1  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XG0N2  G0S1  M5    G0S2  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XG0N3  G0S2  M7    G0S3  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XG0N4  G0S3  CK    G0S4  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XG0N5  G0S4  CK    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

* ---------------------------------------------------------------------------
* Kick drivers
* ---------------------------------------------------------------------------
* The base capacitor kicks in every write, and each code capacitor with it
* when its bit is set. Two PMOS in series, both off in standby, drive each
* bottom plate, and every plate falls with CK before the wordline is
* released.
XK0P0  K0B   KN    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XK0P1  K0B   CK    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XK0N0  K0B   KN    K0S0  VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XK0N1  K0S0  CK    VSS   VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XK0H   K0S   D3    VDD   VDD  sg13_lv_pmos w=3.00u l=0.50u as=0.900p ad=0.900p ps=6.60u pd=6.60u
XK0U   K0    K0B   K0S   VDD  sg13_lv_pmos w=3.00u l=0.25u as=0.900p ad=0.900p ps=6.60u pd=6.60u
XK0D   K0    K0B   VSS   VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u

XK1P0  K1B   KN    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XK1P1  K1B   CK    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XK1P2  K1B   BIT0  VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XK1N0  K1B   KN    K1S0  VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XK1N1  K1S0  CK    K1S1  VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XK1N2  K1S1  BIT0  VSS   VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XK1H   K1S   D3    VDD   VDD  sg13_lv_pmos w=1.00u l=0.50u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XK1U   K1    K1B   K1S   VDD  sg13_lv_pmos w=1.00u l=0.50u as=0.300p ad=0.300p ps=2.60u pd=2.60u
XK1D   K1    K1B   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XK2P0  K2B   KN    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XK2P1  K2B   CK    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XK2P2  K2B   BIT1  VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XK2N0  K2B   KN    K2S0  VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XK2N1  K2S0  CK    K2S1  VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XK2N2  K2S1  BIT1  VSS   VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XK2H   K2S   D3    VDD   VDD  sg13_lv_pmos w=2.00u l=0.50u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XK2U   K2    K2B   K2S   VDD  sg13_lv_pmos w=2.00u l=0.50u as=0.600p ad=0.600p ps=4.60u pd=4.60u
XK2D   K2    K2B   VSS   VSS  sg13_lv_nmos w=0.33u l=0.13u as=0.099p ad=0.099p ps=1.26u pd=1.26u

XK3P0  K3B   KN    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XK3P1  K3B   CK    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XK3P2  K3B   B4    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XK3N0  K3B   KN    K3S0  VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XK3N1  K3S0  CK    K3S1  VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XK3N2  K3S1  B4    VSS   VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.60u pd=1.60u
XK3H   K3S   D3    VDD   VDD  sg13_lv_pmos w=4.00u l=0.50u as=1.200p ad=1.200p ps=8.60u pd=8.60u
XK3U   K3    K3B   K3S   VDD  sg13_lv_pmos w=4.00u l=0.50u as=1.200p ad=1.200p ps=8.60u pd=8.60u
XK3D   K3    K3B   VSS   VSS  sg13_lv_nmos w=0.67u l=0.13u as=0.201p ad=0.201p ps=1.94u pd=1.94u

* ---------------------------------------------------------------------------
* Boost capacitors
* ---------------------------------------------------------------------------
* C0 alone lifts VB by 0.21 x VDD at slow_cold, which holds 1.32 V under
* 1.6 V. Each unit of code adds 0.061 x VDD. The unit C1 is about 25 fF,
* and C2 and C3 are two and four units.
XC0    VB    K0    cap_cmim w=8.03u l=8.03u
XC1    VB    K1    cap_cmim w=4.07u l=4.07u
XC2    VB    K2    cap_cmim w=5.78u l=5.78u
XC3    VB    K3    cap_cmim w=8.19u l=8.19u

.ends illum_wwl_boost
