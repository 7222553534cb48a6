* integrator and reference loops
* Each loop is broken in ac with the large-L/large-C trick: a 1 GH inductor keeps
* the DC path closed, and a 1 F capacitor injects the test signal on the
* amplifier side of the break. The loop gain is -v(return)/v(injected).
.include $ROOT/benches/ramp_load.spice
.options method=gear reltol=1e-4
* A 100 TOhm shunt on every node (30 fA at 3 V, far below any node's own conductance)
* lets gmin stepping find the whole deck's operating point at ss_3v0_85.
.options rshunt=1e14

Vdd vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vcm vcms 0 1.6
Rcm vcms vcm 10k
Vst vsts 0 1.51
Rst vsts vstart 500
Vcol colref 0 1.0
Vref vrefs 0 1.2
Rref vrefs vref 500
Vvcp vcpb 0 {vdd-1.7}

* Hints for the integrator cases' operating points, as above
.nodeset v(a1)=1.51 v(b1)=1.51 v(out1)=1.41 v(a2)=1.51 v(b2)=1.51 v(out2)=0.46
+ v(a3)=1.51 v(b3)=1.51 v(out3)=1.51 v(a4)=1.51 v(b4)=1.51 v(out4)=1.51

* DAC held off in the integrator cases, for its output capacitance only
* Run mode loses the DC path through C_int, so a second inductor with a level
* source sets the output level that the ramp would have there.

* run mode, output at 1.5 V
Io1 vdda ib1 1u
Xo1 vdda 0 vstart a1 out1 ib1 ota
Lb1 a1 b1 1G
Cb1 a1 inj1 1
Vi1 inj1 0 dc 0 ac 1
Xi1 vdda 0 b1 out1 vstart lo hi lo hi hi lo ramp1 integrator
Xd1 vdda vddl 0 vdda vcpb lo lo lo lo lo b1 ramp_dac
Ld1 out1 m1 1G
Vd1 b1 m1 0.1
Xl1 ramp1 colref hi lo lo hi lo hi vdda 0 ramp_load

* run mode, output at 0.55 V
Io2 vdda ib2 1u
Xo2 vdda 0 vstart a2 out2 ib2 ota
Lb2 a2 b2 1G
Cb2 a2 inj2 1
Vi2 inj2 0 dc 0 ac 1
Xi2 vdda 0 b2 out2 vstart lo hi lo hi hi lo ramp2 integrator
Xd2 vdda vddl 0 vdda vcpb lo lo lo lo lo b2 ramp_dac
Ld2 out2 m2 1G
Vd2 b2 m2 1.05
Xl2 ramp2 colref hi lo lo hi lo hi vdda 0 ramp_load

* reset, C_int shorted, unity gain
Io3 vdda ib3 1u
Xo3 vdda 0 vstart a3 out3 ib3 ota
Lb3 a3 b3 1G
Cb3 a3 inj3 1
Vi3 inj3 0 dc 0 ac 1
Xi3 vdda 0 b3 out3 vstart hi lo lo hi lo hi ramp3 integrator
Xd3 vdda vddl 0 vdda vcpb lo lo lo lo lo b3 ramp_dac
Xl3 ramp3 colref hi lo lo hi lo hi vdda 0 ramp_load

* reset, plate held at vstart, unity gain
Io4 vdda ib4 1u
Xo4 vdda 0 vstart a4 out4 ib4 ota
Lb4 a4 b4 1G
Cb4 a4 inj4 1
Vi4 inj4 0 dc 0 ac 1
Xi4 vdda 0 b4 out4 vstart lo hi hi lo lo hi ramp4 integrator
Xd4 vdda vddl 0 vdda vcpb lo lo lo lo lo b4 ramp_dac
Xl4 ramp4 colref hi lo lo hi lo hi vdda 0 ramp_load

* reference loop between refa pulses, loaded by the DAC gates
* The switched capacitor draws its average current, set here by a DC sink.
Ir vdda ibr 1u
Xr vdda 0 vref ibr lo hi hi lo vgp vcp xr xs ramp_reference
Xdr vdda vddl 0 vgp vcp lo hi hi hi hi iout ramp_dac
Viout iout 0 1.6
Lbr xr xs 1G
Cbr xs injr 1
Vir injr 0 dc 0 ac 1
Iavg xr 0 507n
* Hints for the operating point of the reference's two loops (not forced: .nodeset is released
* before the solution is final). Without them ngspice's gmin and source stepping fail here.
.nodeset v(xr)=1.2 v(xr.ao)=2.13 v(xr.dr)={vdd-1.4} v(xr.vgr)={vdd-0.71} v(vgp)={vdd-0.71}
+ v(vcp)={vdd-1.85} v(xr.cpm)={vdd-0.93} v(xr.rs)={vdd-0.9} v(xr.vbh)={vdd-0.95} v(xr.d1)={vdd-0.95}

.control
op
let x_op = v(xr)
let out1_op = v(out1)
let out2_op = v(out2)
print x_op out1_op out2_op v(b1) v(b2) v(b3) v(b4)
ac dec 40 1k 1G
let lg1 = -v(b1)/v(a1)
let lg2 = -v(b2)/v(a2)
let lg3 = -v(b3)/v(a3)
let lg4 = -v(b4)/v(a4)
let lgr = -v(xr)/v(xs)
let m1 = db(lg1)
let m2 = db(lg2)
let m3 = db(lg3)
let m4 = db(lg4)
let mr = db(lgr)
let p1 = 180/pi*cph(lg1)
let p2 = 180/pi*cph(lg2)
let p3 = 180/pi*cph(lg3)
let p4 = 180/pi*cph(lg4)
let pr = 180/pi*cph(lgr)
meas ac f1 WHEN m1=0 FALL=1
meas ac f2 WHEN m2=0 FALL=1
meas ac f4 WHEN m4=0 FALL=1
meas ac fr WHEN mr=0 FALL=1
meas ac ph1 FIND p1 AT=f1
meas ac ph2 FIND p2 AT=f2
meas ac ph4 FIND p4 AT=f4
meas ac phr FIND pr AT=fr
meas ac dc1 FIND m1 AT=1k
meas ac dc2 FIND m2 AT=1k
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let pm4 = 180 + ph4
let pmr = 180 + phr
* In the short step vstart holds the output plate through the switches, and the OTA's
* unity-gain loop is loaded by their resistance. Its gain may then stay below 0 dB, and it
* has a margin only where it crosses.
meas ac m3max MAX m3
print f1 pm1 f2 pm2 f4 pm4 fr pmr dc1 dc2 m3max
echo "short_loop_peak_db = $&m3max"
let pm_ota = pm1
if pm2 < pm_ota
  let pm_ota = pm2
end
if m3max > 0
  meas ac f3 WHEN m3=0 FALL=1
  meas ac ph3 FIND p3 AT=f3
  let pm3 = 180 + ph3
  print f3 pm3
  if pm3 < pm_ota
    let pm_ota = pm3
  end
end
if pm4 < pm_ota
  let pm_ota = pm4
end
let fu_run_mhz = f1/1e6
echo "ota_phase_margin_deg = $&pm_ota"
echo "run_unity_mhz = $&fu_run_mhz"
echo "reference_phase_margin_deg = $&pmr"
.endc
