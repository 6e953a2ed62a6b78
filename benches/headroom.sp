headroom: refresh amplifier as a follower at codes 4 and 63, from the parked state

* ------------------------------------------------------------------------------
* headroom.sp   follower headroom, wake-up and step at the range ends
* ------------------------------------------------------------------------------
* EN rises at 0.5 us with AOUT parked and the Miller capacitor discharged, and
* the switch closes 6 us later onto a hold capacitor left at the other end of
* the range, so the code-63 core also makes the step from code 4. A third core
* with its switch open follows an input step for the slew rate. Margins are
* read 19 us after EN, where SAMPLE would fall.

.include spice/wh_hold_core.sp
.include benches/common/bench_parts.sp

.param    code_low  = 4
.param    code_high = 63
.csparam  lsb       = {vref / 64}
.csparam  tap_low   = {code_low * vref / 64}
.csparam  tap_high  = {code_high * vref / 64}

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
VDD       VDD       0         {vdd}
VDDB      VDDB      0         {vdd}
VREG      VREG      0         {vdd}
VSS       VSS       0         0

VEN       ENS       0         PWL(0 0  0.5u 0  0.505u {vdd})
VENB      ENBS      0         PWL(0 {vdd}  0.5u {vdd}  0.505u 0)
VSW       SWS       0         PWL(0 0  6.5u 0  6.505u {vdd})
VSWB      SWBS      0         PWL(0 {vdd}  6.5u {vdd}  6.505u 0)
REN       ENS       EN        1k
RENB      ENBS      ENB       1k
RSW       SWS       SW        1k
RSWB      SWBS      SWB       1k

* ------------------------------------------------------------------------------
* Code 4, hold capacitor starting at code 63
* ------------------------------------------------------------------------------
VTAP4    TAPS4    0        {code_low * vref / 64}
RTAP4    TAPS4    INP4     200k
Xbias4   IBIAS4S  EN       VDDB    VSS  wh_bench_ibias
VIB4     IBIAS4S  IBIAS4   0
Xcore4   INP4     AOUT4    AOUT4   HOLD4   EN ENB SW SWB IBIAS4 VDD VSS wh_hold_core
Xload4   HOLD4    VREG     VSS wh_gate_load

* ------------------------------------------------------------------------------
* Code 63, hold capacitor starting at code 4
* ------------------------------------------------------------------------------
VTAP63   TAPS63   0        {code_high * vref / 64}
RTAP63   TAPS63   INP63    200k
Xbias63  IBIAS63S EN       VDDB    VSS  wh_bench_ibias
VIB63    IBIAS63S IBIAS63  0
Xcore63  INP63    AOUT63   AOUT63  HOLD63  EN ENB SW SWB IBIAS63 VDD VSS wh_hold_core
Xload63  HOLD63   VREG     VSS wh_gate_load

* ------------------------------------------------------------------------------
* Input step from code 4 to 63 at 10 us, switch open, for the Miller slew
* ------------------------------------------------------------------------------
VTAPS    TAPSS    0        PWL(0 {code_low * vref / 64}  10u {code_low * vref / 64}
+                            10.005u {code_high * vref / 64})
RTAPS    TAPSS    INPS     200k
XbiasS   IBIASS   EN       VDDB    VSS  wh_bench_ibias
VOPEN    OPENS    0        0
VSHUT    SHUTS    0        {vdd}
ROPEN    OPENS    OPEN     1k
RSHUT    SHUTS    SHUT     1k
XcoreS   INPS     AOUTS    AOUTS   HOLDS   EN ENB OPEN SHUT IBIASS VDD VSS wh_hold_core
XloadS   HOLDS    VREG     VSS wh_gate_load

.ic v(HOLD4)={code_high * vref / 64} v(HOLD63)={code_low * vref / 64}

.control
save all
+    @m.xcore4.xamp.xmsa1.msky130_fd_pr__nfet_01v8[vdsat]
+    @m.xcore63.xamp.xmsa1.msky130_fd_pr__nfet_01v8[vdsat]
+    @m.xcore4.xamp.xmca.msky130_fd_pr__nfet_01v8[vdsat]
+    @m.xcore63.xamp.xmca.msky130_fd_pr__nfet_01v8[vdsat]
tran 10n 19.5u

* Measure names must differ from node names (aout4, hold63), because a
* measure's result shadows the node's vector in later measures.

* Margins at the end of the window
meas tran vdd_end      find v(VDD)                 at=19.45e-6
meas tran tail4        find v(xcore4.xamp.tail)    at=19.45e-6
meas tran tail63       find v(xcore63.xamp.tail)   at=19.45e-6
meas tran folda4       find v(xcore4.xamp.folda)   at=19.45e-6
meas tran foldb4       find v(xcore4.xamp.foldb)   at=19.45e-6
meas tran folda63      find v(xcore63.xamp.folda)  at=19.45e-6
meas tran foldb63      find v(xcore63.xamp.foldb)  at=19.45e-6
meas tran mirror4      find v(xcore4.xamp.mirror)  at=19.45e-6
meas tran mirror63     find v(xcore63.xamp.mirror) at=19.45e-6
meas tran out_end4     find v(AOUT4)               at=19.45e-6
meas tran out_end63    find v(AOUT63)              at=19.45e-6
meas tran held_end4    find v(HOLD4)               at=19.45e-6
meas tran held_end63   find v(HOLD63)              at=19.45e-6

