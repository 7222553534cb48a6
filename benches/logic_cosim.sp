* column_logic in Icarus through d_cosim, driving the phase_driver
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4

Vdd vdda 0 {vdd}
Vddl vddl 0 {vddl}

* clk at 150 MHz, reset, start and the signal read length (24 counts)
Vclk clk_s 0 pulse(0 {vddl} 3.333n 0.1n 0.1n 3.233n 6.6667n)
Rclk clk_s clk 100
Vrst rst_s 0 pwl(0 0 25n 0 25.1n {vddl})
Rrst rst_s rst_n 100
Vstart start_s 0 pwl(0 0 5155n 0 5155.1n {vddl} 5185n {vddl} 5185.1n 0)
Rstart start_s start 100
Vhi rc_hi 0 {vddl}
Vlo rc_lo 0 0

* comparator stand-in: high for the first 12 counts of the reset read and 20 of the signal read
Vcomp comp_s 0 pwl(0 0 5500n 0 5500.1n {vddl} 5740n {vddl} 5740.1n 0 7100n 0 7100.1n {vddl} 7500n {vddl} 7500.1n 0)
Rcomp comp_s comp_out 100

* bridges with one threshold each
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=0.1n t_fall=0.1n
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_logic.vvp"]

Ain [clk rst_n start rc_lo rc_lo rc_lo rc_lo rc_lo rc_lo rc_hi rc_hi rc_lo rc_lo rc_lo comp_out]
+ [d_clk d_rst_n d_start d_rc10 d_rc9 d_rc8 d_rc7 d_rc6 d_rc5 d_rc4 d_rc3 d_rc2 d_rc1 d_rc0 d_comp] to_digital
Alogic [d_clk d_rst_n d_start d_rc10 d_rc9 d_rc8 d_rc7 d_rc6 d_rc5 d_rc4 d_rc3 d_rc2 d_rc1 d_rc0 d_comp]
+ [d_cmp d_rst d_off d_smp d_shr d_hrst d_short d_hold d_run d_ref
+ d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_clipped] logic
Aout [d_cmp d_rst d_off d_smp d_shr d_hrst d_short d_hold d_run d_ref
+ d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_clipped]
+ [l_cmp l_rst l_off l_smp l_shr l_hrst l_short l_hold l_run l_ref
+ c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 code_valid clipped] to_analog

* kit buffers at vddl into the phase driver
Xb1 in_cmp l_cmp vddl 0 sg13g2_buf_2
Xb2 in_rst l_rst vddl 0 sg13g2_buf_2
Xb3 in_off l_off vddl 0 sg13g2_buf_2
Xb4 in_smp l_smp vddl 0 sg13g2_buf_2
Xb5 in_shr l_shr vddl 0 sg13g2_buf_2
Xb6 in_hrst l_hrst vddl 0 sg13g2_buf_2
Xb7 in_short l_short vddl 0 sg13g2_buf_2
Xb8 in_hold l_hold vddl 0 sg13g2_buf_2
Xb9 in_run l_run vddl 0 sg13g2_buf_2
Xb10 in_ref l_ref vddl 0 sg13g2_buf_2

Xdrv vdda vddl 0 in_cmp in_rst in_off in_smp in_shr in_hrst in_short in_hold in_run in_ref
+ cmp cmp_b rst rst_b off off_b smp smp_b shr shr_b hrst hrst_b ishort ishort_b ihold ihold_b irun irun_b
+ refa refa_b refb refb_b phase_driver

.include $ROOT/benches/phase_driver_loads.spice

.control
save vdda vddl cmp irun smp refa hrst code_valid clipped c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
tran 0.1n 7.65u
let half = 0.5*v(vddl)[0]
let halfa = 0.5*v(vdda)[0]
meas tran t_valid when v(code_valid)=$&half rise=1
let tv = t_valid + 5n
let code = 0
let weight = 1
foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
  unlet vb
  meas tran vb find v($bit) at=$&tv
  if vb > half
    let code = code + weight
  end
  let weight = weight*2
end
if code > 2047
  let code = code - 4096
end
meas tran vclip find v(clipped) at=$&tv
meas tran run_rise when v(irun)=$&halfa rise=1
meas tran smp_rise when v(smp)=$&halfa rise=1
meas tran hrst_fall when v(hrst)=$&halfa fall=1
let clip = vclip > half
let valid_us = t_valid*1e6
let run_us = run_rise*1e6
let cmp_high = v(cmp) gt halfa
let points = length(cmp_high)
let cmp_steps = cmp_high[1,points-1] - cmp_high[0,points-2]
let cmp_pulses = mean(cmp_steps gt 0)*(points-1)
echo "cmp_pulses = $&cmp_pulses"
echo "code = $&code"
echo "clipped = $&clip"
echo "code_valid_us = $&valid_us"
echo "ramp_run_us = $&run_us"
rusage trantime traniter tranpoints
.endc
.end
