* ---------------------------------------------------------------------------
* illum_sense.spice        Skewed sense inverter, output latch and driver
* ---------------------------------------------------------------------------
* Junctions are as = ad = W x 0.3 um and ps = pd = 2 x (W + 0.3 um).

.subckt illum_sense RBL SEN LAT LAT_N SO DOUT VDD VSS

* ---------------------------------------------------------------------------
* Sense inverter
* ---------------------------------------------------------------------------
* Skewed to trip at about half of VDD and above, so a read of 0 trips early.
* The NMOS is minimum so that a full RBL leaves it off, with the keeper gate
* on SO. The footer opens only while SEN is high, because an idle RBL floats
* and can rest near the NMOS threshold, where the inverter would conduct.
XP1  SO    RBL   VDD   VDD sg13_lv_pmos w=1.20u l=0.50u as=0.360p ad=0.360p ps=3.00u pd=3.00u
XN10 SO    RBL   N10S  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XN11 N10S  SEN   VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u

* ---------------------------------------------------------------------------
* Latch, transparent while LAT is high
* ---------------------------------------------------------------------------
* Stacked NMOS pass half, because SO and X often differ in standby.
XTN0 SO    LAT   TNM1  VSS sg13_lv_nmos w=0.40u l=0.13u as=0.120p ad=0.120p ps=1.40u pd=1.40u
XTN1 TNM1  LAT   X     VSS sg13_lv_nmos w=0.40u l=0.13u as=0.120p ad=0.120p ps=1.40u pd=1.40u
XTP  SO    LAT_N X     VDD sg13_lv_pmos w=0.30u l=0.35u as=0.090p ad=0.090p ps=1.20u pd=1.20u

* Latch inverter
XLP  Y     X     VDD   VDD sg13_lv_pmos w=0.15u l=1.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XLN0 Y     X     LNM1  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XLN1 LNM1  X     VSS   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u

* Clocked feedback, on while LAT is low; weak and long, so the pass gate
* overrides it without a fight.
XFP1 FP    Y     VDD   VDD sg13_lv_pmos w=0.15u l=1.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFP2 X     LAT   FP    VDD sg13_lv_pmos w=0.15u l=1.00u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFC  X     LAT_N FN    VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFD0 FN    Y     FDM1  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u
XFD1 FDM1  Y     VSS   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.90u pd=0.90u

* ---------------------------------------------------------------------------
* Output driver, DOUT follows Q
* ---------------------------------------------------------------------------
* Both edges drive 30 fF within about 1 ns at slow_cold. Each side is a
* stack of two, because one of them is off for as long as DOUT is held.
XOP0 DOUT  X     OPM1  VDD sg13_lv_pmos w=1.50u l=0.25u as=0.450p ad=0.450p ps=3.60u pd=3.60u
XOP1 OPM1  X     VDD   VDD sg13_lv_pmos w=1.50u l=0.25u as=0.450p ad=0.450p ps=3.60u pd=3.60u
XON0 DOUT  X     ONM1  VSS sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u
XON1 ONM1  X     VSS   VSS sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u

.ends illum_sense
