* ------------------------------------------------------------------------------
* wh_hold_core.sp   refresh amplifier, sampling switch and hold capacitor
* ------------------------------------------------------------------------------

.subckt wh_hold_core INP FB AOUT HOLD EN ENB SW SWB IBIAS VDD VSS

Xamp     INP   FB    AOUT  EN  ENB  IBIAS  VDD  VSS  wh_refresh_amp
Xswitch  AOUT  HOLD  SW    SWB VSS                   wh_hold_switch
Xcap     HOLD  VSS                                   wh_hold_cap

.ends wh_hold_core
