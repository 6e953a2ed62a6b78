windowhold_dac current: average over a full refresh period
* ------------------------------------------------------------------------------
* current.sp   supply, reference and bias current over one period
* ------------------------------------------------------------------------------
* Reset is released at 3.5 us and code 32 is written at cycle 30. The average
* is taken over 1024 us from the EN edge of that write's window, so it holds
* exactly one window and one hold. The sequencer, the clock and the regulator
* gate are on supplies of their own and are not counted.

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

VCODE0 CODE0 0 0
VCODE1 CODE1 0 0
VCODE2 CODE2 0 0
VCODE3 CODE3 0 0
VCODE4 CODE4 0 0
VCODE5 CODE5 0 pwl(0 0 29.5u 0 29.505u {vdd})
* default mode: period 1024, full windows
VPER0  PERIOD0 0 0
VPER1  PERIOD1 0 0
VSHORT SHORT   0 0
VWE    WE    0 pwl(0 0 29.5u 0 29.505u {vdd} 33.5u {vdd} 33.505u 0)

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XH VDD VDDB VREG VREF_SOURCE RST_SOURCE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+  PERIOD0 PERIOD1 SHORT WE
+  IBIAS_SOURCE IBIAS HOLD EN SAMPLE wh_harness
VIB IBIAS_SOURCE IBIAS 0

.control
save v(EN) i(VDD) i(VREF) i(VIB)
tran 50n 1.06m 0 500n

meas tran enable when v(EN)=$&threshold rise=2
let finish = enable + 1024e-6
meas tran supply_avg avg i(VDD)  from=$&enable to=$&finish
meas tran ref_avg    avg i(VREF) from=$&enable to=$&finish
meas tran bias_avg   avg i(VIB)  from=$&enable to=$&finish

* idle current over 100 us, ending 1 us before the next window's EN edge so
* that none of that window's wake-up falls inside it
meas tran next_enable when v(EN)=$&threshold rise=3
let idle_end   = next_enable - 1e-6
let idle_start = idle_end - 100e-6
meas tran idle_supply avg i(VDD)  from=$&idle_start to=$&idle_end
meas tran idle_ref    avg i(VREF) from=$&idle_start to=$&idle_end
meas tran idle_bias   avg i(VIB)  from=$&idle_start to=$&idle_end

* sources deliver negative branch current; the bias meter reads positive
let average_ua   = (-supply_avg - ref_avg + bias_avg) * 1e6
let supply_ua    = -supply_avg * 1e6
let reference_ua = -ref_avg * 1e6
let bias_ua      = bias_avg * 1e6
let idle_na      = (-idle_supply - idle_ref + idle_bias) * 1e9
echo "average_ua = $&average_ua"
echo "supply_ua = $&supply_ua"
echo "reference_ua = $&reference_ua"
echo "bias_ua = $&bias_ua"
echo "idle_na = $&idle_na"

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
