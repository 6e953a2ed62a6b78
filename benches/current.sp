windowhold_dac current: average per mode from window charges and idle current
* ------------------------------------------------------------------------------
* current.sp   supply, reference and bias current per refresh mode
* ------------------------------------------------------------------------------
* Reset is released at 3.5 us and code 32 is written at cycle 30 with period
* 1024 and short windows. The write's own window is a full one, and the two
* periodic windows 1024 and 2048 cycles later are short ones. The sequencer,
* the clock and the regulator gate are on supplies of their own and are not
* counted.
*
* average_ua is read directly over the 1024 us from the EN edge of the write's
* window, so it holds exactly one full window and one hold, as in the default
* mode. Each mode's average is then computed, not simulated, from the charge
* of one full window (the write's), the charge of one short window (the second
* periodic one) and the idle current: idle + charge / period. The 1024-cycle
* short mode is also read directly over the period that starts at the first
* periodic window, which the charge of the second does not take part in.

.include spice/windowhold_dac.sp
.include benches/common/bench_parts.sp
.include benches/common/sequencer.sp
.include benches/common/harness.sp

.model wh_sequencer_model d_cosim simulation="$ROOT/build/cosim/wh_sequencer_cosim.so"
.csparam threshold = {vdd / 2}

* ------------------------------------------------------------------------------
* Supplies and bench logic
* ------------------------------------------------------------------------------
VDD    VDD          0  {vdd}
VDDB   VDDB         0  {vdd}
VREG   VREG         0  {vdd}
VREF   VREF_SOURCE  0  {vref}
VRST   RST_SOURCE   0  pwl(0 0 3.5u 0 3.505u {vdd})

VCODE0  CODE0   0 0
VCODE1  CODE1   0 0
VCODE2  CODE2   0 0
VCODE3  CODE3   0 0
VCODE4  CODE4   0 0
VCODE5  CODE5   0 pwl(0 0 29.5u 0 29.505u {vdd})
VPER0   PERIOD0 0 0
VPER1   PERIOD1 0 0
VSHORT  SHORT   0 pwl(0 0 29.5u 0 29.505u {vdd})
VWE     WE      0 pwl(0 0 29.5u 0 29.505u {vdd} 33.5u {vdd} 33.505u 0)

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XH VDD VDDB VREG VREF_SOURCE RST_SOURCE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+  PERIOD0 PERIOD1 SHORT WE IBIAS_SOURCE IBIAS HOLD EN SAMPLE wh_harness
VIB IBIAS_SOURCE IBIAS 0

.control
save v(EN) i(VDD) i(VREF) i(VIB)
tran 50n 2.19m 0 500n

* sources deliver negative branch current; the bias meter reads positive
let drawn = -i(VDD) - i(VREF) + i(VIB)

* windows: the write's (full), then the two periodic ones (short)
meas tran full_enable   when v(EN)=$&threshold rise=2
meas tran short_enable  when v(EN)=$&threshold rise=3
meas tran second_enable when v(EN)=$&threshold rise=4

* default mode, read directly
let finish = full_enable + 1024e-6
meas tran average avg drawn from=$&full_enable to=$&finish
meas tran supply_avg avg i(VDD)  from=$&full_enable to=$&finish
meas tran ref_avg    avg i(VREF) from=$&full_enable to=$&finish
meas tran bias_avg   avg i(VIB)  from=$&full_enable to=$&finish

* idle current over 100 us, ending 1 us before the second periodic window so
* that none of its wake-up falls inside it
let idle_end   = second_enable - 1e-6
let idle_start = idle_end - 100e-6
meas tran idle avg drawn from=$&idle_start to=$&idle_end

* charge of each window above the idle current, over 100 us from its EN edge
let span       = 100e-6
let full_end   = full_enable + span
let second_end = second_enable + span
meas tran full_total  integ drawn from=$&full_enable   to=$&full_end
meas tran short_total integ drawn from=$&second_enable to=$&second_end
let full_charge  = full_total - idle * span
let short_charge = short_total - idle * span

* 1024-cycle short mode, read directly
let short_finish = short_enable + 1024e-6
meas tran short_direct avg drawn from=$&short_enable to=$&short_finish

* averages per mode, computed
let period_1024 = 1024e-6
let average_1024_full_ua  = (idle + full_charge  / period_1024)       * 1e6
let average_1024_short_ua = (idle + short_charge / period_1024)       * 1e6
let average_2048_full_ua  = (idle + full_charge  / (2 * period_1024)) * 1e6
let average_2048_short_ua = (idle + short_charge / (2 * period_1024)) * 1e6
let average_4096_full_ua  = (idle + full_charge  / (4 * period_1024)) * 1e6
let average_4096_short_ua = (idle + short_charge / (4 * period_1024)) * 1e6
let average_8192_full_ua  = (idle + full_charge  / (8 * period_1024)) * 1e6
let average_8192_short_ua = (idle + short_charge / (8 * period_1024)) * 1e6
let average_1024_short_direct_ua = short_direct * 1e6
let short_agreement_pct = abs(average_1024_short_ua - average_1024_short_direct_ua)
+                         / average_1024_short_direct_ua * 100

let average_ua   = average * 1e6
let supply_ua    = -supply_avg * 1e6
let reference_ua = -ref_avg * 1e6
let bias_ua      = bias_avg * 1e6
let idle_na      = idle * 1e9
let full_window_pc  = full_charge * 1e12
let short_window_pc = short_charge * 1e12
echo "average_ua = $&average_ua"
echo "supply_ua = $&supply_ua"
echo "reference_ua = $&reference_ua"
echo "bias_ua = $&bias_ua"
echo "idle_na = $&idle_na"
echo "full_window_pc = $&full_window_pc"
echo "short_window_pc = $&short_window_pc"
echo "average_1024_full_ua = $&average_1024_full_ua"
echo "average_1024_short_ua = $&average_1024_short_ua"
echo "average_2048_full_ua = $&average_2048_full_ua"
echo "average_2048_short_ua = $&average_2048_short_ua"
echo "average_4096_full_ua = $&average_4096_full_ua"
echo "average_4096_short_ua = $&average_4096_short_ua"
echo "average_8192_full_ua = $&average_8192_full_ua"
echo "average_8192_short_ua = $&average_8192_short_ua"
echo "average_1024_short_direct_ua = $&average_1024_short_direct_ua"
echo "short_agreement_pct = $&short_agreement_pct"

* waveform table for the datasheet's current curve
linearize v(EN) i(VDD) i(VREF) i(VIB)
let en         = v(EN)
let supply     = -i(VDD)
let reference  = -i(VREF)
let bias       = i(VIB)
set wr_singlescale
set wr_vecnames
wrdata current_waves.txt en supply reference bias
.endc

.end
