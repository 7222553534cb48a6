* ramp from a supply ramp through a row
.include $ROOT/circuits/ramp.spice
.include $ROOT/benches/ramp_load.spice
.options method=gear reltol=1e-4

* Counts start at the first clock edge after rst_n, as in the product. The ramp runs through
* the logic's 256-count hold-off, then a row: 16 counts of reset, the reset read of a 20-count
* pre-run and 64 counted compares, 16 counts of reset and the signal read of 20 and 128.
.param t0=403.33n
.param pre=20
.param tset={t0+256*20n}
.param tr={tset+320.4n}
.param tset2={tr+(pre+64)*20n}
.param tr2={tset2+320.4n}
.param tstop={tr2+(pre+128)*20n}
.param vst=1.51
.param gap=0.025
.csparam tset={tset}
.csparam tr={tr}
.csparam tset2={tset2}
.csparam tr2={tr2}
.csparam tstop={tstop}
.csparam vst={vst}
.csparam pre={pre}

* supplies and levels, from 0 in 100 ns
Vdd vdda 0 PWL(0 0 100n {vdd})
Vddl vddl 0 PWL(0 0 100n {vddl})
Vref vrefs 0 PWL(0 0 100n 1.2)
Rref vrefs vref 500
* vstart and the column as the column fixture makes them, the column at its reset level in
* both reads, so that the comparator load is the same in both
Vst vsts 0 PWL(0 0 100n {vst})
Rst vsts vstart 1k
Cst vstart 0 2p
Vcol cols 0 PWL(0 0 100n {vst-gap})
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

* comparator phases of the load, every count; offset until the first count
Vc cs 0 PULSE(0 {vdd} {t0+0.2n} 0.15n 0.15n 6.1n 20n)
Vr rs 0 PULSE(0 {vdd} {t0+6.87n} 0.15n 0.15n 6.1n 20n)
Vo os 0 PULSE(0 {vdd} {t0+13.53n} 0.15n 0.15n 6.1n 20n)
Voi ois 0 PWL(0 0 100n {vdd} {t0} {vdd} {t0+0.15n} 0)
Bo osd 0 v=max(v(os),v(ois))
Bcb cbs 0 v=v(vdda)-v(cs)
Brsb rsbs 0 v=v(vdda)-v(rs)
Bob obs 0 v=v(vdda)-max(v(os),v(ois))
Rc cs cmp 500
Rcb cbs cmp_b 500
Rr rs rst 500
Rrsb rsbs rst_b 500
Ro osd off 500
Rob obs off_b 500

* integrator phases: the ramp runs through the hold-off, then the row's two resets and reads
Vsh shs 0 PWL(0 0 {tset+0.4n} 0 {tset+0.55n} {vdd} {tset+160n} {vdd} {tset+160.15n} 0
+ {tset2+0.4n} 0 {tset2+0.55n} {vdd} {tset2+160n} {vdd} {tset2+160.15n} 0)
Vho hos 0 PWL(0 0 {tset+160.4n} 0 {tset+160.55n} {vdd} {tset+320n} {vdd} {tset+320.15n} 0
+ {tset2+160.4n} 0 {tset2+160.55n} {vdd} {tset2+320n} {vdd} {tset2+320.15n} 0)
Vru rus 0 PWL(0 0 100n {vdd} {tset} {vdd} {tset+0.15n} 0 {tr} 0 {tr+0.15n} {vdd}
+ {tset2} {vdd} {tset2+0.15n} 0 {tr2} 0 {tr2+0.15n} {vdd})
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
Xload rampout colref cmp cmp_b rst rst_b off off_b vdda 0 ramp_load


.control
save v(rampout) v(xdut.vg) v(vstart) v(xdut.x) v(xdut.vgp) v(xdut.xref.vgr) v(xdut.xref.dr) v(xdut.xref.ao)
+ v(xdut.vcp) v(ib_ref) v(ib_ota) v(xdut.otaout) v(xdut.xota.pb) v(xdut.xota.pcb) v(xdut.xota.ncb)
+ v(xdut.xota.tail) v(xdut.xdac.sf) i(vdd)
tran 1n $&tstop
rusage trantime traniter tranpoints
let across = v(rampout) - v(xdut.vg)

* change of the drop per count across C_int from the reset read to the signal read, fitted
* as the column bench fits it, from two counts into each read to one count before its end
let ra = $&tr + 2*20n
let rb = $&tset2 - 20n
let sa = $&tr2 + 2*20n
let sb = $&tstop - 20n
let rmid = (ra + rb)/2
let smid = (sa + sb)/2
let rw = (time - rmid)*across
let sw = (time - smid)*across
meas tran rmom INTEG rw FROM=$&ra TO=$&rb
meas tran smom INTEG sw FROM=$&sa TO=$&sb
let rslope = 12*rmom/(rb - ra)^3
let sslope = 12*smom/(sb - sa)^3
let lsb_mv = -sslope*20n*1000
let reset_lsb_mv = -rslope*20n*1000
let lsb_change_pct = 100*(sslope/rslope - 1)

