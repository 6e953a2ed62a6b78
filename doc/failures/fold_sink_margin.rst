The fold sinks sat 10 mV from saturation at fast_hot
===================================================

Design
------

The fold nodes of the amplifier's first stage sit one cascode gate-source
voltage below the cascode gates, which IBIAS lifts above the sink reference
through XRCASC. The sinks (nfet_01v8, w = 2 um, l = 8 um) must stay in
saturation at every corner, and the pair must keep 0.12 V of source-drain
voltage at code 4.

Failure
-------

With XRCASC at l = 135 um (about 150 kohm) the fold nodes sat at 0.157 V at
fast_hot and at the ff, 85 C, 1.6 V crossing, against a Vdsat of 0.147 V.
Extraction or a crossing could put the sinks in triode, where gain and offset
suffer at every code.

Fix
---

XRCASC is l = 270 um (about 300 kohm), which lifts the fold nodes by about
30 mV. A longer resistor was tried at l = 315 um with an lvt mirror load, to
keep the mirror's cascode out of triode at slow_cold, but the follower error at
fast_hot rose from 0.25 mV to 2.7 mV and it was not kept. ``make headroom``
(schematic) now prints the margins over Vdsat.

The following table gives the margins at l = 270 um.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sink, Vds less Vdsat (V)
     - Cascode, Vds less Vdsat (V)
     - Pair, code 4 (V)
   * - tt
     - 0.075
     - 0.406
     - 0.424
   * - slow_cold
     - 0.089
     - 0.091
     - 0.593
   * - fast_hot
     - 0.060
     - 0.666
     - 0.270
   * - ff, 85 C, 1.6 V
     - 0.057
     - 0.317
     - 0.228
