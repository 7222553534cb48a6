* column
.include $ROOT/circuits/ramp.spice
.include $ROOT/circuits/comparator.spice

.subckt column vdda vddl vss col vref vstart trim4 trim3 trim2 trim1 trim0
+ in_cmp in_rst in_off in_smp in_shr in_hrst in_short in_hold in_run in_ref comp_out

* bias and sink
Xbias vdda vss ib_sink ib_pre ib_aux ib_ota ib_ref vcm vsc bias
Xsink col ib_sink vss column_sink

* phases at 3.3 V
Xdrv vdda vddl vss in_cmp in_rst in_off in_smp in_shr in_hrst in_short in_hold in_run in_ref
+ cmp cmp_b rst rst_b off off_b smp smp_b shr shr_b hrst hrst_b
+ ishort ishort_b ihold ihold_b irun irun_b refa refa_b refb refb_b phase_driver

Xramp vdda vddl vss vref vstart vcm ib_ota ib_ref trim4 trim3 trim2 trim1 trim0
+ refa refa_b refb refb_b ishort ishort_b ihold ihold_b irun irun_b rampout ramp

Xcmp vdda vddl vss col rampout ib_pre ib_aux vsc cmp cmp_b rst rst_b off off_b
+ smp smp_b shr shr_b hrst hrst_b comp_out comparator

* wire est.
Cw_ramp rampout vss 20f
Cw_vcm vcm vss 10f
Cw_vsc vsc vss 10f
Cw_out comp_out vss 5f
.ends column
