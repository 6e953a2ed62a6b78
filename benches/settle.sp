windowhold_dac settle: step from code 4 to code 63 with the sequencer
* ------------------------------------------------------------------------------
* settle.sp   held output 20 us after enable, step 4 to 63
* ------------------------------------------------------------------------------
* Reset is released at 3.5 us, code 4 is written at cycle 30 and code 63 at
* cycle 70, each in a window of its own. HOLD is read 20 us after EN rises for
* code 63, when the switch has opened and the value is held. The final value
* comes from a second copy of the IP that keeps SAMPLE high at code 63.

.include spice/windowhold_dac.sp
.include benches/common/bench_parts.sp
.include benches/common/sequencer.sp
.include benches/common/harness.sp
.include benches/common/final_reference.sp

.model wh_sequencer_model d_cosim simulation="$ROOT/build/cosim/wh_sequencer_cosim.so"
.csparam threshold = {vdd / 2}
.csparam lsb       = {vref / 64}

* ------------------------------------------------------------------------------
* Supplies and bench logic
* ------------------------------------------------------------------------------
VDD    VDD          0  {vdd}
VDDB   VDDB         0  {vdd}
VREG   VREG         0  {vdd}
VREF   VREF_SOURCE  0  {vref}
VRST   RST_SOURCE   0  pwl(0 0 3.5u 0 3.505u {vdd})

* code 4 from 29.5 us, code 63 from 69.5 us
VCODE0 CODE0 0 pwl(0 0 69.5u 0 69.505u {vdd})
VCODE1 CODE1 0 pwl(0 0 69.5u 0 69.505u {vdd})
VCODE2 CODE2 0 pwl(0 0 29.5u 0 29.505u {vdd})
VCODE3 CODE3 0 pwl(0 0 69.5u 0 69.505u {vdd})
VCODE4 CODE4 0 pwl(0 0 69.5u 0 69.505u {vdd})
VCODE5 CODE5 0 pwl(0 0 69.5u 0 69.505u {vdd})
* default mode: period 1024, full windows
VPER0  PERIOD0 0 0
VPER1  PERIOD1 0 0
VSHORT SHORT   0 0
VWE    WE    0 pwl(0 0 29.5u 0 29.505u {vdd} 33.5u {vdd} 33.505u 0
+                  69.5u 0 69.505u {vdd} 73.5u {vdd} 73.505u 0)

* ------------------------------------------------------------------------------
* Circuit and final value
* ------------------------------------------------------------------------------
XH VDD VDDB VREG VREF_SOURCE RST_SOURCE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+  PERIOD0 PERIOD1 SHORT WE
+  IBIAS_SOURCE IBIAS HOLD EN SAMPLE wh_harness
VIB IBIAS_SOURCE IBIAS 0

XFINAL HOLD_FINAL wh_final_reference

.control
save v(HOLD) v(EN) v(HOLD_FINAL)
tran 50n 130u 0 100n

meas tran enable     when v(EN)=$&threshold rise=3
let moment = enable + 20e-6
meas tran held       find v(HOLD)       at=$&moment
meas tran final      find v(HOLD_FINAL) at=129.5e-6
meas tran final_then find v(HOLD_FINAL) at=109.5e-6

let error_lsb       = abs(held - final) / lsb
let final_drift_lsb = abs(final - final_then) / lsb
let ideal_error_lsb = abs(held - 63 * lsb) / lsb
echo "error_lsb = $&error_lsb"
echo "final_drift_lsb = $&final_drift_lsb"
echo "ideal_error_lsb = $&ideal_error_lsb"
.endc

.end
