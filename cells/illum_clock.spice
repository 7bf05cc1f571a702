* ---------------------------------------------------------------------------
* illum_clock.spice        Clock buffer, precharge pulse and access timing
* ---------------------------------------------------------------------------
* Every net that moves on the rising clock edge is pulled by the device that
* is off in standby (CLK low), so those devices are long PMOS or stacked
* NMOS, and the falling edges are left fast.
* Junctions are as = ad = W x 0.3 um and ps = pd = 2 x (W + 0.3 um).

.subckt illum_clock CLK RE WE CK ACK PRE_N SEN KEEP_N LAT LAT_N WEN DWL VDD VSS

* ---------------------------------------------------------------------------
* Clock input and CK
* ---------------------------------------------------------------------------
XP1  CLKB  CLK   VDD   VDD sg13_lv_pmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XN1A CLKB  CLK   N1S   VSS sg13_lv_nmos w=1.20u l=0.13u as=0.360p ad=0.360p ps=3.0u pd=3.0u
XN1B N1S   CLK   VSS   VSS sg13_lv_nmos w=1.20u l=0.13u as=0.360p ad=0.360p ps=3.0u pd=3.0u

* CK times the write wordlines, the dummy wordline and the kick detector.
XP2A CK    CLKB  P2S   VDD sg13_lv_pmos w=1.50u l=0.18u as=0.450p ad=0.450p ps=3.6u pd=3.6u
XP2B P2S   CLKB  VDD   VDD sg13_lv_pmos w=1.50u l=0.18u as=0.450p ad=0.450p ps=3.6u pd=3.6u
XN2  CK    CLKB  VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

* SEN opens the 16 sense footers for the whole high phase, so SO is settled
* before the latch opens. SO holds its level for the few stages between the
* falling edge and the latch closing.
XP3A SEN   CLKB  P3S   VDD sg13_lv_pmos w=1.50u l=0.18u as=0.450p ad=0.450p ps=3.6u pd=3.6u
XP3B P3S   CLKB  VDD   VDD sg13_lv_pmos w=1.50u l=0.18u as=0.450p ad=0.450p ps=3.6u pd=3.6u
XN3  SEN   CLKB  VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u


* ---------------------------------------------------------------------------
* Write window
* ---------------------------------------------------------------------------
* WIN = CK or dummy line not yet low, taken from CLKB one stage earlier.
* The window outlasts the clock until the dummy write wordline is below
* 10% of VDD, so WBL never leaves its written level under a live wordline.
XP4A WIN   CLKB  VDD   VDD sg13_lv_pmos w=0.80u l=0.35u as=0.240p ad=0.240p ps=2.2u pd=2.2u
XP4B WIN   DLO   VDD   VDD sg13_lv_pmos w=0.80u l=0.35u as=0.240p ad=0.240p ps=2.2u pd=2.2u
XN4A WIN   CLKB  N4S   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN4B N4S   DLO   VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

* WEN = WIN and WE, the enable of the 16 write drivers. WIN drives two
* series NMOS, so the stack stays two deep in standby when WE is high.
XP5A WENB  WE    VDD   VDD sg13_lv_pmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XP5B WENB  WIN   VDD   VDD sg13_lv_pmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XN5A WENB  WIN   N5S   VSS sg13_lv_nmos w=1.50u l=0.13u as=0.450p ad=0.450p ps=3.6u pd=3.6u
XN5B N5S   WIN   N5T   VSS sg13_lv_nmos w=1.50u l=0.13u as=0.450p ad=0.450p ps=3.6u pd=3.6u
XN5C N5T   WE    VSS   VSS sg13_lv_nmos w=1.50u l=0.13u as=0.450p ad=0.450p ps=3.6u pd=3.6u

XP6A WEN   WENB  P6S   VDD sg13_lv_pmos w=4.00u l=0.18u as=1.200p ad=1.200p ps=8.6u pd=8.6u
XP6B P6S   WENB  VDD   VDD sg13_lv_pmos w=4.00u l=0.18u as=1.200p ad=1.200p ps=8.6u pd=8.6u
XN6  WEN   WENB  VSS   VSS sg13_lv_nmos w=1.50u l=0.13u as=0.450p ad=0.450p ps=3.6u pd=3.6u

