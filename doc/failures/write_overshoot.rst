HOLD overshot its new value by up to 175 mV after a full-scale write
===================================================================

Design
------

On a code write the sampling switch closes onto a hold capacitor that still
holds the old value, and the refresh amplifier, a follower whose feedback is
taken at AOUT, must bring HOLD to the new tap. The regulator follows HOLD, so
HOLD may pass its new value by at most 1 LSB (9.375 mV).

Failure
-------

In the function run (schematic, tt) the write of code 63 after reset took
HOLD to 761 mV against 590.6 mV, and the write of code 4 took it to 24.8 mV
against 37.5 mV. A block deck of the hold core, refreshed once from an empty
capacitor to code 63 and once from code 63 to code 4, showed the same:
175 mV above and 12.8 mV below at tt (``signoff sim`` of that deck,
schematic).

Cause
-----

The waveforms of the amplifier's inner nodes in the step to code 63 show the
sequence. When SW closes, the 10 pF at 2.4 mV pulls AOUT to about 70 mV at
once. The Miller capacitor drags STAGE1 with it to about 70 mV, so the output
device is off, and the whole tail current turns to the FB side of the pair.
With the sinks carrying no more than the tail, FOLDA rises to 0.67 V, the
mirror's cascode cuts off and the mirror gate floats up to 1.0 V. AOUT then
rises at the output source's limit, 6 uA into 11 pF (0.53 V/us). When AOUT
reaches the tap, the first stage must first pull FOLDA and the mirror back and
then move STAGE1 up by about 0.5 V across the Miller capacitor, with less than
1 uA. This takes about 0.6 us, over which AOUT runs on at full slew. The cause
is that the load asks the output stage for more current than it has, so the
loop leaves its linear range and recovers late.

Attempts
--------

Each attempt was run with the block deck at tt (schematic).

1. Fold sinks of 1.5 uA against a 1 uA tail, so that neither cascode cuts
   off. FOLDA and the mirror gate stayed at their operating points, but STAGE1
   still had to recover across the Miller capacitor: 159 mV. The change also
   squeezed the mirror's cascode to 85 mV of drain-source voltage at
   slow_cold, and it was taken out.
2. A slower Miller stage against a stronger output (Miller capacitor of
   2.07 pF, output source of 8 uA), so that the first stage and not the
   output current would set the slew rate. The kick of the closing switch
   still pulled STAGE1 to ground, which took over 1 us to recover: 105 mV.
   Taken out.
3. A resistor of about 100 kohm (res_high_po_0p35, l = 90 um) between the
   feedback node AOUT and the switch, in wh_hold_switch. A full-scale step now
   draws at most 6 uA, which the output stage supplies, so the loop stays
   linear and AOUT stays at the tap while HOLD charges with a time constant
   of about 1.1 us. The overshoot fell to 0.0001 mV at tt, 0.0016 mV at
   slow_cold and below 0.0001 mV at fast_hot, and the undershoot of the step
   to code 4 to 0.0006 mV at most.

Fix
---

The resistor of the third attempt is kept. The amplifier's devices are
unchanged by it. The settle row at slow_cold gave 0.0025 LSB (was 0.0008 LSB),
and the droop row at fast_hot is unchanged at 0.053 LSB (both ``signoff sim``
on the schematic). The phase margin of the stability bench at the three
corners (``signoff sim``, schematic) rose to 89 to 101 degrees, because the
hold capacitor is now behind 100 kohm. On the extracted core the worst is
87.5 degrees, at fast_hot. The function deck prints
write_overshoot_mv for every write, bounded to 1 LSB by the project row
write_overshoot at every corner.
