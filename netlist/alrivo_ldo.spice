* ==================================================================================================
* alrivo_ldo.spice    Alrivo top level, connections only
* ==================================================================================================
.subckt alrivo_ldo VIN VOUT VSS VREF EN MODE
XBIAS  VIN   VSS   EN    MODE  IB    VOUT  RST                alrivo_bias
XSS    VSS   VREF  VREFI RST   GATE  VOUT  IB                 alrivo_ss
XEA    VIN   VSS   IB    VREFI FB    VOUT  GATE  D1  TA  TAIL  SPLIT  MODE  alrivo_ea
XAST   VIN   VSS   IB    D1    TA    TAIL  SPLIT VOUT  GATE  MODE  alrivo_assist
XPASS  VIN   GATE  VOUT  EN                                   alrivo_pass
XFB    VOUT  FB    VSS                                        alrivo_fb
XCOUT  VOUT  VSS                                              alrivo_cout
.ends alrivo_ldo
