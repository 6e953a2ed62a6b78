* ------------------------------------------------------------------------------
* bench_parts.sp   bench bias source and regulator gate load
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Gated bias source
* ------------------------------------------------------------------------------
* A PMOS mirror on its own supply VDDB gives the 500 nA with the compliance of
* a real source. Its reference follows the EN pin, so the current flows only in
* a window and its edges come from charging the mirror gate. The divisor is
* held above 0.5 V so that the source stays defined while VDDB ramps from 0 V.
.subckt wh_bench_ibias OUT EN VDDB VSS
XM1  REF  REF  VDDB VDDB sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2  OUT  REF  VDDB VDDB sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
BREF REF  VSS  I = 500n * min(max(v(EN, VSS) / max(v(VDDB, VSS), 0.5), 0), 1)
.ends wh_bench_ibias

* ------------------------------------------------------------------------------
* Regulator error-amplifier gate
* ------------------------------------------------------------------------------
* Input device of the standby regulator's error amplifier, with its source and
* well on a tail fed from VREG, so the tail follows HOLD and VREG reaches HOLD
* only through the tail source's output capacitance. The tail carries 500 nA,
* a standby regulator's error-amplifier current, at which the input device
* stays saturated at code 4 (fast_hot) and the tail source keeps 0.2 V at
* code 63 (slow_cold, 1.6 V). The reference follows VREG below 1 V so that the
* mirror stays defined while VREG ramps from 0 V.
.subckt wh_gate_load G VREG VSS
* tail mirror, 2/4 as in wh_bench_ibias
XMREF   REF    REF    VREG  VREG  sky130_fd_pr__pfet_01v8      w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMTAIL  TAIL   REF    VREG  VREG  sky130_fd_pr__pfet_01v8      w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58
BREF    REF    VSS    I = 500n * min(max(v(VREG, VSS), 0), 1)

* input device, 20 um2 of gate
XMIN    DRAIN  G      TAIL  TAIL  sky130_fd_pr__pfet_01v8_lvt  w=4  l=5 ad=1.16 as=1.16 pd=8.58  ps=8.58

* diode load, wide lvt so that its gate sits low enough for code 4
XMLOAD  DRAIN  DRAIN  VSS   VSS   sky130_fd_pr__nfet_01v8_lvt  w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends wh_gate_load
