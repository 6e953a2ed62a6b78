The first Miller capacitor halved the unity-gain frequency
==========================================================

Design
------

The unity-gain frequency is gm1 / Cc, with the lvt pair at 0.5 uA a side.
The first cut assumed the pair in deep weak inversion, about 14 uS at
27 C, and took Cc = 2.5 pF (cap_mim_m3_1, 35 um x 35 um).

Failure
-------

The stability bench at tt (schematic) gave 0.48 MHz at code 63, which puts
the pair's effective gm near 7.5 uS.

Fix
---

Cc is 24 um x 24 um (about 1.17 pF). Code 63 now crosses at 0.93 MHz at
slow_cold, 0.95 MHz at tt and 0.99 MHz at fast_hot, and the Miller slew is
0.66 V/us at slow_cold.

The nulling resistor was then swept on the same bench, with the 5 uA output
source and the plain mirror load of that time. The table gives the worst
phase margin, at fast_hot and code 63, where the switch resistance is lowest.

==================  ==========  ============
res_high_po_0p69    Rz          Phase margin
==================  ==========  ============
l = 20 um           10.6 kohm   62.6 deg
l = 80 um           40.1 kohm   71.4 deg
l = 140 um          69.6 kohm   80.0 deg
==================  ==========  ============

Rz = 40 kohm is used. The largest value puts the zero below the crossover
(over 100 degrees at slow_cold), which leaves a slow pole-zero doublet in the
settling.
