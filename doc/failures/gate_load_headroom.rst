The regulator's input stage in the benches ran out of headroom at the ends of the range
=======================================================================================

Design
------

The benches load HOLD with the regulator's error-amplifier input stage,
wh_gate_load in benches/common/bench_parts.sp. A PMOS input device has its gate
on HOLD and its source and well on a tail fed with 500 nA from VREG, and its
drain sits on a diode-connected NMOS load. The input device must stay
saturated at code 4 (37.5 mV) and the tail source at code 63 (590.6 mV), with
VREG at 1.6 V, so that HOLD sees the stage as a real amplifier presents it.

Failure
-------

Two first cuts failed in the supply-step and stability runs on the
schematic.

1. A pfet_01v8 input device needs about 1.0 V of source-gate voltage at
   500 nA, so at code 63 and 1.6 V the tail sat 3 to 38 mV below VREG, and
   the tail source left saturation. Its output capacitance then no longer
   decided how VREG reached HOLD.
2. A pfet_01v8_lvt input device over an nfet_01v8 diode of w = 4 um put the
   diode's gate above HOLD at code 4, so the input device was in triode with
   15 to 32 mV across it at tt and fast_hot.

Fix
---

The input device is a pfet_01v8_lvt of w/l 4/5 (20 um2 of gate) and the diode
an nfet_01v8_lvt of w/l 40/1, which sits low enough for code 4. The input
device keeps 0.21 V of source-drain voltage at code 4 (fast_hot, 1.6 V) and
the tail source keeps 0.21 V at code 63 (slow_cold, 1.6 V). The stage puts
0.4 fF to 9.9 fF on HOLD at 10 kHz (stability bench), against 120 fF to
140 fF between HOLD and the supply for the plain gate that it replaces.
