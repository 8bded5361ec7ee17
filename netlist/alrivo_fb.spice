* ==================================================================================================
* alrivo_fb.spice    rhigh feedback divider, six equal units
* ==================================================================================================
.subckt alrivo_fb VOUT FB VSS

* --------------------------------------------------------------------------------------------------
* Divider
* --------------------------------------------------------------------------------------------------
* One unit on top and five below set FB = VOUT / 1.2 by count. Each unit is 240 kOhm at 2 um
* width, about 690 um^2, for 1.5 mV of ratio error at 3 sigma. The 1.44 MOhm total draws 0.83 uA.
XRT    VOUT  FB    VSS   rhigh  w=2u  l=346u
XRB1   FB    NB1   VSS   rhigh  w=2u  l=346u
XRB2   NB1   NB2   VSS   rhigh  w=2u  l=346u
XRB3   NB2   NB3   VSS   rhigh  w=2u  l=346u
XRB4   NB3   NB4   VSS   rhigh  w=2u  l=346u
XRB5   NB4   VSS   VSS   rhigh  w=2u  l=346u

* --------------------------------------------------------------------------------------------------
* Feed-forward
* --------------------------------------------------------------------------------------------------
* 0.79 pF across the top unit cancels the pole of the FB node with the input-pair gate.
XCFF   VOUT  FB    cap_cmim  w=23u  l=23u

* --------------------------------------------------------------------------------------------------
* Wire load estimates
* --------------------------------------------------------------------------------------------------
CWFB   FB    VSS  20f
.ends alrivo_fb
