* ------------------------------------------------------------------------------
* harness.sp   whole circuit with sequencer, bias and gate load
* ------------------------------------------------------------------------------
* The deck that includes this file defines wh_sequencer_model at top level and
* feeds the supplies, reset and code lines. IB_OUT (the bias source) and IB_IN
* (the IBIAS pin) are joined in the deck, where the bias current is measured.

.subckt wh_harness VDD VDDB VREG VREF_SOURCE RST_SOURCE
+                  CODE0_SOURCE CODE1_SOURCE CODE2_SOURCE CODE3_SOURCE CODE4_SOURCE CODE5_SOURCE
+                  PERIOD0_SOURCE PERIOD1_SOURCE SHORT_SOURCE
+                  WE_SOURCE IB_OUT IB_IN HOLD EN SAMPLE

* ------------------------------------------------------------------------------
* Bench clock, 1 MHz, rising at whole microseconds
* ------------------------------------------------------------------------------
VCLK    CLK_SOURCE    0        pulse(0 {vdd} 0 5n 5n 495n 1u)

* ------------------------------------------------------------------------------
* Reference and bench logic through real source impedance
* ------------------------------------------------------------------------------
RREF    VREF_SOURCE     VREF     200
RCLK    CLK_SOURCE      CLK      1k
RRST    RST_SOURCE      RST_N    1k
RCODE0  CODE0_SOURCE    CODE0    1k
RCODE1  CODE1_SOURCE    CODE1    1k
RCODE2  CODE2_SOURCE    CODE2    1k
RCODE3  CODE3_SOURCE    CODE3    1k
RCODE4  CODE4_SOURCE    CODE4    1k
RCODE5  CODE5_SOURCE    CODE5    1k
RPER0   PERIOD0_SOURCE  PERIOD0  1k
RPER1   PERIOD1_SOURCE  PERIOD1  1k
RSHORT  SHORT_SOURCE    SHORT    1k
RWE     WE_SOURCE       CODE_WE  1k
CCLK    CLK             0        10f
CRST    RST_N           0        10f

* ------------------------------------------------------------------------------
* Sequencer, IP, bias source and regulator gate
* ------------------------------------------------------------------------------
XSEQ   CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PERIOD0 PERIOD1 SHORT CODE_WE
+      EN SAMPLE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 0 wh_sequencer_io

XDAC   VDD 0 VREF IB_IN EN SAMPLE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 HOLD windowhold_dac

XBIAS  IB_OUT EN VDDB 0 wh_bench_ibias

XLOAD  HOLD VREG 0 wh_gate_load

.ends wh_harness
