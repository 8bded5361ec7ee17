* ==================================================================================================
* alrivo_ilim.spice    Current limit on the pass gate
* ==================================================================================================
.subckt alrivo_ilim VIN VSS GATE VOUT NS FB VREFI SPLIT VBN LIM

* --------------------------------------------------------------------------------------------------
* Sense
* --------------------------------------------------------------------------------------------------
* NS carries the current of the sense finger in alrivo_pass, 1/200 of the pass current, and
* returns it to VOUT through RSN, so it costs no ground current. MCL trips once the drop across
* RSN reaches its threshold, which falls with temperature as rhigh does and moves with the process
* as the locked corners pair them. Its source on VOUT raises the trip at a regulated output by body
* effect, so the limit is lowest into a short. At 5 mA the drop is 0.4 V at most, and at 1.6 V and
* the slow corner the sense finger has the smaller VSD, so the limit cannot act there.
XRSN   NS    VOUT  VSS        rhigh        w=1u   l=8.6u           ; 11.7 kOhm, 60 uA at the trip
XMCL   NL    NS    VOUT  VSS  sg13_hv_nmos w=4u   l=1u

* --------------------------------------------------------------------------------------------------
* Gate pull-up
* --------------------------------------------------------------------------------------------------
* MCL feeds the diode MLD, and MCP returns ten times its current into GATE, so NL is a low
* impedance and GATE is the loop's only slow node. Nothing flows until MCL conducts.
XMLD   NL    NL    VIN   VIN  sg13_hv_pmos w=1u   l=0.5u
XMCP   GATE  NL    VIN   VIN  sg13_hv_pmos w=10u  l=0.5u           ; beats the 40 uA that the amplifier sinks

* --------------------------------------------------------------------------------------------------
* Recovery
* --------------------------------------------------------------------------------------------------
* While the limit acts, MSK holds SPLIT at VIN. When the overload goes, VOUT rises fast and Cc
* then drives its current through M4B into GATE at once; with SPLIT left at GATE's level, M4B
* stayed off for about 10 ns and VOUT overshot by 20 % in sleep. MCV clamps VREFI to one PMOS
* threshold above FB, through MCS, which MPX enables only during the limit, so the loop takes
* GATE back near 0.85 V and the reference rises with the soft start from there.
XMSK   SPLIT NL    VIN   VIN  sg13_hv_pmos w=2u   l=0.5u
XMPX   LIM   NL    VIN   VIN  sg13_hv_pmos w=1u   l=0.5u
XMNX   LIM   VBN   VSS   VSS  sg13_hv_nmos w=1u   l=4u
XMCV   NCV   FB    VREFI VREFI sg13_hv_pmos w=4u  l=1u             ; own well on VREFI
XMCS   NCV   LIM   VSS   VSS  sg13_hv_nmos w=10u  l=1u
XMKP   NCV   VBN   VSS   VSS  sg13_hv_nmos w=1u   l=4u             ; keeps NCV defined with 8 nA at most

* --------------------------------------------------------------------------------------------------
* Wire load estimates
* --------------------------------------------------------------------------------------------------
CWNS   NS    VSS  10f
CWNL   NL    VSS  10f
.ends alrivo_ilim
