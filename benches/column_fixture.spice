* whole-column fixture: supplies, bench pixel, black-level loop, references, clocks and the logic
* The including deck sets trstn, trow, tsig, cal and qpk, includes signal_packet.spice and defines
* the d_cosim model "logic". It runs the packet's replicas alone (cal = 1) to tcal_end, then sets
* qpk from their node qm and runs the column (cal = 0). In the column run the replicas would cost
* about a tenth of every iteration to the end.

* logic output drive: the bridge's 0.1 ns edges on the logic's supply, through about a buf_2's
* output resistance. Ten stdcell buffers here cost a tenth of every iteration of the run.
.subckt logic_drive out in vsup
Bd drive 0 v=v(in)*v(vsup)/1.2
Rd drive out 1k
.ends

.param tcal_end={trow+950n}
* pixel reset falls 540 ns before the row, or at 200 ns in the power bench's short hold-off
.param tpix={max(trow-540n, 200n)}
.csparam tcal_end={tcal_end}

* The replicas' reset falls with the main pixel's, as their column level still moves with the bias.
.if (cal == 1)
Xcal qm packet_replicas trst={tpix} tcal={trow+190n}
.else

* supplies
Vdd vdda 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vddl})

* bench pixel, its row lines and reset drain from levels that do not follow vdda
Vpixs vpixs 0 pwl(0 0 100n 3.3)
Rpix vpixs vpix 50
Vsel sel_s 0 pwl(0 0 100n 3.3)
Rsel sel_s sel 1k
Vrst rst_s 0 pwl(0 0 100n 3.3 {tpix} 3.3 {tpix+0.2n} 0)
Rrst rst_s rst 1k
Vtx tx_s 0 pwl(0 0 100n 3.3 150n 3.3 150.2n 0 {tsig-260n} 0 {tsig-259.8n} 3.3 {tsig-110n} 3.3 {tsig-109.8n} 0)
Rtx tx_s tx 1k
Cpd pd 0 2f
Xpix col pd rst tx sel vpix 0 pixel

* signal packet for a 100 mV step, qpk in fC, in the replicas' 150 ns window
Vpk pk_s 0 pwl(0 0 {tsig-260n} 0 {tsig-259.8n} 1 {tsig-110n} 1 {tsig-109.8n} 0)
Bpk pd 0 i=v(pk_s)*{qpk*1e-15/150n}

* black-level loop of the chip: samples the column after pixel reset, holds it plus 25 mV
* Before the row the ramp stalls far below the column, whose switched comparator input pulls
* it about 10 mV low, so a second sample in the integrator's short step, counts 4 to 6.5 of
* the row, takes the column with the ramp near vstart; vstart settles before the step ends.
Ebl col_copy 0 col 0 1
Vbl bl_s 0 pwl(0 0 {trow-120n} 0 {trow-119.9n} 1 {trow-60n} 1 {trow-59.9n} 0
+ {trow+80n} 0 {trow+80.1n} 1 {trow+130n} 1 {trow+130.1n} 0)
Sbl col_copy bl_hold bl_s 0 sample
.model sample sw vt=0.5 vh=0.1 ron=1k roff=1e12
Cbl bl_hold 0 1p
.ic v(bl_hold)=1.5
Bvs vstart_s 0 v=v(bl_hold)+0.025
Rvs vstart_s vstart_i 1k
Vvs vstart_i vstart 0
Cvs vstart 0 2p

* references from the chip
Vref vref_s 0 pwl(0 0 100n 1.2)
Rref vref_s vref 1k
Cvref vref 0 1p

* 150 MHz clock as a digital ring, a nand with a half-period delay enabled at 3.383 ns
* The logic runs in Icarus, so its clock needs no analog net; an analog pulse added about 40
* of the 190 time steps of every count.
Vclken clken_s 0 pwl(0 0 3.333n 0 3.433n {vddl})
Aclken [clken_s] [clken] to_digital
Aclk [clken d_clk] d_clk clock_gate
.model clock_gate d_nand rise_delay=3.3333333n fall_delay=3.3333333n

* reset low from time zero, and start at 1.2 V
Vrstn rstn_s 0 pwl(0 0 {trstn} 0 {trstn+0.1n} {vddl})
Rrstn rstn_s rst_n 100
Vstart start_s 0 pwl(0 0 {trow-30n} 0 {trow-29.9n} {vddl} {trow+30n} {vddl} {trow+30.1n} 0)
Rstart start_s start 100
Vhi hi 0 {vddl}
Vlo lo 0 0

* logic in Icarus, read_counts = 128, one threshold on every bridge
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=0.1n t_fall=0.1n
Ain [rst_n start lo lo lo hi lo lo lo lo lo lo lo comp_out]
+ [d_rst_n d_start d_rc10 d_rc9 d_rc8 d_rc7 d_rc6 d_rc5 d_rc4 d_rc3 d_rc2 d_rc1 d_rc0 d_comp] to_digital
Alogic [d_clk d_rst_n d_start d_rc10 d_rc9 d_rc8 d_rc7 d_rc6 d_rc5 d_rc4 d_rc3 d_rc2 d_rc1 d_rc0 d_comp]
+ [d_cmp d_rst d_off d_smp d_shr d_hrst d_short d_hold d_run d_ref
+ d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_clipped] logic
Aout [d_cmp d_rst d_off d_smp d_shr d_hrst d_short d_hold d_run d_ref
+ d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_clipped]
+ [l_cmp l_rst l_off l_smp l_shr l_hrst l_short l_hold l_run l_ref
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid clipped] to_analog

* logic output drive
Xb1 in_cmp l_cmp vddl logic_drive
Xb2 in_rst l_rst vddl logic_drive
Xb3 in_off l_off vddl logic_drive
Xb4 in_smp l_smp vddl logic_drive
Xb5 in_shr l_shr vddl logic_drive
Xb6 in_hrst l_hrst vddl logic_drive
Xb7 in_short l_short vddl logic_drive
Xb8 in_hold l_hold vddl logic_drive
Xb9 in_run l_run vddl logic_drive
Xb10 in_ref l_ref vddl logic_drive

* trim word 15
Xcol vdda vddl 0 col vref vstart lo hi hi hi hi
+ in_cmp in_rst in_off in_smp in_shr in_hrst in_short in_hold in_run in_ref comp_out column
.endif
