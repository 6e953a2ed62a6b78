* ------------------------------------------------------------------------------
* wh_hold_cap.sp   10 pF MIM hold capacitor array
* ------------------------------------------------------------------------------

.subckt wh_hold_cap HOLD VSS

* Eight equal units of 24.8 um x 24.8 um, about 1.25 pF each at typical
XC1  HOLD  VSS  sky130_fd_pr__cap_mim_m3_1  w=24.8 l=24.8 mf=1
XC2  HOLD  VSS  sky130_fd_pr__cap_mim_m3_1  w=24.8 l=24.8 mf=1
XC3  HOLD  VSS  sky130_fd_pr__cap_mim_m3_1  w=24.8 l=24.8 mf=1
XC4  HOLD  VSS  sky130_fd_pr__cap_mim_m3_1  w=24.8 l=24.8 mf=1
XC5  HOLD  VSS  sky130_fd_pr__cap_mim_m3_1  w=24.8 l=24.8 mf=1
XC6  HOLD  VSS  sky130_fd_pr__cap_mim_m3_1  w=24.8 l=24.8 mf=1
XC7  HOLD  VSS  sky130_fd_pr__cap_mim_m3_1  w=24.8 l=24.8 mf=1
XC8  HOLD  VSS  sky130_fd_pr__cap_mim_m3_1  w=24.8 l=24.8 mf=1

.ends wh_hold_cap