* mean drop of the ramp output per count over whole reference periods of the counted
* compares: counts 0 to 56 of the reset read, 0 to 120 and 0 to 56 of the signal read
let ta = $&tr + $&pre*20n + 19n
meas tran va FIND v(rampout) AT=$&ta
let tb = ta + 56*20n
meas tran vb FIND v(rampout) AT=$&tb
let tc = $&tr2 + $&pre*20n + 19n
meas tran vc FIND v(rampout) AT=$&tc
let td = tc + 120*20n
meas tran vd FIND v(rampout) AT=$&td
let te = tc + 56*20n
meas tran ve FIND v(rampout) AT=$&te
let drop_reset = (va - vb)/56
let drop_signal = (vc - vd)/120
let drop_early = (vc - ve)/56
let drop_mv = drop_reset*1000
let drop_signal_mv = drop_signal*1000
let drop_match_pct = 100*(drop_signal/drop_reset - 1)
let drop_early_pct = 100*(drop_early/drop_reset - 1)

* lag of the ramp behind its line after the release: the line through counts 28 and 76 of
* the signal read, each lag read at the same place in the reference period and the count;
* the signal read, where the reference has settled, so that its drift is not read as lag
let tl = $&tr2 + 19n
let t4 = tl + 4*20n
meas tran v4 FIND v(rampout) AT=$&t4
let t12 = tl + 12*20n
meas tran v12 FIND v(rampout) AT=$&t12
let t20 = tl + 20*20n
meas tran v20 FIND v(rampout) AT=$&t20
let t28 = tl + 28*20n
meas tran v28 FIND v(rampout) AT=$&t28
let t76 = tl + 76*20n
meas tran v76 FIND v(rampout) AT=$&t76
let lslope = (v28 - v76)/48
let e4 = v28 + 24*lslope - v4
let e12 = v28 + 16*lslope - v12
let e20 = v28 + 8*lslope - v20
let lag_counts = 8/ln(e4/e12)
let lag_mv = e4*exp(4.95/lag_counts)*1000
let lag_left_lsb = e20*1024

* ramp start: the ramp's mean over the first count after the release, where the lag has
* let it fall only a few hundredths of a millivolt
let th = $&tr - 1n
meas tran vhold FIND v(rampout) AT=$&th
let ts1 = $&tr + 20n
meas tran vfirst AVG v(rampout) FROM=$&tr TO=$&ts1
let start_err = (vfirst - $&vst)*1000
let start_line = (v28 + 28.95*lslope - $&vst)*1000 - lag_mv
let hold_err = (vhold - $&vst)*1000

* largest change of drop from one count to the next in the counted compares of the signal read
let k = $&pre
let step_max = 0
let prev_drop = 0
let prev_v = vc
while k < $&pre + 126
  let tk = $&tr2 + (k+1)*20n + 19n
  meas tran vk FIND v(rampout) AT=$&tk
  let dk = prev_v - vk
  if k > $&pre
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

let tre = $&tr + 84*20n
meas tran iavg AVG i(vdd) FROM=$&tr TO=$&tre
let isup = -iavg*1e6
meas tran vgp_end FIND v(xdut.vgp) AT=$&td
meas tran vcp_end FIND v(xdut.vcp) AT=$&td
echo "hold_error_mv = $&hold_err"
echo "start_error_mv = $&start_err"
echo "lag_counts = $&lag_counts"
echo "lag_mv = $&lag_mv"
echo "start_line_mv = $&start_line"
echo "lag_left_lsb = $&lag_left_lsb"
echo "drop_mv = $&drop_mv"
echo "drop_signal_mv = $&drop_signal_mv"
echo "drop_match_pct = $&drop_match_pct"
echo "drop_early_pct = $&drop_early_pct"
echo "lsb_mv = $&lsb_mv"
echo "reset_lsb_mv = $&reset_lsb_mv"
echo "lsb_change_pct = $&lsb_change_pct"
echo "step_max_lsb = $&step_max_lsb"
echo "supply_ua = $&isup"
echo "vgp_v = $&vgp_end"
echo "vcp_v = $&vcp_end"
wrdata ramp_wave.txt v(rampout) v(xdut.vg) v(vstart) v(xdut.x) v(xdut.vgp) v(xdut.xref.vgr) v(xdut.xref.dr)
+ v(xdut.xref.ao) v(xdut.vcp) v(ib_ref) v(ib_ota) v(xdut.otaout) v(xdut.xota.pb) v(xdut.xota.pcb)
+ v(xdut.xota.ncb) v(xdut.xota.tail) v(xdut.xdac.sf)
.endc
.end
