.. ------------------------------------------------------------------------------
.. amplifier_wakeup.rst   the amplifier's excursion on waking
.. ------------------------------------------------------------------------------

The amplifier overshoots to the top of the range when it wakes
===============================================================

Design
------

Between windows the string, the amplifier and its bias are off, AOUT is
parked at VSS and every tap sits at VREF. A short periodic window of the
refresh modes closes SAMPLE at cycle 4, so the whole circuit must come from
VSS to its tap monotonically, no more than 0.5 LSB above the tap after EN, and
within 0.5 LSB of its final value by 3.5 us at slow_cold at every code. The
wakeup bench (benches/wakeup.sp) runs the whole circuit with both extracted
cores, the 0.6 V reference through 200 ohm and bench sources in the
sequencer's full-window timing, from a park of 76 us with HOLD already at the
code, and project rows wakeup_peak and wakeup_arrival hold the two figures.

Failure
-------

The following table gives the figures of the wakeup bench at slow_cold on
the extracted cores of this revision (``signoff sim signoff/windowhold_dac.toml
wakeup --corner slow_cold``).

.. list-table::
   :header-rows: 1

   * - Code
     - Peak above the tap (mV)
     - Arrival (us)
   * - 0
     - 698.4
     - 3.66
   * - 1
     - 689.1
     - 2.88
   * - 4
     - 661.3
     - 2.26
   * - 32
     - 405.3
     - 1.78
   * - 63
     - 119.7
     - 1.35

The modes run shows the same excursion in the window of its code-0 write
(651.9 mV at slow_cold), and both rows stay on the pending list.

Cause
-----

The run shows that TAP is not the cause. It leaves VREF within 0.1 us of EN at
every code, long before AOUT moves. AOUT stays near VSS for about 0.85 us and
then jumps to about 0.7 V at every code (the wake-up curve of the datasheet,
section 3.5). NBIAS charges through XRCASC first, and PBIAS can only fall once
NBIAS is up, so the tail and the twelve output source devices turn on
together. Until then the fold sinks have run without tail current, MIRROR has
been pulled low, and STAGE1 is held at VSS by XMOFFS, so the output device
XMOUT is off while the output source comes up. AOUT rises to about the
gate-source voltage of XMOUT before the first stage takes control, and it
then returns at about 0.7 V/us.

Attempts
--------

Three changes were tried on the hold core's schematic alone, woken from the
park with static taps at the five codes (a diagnostic bench that cannot show
the tap's own start, which the whole-circuit run above has ruled out). The
following table gives their worst figures at slow_cold.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Peak (mV)
     - Arrival (us)
   * - 1
     - STAGE1 held at VDD instead of VSS while EN is low (XMOFFS as a pfet), so
       XMOUT holds AOUT at VSS until the first stage takes over
     - 1.9
     - 6.0 (code 1), 4.96 (code 4)
   * - 2
     - as 1, with STAGE1 released from IBIAS through a pfet pair only once
       PBIAS has come down
     - 2.6
     - 6.0 (code 1), 3.39 (code 4)
   * - 3
     - as 2, with a second 20/1 output device beside XMOUT and the Miller
       capacitor reduced to 17 x 17 um, which raised the slew to 1.35 V/us
     - 1.7
     - 5.5 (code 1), 1.91 (code 4)

Each attempt removed the excursion. The arrival was then set by the step that
closing the switch gives AOUT at 6 us (4 to 8 mV at codes 1 and 4), which the
arrival counts because AOUT leaves the 0.5 LSB band once more. A fourth
variant with a diode-clamped release of STAGE1 gave the same. None of these
is drawn, so the hold core's layout, its extraction and every row keep the
landed amplifier. The repair must also keep the kick of the switch under
0.5 LSB at the low codes, and is then drawn into layout/wh_hold_core.tcl.
