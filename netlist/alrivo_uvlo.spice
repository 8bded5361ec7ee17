* ==================================================================================================
* alrivo_uvlo.spice    Under-voltage lockout and reference detector
* ==================================================================================================
.subckt alrivo_uvlo VIN VSS VBN VREF VREFS VREFI GATE VOUT RST LIM

* --------------------------------------------------------------------------------------------------
* Threshold
* --------------------------------------------------------------------------------------------------
* MPT conducts once VIN > VREF - VGS(MNF) + VSG(MPT). Both thresholds fall with temperature and
* move together with the process, so the trip follows VREF: about 1.3 V rising and 1.2 V falling
* at every corner. MNF is wide, in weak inversion, and MPT long and narrow. MPF offers twice the
* follower's current, so MNF's drain stays near VIN down to the trip. The sinks copy the core
* current through VBN, one twentieth each (8 nA at tt), the same in both modes. MPB biases the
* PMOS copies from VBN alone, so they carry current whether VREF is present or not.
XMPB   NPB   NPB   VIN   VIN  sg13_hv_pmos w=8u   l=1u
XMSB   NPB   VBN   VSS   VSS  sg13_hv_nmos w=1u   l=8u
XMPF   NFD   NPB   VIN   VIN  sg13_hv_pmos w=16u  l=1u
XMNF   NFD   VREF  NF    VSS  sg13_hv_nmos w=10u  l=0.5u
XMS1   NF    VBN   VSS   VSS  sg13_hv_nmos w=1u   l=8u
XMPT   OUT   NF    VIN   VIN  sg13_hv_pmos w=0.5u l=10u
XMS2   OUT   VBN   VSS   VSS  sg13_hv_nmos w=1u   l=8u

* --------------------------------------------------------------------------------------------------
* Hysteresis
* --------------------------------------------------------------------------------------------------
* Three more sinks while UV is high raise the rising trip by about 0.1 V.
XMSH   OUT   UVH   NHY   VSS  sg13_hv_nmos w=1u   l=1u             ; switch on top, so NHY never floats
XMS2B  NHY   VBN   VSS   VSS  sg13_hv_nmos w=3u   l=8u
XI1P   UVX   OUT   VIN   VIN  sg13_hv_pmos w=1u   l=0.5u
XI1N   UVX   OUT   VSS   VSS  sg13_hv_nmos w=1u   l=1u

* --------------------------------------------------------------------------------------------------
* Release delay
* --------------------------------------------------------------------------------------------------
* DLY falls at once when VIN drops or EN goes low (RST), and rises only on a copy of the MPB
* current, so it stays low at every power-up until the core runs. The drain of XDP couples about
* half of a fast VIN ramp into DLY, and XDK takes that charge away while MPB carries nothing. After a
* deep dip it rests near VIN plus a junction drop, and the inverter below, skewed towards VIN,
* still reads it as low when VIN returns.
XDP    DLY   NPB   NDP   VIN  sg13_hv_pmos w=40u  l=0.5u ng=4      ; 80 times MPT's current
XDS    NDP   UVX   VIN   VIN  sg13_hv_pmos w=1u   l=0.5u
XDN    DLY   UVX   VSS   VSS  sg13_hv_nmos w=2u   l=1u
XDR    DLY   RST   VSS   VSS  sg13_hv_nmos w=1u   l=1u
XDK    DLY   VBN   VSS   VSS  sg13_hv_nmos w=0.3u l=10u            ; 1 nA, empties what VIN couples into DLY
XCD    DLY   VSS              cap_cmim     w=5u   l=5u             ; 37 fF
XI2P   UVH   DLY   VIN   VIN  sg13_hv_pmos w=4u   l=0.5u
XI2N   UVH   DLY   VSS   VSS  sg13_hv_nmos w=0.3u l=4u

* --------------------------------------------------------------------------------------------------
* Reference detector
* --------------------------------------------------------------------------------------------------
* RL is high while VREFI is below about 0.5 V, where the input pair cannot hold GATE, and so also
* while VREF is held at 0 V. While the current limit acts (LIM), its clamp may take VREFI lower,
* and MRL keeps RL low, so that an overload never parks GATE.
XMP3   RL    NPB   VIN   VIN  sg13_hv_pmos w=2u   l=1u
XMNV   RL    VREFI VSS   VSS  sg13_hv_nmos w=4u   l=2u
XMRL   RL    LIM   VSS   VSS  sg13_hv_nmos w=1u   l=1u

* --------------------------------------------------------------------------------------------------
* Park and reset
* --------------------------------------------------------------------------------------------------
* PARKB = NOR(UVH, RL) parks GATE at VIN. While UV is high, MVS opens the path from VREF, so the
* pin carries no current, and MRV empties the soft-start capacitor.
XNRP1  NRA   UVH   VIN   VIN  sg13_hv_pmos w=2u   l=0.5u
XNRP2  PARKB RL    NRA   VIN  sg13_hv_pmos w=2u   l=0.5u
XNRN1  PARKB UVH   VSS   VSS  sg13_hv_nmos w=1u   l=1u
XNRN2  PARKB RL    VSS   VSS  sg13_hv_nmos w=1u   l=1u
XMPK   GATE  PARKB VIN   VIN  sg13_hv_pmos w=40u  l=0.5u ng=4      ; holds GATE within 10 mV of VIN against the boost
XMVS   VREFS UVH   VREF  VREF sg13_hv_pmos w=10u  l=0.5u           ; own well on VREF, 7 kOhm at slow
XMRV   VREFI UVH   VSS   VSS  sg13_hv_nmos w=40u  l=1u             ; empties 20 pF in 0.2 us

* --------------------------------------------------------------------------------------------------
* Output discharge
* --------------------------------------------------------------------------------------------------
* MDIS holds VOUT at VSS while GATE is parked, against the charge that Cc brings when the mirror
* starts. It lets go about 2 us after the park, through the weak XPKN and CPK, so that VOUT
* cannot be pulled below VSS by SPLIT while the input pair is still waking.
XPKP   PARK  PARKB VIN   VIN  sg13_hv_pmos w=1u   l=0.5u
XPKN   PARK  PARKB VSS   VSS  sg13_hv_nmos w=0.3u l=10u
XCPK   PARK  VSS              cap_cmim     w=12u  l=12u            ; 0.22 pF
XMDIS  VOUT  PARK  VSS   VSS  sg13_hv_nmos w=100u l=1u ng=10

* --------------------------------------------------------------------------------------------------
* Wire load estimates
* --------------------------------------------------------------------------------------------------
CWNF   NF    VSS  10f
CWOUT  OUT   VSS  10f
CWRL   RL    VSS  10f
CWPB   PARKB VSS  20f
.ends alrivo_uvlo
