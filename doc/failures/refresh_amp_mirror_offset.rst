The mirror load set a third of the offset
=========================================

Design
------

The folded cascode ends in a PMOS mirror at 0.5 uA a side. Its current
mismatch, divided by the pair's gm, adds to the 7.3 mV (three sigma) of the
lvt pair within an offset budget of 10 mV.

Failure
-------

The first mirror was w = 4 um, l = 8 um. The headroom bench at slow_cold
(schematic) put the mirror node at 0.32 V, 0.18 V above the fold node, so the
cascode was near triode. At l = 4 um the headroom bench over 20 mismatch seeds
at slow_cold (40 amplifiers, codes 4 and 63) gave an rms follower error of
3.19 mV, or 9.6 mV at three sigma.

Two variants of the same run located the error. Sinks of four times the area
gave 3.23 mV, so the sinks hardly count. A mirror of four times the area
(w = 8 um, l = 8 um) gave 2.69 mV, but its gate capacitance moved the mirror
pole into the crossover and the phase margin at fast_hot, code 63, fell from
71.4 to 60.4 degrees.

Fix
---

Each mirror device has 200 kohm of res_high_po_0p35 (0.1 V) in its source and
is w = 8 um, l = 2 um. The same 20 seeds give 2.24 mV rms (6.7 mV at three
sigma), the cascode keeps 0.20 V at slow_cold, and the worst phase margin is
71.0 degrees.
