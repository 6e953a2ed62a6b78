* ------------------------------------------------------------------------------
* wh_hold_switch.sp   NMOS sampling switch with half-size dummy
* ------------------------------------------------------------------------------

.subckt wh_hold_switch AOUT HOLD SW SWB VSS

* About 100 kohm between the feedback node and the switch. On a code write the
* old charge on HOLD would otherwise land on AOUT and throw the amplifier out of
* its linear range (an overshoot of 175 mV); through this resistor a
* full-scale step draws at most 6 uA, which the output stage supplies.
XRISO    AOUT  SERIES  VSS  sky130_fd_pr__res_high_po_0p35  l=90
* l = 1 um on both devices: subthreshold leakage onto HOLD at fast_hot
XMSW     SERIES  SW  HOLD  VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=1  ad=0.24 as=0.24 pd=2.26 ps=2.26

* Dummy takes back the half of the switch channel charge that lands on HOLD
XMDUMMY  HOLD  SWB   HOLD  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends wh_hold_switch
