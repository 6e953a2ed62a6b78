windowhold_dac noise: noise on HOLD with the window open, codes 4 and 63

* ------------------------------------------------------------------------------
* noise.sp   noise on HOLD while SAMPLE is high
* ------------------------------------------------------------------------------
* The whole circuit sits in its window with EN and SAMPLE high and the code
* static. The noise of HOLD integrated from 1 Hz to 100 MHz is what the hold
* capacitor freezes when SAMPLE falls, because the switch opens much faster
* than the loop's time constant. ngspice has no periodic noise analysis, so
* this is an estimate of the sampled noise. A lone string gives the density
* at its middle tap, to show that the poly units make their thermal noise.

.include spice/windowhold_dac.sp
.include spice/wh_string.sp
.include benches/common/bench_parts.sp

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
VDD      VDD          0  {vdd}
VDDB     VDDB         0  {vdd}
VREG     VREG         0  {vdd}
VREF     VREF_SOURCE  0  dc {vref} ac 1
RREF     VREF_SOURCE  VREF  200
VHIGH    HIGH_SOURCE  0  {vdd}
VLOW     LOW_SOURCE   0  0
RHIGH    HIGH_SOURCE  HIGH  1k
RLOW     LOW_SOURCE   LOW   1k

* ------------------------------------------------------------------------------
* Code 63 and code 4
* ------------------------------------------------------------------------------
XDAC63   VDD 0 VREF IBIAS63 HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HOLD63 windowhold_dac
XBIAS63  IBIAS63 HIGH VDDB 0 wh_bench_ibias
XLOAD63  HOLD63 VREG 0 wh_gate_load

XDAC4    VDD 0 VREF IBIAS4  HIGH HIGH LOW LOW HIGH LOW LOW LOW HOLD4 windowhold_dac
XBIAS4   IBIAS4  HIGH VDDB 0 wh_bench_ibias
XLOAD4   HOLD4  VREG 0 wh_gate_load

* ------------------------------------------------------------------------------
* Lone string, footer on
* ------------------------------------------------------------------------------
* The schematic string, because the drawn select core has no port at its taps
XSTRING  VREF HIGH T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+        T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38
+        T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58
+        T59 T60 T61 T62 T63 0 wh_string

.control
noise v(HOLD63) VREF dec 20 1 100meg 1
noise v(HOLD4)  VREF dec 20 1 100meg 1
noise v(T32)    VREF dec 20 1 100meg 1

* Plots noise1, noise3 and noise5 hold the spectra, noise2 and noise4 the
* totals. Point 60 of 20 a decade from 1 Hz lies at 1 kHz.
let point              = 60
let frequency_hz       = noise1.frequency[point]
let hold_noise_c63_uv  = 1e6 * noise2.onoise_total
let hold_noise_c4_uv   = 1e6 * noise4.onoise_total
let hold_noise_uv      = max(hold_noise_c4_uv, hold_noise_c63_uv)
let density_c63_nv     = 1e9 * noise1.onoise_spectrum[point]
let density_c4_nv      = 1e9 * noise3.onoise_spectrum[point]
let string_density_nv  = 1e9 * noise5.onoise_spectrum[point]

* kT/C of the nominal 10 pF at 27 C, the one corner this deck is run at
let ktc_uv = 1e6 * sqrt(1.380649e-23 * 300.15 / 10e-12)

echo "density_frequency_hz = $&frequency_hz"
echo "hold_noise_uv = $&hold_noise_uv"
echo "hold_noise_c4_uv = $&hold_noise_c4_uv"
echo "hold_noise_c63_uv = $&hold_noise_c63_uv"
echo "density_c4_nv = $&density_c4_nv"
echo "density_c63_nv = $&density_c63_nv"
echo "ktc_uv = $&ktc_uv"
echo "string_density_nv = $&string_density_nv"
.endc

.end
