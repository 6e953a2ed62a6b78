* ------------------------------------------------------------------------------
* wh_select_core.sp   reference string, tap tree and switch drivers
* ------------------------------------------------------------------------------

.subckt wh_select_core VDD VSS VREF EN SAMPLE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5
+ TAP EN_AMP ENB_AMP SW SWB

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

.ends wh_select_core
