droop: hold core refreshed in one window, then held 8.2 ms at codes 4, 32 and 63

* ------------------------------------------------------------------------------
* droop.sp   held-voltage droop after one refresh window
* ------------------------------------------------------------------------------
* The window follows the sequencer from 1 us: EN at 1 us, SW from 7 us to
* 20 us, EN off at 25 us. The reference is HOLD at 26 us, and the droop is the
* largest excursion from it over the next 1.024, 2.048, 4.096 and 8.192 ms.

.include spice/wh_hold_core.sp
.include benches/common/bench_parts.sp

.param    code_low  = 4
.param    code_mid  = 32
.param    code_high = 63
.csparam  lsb       = {vref / 64}

* ngspice puts gmin across every junction, three of them on HOLD, and on a node
* held by leakage alone its default of 1e-12 S would be most of the droop.
.option   gmin      = 1e-15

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
* Three hold cores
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
save v(HOLD4) v(HOLD32) v(HOLD63) i(VDD)
tran 1u 8.22m 0 2u

* Reference at 26 us
meas tran ref4          find v(HOLD4)  at=26u
meas tran ref32         find v(HOLD32) at=26u
meas tran ref63         find v(HOLD63) at=26u

* Excursions over 1.024 ms
meas tran high4         max  v(HOLD4)  from=26u to=1050u
meas tran low4          min  v(HOLD4)  from=26u to=1050u
meas tran high32        max  v(HOLD32) from=26u to=1050u
meas tran low32         min  v(HOLD32) from=26u to=1050u
meas tran high63        max  v(HOLD63) from=26u to=1050u
meas tran low63         min  v(HOLD63) from=26u to=1050u

* Excursions over 2.048 ms
meas tran high4_2ms     max  v(HOLD4)  from=26u to=2074u
meas tran low4_2ms      min  v(HOLD4)  from=26u to=2074u
meas tran high32_2ms    max  v(HOLD32) from=26u to=2074u
meas tran low32_2ms     min  v(HOLD32) from=26u to=2074u
meas tran high63_2ms    max  v(HOLD63) from=26u to=2074u
meas tran low63_2ms     min  v(HOLD63) from=26u to=2074u

* Excursions over 4.096 ms
meas tran high4_4ms     max  v(HOLD4)  from=26u to=4122u
meas tran low4_4ms      min  v(HOLD4)  from=26u to=4122u
meas tran high32_4ms    max  v(HOLD32) from=26u to=4122u
meas tran low32_4ms     min  v(HOLD32) from=26u to=4122u
meas tran high63_4ms    max  v(HOLD63) from=26u to=4122u
meas tran low63_4ms     min  v(HOLD63) from=26u to=4122u

* Excursions over 8.192 ms
meas tran high4_8ms     max  v(HOLD4)  from=26u to=8218u
meas tran low4_8ms      min  v(HOLD4)  from=26u to=8218u
meas tran high32_8ms    max  v(HOLD32) from=26u to=8218u
meas tran low32_8ms     min  v(HOLD32) from=26u to=8218u
meas tran high63_8ms    max  v(HOLD63) from=26u to=8218u
meas tran low63_8ms     min  v(HOLD63) from=26u to=8218u

* Supply current of the three disabled cores
meas tran supply_off    avg  i(VDD)    from=1000u to=8000u

let droop_c4_lsb      = max(high4 - ref4, ref4 - low4) / lsb
let droop_c32_lsb     = max(high32 - ref32, ref32 - low32) / lsb
let droop_c63_lsb     = max(high63 - ref63, ref63 - low63) / lsb
let droop_2ms_c4_lsb  = max(high4_2ms - ref4, ref4 - low4_2ms) / lsb
let droop_2ms_c32_lsb = max(high32_2ms - ref32, ref32 - low32_2ms) / lsb
let droop_2ms_c63_lsb = max(high63_2ms - ref63, ref63 - low63_2ms) / lsb
let droop_4ms_c4_lsb  = max(high4_4ms - ref4, ref4 - low4_4ms) / lsb
let droop_4ms_c32_lsb = max(high32_4ms - ref32, ref32 - low32_4ms) / lsb
let droop_4ms_c63_lsb = max(high63_4ms - ref63, ref63 - low63_4ms) / lsb
let droop_8ms_c4_lsb  = max(high4_8ms - ref4, ref4 - low4_8ms) / lsb
let droop_8ms_c32_lsb = max(high32_8ms - ref32, ref32 - low32_8ms) / lsb
let droop_8ms_c63_lsb = max(high63_8ms - ref63, ref63 - low63_8ms) / lsb
let droop_lsb         = max(max(droop_c4_lsb, droop_c32_lsb), droop_c63_lsb)
let droop_2ms_lsb     = max(max(droop_2ms_c4_lsb, droop_2ms_c32_lsb), droop_2ms_c63_lsb)
let droop_4ms_lsb     = max(max(droop_4ms_c4_lsb, droop_4ms_c32_lsb), droop_4ms_c63_lsb)
let droop_8ms_lsb     = max(max(droop_8ms_c4_lsb, droop_8ms_c32_lsb), droop_8ms_c63_lsb)
let off_current_na    = abs(supply_off) / 3 * 1e9
let held_error_c4_mv  = abs(ref4 - 4 * lsb) * 1000
let held_error_c32_mv = abs(ref32 - 32 * lsb) * 1000
let held_error_c63_mv = abs(ref63 - 63 * lsb) * 1000

echo "droop_lsb = $&droop_lsb"
echo "droop_2ms_lsb = $&droop_2ms_lsb"
echo "droop_4ms_lsb = $&droop_4ms_lsb"
echo "droop_8ms_lsb = $&droop_8ms_lsb"
echo "droop_c4_lsb = $&droop_c4_lsb"
echo "droop_c32_lsb = $&droop_c32_lsb"
echo "droop_c63_lsb = $&droop_c63_lsb"
echo "droop_2ms_c4_lsb = $&droop_2ms_c4_lsb"
echo "droop_2ms_c32_lsb = $&droop_2ms_c32_lsb"
echo "droop_2ms_c63_lsb = $&droop_2ms_c63_lsb"
echo "droop_4ms_c4_lsb = $&droop_4ms_c4_lsb"
echo "droop_4ms_c32_lsb = $&droop_4ms_c32_lsb"
echo "droop_4ms_c63_lsb = $&droop_4ms_c63_lsb"
echo "droop_8ms_c4_lsb = $&droop_8ms_c4_lsb"
echo "droop_8ms_c32_lsb = $&droop_8ms_c32_lsb"
echo "droop_8ms_c63_lsb = $&droop_8ms_c63_lsb"
echo "off_current_na = $&off_current_na"
echo "held_error_c4_mv = $&held_error_c4_mv"
echo "held_error_c32_mv = $&held_error_c32_mv"
echo "held_error_c63_mv = $&held_error_c63_mv"

* Waveform table for the datasheet's droop curve, on the 1 us grid of the run
linearize v(HOLD4) v(HOLD32) v(HOLD63)
let hold4  = v(HOLD4)
let hold32 = v(HOLD32)
let hold63 = v(HOLD63)
set wr_singlescale
set wr_vecnames
wrdata droop_waves.txt hold4 hold32 hold63
.endc

.end
