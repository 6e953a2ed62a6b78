Tree switches at minimum length lose their overdrive at tap 63
==============================================================

Design
------

Every tree switch is an nfet_01v8 with its body on VSS and its gate driven to
VDD. At tap 63 (0.59 V) and slow_cold (ss, 1.6 V, -40 C) it must keep at least
0.15 V of overdrive.

Failure
-------

A first choice of w = 1 um, l = 0.15 um left about 70 mV of overdrive. The
nfet_01v8 model has a strong reverse short-channel effect, so its threshold at
a source of 0.59 V rises as the channel gets shorter. An operating-point sweep
at ss, -40 C, with gate at 1.6 V and source and drain at 0.59 V gave the
figures below.

.. list-table::
   :header-rows: 1

   * - w (um)
     - l (um)
     - vth (V)
     - overdrive (V)
     - on-resistance (kohm)
   * - 1
     - 0.15
     - 0.939
     - 0.071
     - 5.8
   * - 1
     - 0.5
     - 0.841
     - 0.169
     - 8.8
   * - 2
     - 0.8
     - 0.807
     - 0.203
     - 5.4
   * - 2
     - 1
     - 0.799
     - 0.211
     - 6.5

Fix
---

The switches are w = 2 um, l = 0.8 um. The block bench prints the overdrive of
the six switches that carry tap 63 and the sum of their on-resistances.

.. list-table::
   :header-rows: 1

   * - Corner
     - tree_overdrive_v_63 (V)
     - tree_path_kohm_63 (kohm)
   * - slow_cold
     - 0.203
     - 32.4
   * - tt
     - 0.473
     - 20.3
   * - fast_hot
     - 0.687
     - 18.4

Three mismatch seeds at slow_cold gave 0.196 V to 0.199 V.
