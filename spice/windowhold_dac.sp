* ------------------------------------------------------------------------------
* windowhold_dac.sp   windowed sample-and-hold setpoint DAC, top level
* ------------------------------------------------------------------------------

.subckt windowhold_dac VDD VSS VREF IBIAS EN SAMPLE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 HOLD

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

Xdrivers EN SAMPLE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 EN_STR EN_AMP ENB_AMP S0 S1 S2 S3 S4 S5
+        SB0 SB1 SB2 SB3 SB4 SB5 SW SWB VDD VSS wh_drivers

Xstring VREF EN_STR T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+       T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38
+       T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58
+       T59 T60 T61 T62 T63 VSS wh_string

Xtree T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22
+     T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42
+     T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62
+     T63 S0 S1 S2 S3 S4 S5 SB0 SB1 SB2 SB3 SB4 SB5 TAP VSS wh_tree

* FB is tied to AOUT here, so the amplifier is a unity-gain follower whose
* feedback is taken ahead of the sampling switch.
Xcore TAP AOUT AOUT HOLD EN_AMP ENB_AMP SW SWB IBIAS VDD VSS wh_hold_core

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Plain capacitors stand for the routing between the blocks, which is not drawn:
* about 0.1 fF/um of metal 2 and 3 over field. AOUT and HOLD lie inside the
* drawn hold core, whose extraction carries their wiring.
Cw_vref     VREF     VSS  20f
Cw_tap      TAP      VSS  25f
Cw_sw       SW       VSS  10f
Cw_swb      SWB      VSS  10f
Cw_en_str   EN_STR   VSS  15f
Cw_en_amp   EN_AMP   VSS  15f
Cw_enb_amp  ENB_AMP  VSS  15f
Cw_s0       S0       VSS  25f
Cw_s1       S1       VSS  22f
Cw_s2       S2       VSS  19f
Cw_s3       S3       VSS  16f
Cw_s4       S4       VSS  13f
Cw_s5       S5       VSS  10f
Cw_sb0      SB0      VSS  25f
Cw_sb1      SB1      VSS  22f
Cw_sb2      SB2      VSS  19f
Cw_sb3      SB3      VSS  16f
Cw_sb4      SB4      VSS  13f
Cw_sb5      SB5      VSS  10f

.ends windowhold_dac
