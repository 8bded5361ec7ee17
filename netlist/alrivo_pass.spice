* ==================================================================================================
* alrivo_pass.spice    Segmented hv PMOS pass device with EN pull-up
* ==================================================================================================
.subckt alrivo_pass VIN GATE VOUT EN NS

* --------------------------------------------------------------------------------------------------
* Pass segments
* --------------------------------------------------------------------------------------------------
* 20 x 100 um carry 5 mA at VSD = 0.4 V (ss, -20 C, VIN 1.6 V). L = 0.5 um because GATE can
* reach VSS with VIN at 3.3 V.
XP01   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
XP02   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
XP03   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
XP04   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
XP05   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
XP06   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
XP07   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
XP08   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
XP09   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
XP10   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
XP11   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
XP12   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
XP13   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
XP14   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
XP15   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
XP16   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
XP17   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
XP18   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
XP19   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10
XP20   VOUT  GATE  VIN  VIN  sg13_hv_pmos w=100u l=0.5u ng=10

* --------------------------------------------------------------------------------------------------
* Current sense
* --------------------------------------------------------------------------------------------------
* One finger of a segment, placed among the segments, so the sense ratio is 200. Its drain is the
* input of alrivo_ilim.
XPS    NS    GATE  VIN  VIN  sg13_hv_pmos w=10u  l=0.5u

* --------------------------------------------------------------------------------------------------
* Disable
* --------------------------------------------------------------------------------------------------
XPEN   GATE  EN    VIN  VIN  sg13_hv_pmos w=2u   l=0.5u            ; EN low holds GATE at VIN

* --------------------------------------------------------------------------------------------------
* Wire load estimates
* --------------------------------------------------------------------------------------------------
CWGP   GATE  VIN  200f
CWOP   VOUT  VIN  200f
.ends alrivo_pass
