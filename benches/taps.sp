wh_select_core taps: settled tap voltage at codes 4 to 63
* ------------------------------------------------------------------------------
* taps.sp   settled TAP voltage of every code, select core alone
* ------------------------------------------------------------------------------

* TAP settles to 0.01 LSB within 0.6 us of a code step at slow_cold, and the
* slot leaves several times that before each read.
.param slot  = 4u
.param start = 1u
.csparam slot  = {slot}
.csparam start = {start}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
VDD       VDD          0  {vdd}
VSS       VSS          0  0
VREF      VREF_SOURCE  0  {vref}
RREF      VREF_SOURCE  VREF  200

* ------------------------------------------------------------------------------
* Enable and code from bench sources
* ------------------------------------------------------------------------------
* EN rises once, 0.5 us before code 4, and stays high. Bit k of
* code 4 + n is a square wave of period 2^(k+1) slots, delayed so that slot 0
* holds code 4.
* SAMPLE is held low. SW and SWB load only gates here, and every tap is read
* static at the end of its slot, so the sampling window would lengthen the run
* and change no figure.
VEN       EN_SOURCE      0  pwl(0 0 {start / 2} 0 {start / 2 + 2n} {vdd})
VSAMPLE   SAMPLE_SOURCE  0  0
VSEL0     SEL0_SOURCE    0  pulse(0 {vdd} {start + 1 * slot}    2n 2n {1 * slot - 2n}    {2 * slot})
VSEL1     SEL1_SOURCE    0  pulse(0 {vdd} {start + 2 * slot}    2n 2n {2 * slot - 2n}    {4 * slot})
VSEL2     SEL2_SOURCE    0  pulse(0 {vdd} {start}               2n 2n {4 * slot - 2n}    {8 * slot})
VSEL3     SEL3_SOURCE    0  pulse(0 {vdd} {start + 4 * slot}    2n 2n {8 * slot - 2n}    {16 * slot})
VSEL4     SEL4_SOURCE    0  pulse(0 {vdd} {start + 12 * slot}   2n 2n {16 * slot - 2n}   {32 * slot})
VSEL5     SEL5_SOURCE    0  pulse(0 {vdd} {start + 28 * slot}   2n 2n {32 * slot - 2n}   {64 * slot})

REN       EN_SOURCE      EN      1k
RSAMPLE   SAMPLE_SOURCE  SAMPLE  1k
RSEL0     SEL0_SOURCE    SEL0    1k
RSEL1     SEL1_SOURCE    SEL1    1k
RSEL2     SEL2_SOURCE    SEL2    1k
RSEL3     SEL3_SOURCE    SEL3    1k
RSEL4     SEL4_SOURCE    SEL4    1k
RSEL5     SEL5_SOURCE    SEL5    1k

* ------------------------------------------------------------------------------
* Block under test
* ------------------------------------------------------------------------------
XDUT  VDD VSS VREF EN SAMPLE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 OUT EN_AMP ENB_AMP SW SWB
+     wh_select_core

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* amplifier input gate, held in inversion, and wire
* The tap net is OUT because ngspice lists the initial transient solution by
* node name, and a node called tap would print a line that reads as a tap line.
XMLOAD    VDD  OUT  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
COUT      OUT  VSS  25f

* sampling switch and its half-size dummy
XMSWLOAD  VSS  SW   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSWBLOAD VSS  SWB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wires of the top level between the two cores
CSW       SW       VSS  10f
CSWB      SWB      VSS  10f
CENAMP    EN_AMP   VSS  15f
CENBAMP   ENB_AMP  VSS  15f

.control
save v(OUT)
* With the trapezoidal rule TAP still moved by 0.003 LSB at the end of some
* slots, so the run uses Gear integration.
option method=gear
let stop = start + 60 * slot
tran 10n $&stop 0 100n

* settled tap per code
* The vector is removed before each measure, so that a measure that fails
* leaves a line that the measurement script refuses, never the last code's value.
let index = 0
let volts = 0
while index < 60
  let code   = index + 4
  let moment = start + (index + 1) * slot - 20e-9
  unlet volts
  meas tran volts find v(OUT) at=$&moment
  echo "tap $&code $&volts"
  let index = index + 1
end
.endc

.end
