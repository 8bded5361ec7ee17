* ==================================================================================================
* alrivo_ea.spice    Error amplifier with split-length load and Cc
* ==================================================================================================
.subckt alrivo_ea VIN VSS IB VREF FB VOUT GATE D1 TAIL SPLIT

* --------------------------------------------------------------------------------------------------
* Tail
* --------------------------------------------------------------------------------------------------
* 7.5 x IB: 12 uA active, 1.2 uA sleep. The static tail alone holds the load-step undershoot at
* the slow corner. Deep weak inversion keeps VDS,sat near 90 mV (ss, -20 C).
XMBA   IB    IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2      ; reference, two units
XMBB   IB    IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT01  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT02  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT03  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT04  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT05  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT06  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT07  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT08  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT09  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT10  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT11  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT12  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT13  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT14  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2
XMT15  TAIL  IB    VSS   VSS  sg13_hv_nmos w=20u  l=1u ng=2

* --------------------------------------------------------------------------------------------------
* Input pair
* --------------------------------------------------------------------------------------------------
* W/L = 2 keeps gm/ID at 5 to 10 in active and out of deep weak inversion in sleep, so that
* gms(M4B) stays above 2.7 beta gm1 in both modes. Gate area 40.5 um^2 each for offset.
XM1    D1    FB    TAIL  VSS  sg13_hv_nmos w=9u   l=4.5u
XM2    GATE  VREF  TAIL  VSS  sg13_hv_nmos w=9u   l=4.5u

* --------------------------------------------------------------------------------------------------
* Split-length mirror
* --------------------------------------------------------------------------------------------------
* L(top)/L(bottom) = 5 at equal width, so eta is near 0.83. The wide, short bottom halves sit near
* weak inversion, so gms(M4B) is near I/Ut. The top halves run in triode with W/L = 32, which
* leaves M4B 0.1 V above its saturation voltage at the lowest pass VSG (ff, 85 C, no load).
XM3T   S3    D1    VIN   VIN  sg13_hv_pmos w=80u  l=2.5u ng=8
XM3B   D1    D1    S3    VIN  sg13_hv_pmos w=80u  l=0.5u ng=8
XM4T   SPLIT D1    VIN   VIN  sg13_hv_pmos w=80u  l=2.5u ng=8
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
