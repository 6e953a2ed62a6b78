* ------------------------------------------------------------------------------
* wh_drivers.sp   gate drivers for every analog switch
* ------------------------------------------------------------------------------

.subckt wh_drivers EN SAMPLE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 EN_STR EN_AMP ENB_AMP
+ S0 S1 S2 S3 S4 S5 SB0 SB1 SB2 SB3 SB4 SB5 SW SWB VDD VSS

* Every stage is a static inverter, p twice the n, except the NOR of the
* amplifier enable. The loads are small and the edges need only be a few ns, so
* most stages are minimum size.
* The pfets are l = 0.25 um because at l = 0.15 um an off pfet_01v8 leaks about
* 0.24 nA at typical, a hundred times more, and half the stages sit with it off.
* A true output takes two stages from its input and its complement one stage.

* ------------------------------------------------------------------------------
* window enable
* ------------------------------------------------------------------------------
XMNENI     en_b    EN      VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPENI     en_b    EN      VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNENSTR   EN_STR  en_b    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPENSTR   EN_STR  en_b    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* amplifier enable
* ENB_AMP is NOR(EN, SW), so the park device and the bias clamps stay off for
* as long as the switch gate is high. A reset drops EN and SAMPLE together, and
* SW then still takes two stages to fall while EN would reach ENB_AMP in one.
* The pull-up is two pfets of the inverter's width in series, half its strength,
* so ENB_AMP rises only once SW is well below the switch's threshold. SW gates
* the pfet at the output, so the node between the two is already charged from
* EN when SW falls.
XMNNOREN   ENB_AMP EN      VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNNORSW   ENB_AMP SW      VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPNOREN   nor_mid EN      VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPNORSW   ENB_AMP SW      nor_mid  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNENAMP   EN_AMP  ENB_AMP VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPENAMP   EN_AMP  ENB_AMP VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* sampling switch and dummy
* ------------------------------------------------------------------------------
* SWB is driven from SW itself, so the dummy turns on only after the switch has
* turned off and takes its charge from HOLD rather than through the switch. Its
* long, weak pfet keeps SWB below 0.3 V until SW is within a few mV of VSS.
XMNSWI     sample_b SAMPLE  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSWI     sample_b SAMPLE  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNSW      SW      sample_b VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSW      SW      sample_b VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNSWB     SWB     SW      VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSWB     SWB     SW      VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* tap select
* ------------------------------------------------------------------------------
* Level k drives 64 >> (k + 1) tree gates on each of Sk and SBk (w = 2 um,
* l = 0.8 um, about 15 fF each), so only the two lowest levels are widened.
* level 0
XMNSEL0    sel0_b  SEL0    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSEL0    sel0_b  SEL0    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS0      S0      sel0_b  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS0      S0      sel0_b  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSB0     SB0     SEL0    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPSB0     SB0     SEL0    VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* level 1
XMNSEL1    sel1_b  SEL1    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSEL1    sel1_b  SEL1    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS1      S1      sel1_b  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPS1      S1      sel1_b  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSB1     SB1     SEL1    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPSB1     SB1     SEL1    VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 2
XMNSEL2    sel2_b  SEL2    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSEL2    sel2_b  SEL2    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS2      S2      sel2_b  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS2      S2      sel2_b  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNSB2     SB2     SEL2    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSB2     SB2     SEL2    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* level 3
XMNSEL3    sel3_b  SEL3    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSEL3    sel3_b  SEL3    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS3      S3      sel3_b  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS3      S3      sel3_b  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNSB3     SB3     SEL3    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSB3     SB3     SEL3    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* level 4
XMNSEL4    sel4_b  SEL4    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSEL4    sel4_b  SEL4    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS4      S4      sel4_b  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS4      S4      sel4_b  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNSB4     SB4     SEL4    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSB4     SB4     SEL4    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* level 5
XMNSEL5    sel5_b  SEL5    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSEL5    sel5_b  SEL5    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS5      S5      sel5_b  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS5      S5      sel5_b  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNSB5     SB5     SEL5    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSB5     SB5     SEL5    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends wh_drivers
