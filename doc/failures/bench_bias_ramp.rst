Bench bias source undefined at zero supply
==========================================

Design
------

The bench bias source (wh_bench_ibias) sets its reference current from the
ratio of the EN pin to its own supply VDDB, so that IBIAS flows only in a
window.

Failure
-------

In the startup bench the supplies ramp from 0 V. At slow_cold and fast_hot
the run had not finished after 8 minutes, where the tt run took under a
minute. At 0 V of VDDB the ratio is 0 / 0, and the simulator crawled through
the start of the ramp.

Fix
---

The divisor is held at 0.5 V or more. EN is low under reset, so the source
gives no current either way while the supply ramps. The startup bench then
took 39 s at slow_cold (schematic) and printed error_lsb = 0.0008 LSB.
