model hold_core: follower windows at five codes, then a 1 ms hold

* ------------------------------------------------------------------------------
* hold_core.sp   hold core as a follower through three windows
* ------------------------------------------------------------------------------
* Three copies of the hold core, each with its own select core for the switch
* and enable drivers, bias source and gate load, take three windows in slots
* of 32 us from 2 us (EN high for 24 us, SAMPLE from 6 us to 19 us) and then
* hold for 1 ms. Their taps come from bench sources through the source
* resistance of the string and tree:
*
*   copy low    codes 4, 63, 4     (full-scale write up, then down)
*   copy mid    codes 12, 48, 32
*   copy high   codes 63, 4, 63    (full-scale write down, then up)
*
* The tap steps at the EN edge, as the tree output does when SEL changes. The
* select cores' strings sit on VSS, so they draw nothing and their own taps
* are left open.

.include benches/common/bench_parts.sp

.param slot = 32u
.param lsb  = {vref / 64}

* ------------------------------------------------------------------------------
* Supplies and window
* ------------------------------------------------------------------------------
VDD       VDD            0  {vdd}
VDDB      VDDB           0  {vdd}
VREG      VREG           0  {vdd}
VSS       VSS            0  0
VEN       EN_SOURCE      0  PWL(0 0  2u 0  2.002u {vdd}  26u {vdd}  26.002u 0
+                                    34u 0  34.002u {vdd}  58u {vdd}  58.002u 0
+                                    66u 0  66.002u {vdd}  90u {vdd}  90.002u 0)
VSAMPLE   SAMPLE_SOURCE  0  PWL(0 0  8u 0  8.002u {vdd}  21u {vdd}  21.002u 0
+                                    40u 0  40.002u {vdd}  53u {vdd}  53.002u 0
+                                    72u 0  72.002u {vdd}  85u {vdd}  85.002u 0)
VSEL      SEL_SOURCE     0  0
REN       EN_SOURCE      EN      1k
RSAMPLE   SAMPLE_SOURCE  SAMPLE  1k
RSEL      SEL_SOURCE     SEL     1k

* ------------------------------------------------------------------------------
* Taps
* ------------------------------------------------------------------------------
* About 70 kohm of string at mid-scale and 10 kohm of tree path
VTAPL     TAPL_SOURCE    0  PWL(0 {4 * lsb}   34u {4 * lsb}   34.002u {63 * lsb}  66u {63 * lsb}  66.002u {4 * lsb})
VTAPM     TAPM_SOURCE    0  PWL(0 {12 * lsb}  34u {12 * lsb}  34.002u {48 * lsb}  66u {48 * lsb}  66.002u {32 * lsb})
VTAPH     TAPH_SOURCE    0  PWL(0 {63 * lsb}  34u {63 * lsb}  34.002u {4 * lsb}   66u {4 * lsb}   66.002u {63 * lsb})
RTAPL     TAPL_SOURCE    TAPL    80k
RTAPM     TAPM_SOURCE    TAPM    80k
RTAPH     TAPH_SOURCE    TAPH    80k
CTAPL     TAPL           VSS     25f
CTAPM     TAPM           VSS     25f
CTAPH     TAPH           VSS     25f

* ------------------------------------------------------------------------------
* Three hold cores
* ------------------------------------------------------------------------------
XSELL  VDD VSS VSS EN SAMPLE SEL SEL SEL SEL SEL SEL SELTAPL ENAMPL ENBAMPL SWL SWBL
+      wh_select_core
XCOREL TAPL AOUTL AOUTL HOLDL ENAMPL ENBAMPL SWL SWBL IBIASL VDD VSS wh_hold_core
XBIASL IBIASL EN VDDB VSS wh_bench_ibias
XLOADL HOLDL VREG VSS wh_gate_load
CSWL      SWL      VSS  10f
CSWBL     SWBL     VSS  10f
CENAMPL   ENAMPL   VSS  15f
CENBAMPL  ENBAMPL  VSS  15f

XSELM  VDD VSS VSS EN SAMPLE SEL SEL SEL SEL SEL SEL SELTAPM ENAMPM ENBAMPM SWM SWBM
+      wh_select_core
XCOREM TAPM AOUTM AOUTM HOLDM ENAMPM ENBAMPM SWM SWBM IBIASM VDD VSS wh_hold_core
XBIASM IBIASM EN VDDB VSS wh_bench_ibias
XLOADM HOLDM VREG VSS wh_gate_load
CSWM      SWM      VSS  10f
CSWBM     SWBM     VSS  10f
CENAMPM   ENAMPM   VSS  15f
CENBAMPM  ENBAMPM  VSS  15f

XSELH  VDD VSS VSS EN SAMPLE SEL SEL SEL SEL SEL SEL SELTAPH ENAMPH ENBAMPH SWH SWBH
+      wh_select_core
XCOREH TAPH AOUTH AOUTH HOLDH ENAMPH ENBAMPH SWH SWBH IBIASH VDD VSS wh_hold_core
XBIASH IBIASH EN VDDB VSS wh_bench_ibias
XLOADH HOLDH VREG VSS wh_gate_load
CSWH      SWH      VSS  10f
CSWBH     SWBH     VSS  10f
CENAMPH   ENAMPH   VSS  15f
CENBAMPH  ENBAMPH  VSS  15f

.control
save v(TAPL) v(AOUTL) v(HOLDL) v(TAPM) v(AOUTM) v(HOLDM) v(TAPH) v(AOUTH) v(HOLDH)
* The trapezoidal rule rings by a few mV on AOUT and TAP at the 200 ns step
* and moves the pedestal by tens of uV, so these runs use Gear integration.
option method=gear
* ngspice puts gmin across every junction, and on HOLD, held by leakage alone,
* its default of 1e-12 S would be most of the droop rate that the model takes.
option gmin=1e-15
tran 20n 1.1m 0 200n
set wr_singlescale
set wr_vecnames
wrdata hold_core.txt v(TAPL) v(AOUTL) v(HOLDL) v(TAPM) v(AOUTM) v(HOLDM) v(TAPH) v(AOUTH) v(HOLDH)
.endc

.end
