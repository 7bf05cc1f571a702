* ---------------------------------------------------------------------------
* illum_wwl_boost.spice    Write-wordline bootstrap of the driver rail
* ---------------------------------------------------------------------------
* VB feeds the 16 write-wordline drivers. It sits at VDD while the clock is
* low. In a write cycle one kick capacitor lifts it, and a detector on VB
* stops the kick once the rail passes its stop level. The kick is large
* enough for the write of 1 at 0.9 V, where the rail never reaches the stop
* level. A supply detector, sampled before the kick, gives the fast kick
* below about 1.0 V at slow_cold and a slope-limited kick above it, so the
* stop comes late by little. The stop is latched for the rest of the cycle
* and cleared when the kick ends. Where VDD already lies above the stop
* level the kick is withheld and the rail held at VDD. Below about 0.93 V
* at slow_cold a second, smaller capacitor kicks late in the main kick,
* unless the rail has already passed the stop level, because the cell
* needs about 1.49 V at 0.9 V in its worst mismatch samples.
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
* Where VDD already lies above the stop level, DO has fallen before the
* kick starts, and the kick is withheld. DO is sampled as the kick starts,
* and in that case XRA holds XPR on for the cycle, because a rail left
* floating gives the rising wordline its charge and sags about 0.1 V
* below VDD, too low for a write of 1 at 1.25 V. XRA outdrives XRS.
XWT  DO    D3    SD    VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XWU  DO    KN    SD    VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XWP  CW    SD    VDDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XWN  CW    SD    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XRA  RG    CW    VSS   VSS sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u

* ---------------------------------------------------------------------------
* Kick timing
* ---------------------------------------------------------------------------
* The kick waits for the clock buffer's dummy write wordline, which rises
* no sooner than a real one. D1 is a NAND with WE that trips near 60% of
* VDD, and a cycle without a write never kicks the rail. The chain to D3
* and K1B drives the 12 um kick switches, so its NMOS are wide: the kick
* starts about 1 ns after DWL passes 60% at slow_cold and 1.0 V, which
* leaves the slow kick time to write a 1 where it takes over.
XP1A D1    DWL   VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XP1B D1    WE    VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN1A D1    DWL   N1S   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN1B N1S   WE    VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

XP2  KN    D1    VDD   VDD sg13_lv_pmos w=1.20u l=0.25u as=0.360p ad=0.360p ps=3.0u pd=3.0u
XN2  KN    D1    VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

XP3  D3    KN    VDD   VDD sg13_lv_pmos w=1.20u l=0.13u as=0.360p ad=0.360p ps=3.0u pd=3.0u
XN3A D3    KN    N3S   VSS sg13_lv_nmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XN3B N3S   KN    VSS   VSS sg13_lv_nmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.6u pd=4.6u

* K1B also falls with CK, so the kick is withdrawn before the write
* wordline is released and the driver PMOS of the released row sees VB
* near VDD.
XP7A K1B   KN    VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XP7B K1B   CK    VDD   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XN7A K1B   KN    N7S   VSS sg13_lv_nmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XN7B N7S   CK    VSS   VSS sg13_lv_nmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.6u pd=4.6u

* ---------------------------------------------------------------------------
* Rail detector
* ---------------------------------------------------------------------------
* WB is low in the high phase of a write cycle. The divider settles on VB
* at VDD before the kick starts, so it does not chase the kick from zero.
XWPA WB    CK    VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XWPB WB    WE    VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XWNA WB    CK    WNS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XWNB WNS   WE    VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

* The detectors, comparators and stop logic sit on VDDD, which XHD connects
* only in the high phase of a write cycle, so their leakage in standby is
* that of XHD. The long channel cuts the PMOS off-current five-fold.
XHD  VDDD  WB    VDD   VDD sg13_lv_pmos w=2.00u l=0.25u as=0.600p ad=0.600p ps=4.6u pd=4.6u

