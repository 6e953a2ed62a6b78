* ------------------------------------------------------------------------------
* sequencer.sp   refresh sequencer in co-simulation, with bridges
* ------------------------------------------------------------------------------

* The deck that includes this file defines the co-simulation model at top
* level, because $ROOT is replaced in the deck alone:
*
*   .model wh_sequencer_model d_cosim simulation="$ROOT/build/cosim/wh_sequencer_cosim.so"
*
* d_cosim ties its first pin to the most significant bit of each vector of
* wh_sequencer_cosim, so the pins are listed from the top bit down:
*
*   inputs[11:0]  clk rst_n code[5] code[4] code[3] code[2] code[1] code[0]
*                 period[1] period[0] short code_we
*   outputs[7:0]  en sample sel[5] sel[4] sel[3] sel[2] sel[1] sel[0]

.subckt wh_sequencer_io CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+                       PERIOD0 PERIOD1 SHORT CODE_WE
+                       EN SAMPLE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 VSS

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------
AIN  [%vd(CLK VSS) %vd(RST_N VSS)
+     %vd(CODE5 VSS) %vd(CODE4 VSS) %vd(CODE3 VSS) %vd(CODE2 VSS) %vd(CODE1 VSS) %vd(CODE0 VSS)
+     %vd(PERIOD1 VSS) %vd(PERIOD0 VSS) %vd(SHORT VSS) %vd(CODE_WE VSS)]
+    [clk_bit rst_n_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit
+     period1_bit period0_bit short_bit code_we_bit]
+    wh_sequencer_in

.model wh_sequencer_in  adc_bridge  in_low  = {vdd / 2}
+                                   in_high = {vdd / 2}

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
ASEQ [clk_bit rst_n_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit
+     period1_bit period0_bit short_bit code_we_bit]
+    [en_bit sample_bit sel5_bit sel4_bit sel3_bit sel2_bit sel1_bit sel0_bit]
+    wh_sequencer_model

* ------------------------------------------------------------------------------
* Output bridges and cell output resistance
* ------------------------------------------------------------------------------
AOUT [en_bit sample_bit sel5_bit sel4_bit sel3_bit sel2_bit sel1_bit sel0_bit]
+    [%vd(EN_CELL VSS) %vd(SAMPLE_CELL VSS)
+     %vd(SEL5_CELL VSS) %vd(SEL4_CELL VSS) %vd(SEL3_CELL VSS) %vd(SEL2_CELL VSS)
+     %vd(SEL1_CELL VSS) %vd(SEL0_CELL VSS)]
+    wh_sequencer_out

.model wh_sequencer_out  dac_bridge  out_low   = 0
+                                    out_high  = {vdd}
+                                    out_undef = {vdd / 2}
+                                    t_rise    = 2n
+                                    t_fall    = 2n

REN      EN_CELL      EN      1k
RSAMPLE  SAMPLE_CELL  SAMPLE  1k
RSEL0    SEL0_CELL    SEL0    1k
RSEL1    SEL1_CELL    SEL1    1k
RSEL2    SEL2_CELL    SEL2    1k
RSEL3    SEL3_CELL    SEL3    1k
RSEL4    SEL4_CELL    SEL4    1k
RSEL5    SEL5_CELL    SEL5    1k

.ends wh_sequencer_io
