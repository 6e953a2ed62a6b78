windowhold_dac sequencer co-simulation with RC loads
* ------------------------------------------------------------------------------
* sequencer_cosim.sp   sequencer co-simulation with RC loads
* ------------------------------------------------------------------------------

.model wh_sequencer_model d_cosim simulation="$ROOT/build/cosim/wh_sequencer_cosim.so"

.include benches/common/sequencer.sp

* ------------------------------------------------------------------------------
* Stimulus timing
* ------------------------------------------------------------------------------
* Inputs change at falling clock edges (whole microseconds), half a cycle
* ahead of the rising edge that samples them.
.param edge         = 5n
.param reset_end    = 4u
.param first_write  = 40u
.param second_write = 50u
.param strobe       = 4u

* ------------------------------------------------------------------------------
* Bench drivers
* ------------------------------------------------------------------------------
.subckt bench_driver OUT VSS first_level=0 second_level=0
VSRC  SOURCE  VSS  PWL(0 0  {first_write} 0  {first_write + edge} {first_level * vdd}
+                           {second_write} {first_level * vdd}  {second_write + edge} {second_level * vdd})
RSRC  SOURCE  OUT  1k
CPIN  OUT     VSS  20f
.ends bench_driver

VSS      VSS         0        0

VCLK     CLK_SOURCE  VSS      PULSE(0 {vdd} 0.5u {edge} {edge} {0.5u - edge} 1u)
RCLK     CLK_SOURCE  CLK      1k
CCLK     CLK         VSS      20f

VRESET   RST_SOURCE  VSS      PWL(0 0  {reset_end} 0  {reset_end + edge} {vdd})
RRESET   RST_SOURCE  RST_N    1k
CRESET   RST_N       VSS      20f

VWRITE   WE_SOURCE   VSS      PWL(0 0
+                                 {first_write}            0      {first_write + edge}            {vdd}
+                                 {first_write + strobe}   {vdd}  {first_write + strobe + edge}   0
+                                 {second_write}           0      {second_write + edge}           {vdd}
+                                 {second_write + strobe}  {vdd}  {second_write + strobe + edge}  0)
RWRITE   WE_SOURCE   CODE_WE  1k
CWRITE   CODE_WE     VSS      20f

* codes 63, then 21
XCODE0   CODE0  VSS  bench_driver  first_level=1  second_level=1
XCODE1   CODE1  VSS  bench_driver  first_level=1  second_level=0
XCODE2   CODE2  VSS  bench_driver  first_level=1  second_level=1
XCODE3   CODE3  VSS  bench_driver  first_level=1  second_level=0
XCODE4   CODE4  VSS  bench_driver  first_level=1  second_level=1
XCODE5   CODE5  VSS  bench_driver  first_level=1  second_level=0

* default mode: period 1024, full windows
XPERIOD0 PERIOD0  VSS  bench_driver  first_level=0  second_level=0
XPERIOD1 PERIOD1  VSS  bench_driver  first_level=0  second_level=0
XSHORT   SHORT    VSS  bench_driver  first_level=0  second_level=0

* ------------------------------------------------------------------------------
* Sequencer and loads
* ------------------------------------------------------------------------------
XSEQ  CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PERIOD0 PERIOD1 SHORT CODE_WE
+     EN SAMPLE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 VSS  wh_sequencer_io

CEN      EN      VSS  20f
CSAMPLE  SAMPLE  VSS  20f
CSEL0    SEL0    VSS  20f
CSEL1    SEL1    VSS  20f
CSEL2    SEL2    VSS  20f
CSEL3    SEL3    VSS  20f
CSEL4    SEL4    VSS  20f
CSEL5    SEL5    VSS  20f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(EN) v(SAMPLE) v(SEL0) v(SEL1) v(SEL2) v(SEL3) v(SEL4) v(SEL5)
.tran 1u 2.2m