* EN is high in a write cycle until the stop, or until K is near VDD
XEP1 EN1 WB VDDD VDD sg13_lv_pmos w=0.90u l=0.13u as=0.270p ad=0.270p ps=2.4u pd=2.4u
XEP2 EN2   STOP  EN1   VDD sg13_lv_pmos w=0.90u l=0.13u as=0.270p ad=0.270p ps=2.4u pd=2.4u
XEP3 EN    KH    EN2   VDD sg13_lv_pmos w=0.90u l=0.13u as=0.270p ad=0.270p ps=2.4u pd=2.4u
XEN1 EN    WB    VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XEN2 EN    STOP  VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XEN3 EN    KH    VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

* KL falls once K is within about 15% of VDD. KH then disables the
* detector, so that it does not drain VB for the rest of a cycle in which
* the rail stays below the stop level, and the kick runs on to VDD.
XKP KL K VDDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XKN  KL    K     VSS   VSS sg13_lv_nmos w=0.15u l=6.00u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XKQ KH KL VDDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XKM  KH    KL    VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
* KD falls once K passes about two thirds of VDD, late in the main kick,
* and starts the second kick. KE is its inverse.
XKR  KD    K     VDDD  VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XKS  KD    K     VSS   VSS sg13_lv_nmos w=0.15u l=0.50u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XKT  KE    KD    VDDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XKU  KE    KD    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* S1 is VB less an NMOS diode, divided down to S. The tail current is set
* by S across XDR, so the drop of XDRB is a fixed share of the comparator
* threshold. The diode is long, so its current density
* lies near its zero-temperature point and the levels follow the NMOS from
* corner to corner as the write does, with little change from -40 to 125 C.
XDH  DT    WB    VB    VB  sg13_lv_pmos w=0.60u l=0.25u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XDD  DT    DT    S1    VSS sg13_lv_nmos w=1.00u l=1.00u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XDRB S1    S     VSS rppd w=0.5u l=36u
XDR  S     SR    VSS rppd w=0.5u l=78u
XDE  SR    EN    VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XDZ  S     WB    VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

* The supply detector SA is VDD less a wide NMOS diode, in weak inversion,
* across XAR. It is fed from VDD in the high phase of a write cycle, so it
* takes nothing from the rail. Its comparator trips near 1.0 V at
* slow_cold and lower where the NMOS is faster or hotter.
XAI0 AE    WB    VDD   VDD sg13_lv_pmos w=0.30u l=0.25u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XAJ0 AE    WB    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XAD  VDDD  VDDD  SA    VSS sg13_lv_nmos w=8.00u l=0.50u as=2.400p ad=2.400p ps=16.6u pd=16.6u
XAR  SA    SAR   VSS rppd w=0.5u l=78u
XAE  SAR   AE    VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u

* The low-supply detector LS is VDD divided by rppd, so it trips at a
* fixed share of VDD against the NMOS threshold: 0.92 V at slow_cold on a
* static sweep and 0.93 to 0.94 V in a write, where it has about 3 ns to
* settle; 0.94 V static at ss_cold_fast_passives and lower at every other
* corner. It and its comparator hang from VDD through their own header, so
* their 33 uA do not load VDDD, and LS rests at VSS, so that its latching
* comparator starts from the low-supply side.
* XLH leaks about 56 nA at fast_hot in standby.
XLH  LT    LHB   VDD   VDD sg13_lv_pmos w=6.00u l=0.25u as=1.800p ad=1.800p ps=12.6u pd=12.6u
* Its header has its own buffer, so WB, which times the other detectors,
* sees only a small gate.
XLW1 WBI   WB    VDD   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XLW2 WBI   WB    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XLW3 LHB   WBI   VDD   VDD sg13_lv_pmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XLW4 LHB   WBI   VSS   VSS sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.6u pd=1.6u
XLT  LT    LS    VSS rppd w=0.5u l=63.5u
XLB  LS    VSS   VSS rppd w=0.5u l=56.5u

