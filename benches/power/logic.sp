* logic cells at transistor level into the phase driver, start and comp_out held high
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/column_logic_power_cells.spice
.options method=gear reltol=1e-3

* the logic's own supply is the one counted
Vddl vddl 0 pwl(0 0 100n {vddl})
Vdd vdda 0 pwl(0 0 100n {vdd})
Vddd vddd 0 pwl(0 0 100n {vddl})

Vclk clk_s 0 pulse(0 {vddl} 3.333n 0.1n 0.1n 3.233n 6.6667n)
Rclk clk_s clk 100
Vrstn rstn_s 0 pwl(0 0 110n 0 110.1n {vddl})
Rrstn rstn_s rst_n 100
Vhi hi 0 pwl(0 0 100n {vddl})
Vlo lo 0 0

* read_counts = 128; comp_out high, so the counter steps in every count of a read
Xlogic clk rst_n hi lo lo lo hi lo lo lo lo lo lo lo hi
+ l_cmp l_rst l_off l_smp l_shr l_hrst l_short l_hold l_run l_ref
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid clipped
+ vddl 0 column_logic_cells

Xdrv vdda vddd 0 l_cmp l_rst l_off l_smp l_shr l_hrst l_short l_hold l_run l_ref
+ cmp cmp_b rst rst_b off off_b smp smp_b shr shr_b hrst hrst_b
+ ishort ishort_b ihold ihold_b irun irun_b refa refa_b refb refb_b phase_driver

.control
save vddl l_cmp l_run i(Vddl)
* the 8 measured counts of the reset read end at 651 ns
tran 0.1n 660n
rusage trantime traniter tranpoints
* no linearize: a 0.1 ns grid through the current spikes moved the mean by up to 0.8 %
set wr_singlescale
set wr_vecnames
let ilogic = -i(Vddl)
let cmp = v(l_cmp)
let run = v(l_run)
wrdata power_logic.dat ilogic cmp run vddl
.endc
