windowhold_dac wakeup: AOUT from the parked state at codes 0, 1, 4, 32 and 63
* ------------------------------------------------------------------------------
* wakeup.sp   amplifier wake from the parked state, whole circuit
* ------------------------------------------------------------------------------
* One copy of the IP for each code, each with its own reference resistor, bias
* source and gate load, all driven from one window source in the sequencer's
* full-window timing (EN 0 to 24 us, SAMPLE 6 to 19 us). SEL settles at 1 us.
* A first window at 2 us writes the code onto HOLD, and the measured window
* opens at 102 us, after 76 us parked. By then every node of the amplifier is
* held by its enable devices and TAP has returned to VREF, as after a full
* period.

.include spice/windowhold_dac.sp
.include benches/common/bench_parts.sp

.param first  = 2u
.param period = 100u

* ------------------------------------------------------------------------------
* Supplies, reference and bench logic
* ------------------------------------------------------------------------------
VDD      VDD            0  {vdd}
VDDB     VDDB           0  {vdd}
VREG     VREG           0  {vdd}
VREF     VREF_SOURCE    0  {vref}
VHIGH    HIGH_SOURCE    0  pwl(0 0 1u 0 1.002u {vdd})
VLOW     LOW_SOURCE     0  0
VEN      EN_SOURCE      0  pulse(0 {vdd} {first}      2n 2n {24u - 2n} {period})
VSAMPLE  SAMPLE_SOURCE  0  pulse(0 {vdd} {first + 6u} 2n 2n {13u - 2n} {period})

* ------------------------------------------------------------------------------
* One copy of the IP
* ------------------------------------------------------------------------------
.subckt wh_wakeup_copy VDD VDDB VREG VREF_SOURCE EN_SOURCE SAMPLE_SOURCE
+                      SEL0_SOURCE SEL1_SOURCE SEL2_SOURCE SEL3_SOURCE SEL4_SOURCE SEL5_SOURCE
RREF     VREF_SOURCE    VREF    200
REN      EN_SOURCE      EN      1k
RSAMPLE  SAMPLE_SOURCE  SAMPLE  1k
RSEL0    SEL0_SOURCE    SEL0    1k
RSEL1    SEL1_SOURCE    SEL1    1k
RSEL2    SEL2_SOURCE    SEL2    1k
RSEL3    SEL3_SOURCE    SEL3    1k
RSEL4    SEL4_SOURCE    SEL4    1k
RSEL5    SEL5_SOURCE    SEL5    1k
XDAC     VDD 0 VREF IBIAS EN SAMPLE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 HOLD windowhold_dac
XBIAS    IBIAS EN VDDB 0 wh_bench_ibias
XLOAD    HOLD VREG 0 wh_gate_load
.ends wh_wakeup_copy

* ------------------------------------------------------------------------------
* Codes 0, 1, 4, 32 and 63
* ------------------------------------------------------------------------------
*        supplies          reference    window                    SEL0 to SEL5
XC0   VDD VDDB VREG  VREF_SOURCE  EN_SOURCE SAMPLE_SOURCE
+     LOW_SOURCE  LOW_SOURCE  LOW_SOURCE  LOW_SOURCE  LOW_SOURCE  LOW_SOURCE  wh_wakeup_copy
XC1   VDD VDDB VREG  VREF_SOURCE  EN_SOURCE SAMPLE_SOURCE
+     HIGH_SOURCE LOW_SOURCE  LOW_SOURCE  LOW_SOURCE  LOW_SOURCE  LOW_SOURCE  wh_wakeup_copy
XC4   VDD VDDB VREG  VREF_SOURCE  EN_SOURCE SAMPLE_SOURCE
+     LOW_SOURCE  LOW_SOURCE  HIGH_SOURCE LOW_SOURCE  LOW_SOURCE  LOW_SOURCE  wh_wakeup_copy
XC32  VDD VDDB VREG  VREF_SOURCE  EN_SOURCE SAMPLE_SOURCE
+     LOW_SOURCE  LOW_SOURCE  LOW_SOURCE  LOW_SOURCE  LOW_SOURCE  HIGH_SOURCE wh_wakeup_copy
XC63  VDD VDDB VREG  VREF_SOURCE  EN_SOURCE SAMPLE_SOURCE
+     HIGH_SOURCE HIGH_SOURCE HIGH_SOURCE HIGH_SOURCE HIGH_SOURCE HIGH_SOURCE wh_wakeup_copy

.control
save v(xc0.en) v(xc0.sample)
+    v(xc0.xdac.aout) v(xc0.xdac.tap) v(xc1.xdac.aout) v(xc1.xdac.tap)
+    v(xc4.xdac.aout) v(xc4.xdac.tap) v(xc32.xdac.aout) v(xc32.xdac.tap)
+    v(xc63.xdac.aout) v(xc63.xdac.tap)

* The table keeps the measured window alone, from 2 us before its EN edge.
tran 10n 128u 100u 20n

let en       = v(xc0.en)
let sample   = v(xc0.sample)
let aout_c0  = v(xc0.xdac.aout)
let tap_c0   = v(xc0.xdac.tap)
let aout_c1  = v(xc1.xdac.aout)
let tap_c1   = v(xc1.xdac.tap)
let aout_c4  = v(xc4.xdac.aout)
let tap_c4   = v(xc4.xdac.tap)
let aout_c32 = v(xc32.xdac.aout)
let tap_c32  = v(xc32.xdac.tap)
let aout_c63 = v(xc63.xdac.aout)
let tap_c63  = v(xc63.xdac.tap)
set wr_singlescale
set wr_vecnames
wrdata wakeup_waves.txt en sample aout_c0 tap_c0 aout_c1 tap_c1 aout_c4 tap_c4
+      aout_c32 tap_c32 aout_c63 tap_c63
.endc

.end