* Compensate the divider so that a fast rail edge reaches S at once
XDCB S1    S     cap_cmim w=3.7u l=3.7u

* ---------------------------------------------------------------------------
* Comparators
* ---------------------------------------------------------------------------
* Both trip near the NMOS threshold against a rhigh load, in weak
* inversion, so their threshold moves little with VDD or the resistor
* corner. The feedback device makes each snap once its output starts to
* fall. AO compares the supply and DO the rail.
XAP  VDDD  AO    VSS rhigh w=0.5u l=17u
XAN  AO    SA    AS    VSS sg13_lv_nmos w=2.00u l=0.25u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XAS  AS    AE    VSS   VSS sg13_lv_nmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XAF  AO    AX    AS    VSS sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XAI AX AO VDDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XAJ  AX    AO    VSS   VSS sg13_lv_nmos w=0.15u l=0.50u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* LO compares the supply with the low-supply level. Its load is rppd,
* whose spread over the corners is a fifth of rhigh's.
XLP  LT    LO    VSS rppd w=0.5u l=100u
XLN  LO    LS    LSS   VSS sg13_lv_nmos w=4.00u l=0.50u as=1.200p ad=1.200p ps=8.6u pd=8.6u
XLS  LSS   AE    VSS   VSS sg13_lv_nmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XLF  LO    LX    LSS   VSS sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XLI  LX    LO    LT    VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XLJ  LX    LO    VSS   VSS sg13_lv_nmos w=0.15u l=0.50u as=0.045p ad=0.045p ps=0.9u pd=0.9u

XDP VDDD DO VSS rhigh w=0.5u l=17u
XDN  DO    S     DS    VSS sg13_lv_nmos w=2.00u l=0.25u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XDS  DS    EN    VSS   VSS sg13_lv_nmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XDF  DO    DX    DS    VSS sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XSI DX DO VDDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XSJ  DX    DO    VSS   VSS sg13_lv_nmos w=0.15u l=0.50u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XSL DY DX VDDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XSM  DY    DX    VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XSF DOB DY VDDD VDD sg13_lv_pmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.6u pd=4.6u
XSG  DOB   DY    VSS   VSS sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u

* AX is sampled while the rail still sits at VDD and held from the kick
* start, so it picks the kick slope from the supply: the fast path below
* about 1.15 V at slow_cold, the current source alone above it.
XGT  AX    D3    FL    VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XGU  AX    KN    FL    VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XGP1 GN FL VDDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XGN1 GN    FL    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XGP FG GN VDDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u
XGN  FG    GN    VSS   VSS sg13_lv_nmos w=0.50u l=0.13u as=0.150p ad=0.150p ps=1.6u pd=1.6u

* LX is sampled when KD falls, late in the main kick, so the comparator
* has had the main kick to settle. LG is low when the supply lies below
* the low-supply level.
XHT  LX    KD    LL    VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XHU  LX    KE    LL    VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XHP1 LN    LL    VDDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XHN1 LN    LL    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XHP  LG    LN    VDDD  VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XHN  LG    LN    VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

* ---------------------------------------------------------------------------
* Stop latch
* ---------------------------------------------------------------------------
* STB is set high by KN between kicks and pulled low by DOB in a kick.
* XSK holds it low until KN clears it. STOP is its inverse.
XSP STB KN VDDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XSH STB STOP VDDD VDD sg13_lv_pmos w=0.15u l=0.50u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XSN  STB   DOB   SNS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XSK  STB   STOP  SNS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u
XSE  SNS   KN    VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XTP STOP STB VDDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.180p ad=0.180p ps=1.8u pd=1.8u
XTN  STOP  STB   VSS   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.090p ad=0.090p ps=1.2u pd=1.2u

