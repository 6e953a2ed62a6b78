model taps: string, tree and drivers through windows at every code

* ------------------------------------------------------------------------------
* taps.sp   tree output at all 64 codes, one window each
* ------------------------------------------------------------------------------
* Slots of 32 us from 2 us hold codes 0 to 63 in turn, with EN high for 24 us
* and SAMPLE from 6 us to 19 us of each slot. The tap of a code is the tree
* output when SAMPLE falls. The loads are those of benches/string_tree.sp.

.param window = 32u
.param start  = 2u

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
VDD       VDD          0  {vdd}
VSS       VSS          0  0
VREF      VREF_SOURCE  0  {vref}
RREF      VREF_SOURCE  VREF  200

* ------------------------------------------------------------------------------
* Window and code from bench sources
* ------------------------------------------------------------------------------
* Bit k of code n is a square wave of period 2^(k+1) slots.
VEN       EN_SOURCE      0  pulse(0 {vdd} {start}                 2n 2n {24u - 2n}          {window})
VSAMPLE   SAMPLE_SOURCE  0  pulse(0 {vdd} {start + 6u}            2n 2n {13u - 2n}          {window})
VSEL0     SEL0_SOURCE    0  pulse(0 {vdd} {start + 1 * window}    2n 2n {1 * window - 2n}   {2 * window})
VSEL1     SEL1_SOURCE    0  pulse(0 {vdd} {start + 2 * window}    2n 2n {2 * window - 2n}   {4 * window})
VSEL2     SEL2_SOURCE    0  pulse(0 {vdd} {start + 4 * window}    2n 2n {4 * window - 2n}   {8 * window})
VSEL3     SEL3_SOURCE    0  pulse(0 {vdd} {start + 8 * window}    2n 2n {8 * window - 2n}   {16 * window})
VSEL4     SEL4_SOURCE    0  pulse(0 {vdd} {start + 16 * window}   2n 2n {16 * window - 2n}  {32 * window})
VSEL5     SEL5_SOURCE    0  pulse(0 {vdd} {start + 32 * window}   2n 2n {32 * window - 2n}  {64 * window})

REN       EN_SOURCE      EN      1k
RSAMPLE   SAMPLE_SOURCE  SAMPLE  1k
RSEL0     SEL0_SOURCE    SEL0    1k
RSEL1     SEL1_SOURCE    SEL1    1k
RSEL2     SEL2_SOURCE    SEL2    1k
RSEL3     SEL3_SOURCE    SEL3    1k
RSEL4     SEL4_SOURCE    SEL4    1k
RSEL5     SEL5_SOURCE    SEL5    1k

* ------------------------------------------------------------------------------
* Blocks under test
* ------------------------------------------------------------------------------
XSEL  VDD VSS VREF EN SAMPLE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 OUT EN_AMP ENB_AMP SW SWB
+     wh_select_core

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* amplifier input gate, held in inversion, and wire
XMLOAD    VDD  OUT  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
COUT      OUT  VSS  25f

* sampling switch and its half-size dummy
XMSWLOAD  VSS  SW   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSWBLOAD VSS  SWB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads of the top level between the two cores
CSW       SW       VSS  10f
CSWB      SWB      VSS  10f
CENAMP    EN_AMP   VSS  15f
CENBAMP   ENB_AMP  VSS  15f

.control
save v(OUT)
* The trapezoidal rule rings by a few mV on AOUT and TAP at the 200 ns step
* and moves the pedestal by tens of uV, so these runs use Gear integration.
option method=gear
tran 20n 2.05m 0 500n
set wr_singlescale
set wr_vecnames
wrdata taps.txt v(OUT)
.endc

.end