* ---------------------------------------------------------------------------
* Replica write driver
* ---------------------------------------------------------------------------
* Copies the path from WIN to WBL in every cycle, write or not: the same
* gates, the load of WEN and a write bitline's load, all at half scale,
* which keeps each stage's delay and halves its leakage. A write of 0
* reaches WBL two gates after WEN, so the copy passes two inverters before
* its output stack. Its output ends the precharge pulse, so a write edge
* never reaches a released read bitline.
XP7A RENB  VDD   VDD   VDD sg13_lv_pmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.6u pd=1.6u
XP7B RENB  WIN   VDD   VDD sg13_lv_pmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.6u pd=1.6u
XN7A RENB  WIN   N7S   VSS sg13_lv_nmos w=0.75u l=0.13u as=0.225p ad=0.225p ps=2.1u pd=2.1u
XN7B N7S   WIN   N7T   VSS sg13_lv_nmos w=0.75u l=0.13u as=0.225p ad=0.225p ps=2.1u pd=2.1u
XN7C N7T   VDD   VSS   VSS sg13_lv_nmos w=0.75u l=0.13u as=0.225p ad=0.225p ps=2.1u pd=2.1u

XP8A REN   RENB  P8S   VDD sg13_lv_pmos w=2.00u l=0.18u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XP8B P8S   RENB  VDD   VDD sg13_lv_pmos w=2.00u l=0.18u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XN8  REN   RENB  VSS   VSS sg13_lv_nmos w=0.75u l=0.13u as=0.225p ad=0.225p ps=2.1u pd=2.1u

* half of WEN's load: 16 enable gates of the drivers and the wire
XL1  VSS   REN   VSS   VSS sg13_lv_nmos w=14.4u l=0.13u as=4.320p ad=4.320p ps=29.4u pd=29.4u
XL2  VDD   REN   VDD   VDD sg13_lv_pmos w=4.80u l=0.13u as=1.440p ad=1.440p ps=10.2u pd=10.2u
XCW1 REN   VSS   cparasitic c=12.4f

* driver copy with DIN high, two inverters longer
XP9A RX1   REN   VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XP9B RX1   VDD   VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN9A RX1   REN   N9S   VSS sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.6u pd=1.6u
XN9B N9S   REN   N9T   VSS sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.6u pd=1.6u
XN9C N9T   VDD   VSS   VSS sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.6u pd=1.6u

XP9C RX2   RX1   P9S   VDD sg13_lv_pmos w=0.60u l=0.18u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XP9D P9S   RX1   VDD   VDD sg13_lv_pmos w=0.60u l=0.18u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN9D RX2   RX1   VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

XP9E RX    RX2   VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN9E RX    RX2   N9U   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN9F N9U   RX2   VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

XP10 RBLW  RX    P10S  VDD sg13_lv_pmos w=1.00u l=0.25u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XP11 P10S  RX    VDD   VDD sg13_lv_pmos w=1.00u l=0.25u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XN10 RBLW  RX    VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

* half of WBL's load: 16 access junctions and the wire
XL3  RBLW  VSS   RBLW  VSS sg13_lv_nmos w=0.30u l=0.13u as=0 ad=1.440p ps=0 pd=19.2u
XCW2 RBLW  VSS   cparasitic c=5.75f

* WRD rises once the replica bitline is past half of VDD
XP12 WRDB  RBLW  VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN12 WRDB  RBLW  VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

XP13A WRD  WRDB  P13S  VDD sg13_lv_pmos w=1.00u l=0.18u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XP13B P13S WRDB  VDD   VDD sg13_lv_pmos w=1.00u l=0.18u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XN13 WRD   WRDB  VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

* ---------------------------------------------------------------------------
* Precharge pulse
* ---------------------------------------------------------------------------
* PRE_N is low from the rising clock edge until WRD, and high while the
* clock is low. PC = NOR(CLKB, WRD) starts the pulse one stage after CLKB.
* CLKB drives two of its series PMOS, so two are off in standby.
XP14A P14S CLKB  VDD   VDD sg13_lv_pmos w=2.00u l=0.18u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XP14B P14T CLKB  P14S  VDD sg13_lv_pmos w=2.00u l=0.18u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XP14C PC   WRD   P14T  VDD sg13_lv_pmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XN14A PC   CLKB  VSS   VSS sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XN14B PC   WRD   VSS   VSS sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u

* 16 precharge stacks and the wire, about 90 fF
XP16 PRE_N PC    VDD   VDD sg13_lv_pmos w=5.00u l=0.13u as=1.500p ad=1.500p ps=10.6u pd=10.6u
XN16A PRE_N PC   N16S  VSS sg13_lv_nmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XN16B N16S PC    VSS   VSS sg13_lv_nmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.6u pd=4.6u

