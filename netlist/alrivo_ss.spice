* ==================================================================================================
* alrivo_ss.spice    Soft start of the reference
* ==================================================================================================
.subckt alrivo_ss VSS VREF VREFI RST GATE VOUT IB

* --------------------------------------------------------------------------------------------------
* Reference filter
* --------------------------------------------------------------------------------------------------
* tau = 4.1 us typical, 5.6 us at wcs. VREFI reaches 2% of VREF about 4 tau after the bias
* starts, inside the 50 us start-up budget. The filter passes its own noise into the band, so C is
* large: kT/C is 14 uVrms on VREFI, against 29 uVrms with 5 pF, which broke the noise budget.
XRSS   VREF  VREFI VSS        rhigh        w=1u   l=150u           ; 0.2 MOhm
XCSS1  VREFI VSS              cap_cmim     w=82u  l=82u            ; 10 pF
XCSS2  VREFI VSS              cap_cmim     w=82u  l=82u

* --------------------------------------------------------------------------------------------------
* Reset
* --------------------------------------------------------------------------------------------------
* RST is the bias start-up latch node, high while the core is dead or EN is low. It empties the
* filter, so the loop restarts from a low reference after every enable and every cold start.
XMRST  VREFI RST   VSS   VSS  sg13_hv_nmos w=8u   l=1u             ; empties 20 pF in 1 us

* --------------------------------------------------------------------------------------------------
* Dropout detector
* --------------------------------------------------------------------------------------------------
* The core keeps running with VIN at 0.8 V, so RST misses a brown-out. In dropout the loop drives
* GATE to VSS. MGD then turns on against MRD and RD pulls VREFI down, so the loop does not
* hold GATE there when VIN returns. GATE stays above VOUT - VT in regulation at every load.
XMGD   RD    GATE  VOUT  VOUT sg13_hv_pmos w=2u   l=1u
XMRD   RD    IB    VSS   VSS  sg13_hv_nmos w=2u   l=4u             ; IB/80
XMRS2  VREFI RD    VSS   VSS  sg13_hv_nmos w=40u  l=1u             ; RD reaches only VOUT

* --------------------------------------------------------------------------------------------------
* Wire load estimates
* --------------------------------------------------------------------------------------------------
CWRI   VREFI VSS  20f
CWRD   RD    VSS  10f
.ends alrivo_ss
