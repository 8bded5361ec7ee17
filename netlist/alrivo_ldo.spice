* ==================================================================================================
* alrivo_ldo.spice    Alrivo top level, connections only
* ==================================================================================================
.subckt alrivo_ldo VIN VOUT VSS VREF EN MODE
XBIAS  VIN   VSS   EN    MODE  IB    VOUT                   alrivo_bias
XEA    VIN   VSS   IB    VREF  FB    VOUT  GATE  D1  TAIL  SPLIT  alrivo_ea
XAST   VIN   VSS   IB    D1    TAIL  SPLIT VOUT             alrivo_assist
XPASS  VIN   GATE  VOUT  EN                                 alrivo_pass
XFB    VOUT  FB    VSS                                      alrivo_fb
XCOUT  VOUT  VSS                                            alrivo_cout
.ends alrivo_ldo
