* phase_driver at 50 MHz
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4

Vdd vdda 0 {vdd}
Vddl vddl 0 {vddl}

* logic-level phases, 20 ns count: cmp, rst, off, then smp, shr, ref once, hrst after power-up
.param tp=6.6667n tc=20n tr=0.15n
Vcmp p_cmp 0 pulse(0 {vddl} 0 {tr} {tr} {tp-tr} {tc})
Vrst p_rst 0 pulse(0 {vddl} {tp} {tr} {tr} {tp-tr} {tc})
Voff p_off 0 pulse(0 {vddl} {2*tp} {tr} {tr} {tp-tr} {tc})
Vsmp p_smp 0 pwl(0 0 {tc+2*tp} 0 {tc+2*tp+tr} {vddl} {2*tc} {vddl} {2*tc+tr} 0)
Vshr p_shr 0 pwl(0 0 {2*tc} 0 {2*tc+tr} {vddl} {2*tc+tp} {vddl} {2*tc+tp+tr} 0)
Vref p_ref 0 pwl(0 0 {2*tc+tp} 0 {2*tc+tp+tr} {vddl} {2*tc+2*tp} {vddl} {2*tc+2*tp+tr} 0)
Vhrst p_hrst 0 pwl(0 {vddl} 10n {vddl} {10n+tr} 0)
Vshort p_short 0 pwl(0 {vddl} {2*tc} {vddl} {2*tc+tr} 0 {4*tc} 0 {4*tc+tr} {vddl})
Vhold p_hold 0 pwl(0 0 {2*tc} 0 {2*tc+tr} {vddl} {3*tc} {vddl} {3*tc+tr} 0)
Vrun p_run 0 pwl(0 0 {3*tc} 0 {3*tc+tr} {vddl} {4*tc} {vddl} {4*tc+tr} 0)

* source impedance and kit buffers at vddl
R1 p_cmp q_cmp 100
R2 p_rst q_rst 100
R3 p_off q_off 100
R4 p_smp q_smp 100
R5 p_shr q_shr 100
R6 p_hrst q_hrst 100
R7 p_short q_short 100
R8 p_hold q_hold 100
R9 p_run q_run 100
R10 p_ref q_ref 100
Xb1 in_cmp q_cmp vddl 0 sg13g2_buf_2
Xb2 in_rst q_rst vddl 0 sg13g2_buf_2
Xb3 in_off q_off vddl 0 sg13g2_buf_2
Xb4 in_smp q_smp vddl 0 sg13g2_buf_2
Xb5 in_shr q_shr vddl 0 sg13g2_buf_2
Xb6 in_hrst q_hrst vddl 0 sg13g2_buf_2
Xb7 in_short q_short vddl 0 sg13g2_buf_2
Xb8 in_hold q_hold vddl 0 sg13g2_buf_2
Xb9 in_run q_run vddl 0 sg13g2_buf_2
Xb10 in_ref q_ref vddl 0 sg13g2_buf_2

Xdut vdda vddl 0 in_cmp in_rst in_off in_smp in_shr in_hrst in_short in_hold in_run in_ref
+ cmp cmp_b rst rst_b off off_b smp smp_b shr shr_b hrst hrst_b ishort ishort_b ihold ihold_b irun irun_b
+ refa refa_b refb refb_b phase_driver

* switch gate loads
Cl1 cmp 0 30f
Cl2 cmp_b 0 30f
Cl3 rst 0 30f
Cl4 rst_b 0 30f
Cl5 off 0 30f
Cl6 off_b 0 30f
Cl7 smp 0 20f
Cl8 smp_b 0 20f
Cl9 shr 0 20f
Cl10 shr_b 0 20f
Cl11 hrst 0 20f
Cl12 hrst_b 0 20f
Cl13 ishort 0 30f
Cl14 ishort_b 0 30f
Cl15 ihold 0 30f
Cl16 ihold_b 0 30f
Cl17 irun 0 30f
Cl18 irun_b 0 30f
Cl19 refa 0 20f
Cl20 refa_b 0 20f
Cl21 refb 0 20f
Cl22 refb_b 0 20f

.control
tran 0.02n 140n
let vsup = v(vdda)[0]
let lo = 0.1*vsup
let hi = 0.5*vsup
let vl = 0.5*v(vddl)[0]
let fail = 0

* gaps: the falling phase at 10 %, then the rising one at 10 %
* A failed measure keeps its old value, so each is removed first and a missing one stops the run.
let gapmin = 1
let tp = 6.6667e-9
let k = 3
while k < 14
  let tb = k*tp - 1e-9
  let m = k % 3
  unlet tf tr
  if m = 0
    meas tran tf when v(off)=$&lo fall=1 td=$&tb
    meas tran tr when v(cmp)=$&lo rise=1 td=$&tb
  end
  if m = 1
    meas tran tf when v(cmp)=$&lo fall=1 td=$&tb
    meas tran tr when v(rst)=$&lo rise=1 td=$&tb
  end
  if m = 2
    meas tran tf when v(rst)=$&lo fall=1 td=$&tb
    meas tran tr when v(off)=$&lo rise=1 td=$&tb
  end
  let g = tr - tf
  if g < gapmin
    let gapmin = g
  end
  let k = k + 1
