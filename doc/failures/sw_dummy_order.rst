The dummy gate rose before the sampling switch had turned off
=============================================================

Design
------

SW drives the sampling switch (nfet_01v8, w = 0.84 um, l = 1 um) and SWB its
half-size dummy. The dummy cancels the switch's channel charge only if it
turns on after the switch has turned off, so that it takes its charge from
HOLD.

Failure
-------

With SWB taken from SAMPLE through one inverter and SW through two, SWB
crossed half the supply 0.26 ns before SW at slow_cold. The switch was still
on when the dummy's channel formed, so the dummy was charged through the
switch.

The first bench reported these skews with 0.1 ns steps or as exactly zero.
ngspice keeps about six digits of a measured time, so at 141 us the least step
is 0.1 ns. The skew is now one TRIG-TARG interval. At the default reltol the
solver also crossed the SW edge in one 0.8 ns step, so the bench sets
reltol = 1e-4.

Fix
---

SWB is driven from SW by an inverter with a weak pfet (w = 0.42 um, l = 1 um),
so SWB stays below 0.3 V until SW is within a few mV of VSS. The bench prints
sw_at_dummy_on_v, which is SW when SWB rises through 0.3 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - sw_skew_ns
     - sw_at_dummy_on_v (V)
   * - slow_cold
     - 0.53
     - 0.0011
   * - tt
     - 0.34
     - 0.0020
   * - fast_hot
     - 0.25
     - 0.0040
