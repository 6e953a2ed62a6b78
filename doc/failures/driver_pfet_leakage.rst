Minimum-length pfets dominate the idle current of the drivers
=============================================================

Design
------

The drivers are static inverters that stay powered between windows, so their
leakage is paid for the whole 1024 us period. Leakage of all blocks together
is budgeted below 0.05 uA at typical.

Failure
-------

With every device at l = 0.15 um the block bench read 2.7 nA to 4.1 nA from
VDD between windows at tt, rising with the number of SEL bits that are high.
An off pfet_01v8 of w = 0.84 um, l = 0.15 um leaks 0.24 nA at typical, against
2 pA for the nfet_01v8 at the same length and for the same pfet at l = 0.25 um.
About half of the stages hold their pfet off at any time.

Fix
---

Every driver pfet is l = 0.25 um. The VDD current between windows fell to
47 pA at tt.

Note that the bench's off_current_ua (0.2 nA at tt, 0.7 nA at fast_hot) is
mostly the simulator's gmin of 1e-12 S across the tree junctions. With
gmin = 1e-15 the same run gives 1.9 pA from VDD and 0.55 pA from VREF.