end
meas tran tf1 when v(ishort)=$&lo fall=1 td=39n
meas tran tr1 when v(ihold)=$&lo rise=1 td=39n
meas tran tf2 when v(ihold)=$&lo fall=1 td=59n
meas tran tr2 when v(irun)=$&lo rise=1 td=59n
meas tran tf3 when v(irun)=$&lo fall=1 td=79n
meas tran tr3 when v(ishort)=$&lo rise=1 td=79n
meas tran tf4 when v(refb)=$&lo fall=1 td=45n
meas tran tr4 when v(refa)=$&lo rise=1 td=45n
meas tran tf5 when v(refa)=$&lo fall=1 td=52n
meas tran tr5 when v(refb)=$&lo rise=1 td=52n
let gaps = vector(5)
let gaps[0] = tr1 - tf1
let gaps[1] = tr2 - tf2
let gaps[2] = tr3 - tf3
let gaps[3] = tr4 - tf4
let gaps[4] = tr5 - tf5
if vecmin(gaps) < gapmin
  let gapmin = vecmin(gaps)
end

* levels mid-phase, high and low
let short = 0
foreach name cmp cmp_b rst rst_b off off_b
  unlet vmax vmin
  meas tran vmax max v($name) from=21n to=80n
  meas tran vmin min v($name) from=21n to=80n
  if vsup - vmax > short
    let short = vsup - vmax
  end
  if vmin > short
    let short = vmin
  end
end
foreach name smp smp_b shr shr_b refa refa_b refb refb_b ishort ishort_b ihold ihold_b irun irun_b
  unlet vmax vmin
  meas tran vmax max v($name) from=11n to=100n
  meas tran vmin min v($name) from=11n to=100n
  if vsup - vmax > short
    let short = vsup - vmax
  end
  if vmin > short
    let short = vmin
  end
end

* hrst is high only before 10 ns
unlet vmax vmin vmaxb vminb
meas tran vmax max v(hrst) from=5n to=9n
meas tran vmin min v(hrst) from=15n to=100n
meas tran vmaxb max v(hrst_b) from=15n to=100n
meas tran vminb min v(hrst_b) from=5n to=9n
if vsup - vmax > short
  let short = vsup - vmax
end
if vsup - vmaxb > short
  let short = vsup - vmaxb
end
if vmin > short
  let short = vmin
end
if vminb > short
  let short = vminb
end

* delay, logic input to output, both edges
let dmax = 0
let k = 3
while k < 12
  let tb = k*tp - 0.5e-9
  let m = k % 3
  unlet ti to ti2 to2
  if m = 0
    meas tran ti when v(in_cmp)=$&vl rise=1 td=$&tb
    meas tran to when v(cmp)=$&hi rise=1 td=$&tb
    meas tran ti2 when v(in_off)=$&vl fall=1 td=$&tb
    meas tran to2 when v(off)=$&hi fall=1 td=$&tb
  end
  if m = 1
    meas tran ti when v(in_rst)=$&vl rise=1 td=$&tb
    meas tran to when v(rst)=$&hi rise=1 td=$&tb
    meas tran ti2 when v(in_cmp)=$&vl fall=1 td=$&tb
    meas tran to2 when v(cmp)=$&hi fall=1 td=$&tb
  end
  if m = 2
    meas tran ti when v(in_off)=$&vl rise=1 td=$&tb
    meas tran to when v(off)=$&hi rise=1 td=$&tb
    meas tran ti2 when v(in_rst)=$&vl fall=1 td=$&tb
    meas tran to2 when v(rst)=$&hi fall=1 td=$&tb
  end
  if to - ti > dmax
    let dmax = to - ti
  end
  if to2 - ti2 > dmax
    let dmax = to2 - ti2
  end
  let k = k + 1
end

* steady counts carry only cmp, rst and off; the burst carries every other output once
meas tran iavg avg i(Vdd) from=100n to=140n
meas tran iburst avg i(Vdd) from=20n to=80n
let gap_ns = gapmin*1e9
let delay_ns = dmax*1e9
let supply = -iavg*1e6
let burst = -iburst*1e6
echo "gap_min_ns = $&gap_ns"
echo "swing_min_v = $&short"
echo "delay_max_ns = $&delay_ns"
echo "supply_ua = $&supply"
echo "supply_burst_ua = $&burst"
.endc
.end
