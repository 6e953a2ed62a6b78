stability: refresh amplifier loop gain, switch closed and open, codes 4 and 63

* ------------------------------------------------------------------------------
* stability.sp   loop gain broken at FB, codes 4 and 63
* ------------------------------------------------------------------------------
* The loop is closed for DC through LBREAK and opened for AC, with the
* stimulus coupled into FB through CBREAK. With the switch on, the amplifier
* sees the switch resistance in series with the hold capacitor and gate load.
* A second copy at each code has the switch off, as in the cycles before
* SAMPLE rises, so the amplifier drives its own output node alone.

.include spice/wh_hold_core.sp
.include benches/common/bench_parts.sp

.param  code_low  = 4
.param  code_high = 63

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
VDD       VDD       0         {vdd}
VDDB      VDDB      0         {vdd}
VSS       VSS       0         0
VEN       ENS       0         {vdd}
VENB      ENBS      0         0
VSW       SWS       0         {vdd}
VSWB      SWBS      0         0
VSWOFF    SWOFFS    0         0
VSWBOFF   SWBOFFS   0         {vdd}
REN       ENS       EN        1k
RENB      ENBS      ENB       1k
RSW       SWS       SW        1k
RSWB      SWBS      SWB       1k
RSWOFF    SWOFFS    SWOFF     1k
RSWBOFF   SWBOFFS   SWBOFF    1k
VSTIM     STIM      0         dc 0 ac 1

* ------------------------------------------------------------------------------
* Code 4
* ------------------------------------------------------------------------------
VTAP4     TAPS4     0         {code_low * vref / 64}
RTAP4     TAPS4     INP4      200k
Xbias4    IBIAS4    EN        VDDB    VSS  wh_bench_ibias
Xcore4    INP4      FB4       AOUT4   HOLD4   EN ENB SW SWB IBIAS4 VDD VSS wh_hold_core
Xload4    HOLD4     VDD       wh_gate_load
LBREAK4   AOUT4     FB4       1G
CBREAK4   STIM      FB4       1

* ------------------------------------------------------------------------------
* Code 63
* ------------------------------------------------------------------------------
VTAP63    TAPS63    0         {code_high * vref / 64}
RTAP63    TAPS63    INP63     200k
Xbias63   IBIAS63   EN        VDDB    VSS  wh_bench_ibias
Xcore63   INP63     FB63      AOUT63  HOLD63  EN ENB SW SWB IBIAS63 VDD VSS wh_hold_core
Xload63   HOLD63    VDD       wh_gate_load
LBREAK63  AOUT63    FB63      1G
CBREAK63  STIM      FB63      1

* ------------------------------------------------------------------------------
* Switch open, codes 4 and 63
* ------------------------------------------------------------------------------
* RHOLD keeps the isolated hold node at its code for the operating point.
Xbias4o   IBIAS4O   EN        VDDB    VSS  wh_bench_ibias
Xcore4o   INP4      FB4O      AOUT4O  HOLD4O  EN ENB SWOFF SWBOFF IBIAS4O VDD VSS wh_hold_core
Xload4o   HOLD4O    VDD       wh_gate_load
LBREAK4O  AOUT4O    FB4O      1G
CBREAK4O  STIM      FB4O      1
RHOLD4O   TAPS4     HOLD4O    1G

Xbias63o  IBIAS63O  EN        VDDB    VSS  wh_bench_ibias
Xcore63o  INP63     FB63O     AOUT63O HOLD63O EN ENB SWOFF SWBOFF IBIAS63O VDD VSS wh_hold_core
Xload63o  HOLD63O   VDD       wh_gate_load
LBREAK63O AOUT63O   FB63O     1G
CBREAK63O STIM      FB63O     1
RHOLD63O  TAPS63    HOLD63O   1G

.control
save v(AOUT4) v(FB4) v(AOUT63) v(FB63) v(AOUT4O) v(FB4O) v(AOUT63O) v(FB63O)
ac dec 40 1 100meg

* Loop gain and its unwrapped phase
let loop4        = -v(AOUT4) / v(FB4)
let loop63       = -v(AOUT63) / v(FB63)
let loop4o       = -v(AOUT4O) / v(FB4O)
let loop63o      = -v(AOUT63O) / v(FB63O)
let gain4_db     = db(loop4)
let gain63_db    = db(loop63)
let gain4o_db    = db(loop4o)
let gain63o_db   = db(loop63o)
let phase4_deg   = 180 / pi * cph(loop4)
let phase63_deg  = 180 / pi * cph(loop63)
let phase4o_deg  = 180 / pi * cph(loop4o)
let phase63o_deg = 180 / pi * cph(loop63o)

* switch closed
meas ac ugf4      when gain4_db=0
meas ac ugf63     when gain63_db=0
meas ac phase4    find phase4_deg  at=$&ugf4
meas ac phase63   find phase63_deg at=$&ugf63
meas ac dc_gain4  find gain4_db    at=1
meas ac dc_gain63 find gain63_db   at=1

let phase_margin_c4_deg  = 180 + phase4
let phase_margin_c63_deg = 180 + phase63
let phase_margin_deg     = min(phase_margin_c4_deg, phase_margin_c63_deg)
let ugf_c4_mhz           = ugf4 / 1e6
let ugf_c63_mhz          = ugf63 / 1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "phase_margin_c4_deg = $&phase_margin_c4_deg"
echo "phase_margin_c63_deg = $&phase_margin_c63_deg"
echo "ugf_c4_mhz = $&ugf_c4_mhz"
echo "ugf_c63_mhz = $&ugf_c63_mhz"
echo "dc_gain_c4_db = $&dc_gain4"
echo "dc_gain_c63_db = $&dc_gain63"

* switch open
meas ac ugf4o     when gain4o_db=0
meas ac ugf63o    when gain63o_db=0
meas ac phase4o   find phase4o_deg  at=$&ugf4o
meas ac phase63o  find phase63o_deg at=$&ugf63o

let phase_margin_open_c4_deg  = 180 + phase4o
let phase_margin_open_c63_deg = 180 + phase63o
let phase_margin_open_deg     = min(phase_margin_open_c4_deg, phase_margin_open_c63_deg)
let ugf_open_c4_mhz           = ugf4o / 1e6
let ugf_open_c63_mhz          = ugf63o / 1e6
echo "phase_margin_open_deg = $&phase_margin_open_deg"
echo "phase_margin_open_c4_deg = $&phase_margin_open_c4_deg"
echo "phase_margin_open_c63_deg = $&phase_margin_open_c63_deg"
echo "ugf_open_c4_mhz = $&ugf_open_c4_mhz"
echo "ugf_open_c63_mhz = $&ugf_open_c63_mhz"
.endc

.end
