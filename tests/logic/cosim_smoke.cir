levelgear logic co-simulation smoke test
* ----------------------------------------------------------------------------
* cosim_smoke.cir   logic vvp under d_cosim after a fast start
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- sources
* 50 MHz reference and a free-running 100 MHz feedback clock
vref  ref_a  0 pulse(0 1.8 0     50p 50p 9.95n 20n)
vfb   fb_a   0 pulse(0 1.8 2.5n  50p 50p 4.95n 10n)

* resets, released after the register writes
vpor  por_a  0 pwl(0 0 5n 0 5.05n 1.8)
vrst  rst_a  0 pwl(0 0 130n 0 130.05n 1.8)
vlow  low_a  0 0

* writes at the rising edges of 60, 80 and 100 ns:
* BAND 0x15 (override, band 5), CODE 0x0e (override, code 6),
* CTRL 0x51 (fast_start, N = 17)
vwe   we_a   0 pwl(0 0 50n 0 50.05n 1.8 110n 1.8 110.05n 0)
va1   a1_a   0 pwl(0 0 50n 0 50.05n 1.8 90n 1.8 90.05n 0)
va0   a0_a   0 pwl(0 0 70n 0 70.05n 1.8 90n 1.8 90.05n 0)
vd6   d6_a   0 pwl(0 0 90n 0 90.05n 1.8 110n 1.8 110.05n 0)
vd4   d4_a   0 pwl(0 0 50n 0 50.05n 1.8 70n 1.8 70.05n 0 90n 0 90.05n 1.8 110n 1.8 110.05n 0)
vd3   d3_a   0 pwl(0 0 70n 0 70.05n 1.8 90n 1.8 90.05n 0)
vd2   d2_a   0 pwl(0 0 50n 0 50.05n 1.8 90n 1.8 90.05n 0)
vd1   d1_a   0 pwl(0 0 70n 0 70.05n 1.8 90n 1.8 90.05n 0)
vd0   d0_a   0 pwl(0 0 50n 0 50.05n 1.8 70n 1.8 70.05n 0 90n 0 90.05n 1.8 110n 1.8 110.05n 0)

* ---------------------------------------------------------------- bridges
ain [ref_a fb_a por_a rst_a low_a low_a low_a we_a a1_a a0_a
+    low_a d6_a low_a d4_a d3_a d2_a d1_a d0_a]
+   [clk_ref clk_fb por_n rst_n win rise seq we addr1 addr0
+    wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)

alogic [clk_ref clk_fb por_n rst_n win rise seq we addr1 addr0
+       wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0]
+      [both_edges narrow enable code2 code1 code0 band3 band2 band1 band0
+       p4 p3 p2 p1 p0 preset1 preset0 preset_en lock gear1 gear0] logic
.model logic d_cosim simulation="ivlng" sim_args=["build/logic/levelgear_cosim.vvp"] delay=1e-12

aout [both_edges narrow enable code2 code1 code0 band3 band2 band1 band0
+     p4 p3 p2 p1 p0 preset_en lock gear1 gear0]
+    [both_edges_a narrow_a enable_a code2_a code1_a code0_a band3_a band2_a band1_a band0_a
+     p4_a p3_a p2_a p1_a p0_a preset_en_a lock_a gear1_a gear0_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)

.control
set num_threads=1
tran 20p 1u

* ---------------------------------------------------------------- decode
let ratio = 16*(v(p4_a) gt 0.9) + 8*(v(p3_a) gt 0.9) + 4*(v(p2_a) gt 0.9) + 2*(v(p1_a) gt 0.9) + (v(p0_a) gt 0.9)
let band  = 8*(v(band3_a) gt 0.9) + 4*(v(band2_a) gt 0.9) + 2*(v(band1_a) gt 0.9) + (v(band0_a) gt 0.9)
let code  = 4*(v(code2_a) gt 0.9) + 2*(v(code1_a) gt 0.9) + (v(code0_a) gt 0.9)
let gear  = 2*(v(gear1_a) gt 0.9) + (v(gear0_a) gt 0.9)

meas tran ratio_min      min  ratio            from=500n to=1u
meas tran ratio_max      max  ratio            from=500n to=1u
meas tran ratio_mean     avg  ratio            from=500n to=1u
meas tran band_value     find band             at=900n
meas tran code_value     find code             at=900n
meas tran gear_value     find gear             at=900n
meas tran enable_v       find v(enable_a)      at=900n
meas tran preset_en_v    find v(preset_en_a)   at=900n
meas tran both_edges_v   find v(both_edges_a)  at=900n
meas tran close_ns       when v(enable_a)=0.9 rise=1

* a failed measure keeps its old value, so each one is checked first
let failures = 0
if ( ratio_min ne 8 or ratio_max ne 9 )
  let failures = failures + 1
end
if ( band_value ne 5 or code_value ne 6 or gear_value ne 0 )
  let failures = failures + 1
end
if ( enable_v lt 1.7 or preset_en_v gt 0.1 or both_edges_v lt 1.7 )
  let failures = failures + 1
end
if ( close_ns gt 500n or close_ns lt 130n )
  let failures = failures + 1
end
let close_ns = close_ns*1e9
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "close_ns = $&close_ns"
echo "band_value = $&band_value"
echo "code_value = $&code_value"
echo "cosim_smoke_failures = $&failures"
.endc

.end
