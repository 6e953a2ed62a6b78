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
* PMOS input device of the standby regulator, held in inversion so that HOLD
* sees its full gate capacitance (about 0.2 pF).
.subckt wh_gate_load G VDD
XM1  VDD  G    VDD  VDD  sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends wh_gate_load
