string_tree block bench: tap error, settling and currents

* ------------------------------------------------------------------------------
* string_tree.sp   string, tree and drivers through code windows
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------------------
VDD       VDD         0  {vdd}
VSS       VSS         0  0
VREFSRC   vref_src    0  {vref}
RREF      vref_src    VREF  200

* ------------------------------------------------------------------------------
* sequencer outputs
* ------------------------------------------------------------------------------
* Windows open every 40 us at 2, 42, 82 and 122 us for codes 4, 32, 37 and 63.
* EN is high 24 us and SAMPLE from 6 to 19 us into each window. SEL changes at
* the EN edge, as it does after a code write. A fifth window at 162 us ends as
* a reset ends it, with EN and SAMPLE falling together at 176 us.
VEN       en_src      0  PWL(0 0 2u 0 2.003u {vdd} 26.003u {vdd} 26.006u 0
+                            42u 0 42.003u {vdd} 66.003u {vdd} 66.006u 0
+                            82u 0 82.003u {vdd} 106.003u {vdd} 106.006u 0
+                            122u 0 122.003u {vdd} 146.003u {vdd} 146.006u 0
+                            162u 0 162.003u {vdd} 176u {vdd} 176.003u 0)
VSAMPLE   sample_src  0  PWL(0 0 8u 0 8.003u {vdd} 21.003u {vdd} 21.006u 0
+                            48u 0 48.003u {vdd} 61.003u {vdd} 61.006u 0
+                            88u 0 88.003u {vdd} 101.003u {vdd} 101.006u 0
+                            128u 0 128.003u {vdd} 141.003u {vdd} 141.006u 0
+                            168u 0 168.003u {vdd} 176u {vdd} 176.003u 0)
VSEL0     sel0_src    0  PWL(0 0 82u 0 82.003u {vdd})
VSEL1     sel1_src    0  PWL(0 0 122u 0 122.003u {vdd})
VSEL2     sel2_src    0  PWL(0 0 2u 0 2.003u {vdd} 42u {vdd} 42.003u 0 82u 0 82.003u {vdd})
VSEL3     sel3_src    0  PWL(0 0 122u 0 122.003u {vdd})
VSEL4     sel4_src    0  PWL(0 0 122u 0 122.003u {vdd})
VSEL5     sel5_src    0  PWL(0 0 42u 0 42.003u {vdd})

REN       en_src      EN      1k
RSAMPLE   sample_src  SAMPLE  1k
RSEL0     sel0_src    SEL0    1k
RSEL1     sel1_src    SEL1    1k
RSEL2     sel2_src    SEL2    1k
RSEL3     sel3_src    SEL3    1k
RSEL4     sel4_src    SEL4    1k
RSEL5     sel5_src    SEL5    1k

* ------------------------------------------------------------------------------
* blocks under test
* ------------------------------------------------------------------------------
XSEL VDD VSS VREF EN SAMPLE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 OUT EN_AMP ENB_AMP SW SWB
+ wh_select_core

* ------------------------------------------------------------------------------
* loads
* ------------------------------------------------------------------------------
* amplifier input gate, held in inversion, and wire
XMLOAD    VDD  OUT  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
COUT      OUT  VSS  50f

* sampling switch and its half-size dummy
XMSWLOAD  VSS  SW   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSWBLOAD VSS  SWB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* amplifier enables
CENAMP    EN_AMP   VSS  50f
CENBAMP   ENB_AMP  VSS  50f

* wires between the two cores
CSW       SW       VSS  10f
CSWB      SWB      VSS  10f

* ------------------------------------------------------------------------------
* run and figures
* ------------------------------------------------------------------------------
.control
save v(OUT) v(VDD) v(vref_src) v(SW) v(SWB) v(ENB_AMP) v(xsel.T0) i(VDD) i(VREFSRC)
* The six switches that carry tap 63. Device parameters are read by
* instance name, which only the schematic keeps (signoff sim --schematic).
save @m.xsel.xtree.xm0_63.msky130_fd_pr__nfet_01v8[vgs] @m.xsel.xtree.xm0_63.msky130_fd_pr__nfet_01v8[vth] @m.xsel.xtree.xm0_63.msky130_fd_pr__nfet_01v8[gds]
save @m.xsel.xtree.xm1_31.msky130_fd_pr__nfet_01v8[vgs] @m.xsel.xtree.xm1_31.msky130_fd_pr__nfet_01v8[vth] @m.xsel.xtree.xm1_31.msky130_fd_pr__nfet_01v8[gds]
save @m.xsel.xtree.xm2_15.msky130_fd_pr__nfet_01v8[vgs] @m.xsel.xtree.xm2_15.msky130_fd_pr__nfet_01v8[vth] @m.xsel.xtree.xm2_15.msky130_fd_pr__nfet_01v8[gds]
save @m.xsel.xtree.xm3_7.msky130_fd_pr__nfet_01v8[vgs] @m.xsel.xtree.xm3_7.msky130_fd_pr__nfet_01v8[vth] @m.xsel.xtree.xm3_7.msky130_fd_pr__nfet_01v8[gds]
save @m.xsel.xtree.xm4_3.msky130_fd_pr__nfet_01v8[vgs] @m.xsel.xtree.xm4_3.msky130_fd_pr__nfet_01v8[vth] @m.xsel.xtree.xm4_3.msky130_fd_pr__nfet_01v8[gds]
save @m.xsel.xtree.xm5_1.msky130_fd_pr__nfet_01v8[vgs] @m.xsel.xtree.xm5_1.msky130_fd_pr__nfet_01v8[vth] @m.xsel.xtree.xm5_1.msky130_fd_pr__nfet_01v8[gds]
* At the default tolerance the solver crosses the SW edge in one 0.8 ns step,
* which hides the order of SW and SWB.
option reltol=1e-4
tran 10n 180u

