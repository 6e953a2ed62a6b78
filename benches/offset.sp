offset: hold core error terms at codes 4, 32 and 63, one mismatch sample

* ------------------------------------------------------------------------------
* offset.sp   amplifier offset, injection and settling residual
* ------------------------------------------------------------------------------
* One window as the sequencer makes it: EN at 1 us, SW from 7 us to 20 us, EN
* off at 25 us. The offset is AOUT less the tap just before SW falls, the
* settling residual is HOLD less AOUT there, and the injection is the step of
* HOLD from there to 26 us, after the switch has opened and the amplifier is
* parked. Figures are signed, so that the mean and sigma of a seed run can be
* formed.

.include spice/wh_hold_core.sp
.include benches/common/bench_parts.sp

.param    code_low  = 4
.param    code_mid  = 32
.param    code_high = 63
.csparam  tap_low   = {code_low * vref / 64}
.csparam  tap_mid   = {code_mid * vref / 64}
.csparam  tap_high  = {code_high * vref / 64}

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
VDD       VDD       0         {vdd}
VDDB      VDDB      0         {vdd}
VREG      VREG      0         {vdd}
VSS       VSS       0         0

VEN       ENS       0         PWL(0 0  1u 0  1.005u {vdd}  25u {vdd}  25.005u 0)
VENB      ENBS      0         PWL(0 {vdd}  1u {vdd}  1.005u 0  25u 0  25.005u {vdd})
VSW       SWS       0         PWL(0 0  7u 0  7.005u {vdd}  20u {vdd}  20.005u 0)
VSWB      SWBS      0         PWL(0 {vdd}  7u {vdd}  7.005u 0  20u 0  20.005u {vdd})
REN       ENS       EN        1k
RENB      ENBS      ENB       1k
RSW       SWS       SW        1k
RSWB      SWBS      SWB       1k

* ------------------------------------------------------------------------------
* Three hold cores, each starting from an empty hold capacitor
* ------------------------------------------------------------------------------
VTAP4     TAPS4     0         {code_low * vref / 64}
RTAP4     TAPS4     INP4      200k
Xbias4    IBIAS4    EN        VDDB      VSS wh_bench_ibias
Xcore4    INP4      AOUT4     AOUT4     HOLD4     EN ENB SW SWB IBIAS4 VDD VSS wh_hold_core
Xload4    HOLD4     VREG      VSS wh_gate_load

VTAP32    TAPS32    0         {code_mid * vref / 64}
RTAP32    TAPS32    INP32     200k
Xbias32   IBIAS32   EN        VDDB      VSS wh_bench_ibias
Xcore32   INP32     AOUT32    AOUT32    HOLD32    EN ENB SW SWB IBIAS32 VDD VSS wh_hold_core
Xload32   HOLD32    VREG      VSS wh_gate_load

VTAP63    TAPS63    0         {code_high * vref / 64}
RTAP63    TAPS63    INP63     200k
Xbias63   IBIAS63   EN        VDDB      VSS wh_bench_ibias
Xcore63   INP63     AOUT63    AOUT63    HOLD63    EN ENB SW SWB IBIAS63 VDD VSS wh_hold_core
Xload63   HOLD63    VREG      VSS wh_gate_load

.control
save v(AOUT4) v(AOUT32) v(AOUT63) v(HOLD4) v(HOLD32) v(HOLD63)
tran 20n 27u 0 50n

* Just before SW falls, and after the window has closed
meas tran out_low      find v(AOUT4)  at=19.9u
meas tran out_mid      find v(AOUT32) at=19.9u
meas tran out_high     find v(AOUT63) at=19.9u
meas tran held_low     find v(HOLD4)  at=19.9u
meas tran held_mid     find v(HOLD32) at=19.9u
meas tran held_high    find v(HOLD63) at=19.9u
meas tran kept_low     find v(HOLD4)  at=26u
meas tran kept_mid     find v(HOLD32) at=26u
meas tran kept_high    find v(HOLD63) at=26u

let offset_c4_mv     = (out_low - tap_low) * 1000
let offset_c32_mv    = (out_mid - tap_mid) * 1000
let offset_c63_mv    = (out_high - tap_high) * 1000
let residual_c4_mv   = (held_low - out_low) * 1000
let residual_c32_mv  = (held_mid - out_mid) * 1000
let residual_c63_mv  = (held_high - out_high) * 1000
let injection_c4_mv  = (kept_low - held_low) * 1000
let injection_c32_mv = (kept_mid - held_mid) * 1000
let injection_c63_mv = (kept_high - held_high) * 1000
echo "offset_c4_mv = $&offset_c4_mv"
echo "offset_c32_mv = $&offset_c32_mv"
echo "offset_c63_mv = $&offset_c63_mv"
echo "residual_c4_mv = $&residual_c4_mv"
echo "residual_c32_mv = $&residual_c32_mv"
echo "residual_c63_mv = $&residual_c63_mv"
echo "injection_c4_mv = $&injection_c4_mv"
echo "injection_c32_mv = $&injection_c32_mv"
echo "injection_c63_mv = $&injection_c63_mv"
.endc

.end
