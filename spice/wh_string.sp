* ------------------------------------------------------------------------------
* wh_string.sp   64-unit res_high_po reference string
* ------------------------------------------------------------------------------

.subckt wh_string VREF EN_STR T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13
+ T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32
+ T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51
+ T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 VSS

* Units are separate instances, never m=, so that each draws its own mismatch.
* w = 0.69 um, l = 7.8 um: about 4.2 kohm at typical, 2.2 uA through the string.
* Unit k lies between T(k+1) and T(k), with VREF as T64.
XR63     VREF    T63     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR62     T63     T62     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR61     T62     T61     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR60     T61     T60     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR59     T60     T59     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR58     T59     T58     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR57     T58     T57     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR56     T57     T56     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR55     T56     T55     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR54     T55     T54     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR53     T54     T53     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR52     T53     T52     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR51     T52     T51     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR50     T51     T50     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR49     T50     T49     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR48     T49     T48     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR47     T48     T47     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR46     T47     T46     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR45     T46     T45     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR44     T45     T44     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR43     T44     T43     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR42     T43     T42     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR41     T42     T41     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR40     T41     T40     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR39     T40     T39     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR38     T39     T38     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR37     T38     T37     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR36     T37     T36     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR35     T36     T35     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR34     T35     T34     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR33     T34     T33     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR32     T33     T32     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR31     T32     T31     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR30     T31     T30     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR29     T30     T29     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR28     T29     T28     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR27     T28     T27     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR26     T27     T26     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR25     T26     T25     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR24     T25     T24     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR23     T24     T23     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR22     T23     T22     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR21     T22     T21     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR20     T21     T20     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR19     T20     T19     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR18     T19     T18     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR17     T18     T17     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR16     T17     T16     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR15     T16     T15     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR14     T15     T14     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR13     T14     T13     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR12     T13     T12     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR11     T12     T11     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR10     T11     T10     VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR9      T10     T9      VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR8      T9      T8      VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR7      T8      T7      VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR6      T7      T6      VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR5      T6      T5      VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR4      T5      T4      VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR3      T4      T3      VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR2      T3      T2      VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR1      T2      T1      VSS  sky130_fd_pr__res_high_po_0p69 l=7.8
XR0      T1      T0      VSS  sky130_fd_pr__res_high_po_0p69 l=7.8

* footer
* w = 6 um gives about 105 ohm at slow_cold against the 200 ohm allowed.
XMFOOT   T0      EN_STR  VSS     VSS  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends wh_string