* EN rises at reset release, at the first write, then every 1024 cycles
.meas tran en_rise_3          when v(EN) = {vdd / 2} rise = 3
.meas tran en_rise_4          when v(EN) = {vdd / 2} rise = 4
.meas tran refresh_period_us  param = '(en_rise_4 - en_rise_3) * 1e6'

* SAMPLE drops early once, at the second write, so EN falls 1 to 4 pair
* with SAMPLE falls 1, 3, 4 and 5
.meas tran sample_fall_1      when v(SAMPLE) = {vdd / 2} fall = 1
.meas tran sample_fall_3      when v(SAMPLE) = {vdd / 2} fall = 3
.meas tran sample_fall_4      when v(SAMPLE) = {vdd / 2} fall = 4
.meas tran sample_fall_5      when v(SAMPLE) = {vdd / 2} fall = 5
.meas tran en_fall_1          when v(EN) = {vdd / 2} fall = 1
.meas tran en_fall_2          when v(EN) = {vdd / 2} fall = 2
.meas tran en_fall_3          when v(EN) = {vdd / 2} fall = 3
.meas tran en_fall_4          when v(EN) = {vdd / 2} fall = 4
.meas tran sample_lead_us     param = 'min(min(en_fall_1 - sample_fall_1, en_fall_2 - sample_fall_3),
+                                          min(en_fall_3 - sample_fall_4, en_fall_4 - sample_fall_5)) * 1e6'

* periodic window
.meas tran sample_rise_4      when v(SAMPLE) = {vdd / 2} rise = 4
.meas tran sample_delay_us    param = '(sample_rise_4 - en_rise_3) * 1e6'
.meas tran sample_high_us     param = '(sample_fall_4 - sample_rise_4) * 1e6'

* code at SAMPLE rise, first write
.meas tran sel0_write         find v(SEL0) when v(SAMPLE) = {vdd / 2} rise = 2
.meas tran sel1_write         find v(SEL1) when v(SAMPLE) = {vdd / 2} rise = 2
.meas tran sel2_write         find v(SEL2) when v(SAMPLE) = {vdd / 2} rise = 2
.meas tran sel3_write         find v(SEL3) when v(SAMPLE) = {vdd / 2} rise = 2
.meas tran sel4_write         find v(SEL4) when v(SAMPLE) = {vdd / 2} rise = 2
.meas tran sel5_write         find v(SEL5) when v(SAMPLE) = {vdd / 2} rise = 2
.meas tran sel_code_write     param = '(sel0_write > vdd / 2) + 2 * (sel1_write > vdd / 2)
+                                      + 4 * (sel2_write > vdd / 2) + 8 * (sel3_write > vdd / 2)
+                                      + 16 * (sel4_write > vdd / 2) + 32 * (sel5_write > vdd / 2)'

* code at SAMPLE rise, periodic window
.meas tran sel0_refresh       find v(SEL0) when v(SAMPLE) = {vdd / 2} rise = 4
.meas tran sel1_refresh       find v(SEL1) when v(SAMPLE) = {vdd / 2} rise = 4
.meas tran sel2_refresh       find v(SEL2) when v(SAMPLE) = {vdd / 2} rise = 4
.meas tran sel3_refresh       find v(SEL3) when v(SAMPLE) = {vdd / 2} rise = 4
.meas tran sel4_refresh       find v(SEL4) when v(SAMPLE) = {vdd / 2} rise = 4
.meas tran sel5_refresh       find v(SEL5) when v(SAMPLE) = {vdd / 2} rise = 4
.meas tran sel_code_refresh   param = '(sel0_refresh > vdd / 2) + 2 * (sel1_refresh > vdd / 2)
+                                      + 4 * (sel2_refresh > vdd / 2) + 8 * (sel3_refresh > vdd / 2)
+                                      + 16 * (sel4_refresh > vdd / 2) + 32 * (sel5_refresh > vdd / 2)'

.end
