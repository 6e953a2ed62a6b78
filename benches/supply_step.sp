windowhold_dac supply_step: VDD and VREG stepped during a hold at codes 4 and 63
* ------------------------------------------------------------------------------
* supply_step.sp   held voltage through a full-range supply step
* ------------------------------------------------------------------------------
* One window (EN 2 to 26 us, SAMPLE 8 to 21 us) writes the code, then VDD and
* VREG fall from 1.95 V to 1.6 V over 40 to 41 us and rise back over 51 to
* 52 us. Each code has a copy on steady 1.95 V supplies, and the move of HOLD
* is read against that copy up to 62 us. The deck sets its own supplies in
* place of the corner's, so that every corner sees the full-range step at its
* own process and temperature.

.include spice/windowhold_dac.sp
.include benches/common/bench_parts.sp

* Capacitance from HOLD to the stepped supply, for the datasheet's limit. The
* steady copies carry the same capacitance to their own supply.
.param    hold_supply_cap = 0

.param    supply_high = 1.95
.param    supply_low  = 1.6
.csparam  step_v      = {supply_high - supply_low}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
VDD_STEP     VDD_STEP     0  PWL(0 {supply_high}  40u {supply_high}  41u {supply_low}  51u {supply_low}  52u {supply_high})
VREG_STEP    VREG_STEP    0  PWL(0 {supply_high}  40u {supply_high}  41u {supply_low}  51u {supply_low}  52u {supply_high})
VDD_STEADY   VDD_STEADY   0  {supply_high}
VREG_STEADY  VREG_STEADY  0  {supply_high}
VDDB         VDDB         0  {supply_high}
VREF         VREF_SOURCE  0  {vref}

* ------------------------------------------------------------------------------
* Window from bench sources
* ------------------------------------------------------------------------------
VEN          EN_SOURCE      0  PWL(0 0  2u 0  2.002u {supply_high}  26u {supply_high}  26.002u 0)
VSAMPLE      SAMPLE_SOURCE  0  PWL(0 0  8u 0  8.002u {supply_high}  21u {supply_high}  21.002u 0)
VLOW         LOW_SOURCE     0  0

* ------------------------------------------------------------------------------
* Code 4, stepped and steady
* ------------------------------------------------------------------------------
* SEL comes from the copy's own VDD, as the sequencer's outputs do.
REN4S        EN_SOURCE      EN4S      1k
RSAMPLE4S    SAMPLE_SOURCE  SAMPLE4S  1k
RSEL04S      LOW_SOURCE     SEL04S    1k
RSEL14S      LOW_SOURCE     SEL14S    1k
RSEL24S      VDD_STEP       SEL24S    1k
RSEL34S      LOW_SOURCE     SEL34S    1k
RSEL44S      LOW_SOURCE     SEL44S    1k
RSEL54S      LOW_SOURCE     SEL54S    1k
RREF4S       VREF_SOURCE    VREF4S    200
XDAC4S   VDD_STEP 0 VREF4S IBIAS4S EN4S SAMPLE4S SEL04S SEL14S SEL24S SEL34S SEL44S SEL54S
+        HOLD_STEP4 windowhold_dac
XBIAS4S  IBIAS4S EN4S VDDB 0 wh_bench_ibias
XLOAD4S  HOLD_STEP4 VREG_STEP 0 wh_gate_load
CSUPPLY4S    HOLD_STEP4     VDD_STEP    {hold_supply_cap}

REN4Q        EN_SOURCE      EN4Q      1k
RSAMPLE4Q    SAMPLE_SOURCE  SAMPLE4Q  1k
RSEL04Q      LOW_SOURCE     SEL04Q    1k
RSEL14Q      LOW_SOURCE     SEL14Q    1k
RSEL24Q      VDD_STEADY     SEL24Q    1k
RSEL34Q      LOW_SOURCE     SEL34Q    1k
RSEL44Q      LOW_SOURCE     SEL44Q    1k
RSEL54Q      LOW_SOURCE     SEL54Q    1k
RREF4Q       VREF_SOURCE    VREF4Q    200
XDAC4Q   VDD_STEADY 0 VREF4Q IBIAS4Q EN4Q SAMPLE4Q SEL04Q SEL14Q SEL24Q SEL34Q SEL44Q SEL54Q
+        HOLD_STEADY4 windowhold_dac
XBIAS4Q  IBIAS4Q EN4Q VDDB 0 wh_bench_ibias
XLOAD4Q  HOLD_STEADY4 VREG_STEADY 0 wh_gate_load
CSUPPLY4Q    HOLD_STEADY4   VDD_STEADY  {hold_supply_cap}

