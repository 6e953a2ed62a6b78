A 5 uA output source charged the hold capacitor too slowly at slow_cold
=======================================================================

Design
------

On a step of HOLD from code 4 to code 63 the PMOS current source of the
output stage charges the hold capacitor through the switch. It must deliver
4 uA or more into 10 pF.

Failure
-------

With 10 source units (5 uA) the headroom bench at slow_cold (schematic)
printed charge_ua_per_10pf = 3.74, and 4.36 at tt. The figure is the mean
slope of HOLD from 0.15 V to 0.45 V times a nominal 10 pF. The capacitor is
about 11 pF at slow_cold, so the true current was about 4.1 uA, with part of
the source current spent on the Miller capacitor.

Fix
---

The source has 12 units (6 uA). The bench prints 4.46 at slow_cold, 5.23 at tt
and 6.12 at fast_hot. The enabled current with IBIAS rose to 8.8 uA to 9.1 uA.