* ---------------------------------------------------------------------------
* Access clock
* ---------------------------------------------------------------------------
* ACK = CK and WRD and PRE_N: the wordlines and the latch wait for the end
* of the precharge pulse. WRD is still low when CK rises, so ACK cannot
* pass the PRE_N that is still high at the start of the pulse.
XP17A ACKB CK    VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XP17B ACKB WRD   VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XP17C ACKB PRE_N VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN17A ACKB CK    N17S VSS sg13_lv_nmos w=0.90u l=0.13u as=0.270p ad=0.270p ps=2.4u pd=2.4u
XN17B N17S WRD   N17T  VSS sg13_lv_nmos w=0.90u l=0.13u as=0.270p ad=0.270p ps=2.4u pd=2.4u
XN17C N17T PRE_N VSS   VSS sg13_lv_nmos w=0.90u l=0.13u as=0.270p ad=0.270p ps=2.4u pd=2.4u

XP18A ACK  ACKB  P18S  VDD sg13_lv_pmos w=2.00u l=0.18u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XP18B P18S ACKB  VDD   VDD sg13_lv_pmos w=2.00u l=0.18u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XN18 ACK   ACKB  VSS   VSS sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u

* ---------------------------------------------------------------------------
* Latch, keeper and sense enables
* ---------------------------------------------------------------------------
* LAT = ACK and RE, so the latch passes SO only after the pulse, and holds
* DOUT through a cycle without a read. ACK drives two of the series NMOS,
* so two are off in standby.
XP19A LAT_N ACK  VDD   VDD sg13_lv_pmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XP19B LAT_N RE   VDD   VDD sg13_lv_pmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XN19A LAT_N ACK  N19S  VSS sg13_lv_nmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XN19B N19S ACK   N19T  VSS sg13_lv_nmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XN19C N19T RE    VSS   VSS sg13_lv_nmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.6u pd=4.6u

* 16 latch pass gates and the wire, about 50 fF
XP20A LAT  LAT_N P20S  VDD sg13_lv_pmos w=3.00u l=0.18u as=0.900p ad=0.900p ps=6.6u pd=6.6u
XP20B P20S LAT_N VDD   VDD sg13_lv_pmos w=3.00u l=0.18u as=0.900p ad=0.900p ps=6.6u pd=6.6u
XN20 LAT   LAT_N VSS   VSS sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u

* KEEP_N is low while ACK is high, so the keepers are off while idle.
XP21 KEEP_N ACK  VDD   VDD sg13_lv_pmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XN21A KEEP_N ACK N21S  VSS sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XN21B N21S ACK   VSS   VSS sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u

* ---------------------------------------------------------------------------
* Dummy write wordline
* ---------------------------------------------------------------------------
* Replica of the write decoder's NAND3 and wordline inverter on CK and WE,
* so it fires only in a write cycle, as the write wordlines do. CK drives
* two of the NMOS stack to keep its standby leakage low, and the rising
* edge, which times the release, has one PMOS on as in the decoder. The
* inverter's NMOS is kept weak so the dummy line falls no sooner than the
* far end of a real write wordline.
XP24A DN   CK    VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XP24B DN   WE    VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XP24C DN   VDD   VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN24A DN   CK    N24S  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN24B N24S CK    N24T  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN24C N24T WE    VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

XP25 DWL   DN    VDD   VDD sg13_lv_pmos w=0.50u l=0.50u as=0.150p ad=0.150p ps=1.6u pd=1.6u
XN25 DWL   DN    VSS   VSS sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.6u pd=1.6u

* line load, 32 access gates and the wire
XL4  VSS   DWL   VSS   VSS sg13_lv_nmos w=4.80u l=0.13u as=1.440p ad=1.440p ps=10.2u pd=10.2u
XL5  VSS   DWL   VSS   VSS sg13_lv_nmos w=4.80u l=0.13u as=1.440p ad=1.440p ps=10.2u pd=10.2u
XCW3 DWL   VSS   cparasitic c=24.8f

* ---------------------------------------------------------------------------
* Dummy line detector
* ---------------------------------------------------------------------------
* Low trip, because the NMOS stack is far stronger than the long PMOS. The
* trip is still near the NMOS threshold, so two more stages delay DLO until
* the line is below 10% of VDD.
XP26 DLT   DWL   VDD   VDD sg13_lv_pmos w=0.15u l=0.50u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XN26A DLT  DWL   N26S  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN26B N26S DWL   VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

XP27 DLD   DLT   VDD   VDD sg13_lv_pmos w=0.30u l=0.35u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN27 DLD   DLT   VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

XP28 DLO   DLD   VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN28A DLO  DLD   N28S  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XN28B N28S DLD   VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

.ends illum_clock
