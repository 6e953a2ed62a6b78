* ------------------------------------------------------------------------------
* wh_tree.sp   six-level NMOS tap selector
* ------------------------------------------------------------------------------

.subckt wh_tree T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17
+ T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36
+ T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55
+ T56 T57 T58 T59 T60 T61 T62 T63 S0 S1 S2 S3 S4 S5 SB0 SB1 SB2 SB3 SB4 SB5
+ OUT VSS

* The switches are l = 0.8 um because short nfet_01v8 devices have a higher
* threshold here: at tap 63, slow_cold, l = 0.15 um leaves about 70 mV of
* overdrive, l = 0.8 um about 0.2 V. w = 2 um keeps the path near 33 kohm.

* ------------------------------------------------------------------------------
* level 0
* ------------------------------------------------------------------------------
XM0_0    T0      SB0     N0_0    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_1    T1      S0      N0_0    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_2    T2      SB0     N0_1    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_3    T3      S0      N0_1    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_4    T4      SB0     N0_2    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_5    T5      S0      N0_2    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_6    T6      SB0     N0_3    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_7    T7      S0      N0_3    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_8    T8      SB0     N0_4    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_9    T9      S0      N0_4    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_10   T10     SB0     N0_5    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_11   T11     S0      N0_5    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_12   T12     SB0     N0_6    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_13   T13     S0      N0_6    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_14   T14     SB0     N0_7    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_15   T15     S0      N0_7    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_16   T16     SB0     N0_8    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_17   T17     S0      N0_8    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_18   T18     SB0     N0_9    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_19   T19     S0      N0_9    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_20   T20     SB0     N0_10   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_21   T21     S0      N0_10   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_22   T22     SB0     N0_11   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_23   T23     S0      N0_11   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_24   T24     SB0     N0_12   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_25   T25     S0      N0_12   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_26   T26     SB0     N0_13   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_27   T27     S0      N0_13   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_28   T28     SB0     N0_14   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_29   T29     S0      N0_14   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_30   T30     SB0     N0_15   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_31   T31     S0      N0_15   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_32   T32     SB0     N0_16   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_33   T33     S0      N0_16   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_34   T34     SB0     N0_17   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_35   T35     S0      N0_17   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_36   T36     SB0     N0_18   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_37   T37     S0      N0_18   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_38   T38     SB0     N0_19   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_39   T39     S0      N0_19   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_40   T40     SB0     N0_20   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_41   T41     S0      N0_20   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_42   T42     SB0     N0_21   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_43   T43     S0      N0_21   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_44   T44     SB0     N0_22   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_45   T45     S0      N0_22   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_46   T46     SB0     N0_23   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_47   T47     S0      N0_23   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_48   T48     SB0     N0_24   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_49   T49     S0      N0_24   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_50   T50     SB0     N0_25   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_51   T51     S0      N0_25   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_52   T52     SB0     N0_26   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_53   T53     S0      N0_26   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_54   T54     SB0     N0_27   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_55   T55     S0      N0_27   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_56   T56     SB0     N0_28   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_57   T57     S0      N0_28   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_58   T58     SB0     N0_29   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_59   T59     S0      N0_29   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_60   T60     SB0     N0_30   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_61   T61     S0      N0_30   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_62   T62     SB0     N0_31   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0_63   T63     S0      N0_31   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* level 1
* ------------------------------------------------------------------------------
XM1_0    N0_0    SB1     N1_0    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_1    N0_1    S1      N1_0    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_2    N0_2    SB1     N1_1    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_3    N0_3    S1      N1_1    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_4    N0_4    SB1     N1_2    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_5    N0_5    S1      N1_2    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_6    N0_6    SB1     N1_3    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_7    N0_7    S1      N1_3    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_8    N0_8    SB1     N1_4    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_9    N0_9    S1      N1_4    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_10   N0_10   SB1     N1_5    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_11   N0_11   S1      N1_5    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_12   N0_12   SB1     N1_6    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_13   N0_13   S1      N1_6    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_14   N0_14   SB1     N1_7    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_15   N0_15   S1      N1_7    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_16   N0_16   SB1     N1_8    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_17   N0_17   S1      N1_8    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_18   N0_18   SB1     N1_9    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_19   N0_19   S1      N1_9    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_20   N0_20   SB1     N1_10   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_21   N0_21   S1      N1_10   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_22   N0_22   SB1     N1_11   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_23   N0_23   S1      N1_11   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_24   N0_24   SB1     N1_12   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_25   N0_25   S1      N1_12   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_26   N0_26   SB1     N1_13   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_27   N0_27   S1      N1_13   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_28   N0_28   SB1     N1_14   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_29   N0_29   S1      N1_14   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_30   N0_30   SB1     N1_15   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1_31   N0_31   S1      N1_15   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* level 2
* ------------------------------------------------------------------------------
XM2_0    N1_0    SB2     N2_0    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_1    N1_1    S2      N2_0    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_2    N1_2    SB2     N2_1    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_3    N1_3    S2      N2_1    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_4    N1_4    SB2     N2_2    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_5    N1_5    S2      N2_2    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_6    N1_6    SB2     N2_3    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_7    N1_7    S2      N2_3    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_8    N1_8    SB2     N2_4    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_9    N1_9    S2      N2_4    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_10   N1_10   SB2     N2_5    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_11   N1_11   S2      N2_5    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_12   N1_12   SB2     N2_6    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_13   N1_13   S2      N2_6    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_14   N1_14   SB2     N2_7    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_15   N1_15   S2      N2_7    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* level 3
* ------------------------------------------------------------------------------
XM3_0    N2_0    SB3     N3_0    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3_1    N2_1    S3      N3_0    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3_2    N2_2    SB3     N3_1    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3_3    N2_3    S3      N3_1    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3_4    N2_4    SB3     N3_2    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3_5    N2_5    S3      N3_2    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3_6    N2_6    SB3     N3_3    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3_7    N2_7    S3      N3_3    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* level 4
* ------------------------------------------------------------------------------
XM4_0    N3_0    SB4     N4_0    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4_1    N3_1    S4      N4_0    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4_2    N3_2    SB4     N4_1    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4_3    N3_3    S4      N4_1    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* level 5
* ------------------------------------------------------------------------------
XM5_0    N4_0    SB5     OUT     VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5_1    N4_1    S5      OUT     VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends wh_tree
