windowhold_dac startup: supply ramp, reset and a write of code 63
* ------------------------------------------------------------------------------
* startup.sp   held output after a supply ramp and first write
* ------------------------------------------------------------------------------
* The supplies and the reference ramp from 1 us to 51 us with reset held low.
* Reset is released at 60.5 us, which opens a window at the reset code, and
* code 63 is written at cycle 90, 29 cycles later, so that its window has an EN
* edge of its own. HOLD is read 20 us after that edge and compared with a
* second copy of the IP that never saw the ramp and keeps SAMPLE high.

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
VDD    VDD          0  pwl(0 0 1u 0 51u {vdd})
VDDB   VDDB         0  pwl(0 0 1u 0 51u {vdd})
VREG   VREG         0  pwl(0 0 1u 0 51u {vdd})
VREF   VREF_SOURCE  0  pwl(0 0 1u 0 51u {vref})
VRST   RST_SOURCE   0  pwl(0 0 60.5u 0 60.505u {vdd})

VCODE0 CODE0 0 pwl(0 0 89.5u 0 89.505u {vdd})
VCODE1 CODE1 0 pwl(0 0 89.5u 0 89.505u {vdd})
VCODE2 CODE2 0 pwl(0 0 89.5u 0 89.505u {vdd})
VCODE3 CODE3 0 pwl(0 0 89.5u 0 89.505u {vdd})
VCODE4 CODE4 0 pwl(0 0 89.5u 0 89.505u {vdd})
VCODE5 CODE5 0 pwl(0 0 89.5u 0 89.505u {vdd})
* default mode: period 1024, full windows
VPER0  PERIOD0 0 0
VPER1  PERIOD1 0 0
VSHORT SHORT   0 0
VWE    WE    0 pwl(0 0 89.5u 0 89.505u {vdd} 93.5u {vdd} 93.505u 0)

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
tran 50n 140u 0 100n

meas tran enable     when v(EN)=$&threshold rise=2
let moment = enable + 20e-6
meas tran held       find v(HOLD)       at=$&moment
meas tran final      find v(HOLD_FINAL) at=139.5e-6
meas tran final_then find v(HOLD_FINAL) at=119.5e-6

let error_lsb       = abs(held - final) / lsb
let final_drift_lsb = abs(final - final_then) / lsb
echo "error_lsb = $&error_lsb"
echo "final_drift_lsb = $&final_drift_lsb"
let enable_us = enable * 1e6
echo "enable_us = $&enable_us"

* HOLD before the first window, while nothing drives it
meas tran first_enable when v(EN)=$&threshold rise=1
meas tran undriven     max  v(HOLD) from=0 to=$&first_enable
let undriven_hold_mv = abs(undriven) * 1000
echo "undriven_hold_mv = $&undriven_hold_mv"
.endc

.end