meas tran vdd_v FIND v(VDD) AT=1u
meas tran vref_v FIND v(vref_src) AT=1u
let lsb = vref_v / 64
let vdd_half = vdd_v / 2

* Settling is the last time in the window at which OUT is more than half an LSB
* from its value at the end of the window.
let worst_error_mv = 0
let worst_settle_us = 0
let worst_off_ua = 0
let worst_skew_ns = 0
foreach code 4 32 37 63
  if $code = 4
    let tw = 2e-6
  end
  if $code = 32
    let tw = 42e-6
  end
  if $code = 37
    let tw = 82e-6
  end
  if $code = 63
    let tw = 122e-6
  end
  let t_fix = tw + 5e-6
  let t_end = tw + 23.9e-6
  let t_on1 = tw + 10e-6
  let t_on2 = tw + 20e-6
  let t_off1 = tw + 32e-6
  let t_off2 = tw + 39.9e-6
  let t_sw1 = tw + 18e-6
  let t_sw2 = tw + 21e-6

  meas tran out_fix FIND v(OUT) AT=$&t_fix
  meas tran out_end FIND v(OUT) AT=$&t_end
  let tap_error = abs(out_fix - $code * lsb) * 1000

  let far = abs(v(OUT) - out_end) gt (lsb / 2)
  let inside = (time gt tw) and (time lt t_end)
  let settle = (vecmax(time * far * inside) - tw) * 1e6
  if settle < 0
    let settle = 0
  end

  meas tran i_string AVG i(VREFSRC) FROM=$&t_on1 TO=$&t_on2
  meas tran i_vdd_off AVG i(VDD) FROM=$&t_off1 TO=$&t_off2
  meas tran i_ref_off AVG i(VREFSRC) FROM=$&t_off1 TO=$&t_off2
  let string_ua = abs(i_string) * 1e6
  let off_ua = abs(i_vdd_off + i_ref_off) * 1e6

  * A time far into the run keeps only 0.1 ns once meas has printed it, so the
  * skew is taken as one TRIG-TARG interval.
  meas tran sw_delay TRIG v(SW) VAL=$&vdd_half FALL=1 TD=$&t_sw1 TARG v(SWB) VAL=$&vdd_half RISE=1 TD=$&t_sw1
  let skew = abs(sw_delay) * 1e9
  meas tran sw_dummy_on FIND v(SW) WHEN v(SWB)=0.3 RISE=1 TD=$&t_sw1
  let sw_at_dummy = abs(sw_dummy_on)

  echo "tap_error_mv_$code = $&tap_error"
  echo "settle_us_$code = $&settle"
  echo "string_ua_$code = $&string_ua"
  echo "off_current_ua_$code = $&off_ua"
  echo "sw_skew_ns_$code = $&skew"
  echo "sw_at_dummy_on_v_$code = $&sw_at_dummy"

  if tap_error > worst_error_mv
    let worst_error_mv = tap_error
  end
  if settle > worst_settle_us
    let worst_settle_us = settle
  end
  if off_ua > worst_off_ua
    let worst_off_ua = off_ua
  end
  if skew > worst_skew_ns
    let worst_skew_ns = skew
  end
end

echo "tap_error_mv = $&worst_error_mv"
echo "settle_us = $&worst_settle_us"
echo "off_current_ua = $&worst_off_ua"
echo "sw_skew_ns = $&worst_skew_ns"

* overdrive and on-resistance of the tap 63 path, 10 us into its window
let t_probe = 132e-6
let overdrive_v = 10
let path_kohm = 0
* The model and parameter go in variables because ngspice would read a dot or
* a bracket after $switch as part of the variable name.
set vgs_name = ".msky130_fd_pr__nfet_01v8[vgs]"
set vth_name = ".msky130_fd_pr__nfet_01v8[vth]"
set gds_name = ".msky130_fd_pr__nfet_01v8[gds]"
foreach switch xm0_63 xm1_31 xm2_15 xm3_7 xm4_3 xm5_1
  meas tran vgs_on FIND @m.xsel.xtree.$switch$vgs_name AT=$&t_probe
  meas tran vth_on FIND @m.xsel.xtree.$switch$vth_name AT=$&t_probe
  meas tran gds_on FIND @m.xsel.xtree.$switch$gds_name AT=$&t_probe
  if vgs_on - vth_on < overdrive_v
    let overdrive_v = vgs_on - vth_on
  end
  let path_kohm = path_kohm + 1e-3 / gds_on
end
echo "tree_overdrive_v_63 = $&overdrive_v"
echo "tree_path_kohm_63 = $&path_kohm"

* footer on-resistance from the bottom tap and the string current
meas tran v_foot AVG v(xsel.T0) FROM=132e-6 TO=142e-6
meas tran i_foot AVG i(VREFSRC) FROM=132e-6 TO=142e-6
let footer_ohm = abs(v_foot / i_foot)
echo "footer_ohm = $&footer_ohm"

* EN and SAMPLE falling together: the switch must open before the park device
* turns on. The figure is negative if ENB_AMP rises first, and the run fails if
* either edge is missing.
meas tran park_delay TRIG v(SW) VAL=$&vdd_half FALL=1 TD=175u TARG v(ENB_AMP) VAL=$&vdd_half RISE=1 TD=175u
meas tran sw_at_park_on FIND v(SW) WHEN v(ENB_AMP)=0.3 RISE=1 TD=175u
let switch_to_park_ns = park_delay * 1e9
let sw_at_park_on_v = sw_at_park_on
echo "switch_to_park_ns = $&switch_to_park_ns"
echo "sw_at_park_on_v = $&sw_at_park_on_v"
.endc

.end
