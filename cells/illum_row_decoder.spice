* ---------------------------------------------------------------------------
* illum_row_decoder.spice  Clocked 4-to-16 wordline decoder
* ---------------------------------------------------------------------------

.subckt illum_row_decoder A0 A1 A2 A3 EN CK WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VWL VDD VSS

* ---------------------------------------------------------------------------
* Address complements
* ---------------------------------------------------------------------------
* Addresses settle while CLK is low, so the predecode is sized for standby
* leakage, not speed: 0.5 um PMOS and stacked NMOS throughout.
XPA0     A0B     A0      VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNA0     A0B     A0      A0S     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNA0S    A0S     A0      VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPA1     A1B     A1      VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNA1     A1B     A1      A1S     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNA1S    A1S     A1      VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPA2     A2B     A2      VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNA2     A2B     A2      A2S     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNA2S    A2S     A2      VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPA3     A3B     A3      VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNA3     A3B     A3      A3S     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNA3S    A3S     A3      VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

* ---------------------------------------------------------------------------
* Predecoders
* ---------------------------------------------------------------------------
XPLO0A   LO0B    A1B     VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPLO0B   LO0B    A0B     VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNLO0A   LO0B    A1B     LO0S    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNLO0B   LO0S    A0B     VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPLO0    LO0     LO0B    VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNLO0    LO0     LO0B    LO0T    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNLO0T   LO0T    LO0B    VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XPLO1A   LO1B    A1B     VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPLO1B   LO1B    A0      VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNLO1A   LO1B    A1B     LO1S    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNLO1B   LO1S    A0      VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPLO1    LO1     LO1B    VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNLO1    LO1     LO1B    LO1T    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNLO1T   LO1T    LO1B    VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XPLO2A   LO2B    A1      VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPLO2B   LO2B    A0B     VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNLO2A   LO2B    A1      LO2S    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNLO2B   LO2S    A0B     VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPLO2    LO2     LO2B    VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNLO2    LO2     LO2B    LO2T    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNLO2T   LO2T    LO2B    VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XPLO3A   LO3B    A1      VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPLO3B   LO3B    A0      VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNLO3A   LO3B    A1      LO3S    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNLO3B   LO3S    A0      VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPLO3    LO3     LO3B    VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNLO3    LO3     LO3B    LO3T    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNLO3T   LO3T    LO3B    VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPHI0A   HI0B    A3B     VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPHI0B   HI0B    A2B     VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNHI0A   HI0B    A3B     HI0S    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNHI0B   HI0S    A2B     VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPHI0    HI0     HI0B    VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNHI0    HI0     HI0B    HI0T    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNHI0T   HI0T    HI0B    VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XPHI1A   HI1B    A3B     VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPHI1B   HI1B    A2      VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNHI1A   HI1B    A3B     HI1S    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNHI1B   HI1S    A2      VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPHI1    HI1     HI1B    VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNHI1    HI1     HI1B    HI1T    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNHI1T   HI1T    HI1B    VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XPHI2A   HI2B    A3      VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPHI2B   HI2B    A2B     VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNHI2A   HI2B    A3      HI2S    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNHI2B   HI2S    A2B     VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPHI2    HI2     HI2B    VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNHI2    HI2     HI2B    HI2T    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNHI2T   HI2T    HI2B    VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

XPHI3A   HI3B    A3      VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPHI3B   HI3B    A2      VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNHI3A   HI3B    A3      HI3S    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNHI3B   HI3S    A2      VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPHI3    HI3     HI3B    VDD     VDD  sg13_lv_pmos w=0.30u l=0.50u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNHI3    HI3     HI3B    HI3T    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNHI3T   HI3T    HI3B    VSS     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u

* ---------------------------------------------------------------------------
* Gated clock
* ---------------------------------------------------------------------------
* GCK = CK and EN drives the 16 row gates. Its PMOS sets the wordline
* rise through them and is 3 um, at 0.18 um to halve its off-current. CK
* drives two of the NAND's series NMOS, so two are off in standby.
XPCK     GCKB    CK      VDD     VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XPEN     GCKB    EN      VDD     VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNCK     GCKB    CK      GCKS    VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u
XNCK2    GCKS    CK      GCKT    VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u
XNEN     GCKT    EN      VSS     VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u
XPGCK    GCK     GCKB    VDD     VDD  sg13_lv_pmos w=3.00u l=0.18u as=0.900p ad=0.900p ps=6.60u pd=6.60u
XNGCK    GCK     GCKB    VSS     VSS  sg13_lv_nmos w=1.20u l=0.13u as=0.360p ad=0.360p ps=3.00u pd=3.00u

