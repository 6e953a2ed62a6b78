The output stage has almost no gain at code 4
=============================================

Design
------

The refresh amplifier is a follower whose NMOS common-source output stage
must pull AOUT down to 37.5 mV at code 4. The loop was planned for a
unity-gain frequency near 1 MHz at every code.

Failure
-------

In the first cut the output device was w = 4 um, l = 1 um. The stability
bench at tt (schematic) gave a unity-gain frequency of 0.14 MHz and a loop
gain of 52 dB at code 4, against 0.48 MHz and 102 dB at code 63. The headroom
bench put STAGE1 at 0.75 V at code 4, so the output device was in
strong-inversion triode with a gain below one.

At a drain voltage of 37.5 mV even a weak-inversion device has an intrinsic
gain of only (1 - exp(-Vds/Ut)) / (n exp(-Vds/Ut)), about 2.3 at 27 C and 1.7
at 85 C. The Miller capacitor is then multiplied by little more than that
gain, and the crossover falls to about A2 / (1 + A2) of gm1 / Cc. A frequency
near 1 MHz cannot be had at code 4 with a common-source output stage.

Fix
---

The output device is w = 20 um, l = 1 um, in weak inversion. With the Miller
capacitor of the final design the crossover at code 4 is 0.47 MHz at fast_hot,
0.52 MHz at tt and 0.61 MHz at slow_cold, at a phase margin of 82 to 83
degrees. Code 63 keeps 0.93 to 0.99 MHz. The window still closes in time: AOUT
at code 4 is within 0.05 LSB of the tap when SAMPLE would rise, and HOLD is
within 0.05 LSB after a step from code 63 to code 4, at every corner.
