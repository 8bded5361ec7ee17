* ==================================================================================================
* alrivo_ldo.spice    Alrivo top level, connections only
* ==================================================================================================
.subckt alrivo_ldo VIN VOUT VSS VREF EN MODE
XBIAS  VIN   VSS   EN    MODE  IB    VOUT  RST   VBN                       alrivo_bias
XSS    VSS   VREFS VREFI RST   GATE  VOUT  IB                              alrivo_ss
XEA    VIN   VSS   IB    VREFI FB    VOUT  GATE  D1    TA    TAIL  SPLIT MODE  alrivo_ea
XAST   VIN   VSS   IB    D1    TA    TAIL  SPLIT VOUT  GATE  MODE              alrivo_assist
XPASS  VIN   GATE  VOUT  EN    NS                                          alrivo_pass
XFB    VOUT  FB    VSS                                                     alrivo_fb
XCOUT  VOUT  VSS                                                           alrivo_cout
XILIM  VIN   VSS   GATE  VOUT  NS    FB    VREFI SPLIT VBN   LIM         alrivo_ilim
XUVLO  VIN   VSS   VBN   VREF  VREFS VREFI GATE  VOUT  RST   LIM         alrivo_uvlo
.ends alrivo_ldo