meas tran sink_sat4     find @m.xcore4.xamp.xmsa1.msky130_fd_pr__nfet_01v8[vdsat]  at=19.45e-6
meas tran sink_sat63    find @m.xcore63.xamp.xmsa1.msky130_fd_pr__nfet_01v8[vdsat] at=19.45e-6
meas tran cascode_sat4  find @m.xcore4.xamp.xmca.msky130_fd_pr__nfet_01v8[vdsat]   at=19.45e-6
meas tran cascode_sat63 find @m.xcore63.xamp.xmca.msky130_fd_pr__nfet_01v8[vdsat]  at=19.45e-6

* Wake-up from the parked state, just before the switch closes
meas tran early4       find v(AOUT4)               at=6.49e-6
meas tran early63      find v(AOUT63)              at=6.49e-6

* Miller slew on the input step, 20 % to 80 %
meas tran slew_start   when v(AOUTS)=0.148  rise=1 from=10e-6
meas tran slew_end     when v(AOUTS)=0.480  rise=1 from=10e-6

* Step of HOLD from code 4 to 63, charged by the PMOS source
meas tran charge_start when v(HOLD63)=0.15  rise=1
meas tran charge_end   when v(HOLD63)=0.45  rise=1

* Current while enabled
meas tran supply_end   find i(VDD)                 at=19.45e-6
meas tran bias4_end    find i(VIB4)                at=19.45e-6
meas tran bias63_end   find i(VIB63)               at=19.45e-6

* Figures: plain |Vds| for the pair and tail, Vds less Vdsat for the fold
* sinks and cascodes
let tail_vsd_c4_v          = vdd_end - tail4
let tail_vsd_c63_v         = vdd_end - tail63
let pair_vsd_c4_v          = min(tail4 - folda4, tail4 - foldb4)
let pair_vsd_c63_v         = min(tail63 - folda63, tail63 - foldb63)
let cascode_vds_c4_v       = mirror4 - folda4
let cascode_vds_c63_v      = mirror63 - folda63
let sink_margin_c4_v       = folda4 - sink_sat4
let sink_margin_c63_v      = folda63 - sink_sat63
let cascode_margin_c4_v    = mirror4 - folda4 - cascode_sat4
let cascode_margin_c63_v   = mirror63 - folda63 - cascode_sat63
let follow_c4_mv           = abs(out_end4 - tap_low) * 1000
let follow_c63_mv          = abs(out_end63 - tap_high) * 1000
let aout_at_sample_c4_lsb  = abs(early4 - tap_low) / lsb
let aout_at_sample_c63_lsb = abs(early63 - tap_high) / lsb
let slew_v_per_us          = 0.332 / (slew_end - slew_start) / 1e6
let charge_ua_per_10pf     = 10e-12 * 0.3 / (charge_end - charge_start) * 1e6
let hold_settle_c63_lsb    = abs(held_end63 - tap_high) / lsb
let hold_settle_c4_lsb     = abs(held_end4 - tap_low) / lsb
let enabled_ua             = (-supply_end / 3 + (bias4_end + bias63_end) / 2) * 1e6

echo "tail_vsd_c4_v = $&tail_vsd_c4_v"
echo "tail_vsd_c63_v = $&tail_vsd_c63_v"
echo "pair_vsd_c4_v = $&pair_vsd_c4_v"
echo "pair_vsd_c63_v = $&pair_vsd_c63_v"
echo "cascode_vds_c4_v = $&cascode_vds_c4_v"
echo "cascode_vds_c63_v = $&cascode_vds_c63_v"
echo "sink_margin_c4_v = $&sink_margin_c4_v"
echo "sink_margin_c63_v = $&sink_margin_c63_v"
echo "cascode_margin_c4_v = $&cascode_margin_c4_v"
echo "cascode_margin_c63_v = $&cascode_margin_c63_v"
echo "follow_c4_mv = $&follow_c4_mv"
echo "follow_c63_mv = $&follow_c63_mv"
echo "aout_at_sample_c4_lsb = $&aout_at_sample_c4_lsb"
echo "aout_at_sample_c63_lsb = $&aout_at_sample_c63_lsb"
echo "slew_v_per_us = $&slew_v_per_us"
echo "charge_ua_per_10pf = $&charge_ua_per_10pf"
echo "hold_settle_c63_lsb = $&hold_settle_c63_lsb"
echo "hold_settle_c4_lsb = $&hold_settle_c4_lsb"
echo "enabled_ua = $&enabled_ua"
.endc

.end
