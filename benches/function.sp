windowhold_dac function: writes, periodic refresh and hold with the sequencer
* ------------------------------------------------------------------------------
* function.sp   whole circuit through writes, refreshes and holds
* ------------------------------------------------------------------------------
* Reset is released at 3.5 us. Code 63 is written at cycle 30 and held through
* the periodic window 1024 cycles later, then code 4 is written at cycle 1100.
* Code 4 is written again at 1130 us, and code 63 at 1146 us while that window
* samples, which cuts it short. Reset is asserted at 1161.5 us while code 63
* samples and released three cycles later, and code 4 is written at 1190 us
* and held through its own periodic window. Code 63 is written at 2249.5 us,
* and code 4 at 2262.5 us while that window samples, so the restarted window
* finds AOUT at the old tap and must bring it down by 553 mV before SAMPLE
* rises again. Bench logic changes at falling clock edges, and the sequencer
* samples it at rising ones. Each strobe is 4 cycles wide, the least that the
* host timing allows, and its window starts 3.5 cycles after the strobe rises.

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
VRST   RST_SOURCE   0  pwl(0 0 3.5u 0 3.505u {vdd} 1161.5u {vdd} 1161.505u 0 1164.5u 0 1164.505u {vdd})

* code 63 from 29.5 us, 4 from 1099.5 us, 63 from 1145.5 us, 4 from 1189.5 us,
* 63 from 2249.5 us and 4 from 2262.5 us
VCODE0 CODE0 0 pwl(0 0 29.5u 0 29.505u {vdd} 1099.5u {vdd} 1099.505u 0
+                  1145.5u 0 1145.505u {vdd} 1189.5u {vdd} 1189.505u 0
+                  2249.5u 0 2249.505u {vdd} 2262.5u {vdd} 2262.505u 0)
VCODE1 CODE1 0 pwl(0 0 29.5u 0 29.505u {vdd} 1099.5u {vdd} 1099.505u 0
+                  1145.5u 0 1145.505u {vdd} 1189.5u {vdd} 1189.505u 0
+                  2249.5u 0 2249.505u {vdd} 2262.5u {vdd} 2262.505u 0)
VCODE2 CODE2 0 pwl(0 0 29.5u 0 29.505u {vdd})
VCODE3 CODE3 0 pwl(0 0 29.5u 0 29.505u {vdd} 1099.5u {vdd} 1099.505u 0
+                  1145.5u 0 1145.505u {vdd} 1189.5u {vdd} 1189.505u 0
+                  2249.5u 0 2249.505u {vdd} 2262.5u {vdd} 2262.505u 0)
VCODE4 CODE4 0 pwl(0 0 29.5u 0 29.505u {vdd} 1099.5u {vdd} 1099.505u 0
+                  1145.5u 0 1145.505u {vdd} 1189.5u {vdd} 1189.505u 0
+                  2249.5u 0 2249.505u {vdd} 2262.5u {vdd} 2262.505u 0)
VCODE5 CODE5 0 pwl(0 0 29.5u 0 29.505u {vdd} 1099.5u {vdd} 1099.505u 0
+                  1145.5u 0 1145.505u {vdd} 1189.5u {vdd} 1189.505u 0
+                  2249.5u 0 2249.505u {vdd} 2262.5u {vdd} 2262.505u 0)
* default mode: period 1024, full windows
VPER0  PERIOD0 0 0
VPER1  PERIOD1 0 0
VSHORT SHORT   0 0
VWE    WE    0 pwl(0 0 29.5u 0 29.505u {vdd} 33.5u {vdd} 33.505u 0
+                  1099.5u 0 1099.505u {vdd} 1103.5u {vdd} 1103.505u 0
+                  1129.5u 0 1129.505u {vdd} 1133.5u {vdd} 1133.505u 0
+                  1145.5u 0 1145.505u {vdd} 1149.5u {vdd} 1149.505u 0
+                  1189.5u 0 1189.505u {vdd} 1193.5u {vdd} 1193.505u 0
+                  2249.5u 0 2249.505u {vdd} 2253.5u {vdd} 2253.505u 0
+                  2262.5u 0 2262.505u {vdd} 2266.5u {vdd} 2266.505u 0)

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XH VDD VDDB VREG VREF_SOURCE RST_SOURCE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+  PERIOD0 PERIOD1 SHORT WE
+  IBIAS_SOURCE IBIAS HOLD EN SAMPLE wh_harness
VIB IBIAS_SOURCE IBIAS 0

.control
save v(HOLD) v(EN) v(SAMPLE) v(xh.xdac.aout) v(xh.xdac.tap) v(xh.rst_n) v(WE)
+    v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5)
tran 50n 2.3m 0 200n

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
wrdata function_waves.txt hold aout tap en sample rst_n code_we code0 code1 code2 code3 code4 code5
.endc

.end
