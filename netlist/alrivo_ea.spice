* ==================================================================================================
* alrivo_ea.spice    Error amplifier with split-length load and Cc
* ==================================================================================================
.subckt alrivo_ea VIN VSS IB VREF FB VOUT GATE D1 TA TAIL SPLIT MODE

* --------------------------------------------------------------------------------------------------
* Tail
* --------------------------------------------------------------------------------------------------
* 7 x IB in two halves of 3.5 x IB, one under each input device: 11.6 uA active, 1.2 uA sleep.
* Deep weak inversion keeps VDS,sat near 90 mV (ss, -20 C). The halves alternate in the array.
XMBA   IB    IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2      ; reference, two units
XMBB   IB    IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT01  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT02  TA    IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT03  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT04  TA    IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT05  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT06  TA    IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT07  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT08  TA    IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT09  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT10  TA    IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT11  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT12  TA    IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT13  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT14  TA    IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2

* --------------------------------------------------------------------------------------------------
* Input pair
* --------------------------------------------------------------------------------------------------
* W/L = 2.7 keeps gm/ID at 5 to 10 in active and holds the tail node above 0.1 V at ss and -20 C,
* also with bcs passives, where the core current is 1.7 times that of the slow corner (W/L = 2
* gave 84 mV there). Gate area 54 um^2 each for offset.
XM1    D1    FB    TA    VSS  sg13_hv_nmos w=12u  l=4.5u
XM2    GATE  VREF  TAIL  VSS  sg13_hv_nmos w=12u  l=4.5u

* --------------------------------------------------------------------------------------------------
* Degeneration
* --------------------------------------------------------------------------------------------------
* The pair and M4B carry the same current, so the zero gms(M4B)/(eta Cc) sits near 2 x UGF and the
* Cc-M4B-GATE loop rings above it. RS between the two tail halves lowers the pair's gm, and with it
* the UGF, against that ring: by half in sleep, and by a quarter in active through MSW and RA.
XRS    TA    TAIL  VSS        rhigh        w=1u   l=110u           ; 150 kOhm, sleep
XMSW   TA    MODE  NSW   VSS  sg13_hv_nmos w=10u  l=1u             ; 1 kOhm at VGS = 1.4 V
XRA    NSW   TAIL  VSS        rhigh        w=1u   l=7.3u           ; 10 kOhm, active

* --------------------------------------------------------------------------------------------------
* Split-length mirror
* --------------------------------------------------------------------------------------------------
* L(top)/L(bottom) = 5, so eta is near 0.9 with the top halves in triode. The wide, short bottom
* halves sit near weak inversion, so gms(M4B) is near I/Ut. The top halves are 1.5 times wider
* than the bottom ones, which keeps M4B 0.1 V above its saturation voltage at the lowest pass VSG
* (ff, 85 C, 10 uA in active) with the active keep-alive of alrivo_assist in the mirror.
XM3T   S3    D1    VIN   VIN  sg13_hv_pmos w=120u l=2.5u ng=12
XM3B   D1    D1    S3    VIN  sg13_hv_pmos w=80u  l=0.5u ng=8
XM4T   SPLIT D1    VIN   VIN  sg13_hv_pmos w=120u l=2.5u ng=12
XM4B   GATE  D1    SPLIT VIN  sg13_hv_pmos w=80u  l=0.5u ng=8

* --------------------------------------------------------------------------------------------------
* Keep-alive and precharge
* --------------------------------------------------------------------------------------------------
* MK1 keeps IB/4 in the mirror while M1 is cut off, so that M4B still conducts and Cc keeps its
* grip on GATE during start-up and enable. MK2 takes the same current from GATE, so the pair
* stays balanced. MSP holds SPLIT near VIN while GATE is parked at VIN, so Cc is charged before
* the loop starts; it is off in regulation because GATE sits below SPLIT.
XMK1   D1    IB    VSS   VSS  sg13_hv_nmos w=10u  l=1u
XMK2   GATE  IB    VSS   VSS  sg13_hv_nmos w=10u  l=1u
XMSP   VIN   GATE  SPLIT VSS  sg13_hv_nmos w=2u   l=1u

* --------------------------------------------------------------------------------------------------
* Compensation
* --------------------------------------------------------------------------------------------------
* 7.5 pF. A larger Cc lets the split-node time constant Cc/gms(M4B) ring with the inner loop
* at light load. Bottom plate on VOUT, where its parasitic loads a driven node.
XCC1   SPLIT VOUT             cap_cmim     w=50u  l=50u
XCC2   SPLIT VOUT             cap_cmim     w=50u  l=50u

.ends alrivo_ea