* ------------------------------------------------------------------------------
* Code 63, stepped and steady
* ------------------------------------------------------------------------------
REN63S       EN_SOURCE      EN63S      1k
RSAMPLE63S   SAMPLE_SOURCE  SAMPLE63S  1k
RSEL063S     VDD_STEP       SEL063S    1k
RSEL163S     VDD_STEP       SEL163S    1k
RSEL263S     VDD_STEP       SEL263S    1k
RSEL363S     VDD_STEP       SEL363S    1k
RSEL463S     VDD_STEP       SEL463S    1k
RSEL563S     VDD_STEP       SEL563S    1k
RREF63S      VREF_SOURCE    VREF63S    200
XDAC63S  VDD_STEP 0 VREF63S IBIAS63S EN63S SAMPLE63S SEL063S SEL163S SEL263S SEL363S SEL463S
+        SEL563S HOLD_STEP63 windowhold_dac
XBIAS63S IBIAS63S EN63S VDDB 0 wh_bench_ibias
XLOAD63S HOLD_STEP63 VREG_STEP 0 wh_gate_load
CSUPPLY63S   HOLD_STEP63    VDD_STEP    {hold_supply_cap}

REN63Q       EN_SOURCE      EN63Q      1k
RSAMPLE63Q   SAMPLE_SOURCE  SAMPLE63Q  1k
RSEL063Q     VDD_STEADY     SEL063Q    1k
RSEL163Q     VDD_STEADY     SEL163Q    1k
RSEL263Q     VDD_STEADY     SEL263Q    1k
RSEL363Q     VDD_STEADY     SEL363Q    1k
RSEL463Q     VDD_STEADY     SEL463Q    1k
RSEL563Q     VDD_STEADY     SEL563Q    1k
RREF63Q      VREF_SOURCE    VREF63Q    200
XDAC63Q  VDD_STEADY 0 VREF63Q IBIAS63Q EN63Q SAMPLE63Q SEL063Q SEL163Q SEL263Q SEL363Q SEL463Q
+        SEL563Q HOLD_STEADY63 windowhold_dac
XBIAS63Q IBIAS63Q EN63Q VDDB 0 wh_bench_ibias
XLOAD63Q HOLD_STEADY63 VREG_STEADY 0 wh_gate_load
CSUPPLY63Q   HOLD_STEADY63  VDD_STEADY  {hold_supply_cap}

.control
save v(HOLD_STEP4) v(HOLD_STEADY4) v(HOLD_STEP63) v(HOLD_STEADY63)
tran 20n 62u 0 50n

let move4  = v(HOLD_STEP4) - v(HOLD_STEADY4)
let move63 = v(HOLD_STEP63) - v(HOLD_STEADY63)

* From the start of the step to 10 us after the supplies are back
meas tran high4     max  move4   from=40u to=62u
meas tran low4      min  move4   from=40u to=62u
meas tran high63    max  move63  from=40u to=62u
meas tran low63     min  move63  from=40u to=62u
meas tran after4    find move4   at=62u
meas tran after63   find move63  at=62u

let supply_step_c4_mv           = max(abs(high4), abs(low4)) * 1000
let supply_step_c63_mv          = max(abs(high63), abs(low63)) * 1000
let supply_step_mv              = max(supply_step_c4_mv, supply_step_c63_mv)
let supply_step_mv_per_v        = supply_step_mv / step_v
let supply_step_residual_c4_uv  = abs(after4) * 1e6
let supply_step_residual_c63_uv = abs(after63) * 1e6

echo "supply_step_mv = $&supply_step_mv"
echo "supply_step_mv_per_v = $&supply_step_mv_per_v"
echo "supply_step_c4_mv = $&supply_step_c4_mv"
echo "supply_step_c63_mv = $&supply_step_c63_mv"
echo "supply_step_residual_c4_uv = $&supply_step_residual_c4_uv"
echo "supply_step_residual_c63_uv = $&supply_step_residual_c63_uv"
.endc

.end
