* ==================================================================================================
* alrivo_bias.spice    Beta-multiplier bias, start-up and mode mirror
* ==================================================================================================
.subckt alrivo_bias VIN VSS EN MODE IB IBL X VBN

* --------------------------------------------------------------------------------------------------
* Core
* --------------------------------------------------------------------------------------------------
* I = n Ut ln(8) / R in weak inversion. The core current is the same in both modes.
XMP1   VBP  VBP  VIN  VIN  sg13_hv_pmos w=4u   l=4u            ; diode, long for mirror accuracy
XMP2   VBN  VBP  VIN  VIN  sg13_hv_pmos w=4u   l=4u
XMN1   VBN  VBN  VSS  VSS  sg13_hv_nmos w=10u  l=2u            ; unit, weak inversion at 0.16 uA
XMN2A  VBP  VBN  NRS  VSS  sg13_hv_nmos w=10u  l=2u            ; K = 8 units
XMN2B  VBP  VBN  NRS  VSS  sg13_hv_nmos w=10u  l=2u
XMN2C  VBP  VBN  NRS  VSS  sg13_hv_nmos w=10u  l=2u
XMN2D  VBP  VBN  NRS  VSS  sg13_hv_nmos w=10u  l=2u
XMN2E  VBP  VBN  NRS  VSS  sg13_hv_nmos w=10u  l=2u
XMN2F  VBP  VBN  NRS  VSS  sg13_hv_nmos w=10u  l=2u
XMN2G  VBP  VBN  NRS  VSS  sg13_hv_nmos w=10u  l=2u
XMN2H  VBP  VBN  NRS  VSS  sg13_hv_nmos w=10u  l=2u
XR1A   NRS  NR1  VSS       rhigh        w=1u   l=80u           ; 3 x 113 kOhm sets 0.16 uA
XR1B   NR1  NR2  VSS       rhigh        w=1u   l=80u
XR1C   NR2  VSS  VSS       rhigh        w=1u   l=80u

* --------------------------------------------------------------------------------------------------
* Start-up latch
* --------------------------------------------------------------------------------------------------
* With the core dead, G is low and X high, so MST pulls VBP down. Once the core runs, MNX pulls X
* low and MPG pulls G to VIN, which turns MSU off, so no current flows in the latch.
XMSU   X    G    VIN  VIN  sg13_hv_pmos w=0.5u l=5u            ; weak, loses to MNX at every corner
XMNX   X    VBN  VSS  VSS  sg13_hv_nmos w=10u  l=2u ng=1       ; core copy x1
XMNX2  X    VBN  VSS  VSS  sg13_hv_nmos w=10u  l=2u
XMNX3  X    VBN  VSS  VSS  sg13_hv_nmos w=10u  l=2u
XMNX4  X    VBN  VSS  VSS  sg13_hv_nmos w=10u  l=2u
XMPG   G    VBP  VIN  VIN  sg13_hv_pmos w=4u   l=4u            ; core copy, releases the latch
XMNG   G    X    VSS  VSS  sg13_hv_nmos w=1u   l=1u
XCG    G    VSS            cap_cmim     w=7u   l=7u            ; holds G low during the VIN ramp
XMST   VBP  X    NST  VSS  sg13_hv_nmos w=0.5u l=4u            ; gentle kick, no IB burst
XMSTE  NST  EN   VSS  VSS  sg13_hv_nmos w=2u   l=1u            ; EN low disables the kick

* --------------------------------------------------------------------------------------------------
* Enable
* --------------------------------------------------------------------------------------------------
XMPEN  VBP  EN   VIN  VIN  sg13_hv_pmos w=1u   l=0.5u          ; EN low holds the core off
XMPEX  X    EN   VIN  VIN  sg13_hv_pmos w=1u   l=0.5u          ; EN low re-arms the latch

* --------------------------------------------------------------------------------------------------
* Output mirror
* --------------------------------------------------------------------------------------------------
* IB is one core copy in sleep and ten in active. MODE switches nine copies through MSM.
XMO0   IB   VBP  VIN  VIN  sg13_hv_pmos w=4u   l=4u
XMO1   IBX  VBP  VIN  VIN  sg13_hv_pmos w=4u   l=4u
XMO2   IBX  VBP  VIN  VIN  sg13_hv_pmos w=4u   l=4u
XMO3   IBX  VBP  VIN  VIN  sg13_hv_pmos w=4u   l=4u
XMO4   IBX  VBP  VIN  VIN  sg13_hv_pmos w=4u   l=4u
XMO5   IBX  VBP  VIN  VIN  sg13_hv_pmos w=4u   l=4u
XMO6   IBX  VBP  VIN  VIN  sg13_hv_pmos w=4u   l=4u
XMO7   IBX  VBP  VIN  VIN  sg13_hv_pmos w=4u   l=4u
XMO8   IBX  VBP  VIN  VIN  sg13_hv_pmos w=4u   l=4u
XMO9   IBX  VBP  VIN  VIN  sg13_hv_pmos w=4u   l=4u
XMSM   IBX  MODE IB   VSS  sg13_hv_nmos w=2u   l=1u            ; L >= 0.6 um for VGS to 3.3 V

* --------------------------------------------------------------------------------------------------
* Bleeder
* --------------------------------------------------------------------------------------------------
* 10 uA from VOUT in active mode keeps the pass device out of deep weak inversion at no load.
* MSL switches the source, so the drain of MBL stays on VOUT in sleep. Switched at the drain, the
* 1 pF of MBL's drain took its charge from VOUT at every change to active (36 mV at 10 uA, fast).
* The diode MBD stops the bleeder below about 0.6 V, so that it does not pull down the charge
* that VIN couples into VOUT before the loop starts, which made the start-up fall by 20 mV.
XMBD   IBL  IBL  NBD  VSS  sg13_hv_nmos w=20u  l=1u ng=2      ; MBL keeps 0.45 V at slow
XMBL   NBD  VBN  NBL  VSS  sg13_hv_nmos w=625u l=2u ng=64     ; 62.5 core copies
XMSL   NBL  MODE VSS  VSS  sg13_hv_nmos w=40u  l=1u            ; 0.25 kOhm, 7 % off the copy

* --------------------------------------------------------------------------------------------------
* Wire load estimates
* --------------------------------------------------------------------------------------------------
CWBP   VBP  VSS  20f
CWBN   VBN  VSS  30f
CWIB   IB   VSS  50f
.ends alrivo_bias