* Driver header, on while GCKB is low
XPHD     VH      GCKB    VWL     VWL  sg13_lv_pmos w=4.00u l=0.18u as=1.200p ad=1.200p ps=8.60u pd=8.60u

* ---------------------------------------------------------------------------
* Row gates and wordline drivers
* ---------------------------------------------------------------------------
* NAND3 of GCK and the two predecoded lines, with a 2x NMOS for its stack.
* The driver PMOS lifts 16 access gates and about 25 fF of wire. Its source
* is VH, which the header below connects to VWL only while GCK may select
* a row, so the 16 drivers that are off in standby leak through one off
* header. The wells stay on VWL, which is VDD at the read port. The write
* port has its own decoder on the boosted rail.
XPC0     ROW0B   GCK     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPL0     ROW0B   LO0     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPH0     ROW0B   HI0     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNC0     ROW0B   GCK     ROW0S1  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNL0     ROW0S1  LO0     ROW0S2  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNH0     ROW0S2  HI0     VSS     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XPW0     WL0     ROW0B   VH      VWL  sg13_lv_pmos w=1.20u l=0.18u as=0.360p ad=0.360p ps=3.00u pd=3.00u
XNW0     WL0     ROW0B   VSS     VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u

XPC1     ROW1B   GCK     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPL1     ROW1B   LO1     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPH1     ROW1B   HI0     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNC1     ROW1B   GCK     ROW1S1  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNL1     ROW1S1  LO1     ROW1S2  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNH1     ROW1S2  HI0     VSS     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XPW1     WL1     ROW1B   VH      VWL  sg13_lv_pmos w=1.20u l=0.18u as=0.360p ad=0.360p ps=3.00u pd=3.00u
XNW1     WL1     ROW1B   VSS     VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u

XPC2     ROW2B   GCK     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPL2     ROW2B   LO2     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPH2     ROW2B   HI0     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNC2     ROW2B   GCK     ROW2S1  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNL2     ROW2S1  LO2     ROW2S2  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNH2     ROW2S2  HI0     VSS     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XPW2     WL2     ROW2B   VH      VWL  sg13_lv_pmos w=1.20u l=0.18u as=0.360p ad=0.360p ps=3.00u pd=3.00u
XNW2     WL2     ROW2B   VSS     VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u

XPC3     ROW3B   GCK     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPL3     ROW3B   LO3     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPH3     ROW3B   HI0     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNC3     ROW3B   GCK     ROW3S1  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNL3     ROW3S1  LO3     ROW3S2  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNH3     ROW3S2  HI0     VSS     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XPW3     WL3     ROW3B   VH      VWL  sg13_lv_pmos w=1.20u l=0.18u as=0.360p ad=0.360p ps=3.00u pd=3.00u
XNW3     WL3     ROW3B   VSS     VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u

XPC4     ROW4B   GCK     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPL4     ROW4B   LO0     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPH4     ROW4B   HI1     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNC4     ROW4B   GCK     ROW4S1  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNL4     ROW4S1  LO0     ROW4S2  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNH4     ROW4S2  HI1     VSS     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XPW4     WL4     ROW4B   VH      VWL  sg13_lv_pmos w=1.20u l=0.18u as=0.360p ad=0.360p ps=3.00u pd=3.00u
XNW4     WL4     ROW4B   VSS     VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u

XPC5     ROW5B   GCK     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPL5     ROW5B   LO1     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPH5     ROW5B   HI1     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNC5     ROW5B   GCK     ROW5S1  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNL5     ROW5S1  LO1     ROW5S2  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNH5     ROW5S2  HI1     VSS     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XPW5     WL5     ROW5B   VH      VWL  sg13_lv_pmos w=1.20u l=0.18u as=0.360p ad=0.360p ps=3.00u pd=3.00u
XNW5     WL5     ROW5B   VSS     VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u

XPC6     ROW6B   GCK     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPL6     ROW6B   LO2     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPH6     ROW6B   HI1     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNC6     ROW6B   GCK     ROW6S1  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNL6     ROW6S1  LO2     ROW6S2  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNH6     ROW6S2  HI1     VSS     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XPW6     WL6     ROW6B   VH      VWL  sg13_lv_pmos w=1.20u l=0.18u as=0.360p ad=0.360p ps=3.00u pd=3.00u
XNW6     WL6     ROW6B   VSS     VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u

