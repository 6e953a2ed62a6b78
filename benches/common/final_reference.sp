* ------------------------------------------------------------------------------
* final_reference.sp   code 63 held with SAMPLE kept high
* ------------------------------------------------------------------------------
* The final value of a step to code 63 is taken from this second copy of the
* IP on supplies of its own. EN rises at 1 us and SAMPLE at 7 us and both stay
* high, so HOLD follows the amplifier until it stops moving.

.subckt wh_final_reference HOLD

VDD      VDD           0  {vdd}
VDDB     VDDB          0  {vdd}
VREG     VREG          0  {vdd}
VREF     VREF_SOURCE   0  {vref}
VEN      EN_SOURCE     0  pulse(0 {vdd} 1u 2n 2n 1 2)
VSAMPLE  SAMPLE_SOURCE 0  pulse(0 {vdd} 7u 2n 2n 1 2)
VSEL     SEL_SOURCE    0  {vdd}

RREF     VREF_SOURCE    VREF    200
REN      EN_SOURCE      EN      1k
RSAMPLE  SAMPLE_SOURCE  SAMPLE  1k
RSEL0    SEL_SOURCE     SEL0    1k
RSEL1    SEL_SOURCE     SEL1    1k
RSEL2    SEL_SOURCE     SEL2    1k
RSEL3    SEL_SOURCE     SEL3    1k
RSEL4    SEL_SOURCE     SEL4    1k
RSEL5    SEL_SOURCE     SEL5    1k

XDAC   VDD 0 VREF IBIAS EN SAMPLE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 HOLD windowhold_dac
XBIAS  IBIAS EN VDDB 0 wh_bench_ibias
XLOAD  HOLD VREG 0 wh_gate_load

.ends wh_final_reference
