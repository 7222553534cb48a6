* whole column: reset read and a 128-count read of a 100 mV signal
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/column.spice
.options method=gear reltol=1e-3 xtrtol=7

.param tclk=6.6667n tcount=20n
* Count 0 starts at the first clk edge after rst_n, 403.3 ns. The logic is built with a
* 32-count hold-off here (256 in the product) to keep the run within its CPU time, so the
* row starts on count 33.
.param trow={403.33n + 33*tcount}
.param tsig={trow + 96*tcount}
.param qsig=1.15f

* supplies
Vdd vdda 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vddl})

* bench pixel, its row lines and reset drain from levels that do not follow vdda
Vpixs vpixs 0 pwl(0 0 100n 3.3)
Rpix vpixs vpix 50
Vsel sel_s 0 pwl(0 0 100n 3.3)
Rsel sel_s sel 1k
Vrst rst_s 0 pwl(0 0 100n 3.3 {trow-240n} 3.3 {trow-239.8n} 0)
Rrst rst_s rst 1k
Vtx tx_s 0 pwl(0 0 100n 3.3 150n 3.3 150.2n 0 {tsig-260n} 0 {tsig-259.8n} 3.3 {tsig-110n} 3.3 {tsig-109.8n} 0)
Rtx tx_s tx 1k
Cpd pd 0 2f
Iph pd 0 pwl(0 0 {tsig-260n} 0 {tsig-259.8n} {qsig/150n} {tsig-110n} {qsig/150n} {tsig-109.8n} 0)
Xpix col pd rst tx sel vpix 0 pixel

* black-level loop of the chip: samples the column after pixel reset, holds it plus 12 mV
Ebl col_copy 0 col 0 1
Vbl bl_s 0 pwl(0 0 {trow-120n} 0 {trow-119.9n} 1 {trow-60n} 1 {trow-59.9n} 0)
Sbl col_copy bl_hold bl_s 0 sample
.model sample sw vt=0.5 vh=0.1 ron=1k roff=1e12
Cbl bl_hold 0 1p
.ic v(bl_hold)=1.5
Bvs vstart_s 0 v=v(bl_hold)+0.012
Rvs vstart_s vstart 1k
Cvs vstart 0 2p

* references from the chip
Vref vref_s 0 pwl(0 0 100n 1.2)
Rref vref_s vref 1k
Cvref vref 0 1p

* clock, reset and start at 1.2 V
Vclk clk_s 0 pulse(0 {vddl} 3.333n 0.1n 0.1n 3.233n {tclk})
Rclk clk_s clk 100
Vrstn rstn_s 0 pwl(0 0 400n 0 400.1n {vddl})
Rrstn rstn_s rst_n 100
Vstart start_s 0 pwl(0 0 {trow-30n} 0 {trow-29.9n} {vddl} {trow+30n} {vddl} {trow+30.1n} 0)
Rstart start_s start 100
Vhi hi 0 {vddl}
Vlo lo 0 0

* logic in Icarus, read_counts = 128, one threshold on every bridge
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=0.1n t_fall=0.1n
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_logic_bench.vvp"]
Ain [clk rst_n start lo lo lo hi lo lo lo lo lo lo lo comp_out]
+ [d_clk d_rst_n d_start d_rc10 d_rc9 d_rc8 d_rc7 d_rc6 d_rc5 d_rc4 d_rc3 d_rc2 d_rc1 d_rc0 d_comp] to_digital
Alogic [d_clk d_rst_n d_start d_rc10 d_rc9 d_rc8 d_rc7 d_rc6 d_rc5 d_rc4 d_rc3 d_rc2 d_rc1 d_rc0 d_comp]
+ [d_cmp d_rst d_off d_smp d_shr d_hrst d_short d_hold d_run d_ref
+ d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_clipped] logic
Aout [d_cmp d_rst d_off d_smp d_shr d_hrst d_short d_hold d_run d_ref
+ d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_clipped]
+ [l_cmp l_rst l_off l_smp l_shr l_hrst l_short l_hold l_run l_ref
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid clipped] to_analog

* stdcell output buffers of the logic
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

* The ramp reference has no start-up of its own yet, and from a cold supply it settles in
* several microseconds. The bench holds its mirror gate and node X near their levels through
* the supply ramp and lets go at 300 ns, as the ramp bench does by .ic.
Bgp gp_s 0 v=v(vdda)-0.705
Bxs x_s 0 v=v(vref)
Vinit init_s 0 pwl(0 1 300n 1 300.1n 0)
Sgp gp_s xcol.xramp.vgp init_s 0 sample
Sxs x_s xcol.xramp.x init_s 0 sample

* trim word 15
Xcol vdda vddl 0 col vref vstart lo hi hi hi hi
+ in_cmp in_rst in_off in_smp in_shr in_hrst in_short in_hold in_run in_ref comp_out column

.control
save col vstart comp_out in_cmp xcol.irun xcol.ihold xcol.rampout valid vdda vddl
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 0.25n 5.61u uic
rusage cputime
linearize
set wr_singlescale
set wr_vecnames
let ramp = v(xcol.rampout)
let comp = v(comp_out)
let cmpin = v(in_cmp)
let irun = v(xcol.irun)
let ihold = v(xcol.ihold)
wrdata column.dat col ramp comp cmpin irun ihold valid vdda vddl
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
meas tran vstart_v find v(vstart) at=2.98u
meas tran ramp_at_row find v(xcol.rampout) at=1.06u
let start_drop_v = vstart_v - ramp_at_row
echo "vstart_v = $&vstart_v"
echo "start_drop_v = $&start_drop_v"
.endc
.end
