* ramp from a supply ramp through a row
.include $ROOT/circuits/ramp.spice
.include $ROOT/benches/ramp_load.spice
.options method=gear reltol=1e-4

* Counts start at the first clock edge after rst_n, as in the product. The logic holds
* off 256 counts, then a row: 16 counts of reset, the 64-count reset read, 16 counts of
* reset and the 128-count signal read.
.param t0=403.33n
.param tset={t0+256*20n}
.param tr={tset+320.4n}
.param tset2={tr+64*20n}
.param tr2={tset2+320.4n}
.param tstop={tr2+126*20n}
.param vst=1.51
.csparam tset={tset}
.csparam tr={tr}
.csparam tr2={tr2}
.csparam tstop={tstop}
.csparam vst={vst}

* supplies and levels, from 0 in 100 ns
Vdd vdda 0 PWL(0 0 100n {vdd})
Vddl vddl 0 PWL(0 0 100n {vddl})
Vref vrefs 0 PWL(0 0 100n 1.2)
Rref vrefs vref 500
* Until the row the plate is held 1 V below vstart, the state that a full-scale row leaves.
Vst vsts 0 PWL(0 0 100n {vst-1} {tset} {vst-1} {tset+10n} {vst})
Rst vsts vstart 500
* column at its reset level through both reads, so that the comparator load is the same
* in both and the reads differ only by the reference's settling
Vcol cols 0 PWL(0 0 100n 0.7 {tset} 0.7 {tset+10n} {vst-0.012})
Rcol cols colref 500

* bias, with its other outputs loaded by diodes
Xbias vdda 0 ib_sink ib_pre ib_aux ib_ota ib_ref vcm vsc bias
Xd1 ib_sink ib_sink 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd2 ib_pre ib_pre 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd3 ib_aux ib_aux 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cvsc vsc 0 20f

* trim word 15 at 1.2 V
Vt4 t4s 0 0
Vt3 t3s 0 PWL(0 0 100n {vddl})
Rt4 t4s trim4 500
Rt3 t3s trim3 500
Rt2 t3s trim2 500
Rt1 t3s trim1 500
Rt0 t3s trim0 500

* reference strobe, idle (refb on) until the first count, then refa every eighth count
Vra ras 0 PULSE(0 {vdd} {t0+7.07n} 0.15n 0.15n 6.1n 160n)
Vrab rabs 0 PWL(0 0 100n {vdd})
Brab rabd 0 v=v(rabs)-v(ras)
Vrb rbs 0 PULSE(0 {vdd} {t0+13.58n} 0.15n 0.15n 153.09n 160n)
Vrbi rbi 0 PWL(0 0 100n {vdd} {t0+13.58n} {vdd} {t0+13.73n} 0)
Brb rbd 0 v=max(v(rbs),v(rbi))
Brbb rbbd 0 v=v(rabs)-max(v(rbs),v(rbi))
Rra ras refa 500
Rrab rabd refa_b 500
Rrb rbd refb 500
Rrbb rbbd refb_b 500

* compare phase of the load, every count
Vc cs 0 PULSE(0 {vdd} {t0+0.2n} 0.15n 0.15n 6.1n 20n)
Bcb cbs 0 v=v(vdda)-v(cs)
Rc cs cmp 500
Rcb cbs cmp_b 500

* integrator phases: hold, then the row's two resets and reads
Vsh shs 0 PWL(0 0 {tset+0.4n} 0 {tset+0.55n} {vdd} {tset+160n} {vdd} {tset+160.15n} 0
+ {tset2+0.4n} 0 {tset2+0.55n} {vdd} {tset2+160n} {vdd} {tset2+160.15n} 0)
Vho hos 0 PWL(0 0 100n {vdd} {tset+160.4n} {vdd} {tset+160.55n} {vdd} {tset+320n} {vdd} {tset+320.15n} 0
+ {tset2+160.4n} 0 {tset2+160.55n} {vdd} {tset2+320n} {vdd} {tset2+320.15n} 0)
Vru rus 0 PWL(0 0 {tr} 0 {tr+0.15n} {vdd} {tset2} {vdd} {tset2+0.15n} 0 {tr2} 0 {tr2+0.15n} {vdd})
Bshb shbs 0 v=v(vdda)-v(shs)
Bhob hobs 0 v=v(vdda)-v(hos)
Brub rubs 0 v=v(vdda)-v(rus)
Rsh shs ishort 500
Rshb shbs ishort_b 500
Rho hos ihold 500
Rhob hobs ihold_b 500
Rru rus irun 500
Rrub rubs irun_b 500

