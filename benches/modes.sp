windowhold_dac modes: short periodic windows through writes with the sequencer
* ------------------------------------------------------------------------------
* modes.sp   whole circuit in the 1024-cycle short-window mode
* ------------------------------------------------------------------------------
* Reset is released at 3.5 us. Code 63 is written at cycle 30 with period 1024
* and short windows, and its own window opens at 33 us. It is held through the
* short periodic windows at 1057 us and 2081 us. Code 4 is written while the
* second of them samples, so the write's full window restarts at 2087 us with
* AOUT at the old tap, and code 4 is held through the short window at 3111 us.
* Code 0 is written at 3130.5 us and held through the short window at 4158 us.
* Every write carries the same mode. Bench logic changes at falling clock
* edges, and each strobe is 4 cycles wide.

.include spice/windowhold_dac.sp
.include benches/common/bench_parts.sp
.include benches/common/sequencer.sp
.include benches/common/harness.sp

.model wh_sequencer_model d_cosim simulation="$ROOT/build/cosim/wh_sequencer_cosim.so"

* ------------------------------------------------------------------------------
* Supplies and bench logic
* ------------------------------------------------------------------------------
VDD    VDD          0  {vdd}
VDDB   VDDB         0  {vdd}
VREG   VREG         0  {vdd}
VREF   VREF_SOURCE  0  {vref}
VRST   RST_SOURCE   0  pwl(0 0 3.5u 0 3.505u {vdd})

* code 63 from 29.5 us, 4 from 2083.5 us and 0 from 3130.5 us
VCODE0  CODE0   0 pwl(0 0 29.5u 0 29.505u {vdd} 2083.5u {vdd} 2083.505u 0)
VCODE1  CODE1   0 pwl(0 0 29.5u 0 29.505u {vdd} 2083.5u {vdd} 2083.505u 0)
VCODE2  CODE2   0 pwl(0 0 29.5u 0 29.505u {vdd} 3130.5u {vdd} 3130.505u 0)
VCODE3  CODE3   0 pwl(0 0 29.5u 0 29.505u {vdd} 2083.5u {vdd} 2083.505u 0)
VCODE4  CODE4   0 pwl(0 0 29.5u 0 29.505u {vdd} 2083.5u {vdd} 2083.505u 0)
VCODE5  CODE5   0 pwl(0 0 29.5u 0 29.505u {vdd} 2083.5u {vdd} 2083.505u 0)

* period 1024 and short windows with every write
VPER0   PERIOD0 0 0
VPER1   PERIOD1 0 0
VSHORT  SHORT   0 pwl(0 0 29.5u 0 29.505u {vdd})

VWE     WE      0 pwl(0 0 29.5u 0 29.505u {vdd} 33.5u {vdd} 33.505u 0
+                     2083.5u 0 2083.505u {vdd} 2087.5u {vdd} 2087.505u 0
+                     3130.5u 0 3130.505u {vdd} 3134.5u {vdd} 3134.505u 0)

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XH VDD VDDB VREG VREF_SOURCE RST_SOURCE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+  PERIOD0 PERIOD1 SHORT WE IBIAS_SOURCE IBIAS HOLD EN SAMPLE wh_harness
VIB IBIAS_SOURCE IBIAS 0

.control
save v(HOLD) v(EN) v(SAMPLE) v(xh.xdac.aout) v(xh.xdac.tap) v(xh.rst_n) v(WE)
+    v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5)
tran 50n 4.176m 0 200n

* waveform table for the figures
linearize v(HOLD) v(EN) v(SAMPLE) v(xh.xdac.aout) v(xh.xdac.tap) v(xh.rst_n) v(WE)
+         v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5)
let hold    = v(HOLD)
let aout    = v(xh.xdac.aout)
let tap     = v(xh.xdac.tap)
let en      = v(EN)
let sample  = v(SAMPLE)
let rst_n   = v(xh.rst_n)
let code_we = v(WE)
let code0   = v(CODE0)
let code1   = v(CODE1)
let code2   = v(CODE2)
let code3   = v(CODE3)
let code4   = v(CODE4)
let code5   = v(CODE5)
set wr_singlescale
set wr_vecnames
wrdata modes_waves.txt hold aout tap en sample rst_n code_we code0 code1 code2 code3 code4 code5
.endc

.end
