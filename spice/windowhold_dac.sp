* ------------------------------------------------------------------------------
* windowhold_dac.sp   windowed sample-and-hold setpoint DAC, top level
* ------------------------------------------------------------------------------

.subckt windowhold_dac VDD VSS VREF IBIAS EN SAMPLE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 HOLD

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

Xselect VDD VSS VREF EN SAMPLE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 TAP EN_AMP ENB_AMP SW SWB
+       wh_select_core

* FB is tied to AOUT here, so the amplifier is a unity-gain follower whose
* feedback is taken ahead of the sampling switch.
Xcore TAP AOUT AOUT HOLD EN_AMP ENB_AMP SW SWB IBIAS VDD VSS wh_hold_core

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Plain capacitors stand for the routing between the two drawn cores, about
* 0.1 fF/um of metal 2 and 3 over field. Every other net lies inside a core,
* whose extraction carries its wiring.
Cw_tap      TAP      VSS  25f
Cw_sw       SW       VSS  10f
Cw_swb      SWB      VSS  10f
Cw_en_amp   EN_AMP   VSS  15f
Cw_enb_amp  ENB_AMP  VSS  15f

.ends windowhold_dac