Xdut vdda vddl 0 vref vstart vcm ib_ota ib_ref trim4 trim3 trim2 trim1 trim0 refa refa_b refb refb_b ishort ishort_b ihold ihold_b irun irun_b rampout ramp
Xload rampout colref cmp cmp_b vdda 0 ramp_load

.control
save v(rampout) i(vdd) v(xdut.x) v(xdut.vgp) v(xdut.xref.vgr) v(xdut.xref.dr) v(xdut.xref.ao) v(xdut.vg) v(xdut.vcp) v(ib_ref)
tran 1n $&tstop
rusage trantime traniter tranpoints

* ramp start after a ramp left 1 V low
let th = $&tr - 1n
meas tran vhold FIND v(rampout) AT=$&th
let ta = $&tr + 4*20n + 19n
meas tran va FIND v(rampout) AT=$&ta

* mean drop per count over whole reference periods: counts 4 to 60 of the reset read,
* 4 to 124 of the signal read, and 4 to 60 of the signal read
let tb = $&tr + 60*20n + 19n
meas tran vb FIND v(rampout) AT=$&tb
let tc = $&tr2 + 4*20n + 19n
meas tran vc FIND v(rampout) AT=$&tc
let td = $&tr2 + 124*20n + 19n
meas tran vd FIND v(rampout) AT=$&td
let te = $&tr2 + 60*20n + 19n
meas tran ve FIND v(rampout) AT=$&te
let drop_reset = (va - vb)/56
let drop_signal = (vc - vd)/120
let drop_early = (vc - ve)/56
let drop_mv = drop_reset*1000
let drop_signal_mv = drop_signal*1000
let drop_match_pct = 100*(drop_signal/drop_reset - 1)
let drop_early_pct = 100*(drop_early/drop_reset - 1)
let start_err = (va + drop_reset*4.95 - $&vst)*1000
let hold_err = (vhold - $&vst)*1000

* largest change of drop from one count to the next in the signal read
let k = 4
let step_max = 0
let prev_drop = 0
let prev_v = vc
while k < 124
  let tk = $&tr2 + (k+1)*20n + 19n
  meas tran vk FIND v(rampout) AT=$&tk
  let dk = prev_v - vk
  if k > 4
    let sk = abs(dk - prev_drop)
    if sk > step_max
      let step_max = sk
    end
  end
  let prev_drop = dk
  let prev_v = vk
  let k = k + 1
end
let step_max_lsb = step_max*1024

meas tran iavg AVG i(vdd) FROM=$&tr TO=$&tb
let isup = -iavg*1e6
meas tran vgp_end FIND v(xdut.vgp) AT=$&td
meas tran vcp_end FIND v(xdut.vcp) AT=$&td
echo "hold_error_mv = $&hold_err"
echo "start_error_mv = $&start_err"
echo "drop_mv = $&drop_mv"
echo "drop_signal_mv = $&drop_signal_mv"
echo "drop_match_pct = $&drop_match_pct"
echo "drop_early_pct = $&drop_early_pct"
echo "step_max_lsb = $&step_max_lsb"
echo "supply_ua = $&isup"
echo "vgp_v = $&vgp_end"
echo "vcp_v = $&vcp_end"
wrdata ramp_wave.txt v(rampout) v(xdut.x) v(xdut.vgp) v(xdut.xref.vgr) v(xdut.xref.dr) v(xdut.xref.ao) v(xdut.vg) v(xdut.vcp) v(ib_ref)
.endc
.end
