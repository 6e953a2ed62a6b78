windowhold_dac linearity: held output at codes 4 to 63
* ------------------------------------------------------------------------------
* linearity.sp   held voltage of every code, windows from bench sources
* ------------------------------------------------------------------------------
* EN, SAMPLE and SEL follow the sequencer's window (EN 0 to 24 us, SAMPLE 6 to
* 19 us) from bench sources, in windows of 32 us that step the code from 4 to
* 63. Each code is read 2 us after EN falls, from the held capacitor alone.

.include spice/windowhold_dac.sp
.include benches/common/bench_parts.sp

.param window = 32u
.param start  = 2u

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
* Bit k of code 4 + n is a square wave of period 2^(k+1) windows, delayed so
* that window 0 holds code 4.
VEN      EN_SOURCE      0  pulse(0 {vdd} {start}                    2n 2n {24u - 2n}            {window})
VSAMPLE  SAMPLE_SOURCE  0  pulse(0 {vdd} {start + 6u}               2n 2n {13u - 2n}            {window})
VSEL0    SEL0_SOURCE    0  pulse(0 {vdd} {start + 1 * window}       2n 2n {1 * window - 2n}     {2 * window})
VSEL1    SEL1_SOURCE    0  pulse(0 {vdd} {start + 2 * window}       2n 2n {2 * window - 2n}     {4 * window})
VSEL2    SEL2_SOURCE    0  pulse(0 {vdd} {start}                    2n 2n {4 * window - 2n}     {8 * window})
VSEL3    SEL3_SOURCE    0  pulse(0 {vdd} {start + 4 * window}       2n 2n {8 * window - 2n}     {16 * window})
VSEL4    SEL4_SOURCE    0  pulse(0 {vdd} {start + 12 * window}      2n 2n {16 * window - 2n}    {32 * window})
VSEL5    SEL5_SOURCE    0  pulse(0 {vdd} {start + 28 * window}      2n 2n {32 * window - 2n}    {64 * window})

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
save v(HOLD)
tran 50n 1.922m 0 200n

* held voltage per code
* The vector is removed before each measure, so that a measure that fails
* leaves a line that the measurement script refuses, never the last code's value.
let index = 0
let volts = 0
while index < 60
  let code   = index + 4
  let moment = 2e-6 + index * 32e-6 + 26e-6
  unlet volts
  meas tran volts find v(HOLD) at=$&moment
  echo "held $&code $&volts"
  let index = index + 1
end
.endc

.end
