model top_compare: held output of the transistor circuit at eight codes

* ------------------------------------------------------------------------------
* top_compare.sp   top level on transistors at the model's eight codes
* ------------------------------------------------------------------------------
* Slots of 32 us from 2 us hold codes 4, 63, 12, 56, 21, 48, 30 and 39 in turn.
* EN is high for 24 us and SAMPLE from 6 us to 19 us of each slot, and SEL
* changes at the EN edge. benches/model/wh_model_driver.sv drives the model
* through the same slots.

.include spice/windowhold_dac.sp
.include benches/common/bench_parts.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
VDD   VDD          0  {vdd}
VDDB  VDDB         0  {vdd}
VREG  VREG         0  {vdd}
VREF  VREF_SOURCE  0  {vref}
RREF  VREF_SOURCE  VREF  200

* ------------------------------------------------------------------------------
* Window and code from bench sources
* ------------------------------------------------------------------------------
VEN      EN_SOURCE      0  pulse(0 {vdd} 2u 2n 2n {24u - 2n} 32u)
VSAMPLE  SAMPLE_SOURCE  0  pulse(0 {vdd} 8u 2n 2n {13u - 2n} 32u)
VSEL0    SEL0_SOURCE    0  PWL(0 0  34u 0  34.002u {vdd}  66u {vdd}  66.002u 0  130u 0  130.002u {vdd}
+                                162u {vdd}  162.002u 0  226u 0  226.002u {vdd})
VSEL1    SEL1_SOURCE    0  PWL(0 0  34u 0  34.002u {vdd}  66u {vdd}  66.002u 0  194u 0  194.002u {vdd})
VSEL2    SEL2_SOURCE    0  PWL(0 0  2u 0  2.002u {vdd}  98u {vdd}  98.002u 0  130u 0  130.002u {vdd}
+                                162u {vdd}  162.002u 0  194u 0  194.002u {vdd})
VSEL3    SEL3_SOURCE    0  PWL(0 0  34u 0  34.002u {vdd}  130u {vdd}  130.002u 0  194u 0  194.002u {vdd}
+                                226u {vdd}  226.002u 0)
VSEL4    SEL4_SOURCE    0  PWL(0 0  34u 0  34.002u {vdd}  66u {vdd}  66.002u 0  98u 0  98.002u {vdd}
+                                226u {vdd}  226.002u 0)
VSEL5    SEL5_SOURCE    0  PWL(0 0  34u 0  34.002u {vdd}  66u {vdd}  66.002u 0  98u 0  98.002u {vdd}
+                                130u {vdd}  130.002u 0  162u 0  162.002u {vdd}  194u {vdd}  194.002u 0
+                                226u 0  226.002u {vdd})

REN      EN_SOURCE      EN      1k
RSAMPLE  SAMPLE_SOURCE  SAMPLE  1k
RSEL0    SEL0_SOURCE    SEL0    1k
RSEL1    SEL1_SOURCE    SEL1    1k
RSEL2    SEL2_SOURCE    SEL2    1k
RSEL3    SEL3_SOURCE    SEL3    1k
RSEL4    SEL4_SOURCE    SEL4    1k
RSEL5    SEL5_SOURCE    SEL5    1k

* ------------------------------------------------------------------------------
* IP, bias source and regulator gate
* ------------------------------------------------------------------------------
XDAC   VDD 0 VREF IBIAS EN SAMPLE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 HOLD windowhold_dac
XBIAS  IBIAS EN VDDB 0 wh_bench_ibias
XLOAD  HOLD VREG 0 wh_gate_load

.control
save v(HOLD) v(XDAC.AOUT) v(XDAC.TAP)
* The trapezoidal rule rings by a few mV on AOUT and TAP at the 200 ns step
* and moves the pedestal by tens of uV, so these runs use Gear integration.
option method=gear
tran 20n 260u 0 200n
set wr_singlescale
set wr_vecnames
wrdata top_compare.txt v(HOLD) v(XDAC.AOUT) v(XDAC.TAP)
.endc

.end
