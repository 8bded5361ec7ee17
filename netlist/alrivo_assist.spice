* ==================================================================================================
* alrivo_assist.spice    Tail boost, VIN slew detector and keep-alive
* ==================================================================================================
* Kept apart from alrivo_ea so that the drawn core holds only the amplifier and Cc. The boost and
* the slew detector act only off balance or while VIN moves, so their wiring is not matched.
.subckt alrivo_assist VIN VSS IB D1 TA TAIL SPLIT VOUT GATE MODE

* --------------------------------------------------------------------------------------------------
* Dynamic tail boost
* --------------------------------------------------------------------------------------------------
* MC copies 1/20 of the M1 current against MR. X stays near VIN in regulation, so MY and the
* boost are off. Once M1 falls below about half of its balance current, X drops and MBST adds
* tail current until M1 recovers to that level. MBSL limits the boost to 10 x IB. MDL and MBSL
* block the boost while IB is off, where X floats low and MY would otherwise conduct. The boost
* goes equally into both tail halves, because into TAIL alone it would flow through RS out of
* the M1 side and hold itself on.
XMCT   SC    D1    VIN   VIN  sg13_hv_pmos w=6u   l=2.5u          ; 1/20 of M3, top and bottom
XMCB   X     D1    SC    VIN  sg13_hv_pmos w=4u   l=0.5u
XMR    X     IB    VSS   VSS  sg13_hv_nmos w=3.75u l=1u            ; IB/10.7, 1.3% of the tail
XMY    Y     X     VIN   VIN  sg13_hv_pmos w=0.5u l=2u
XMD    Y     Y     ND    VSS  sg13_hv_nmos w=4u   l=1u
XMDL   ND    IB    VSS   VSS  sg13_hv_nmos w=40u  l=1u ng=4        ; MD current at most IB, none while IB is off
XMBSA  TA    Y     NBS   VSS  sg13_hv_nmos w=120u l=1u ng=12        ; 60 x MD, half into each tail half
XMBSB  TAIL  Y     NBS   VSS  sg13_hv_nmos w=120u l=1u ng=12
XMBSL  NBS   IB    VSS   VSS  sg13_hv_nmos w=400u l=1u ng=40        ; caps the boost at 10 x IB
XMNL   NBS   VSS   VSS   VSS  sg13_hv_nmos w=1u   l=1u             ; keep NBS and ND defined while IB is off
XMNL2  ND    VSS   VSS   VSS  sg13_hv_nmos w=1u   l=1u
XMYD   Y     IB    VSS   VSS  sg13_hv_nmos w=10u  l=1u             ; IB/4 drains Y once the boost ends

* --------------------------------------------------------------------------------------------------
* VIN slew detector
* --------------------------------------------------------------------------------------------------
* A rising VIN drags SPLIT with it, and Cc then needs Cc dVIN/dt (2 uA at 0.25 V/us). Taken from
* the mirror, that current unbalances the pair by up to 100 mV at FB in sleep, and VOUT overshoots
* on every VIN ramp. CRS senses dVIN/dt. MVS returns 6 CRS dVIN/dt into SPLIT, a little more than
* Cc needs, and MSNK sinks the charge that Cc pushes into VOUT, which the pass device cannot
* take back at no load. CRY boosts the tail over the ramp. All of it draws nothing once VIN is
* steady.
XCRY   Y     VIN              cap_cmim     w=52u  l=52u            ; 4 pF, 1 uA into MD at 0.25 V/us
XCRS   YS    VIN              cap_cmim     w=36.5u l=36.5u         ; 2 pF
XMDS   YS    YS    VSS   VSS  sg13_hv_nmos w=2u   l=1u
XMSNK  VOUT  YS    VSS   VSS  sg13_hv_nmos w=200u l=1u ng=20        ; 100 x MDS
XMYSD  YS    IB    VSS   VSS  sg13_hv_nmos w=1u   l=4u
XMVN   NV    YS    VSS   VSS  sg13_hv_nmos w=2u   l=1u             ; 1 x MDS
XMVP   NV    NV    VIN   VIN  sg13_hv_pmos w=2u   l=1u
XMVS   SPLIT NV    VIN   VIN  sg13_hv_pmos w=12u  l=1u             ; 6 x MVP, high impedance at SPLIT

* --------------------------------------------------------------------------------------------------
* Active keep-alive
* --------------------------------------------------------------------------------------------------
* About 1.5 x IB (2.5 uA) more through each mirror half in active, taken out again at D1 and at
* GATE. A load step from light load first pulls SPLIT down through Cc, and M4B can then hand GATE
* only the current that it carries. With the extra current in M4B the step to 5 mA falls from 254
* to about 135 mV from no load, and from 195 to about 105 mV from 10 uA, at the slow corner.
* L = 4 um keeps the two sinks equal over the different voltages of D1 and GATE, and their
* flicker noise low; at that length they carry 1.5 times their W/L ratio to the 1 um reference.
* The output rises about 5 mV in active, because the mirror's own error acts on more current.
* MODE switches the sinks off in sleep.
XMKA   D1    IB    NKA   VSS  sg13_hv_nmos w=160u l=4u ng=16
XMKAS  NKA   MODE  VSS   VSS  sg13_hv_nmos w=20u  l=1u
XMKB   GATE  IB    NKB   VSS  sg13_hv_nmos w=160u l=4u ng=16
XMKBS  NKB   MODE  VSS   VSS  sg13_hv_nmos w=20u  l=1u

* --------------------------------------------------------------------------------------------------
* Wire load estimates
* --------------------------------------------------------------------------------------------------
CWX    X     VSS  10f
CWY    Y     VSS  10f
CWYS   YS    VSS  10f
CWTA   TA    VSS  10f
CWTB   TAIL  VSS  10f
CWSB   SPLIT VSS  10f
.ends alrivo_assist
