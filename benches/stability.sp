stability: refresh amplifier loop gain, switch closed and open, codes 4 and 63

* ------------------------------------------------------------------------------
* stability.sp   loop gain at the FB tap, codes 4 and 63
* ------------------------------------------------------------------------------
* The loop stays closed through a probe between AOUT and FB: a 0 V source in
* series (VPROBE) and a current source into AOUT (IPROBE). One AC run drives
* the voltage source and a second the current source, and the two are combined
* by Tian's method, so AOUT keeps every load, the FB half of the pair
* included. With the switch on, the amplifier sees the switch resistance in
* series with the hold capacitor and gate load. A second copy at each code has
* the switch off, as in the cycles before SAMPLE rises, so the amplifier
* drives its own output node alone.

.include spice/wh_hold_core.sp
.include benches/common/bench_parts.sp

.param  code_low  = 4
.param  code_high = 63

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
VDD       VDD       0         {vdd}
VDDB      VDDB      0         {vdd}
VREG      VREG      0         {vdd}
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

* ------------------------------------------------------------------------------
* Code 4
* ------------------------------------------------------------------------------
VTAP4     TAPS4     0         {code_low * vref / 64}
RTAP4     TAPS4     INP4      200k
Xbias4    IBIAS4    EN        VDDB    VSS  wh_bench_ibias
Xcore4    INP4      FB4       AOUT4   HOLD4   EN ENB SW SWB IBIAS4 VDD VSS wh_hold_core
Xload4    HOLD4     VREG      VSS wh_gate_load
VPROBE4   FB4       AOUT4     dc 0 ac 1
IPROBE4   0         AOUT4     dc 0 ac 0

* ------------------------------------------------------------------------------
* Code 63
* ------------------------------------------------------------------------------
VTAP63    TAPS63    0         {code_high * vref / 64}
RTAP63    TAPS63    INP63     200k
Xbias63   IBIAS63   EN        VDDB    VSS  wh_bench_ibias
Xcore63   INP63     FB63      AOUT63  HOLD63  EN ENB SW SWB IBIAS63 VDD VSS wh_hold_core
Xload63   HOLD63    VREG      VSS wh_gate_load
VPROBE63  FB63      AOUT63    dc 0 ac 1
IPROBE63  0         AOUT63    dc 0 ac 0

* ------------------------------------------------------------------------------
* Switch open, codes 4 and 63
* ------------------------------------------------------------------------------
* RHOLD keeps the isolated hold node at its code for the operating point.
* Each copy has its own input resistor, because the pair's gate capacitance
* would couple one copy's tail into another's input through a shared one.
RTAP4O    TAPS4     INP4O     200k
Xbias4o   IBIAS4O   EN        VDDB    VSS  wh_bench_ibias
Xcore4o   INP4O     FB4O      AOUT4O  HOLD4O  EN ENB SWOFF SWBOFF IBIAS4O VDD VSS wh_hold_core
Xload4o   HOLD4O    VREG      VSS wh_gate_load
VPROBE4O  FB4O      AOUT4O    dc 0 ac 1
IPROBE4O  0         AOUT4O    dc 0 ac 0
RHOLD4O   TAPS4     HOLD4O    1G

RTAP63O   TAPS63    INP63O    200k
Xbias63o  IBIAS63O  EN        VDDB    VSS  wh_bench_ibias
Xcore63o  INP63O    FB63O     AOUT63O HOLD63O EN ENB SWOFF SWBOFF IBIAS63O VDD VSS wh_hold_core
Xload63o  HOLD63O   VREG      VSS wh_gate_load
VPROBE63O FB63O     AOUT63O   dc 0 ac 1
IPROBE63O 0         AOUT63O   dc 0 ac 0
RHOLD63O  TAPS63    HOLD63O   1G

* ------------------------------------------------------------------------------
* Gate load alone, for its capacitance on HOLD
* ------------------------------------------------------------------------------
VGATE4    GATE4     0         dc {code_low * vref / 64} ac 1
VGATE63   GATE63    0         dc {code_high * vref / 64} ac 1
Xgate4    GATE4     VREG      VSS wh_gate_load
Xgate63   GATE63    VREG      VSS wh_gate_load

.control
save v(AOUT4) v(FB4) v(AOUT63) v(FB63) v(AOUT4O) v(FB4O) v(AOUT63O) v(FB63O)
+    i(VPROBE4) i(VPROBE63) i(VPROBE4O) i(VPROBE63O) i(VGATE4) i(VGATE63)

* Voltage injection: Tv = -v(AOUT) / v(FB)
ac dec 40 1 100meg
let tv4   = -v(AOUT4) / v(FB4)
let tv63  = -v(AOUT63) / v(FB63)
let tv4o  = -v(AOUT4O) / v(FB4O)
let tv63o = -v(AOUT63O) / v(FB63O)

* Gate load capacitance at 10 kHz
let gate4_ff  = -imag(i(VGATE4)) / (2 * pi * frequency) * 1e15
let gate63_ff = -imag(i(VGATE63)) / (2 * pi * frequency) * 1e15
meas ac gate4     find gate4_ff  at=10k
meas ac gate63    find gate63_ff at=10k
echo "gate_load_c4_ff = $&gate4"
echo "gate_load_c63_ff = $&gate63"

* Current injection into AOUT: Ti = (1 - i) / i, where i = -i(VPROBE) is the
* share that flows on to FB
alter @VPROBE4[acmag]   = 0
alter @VPROBE63[acmag]  = 0
alter @VPROBE4O[acmag]  = 0
alter @VPROBE63O[acmag] = 0
alter @IPROBE4[acmag]   = 1
alter @IPROBE63[acmag]  = 1
alter @IPROBE4O[acmag]  = 1
alter @IPROBE63O[acmag] = 1
ac dec 40 1 100meg
let ti4   = (1 + i(VPROBE4)) / -i(VPROBE4)
let ti63  = (1 + i(VPROBE63)) / -i(VPROBE63)
let ti4o  = (1 + i(VPROBE4O)) / -i(VPROBE4O)
let ti63o = (1 + i(VPROBE63O)) / -i(VPROBE63O)

* Loop gain T = (Tv Ti - 1) / (Tv + Ti + 2) and its unwrapped phase
let loop4        = (ac1.tv4 * ti4 - 1) / (ac1.tv4 + ti4 + 2)
let loop63       = (ac1.tv63 * ti63 - 1) / (ac1.tv63 + ti63 + 2)
let loop4o       = (ac1.tv4o * ti4o - 1) / (ac1.tv4o + ti4o + 2)
let loop63o      = (ac1.tv63o * ti63o - 1) / (ac1.tv63o + ti63o + 2)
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