* ---------------------------------------------------------------------------
* Kick driver
* ---------------------------------------------------------------------------
* XP4S and XP4 are off in standby. Below the supply detector's level K
* rises through XPF; above it through XKRS alone, at a fraction of the
* slope, so the stop comparator's delay adds little to the rail. The
* stop switches sit next to K, so that no stored charge follows the stop.
* K floats at the stop and holds the rail.
XP4S KS    D3    VDD   VDD sg13_lv_pmos w=12.0u l=0.25u as=3.600p ad=3.600p ps=24.6u pd=24.6u
XP4  KR    K1B   KS    VDD sg13_lv_pmos w=12.0u l=0.13u as=3.600p ad=3.600p ps=24.6u pd=24.6u
XPF  KJ    FG    KR    VDD sg13_lv_pmos w=8.00u l=0.13u as=2.400p ad=2.400p ps=16.6u pd=16.6u
* 24 um lets the slow kick reach the stop level in about 2 ns at 1.15 V
* and slow_cold, and keeps the rail at 1.32 V under 1.65 V.
XKRS KR    KJ    VSS rppd w=1.0u l=24u
XP4T KU    DOB   KJ    VDD sg13_lv_pmos w=8.00u l=0.13u as=2.400p ad=2.400p ps=16.6u pd=16.6u
XP4U K     STOP  KU    VDD sg13_lv_pmos w=8.00u l=0.13u as=2.400p ad=2.400p ps=16.6u pd=16.6u
XN4  K     K1B   VSS   VSS sg13_lv_nmos w=2.00u l=0.13u as=0.600p ad=0.600p ps=4.6u pd=4.6u

* Second kick, below the low-supply level only, late in the main kick:
* K2 rises from VDD once KD falls while K1B, LG, STOP and DOB are low, so
* a rail that has passed the stop level gets no second kick. K1B, on VDD,
* keeps the stack off in standby, where VDDD and its logic float. K2 is
* held at VSS between kicks and floats when it is not driven, so XC2 then
* loads VB only through its bottom plate's junctions. Five 6 um PMOS in
* series lift K2 within about 0.5 ns at 0.9 V and slow_cold.
XQ0  KQ0   K1B   VDD   VDD sg13_lv_pmos w=6.00u l=0.13u as=1.800p ad=1.800p ps=12.6u pd=12.6u
XQ1  KQ1   LG    KQ0   VDD sg13_lv_pmos w=6.00u l=0.13u as=1.800p ad=1.800p ps=12.6u pd=12.6u
XQ2  KQ2   KD    KQ1   VDD sg13_lv_pmos w=6.00u l=0.13u as=1.800p ad=1.800p ps=12.6u pd=12.6u
XQ3  KQ3   STOP  KQ2   VDD sg13_lv_pmos w=6.00u l=0.13u as=1.800p ad=1.800p ps=12.6u pd=12.6u
XQ4  K2    DOB   KQ3   VDD sg13_lv_pmos w=6.00u l=0.13u as=1.800p ad=1.800p ps=12.6u pd=12.6u
XQN  K2    K1B   VSS   VSS sg13_lv_nmos w=1.00u l=0.13u as=0.300p ad=0.300p ps=2.6u pd=2.6u

* ---------------------------------------------------------------------------
* Boost capacitor
* ---------------------------------------------------------------------------
* Against about 170 fF on VB (the selected wordline, the 16 drivers and
* their shifters, the wire and the n-well), a full kick lifts VB by about
* 0.6 x VDD: 1.44 V at 0.9 V and slow_cold, and 1.60 V where the slow
* kick takes over near 1.0 V, which is as high as the ceiling allows.
* XC2 adds about 0.07 V: 1.51 V at 0.9 V and slow_cold, and about 1.57 V
* where the low-supply detector ends it.
XC1  VB    K     cap_cmim w=16.5u l=16.5u
XC2  VB    K2    cap_cmim w=9.0u l=9.0u

.ends illum_wwl_boost
