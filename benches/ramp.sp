* ramp reset and slope
.include $ROOT/circuits/ramp.spice
.include $ROOT/benches/ramp_load.spice
.options method=gear reltol=1e-4

.param tset=10u
.param tr={tset+320.4n}
.param tstop={tr+44*20n}
.param vst=1.51
.csparam tset={tset}
.csparam tr={tr}
.csparam tstop={tstop}
.csparam vst={vst}

* supplies and levels
Vdd vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vbias vbsup 0 {vdd}
Iota vbsup ib_ota 1u
Iref vbsup ib_ref 1u
Vref vrefs 0 1.2
Rref vrefs vref 500
Vcm vcms 0 1.6
Rcm vcms vcm 10k
Vst vsts 0 PWL(0 {vst-1} {tset} {vst-1} {tset+10n} {vst})
Rst vsts vstart 500
* column at full scale, then at its reset level
Vcol cols 0 PWL(0 0.7 {tset} 0.7 {tset+10n} {vst-0.012})
Rcol cols colref 500

* trim word 15 at 1.2 V
Vt4 t4s 0 0
Vt3 t3s 0 {vddl}
Vt2 t2s 0 {vddl}
Vt1 t1s 0 {vddl}
Vt0 t0s 0 {vddl}
Rt4 t4s trim4 500
Rt3 t3s trim3 500
Rt2 t2s trim2 500
Rt1 t1s trim1 500
Rt0 t0s trim0 500

* reference clock, every eighth count
Vra ras 0 PULSE(0 {vdd} 7.07n 0.15n 0.15n 6.1n 160n)
Vrab rabs 0 PULSE({vdd} 0 7.07n 0.15n 0.15n 6.1n 160n)
Vrb rbs 0 PULSE({vdd} 0 6.67n 0.15n 0.15n 6.91n 160n)
Vrbb rbbs 0 PULSE(0 {vdd} 6.67n 0.15n 0.15n 6.91n 160n)
Rra ras refa 500
Rrab rabs refa_b 500
Rrb rbs refb 500
Rrbb rbbs refb_b 500

* compare phase for the load, from 20 counts before the reset
Vc cs 0 PULSE(0 {vdd} {tset-399.8n} 0.15n 0.15n 6.1n 20n)
Vcb cbs 0 PULSE({vdd} 0 {tset-399.8n} 0.15n 0.15n 6.1n 20n)
Rc cs cmp 500
Rcb cbs cmp_b 500

* row: hold at the full-scale level, the last 20 counts of that ramp,
* 8 counts short, 8 counts hold, ramp
Vsh shs 0 PWL(0 0 {tset+0.4n} 0 {tset+0.55n} {vdd} {tset+160n} {vdd} {tset+160.15n} 0)
Vshb shbs 0 PWL(0 {vdd} {tset+0.4n} {vdd} {tset+0.55n} 0 {tset+160n} 0 {tset+160.15n} {vdd})
Vho hos 0 PWL(0 {vdd} {tset-400n} {vdd} {tset-399.85n} 0 {tset+160.4n} 0 {tset+160.55n} {vdd} {tset+320n} {vdd} {tset+320.15n} 0)
Vhob hobs 0 PWL(0 0 {tset-400n} 0 {tset-399.85n} {vdd} {tset+160.4n} {vdd} {tset+160.55n} 0 {tset+320n} 0 {tset+320.15n} {vdd})
Vru rus 0 PWL(0 0 {tset-399.6n} 0 {tset-399.45n} {vdd} {tset} {vdd} {tset+0.15n} 0 {tr} 0 {tr+0.15n} {vdd})
Vrub rubs 0 PWL(0 {vdd} {tset-399.6n} {vdd} {tset-399.45n} 0 {tset} 0 {tset+0.15n} {vdd} {tr} {vdd} {tr+0.15n} 0)
Rsh shs ishort 500
Rshb shbs ishort_b 500
Rho hos ihold 500
Rhob hobs ihold_b 500
Rru rus irun 500
Rrub rubs irun_b 500

Xdut vdda vddl 0 vref vstart vcm ib_ota ib_ref trim4 trim3 trim2 trim1 trim0 refa refa_b refb refb_b ishort ishort_b ihold ihold_b irun irun_b rampout ramp
Xload rampout colref cmp cmp_b vdda 0 ramp_load

* The plate is held 1 V below vstart while the reference settles, so the reset
* starts from the state that a full-scale row leaves. The mirror gate starts
* near its typical level, because it settles with a time constant of microseconds.
.ic v(xdut.x)=1.2 v(xdut.vgp)={vdd-0.705}

.control
save v(rampout) i(vdd) v(xdut.x) v(xdut.vgp) v(xdut.xref.ao) v(xdut.vg) v(xdut.otaout) v(xdut.vcp)
tran 1n $&tstop
meas tran vpre FIND v(rampout) AT=$&tset
let th = $&tr - 1n
meas tran vhold FIND v(rampout) AT=$&th
let ta = $&tr + 4*20n + 19n
let tb = $&tr + 36*20n + 19n
meas tran va FIND v(rampout) AT=$&ta
meas tran vb FIND v(rampout) AT=$&tb
meas tran iavg AVG i(vdd) FROM=$&tr TO=$&tb
let drop = (va - vb)/32
let start_err = (va + drop*4.95 - $&vst)*1000
let hold_err = (vhold - $&vst)*1000
echo "before_reset_v = $&vpre"
echo "hold_error_mv = $&hold_err" 
echo "start_error_mv = $&start_err"
let drop_mv = drop*1000
echo "drop_mv = $&drop_mv"
let ratio = drop*1024
echo "drop_ratio = $&ratio"
let isup = -iavg*1e6
echo "supply_ua = $&isup"
wrdata ramp_wave.txt v(rampout) v(xdut.x) v(xdut.vgp) v(xdut.vg) v(xdut.otaout)
.endc
.end