XPC7     ROW7B   GCK     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPL7     ROW7B   LO3     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPH7     ROW7B   HI1     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNC7     ROW7B   GCK     ROW7S1  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNL7     ROW7S1  LO3     ROW7S2  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNH7     ROW7S2  HI1     VSS     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XPW7     WL7     ROW7B   VH      VWL  sg13_lv_pmos w=1.20u l=0.18u as=0.360p ad=0.360p ps=3.00u pd=3.00u
XNW7     WL7     ROW7B   VSS     VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u

XPC8     ROW8B   GCK     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPL8     ROW8B   LO0     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPH8     ROW8B   HI2     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNC8     ROW8B   GCK     ROW8S1  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNL8     ROW8S1  LO0     ROW8S2  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNH8     ROW8S2  HI2     VSS     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XPW8     WL8     ROW8B   VH      VWL  sg13_lv_pmos w=1.20u l=0.18u as=0.360p ad=0.360p ps=3.00u pd=3.00u
XNW8     WL8     ROW8B   VSS     VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u

XPC9     ROW9B   GCK     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPL9     ROW9B   LO1     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPH9     ROW9B   HI2     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNC9     ROW9B   GCK     ROW9S1  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNL9     ROW9S1  LO1     ROW9S2  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNH9     ROW9S2  HI2     VSS     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XPW9     WL9     ROW9B   VH      VWL  sg13_lv_pmos w=1.20u l=0.18u as=0.360p ad=0.360p ps=3.00u pd=3.00u
XNW9     WL9     ROW9B   VSS     VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u

XPC10    ROW10B  GCK     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPL10    ROW10B  LO2     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPH10    ROW10B  HI2     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNC10    ROW10B  GCK     ROW10S1 VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNL10    ROW10S1 LO2     ROW10S2 VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNH10    ROW10S2 HI2     VSS     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XPW10    WL10    ROW10B  VH      VWL  sg13_lv_pmos w=1.20u l=0.18u as=0.360p ad=0.360p ps=3.00u pd=3.00u
XNW10    WL10    ROW10B  VSS     VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u

XPC11    ROW11B  GCK     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPL11    ROW11B  LO3     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPH11    ROW11B  HI2     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNC11    ROW11B  GCK     ROW11S1 VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNL11    ROW11S1 LO3     ROW11S2 VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNH11    ROW11S2 HI2     VSS     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XPW11    WL11    ROW11B  VH      VWL  sg13_lv_pmos w=1.20u l=0.18u as=0.360p ad=0.360p ps=3.00u pd=3.00u
XNW11    WL11    ROW11B  VSS     VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u

XPC12    ROW12B  GCK     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPL12    ROW12B  LO0     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPH12    ROW12B  HI3     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNC12    ROW12B  GCK     ROW12S1 VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNL12    ROW12S1 LO0     ROW12S2 VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNH12    ROW12S2 HI3     VSS     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XPW12    WL12    ROW12B  VH      VWL  sg13_lv_pmos w=1.20u l=0.18u as=0.360p ad=0.360p ps=3.00u pd=3.00u
XNW12    WL12    ROW12B  VSS     VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u

XPC13    ROW13B  GCK     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPL13    ROW13B  LO1     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPH13    ROW13B  HI3     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNC13    ROW13B  GCK     ROW13S1 VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNL13    ROW13S1 LO1     ROW13S2 VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNH13    ROW13S2 HI3     VSS     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XPW13    WL13    ROW13B  VH      VWL  sg13_lv_pmos w=1.20u l=0.18u as=0.360p ad=0.360p ps=3.00u pd=3.00u
XNW13    WL13    ROW13B  VSS     VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u

XPC14    ROW14B  GCK     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPL14    ROW14B  LO2     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPH14    ROW14B  HI3     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNC14    ROW14B  GCK     ROW14S1 VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNL14    ROW14S1 LO2     ROW14S2 VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNH14    ROW14S2 HI3     VSS     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XPW14    WL14    ROW14B  VH      VWL  sg13_lv_pmos w=1.20u l=0.18u as=0.360p ad=0.360p ps=3.00u pd=3.00u
XNW14    WL14    ROW14B  VSS     VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u

XPC15    ROW15B  GCK     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPL15    ROW15B  LO3     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XPH15    ROW15B  HI3     VDD     VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.20u pd=1.20u
XNC15    ROW15B  GCK     ROW15S1 VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNL15    ROW15S1 LO3     ROW15S2 VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XNH15    ROW15S2 HI3     VSS     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XPW15    WL15    ROW15B  VH      VWL  sg13_lv_pmos w=1.20u l=0.18u as=0.360p ad=0.360p ps=3.00u pd=3.00u
XNW15    WL15    ROW15B  VSS     VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.240p ad=0.240p ps=2.20u pd=2.20u

.ends illum_row_decoder
