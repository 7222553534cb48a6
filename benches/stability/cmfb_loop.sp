* preamp common-mode loop, injected at the sense gates
.options method=gear reltol=1e-4
Vdd vdda 0 {vdd}
Vddl vddl 0 {vddl}
.param vcol=1.2
Ipre vdda ib_pre 1u
Iaux vdda ib_aux 1u
Vsc vsc 0 1.6

* compare phase held, hold capacitors in reset, so every node has a dc path
Vcmp cmp 0 {vdd}
Vcmpb cmp_b 0 0
Vrst rst 0 0
Vrstb rst_b 0 {vdd}
Voff off 0 0
Voffb off_b 0 {vdd}
Vsmp smp 0 0
Vshr shr 0 0
Vshrb shr_b 0 {vdd}
Vhr hrst 0 {vdd}
Vhrb hrst_b 0 0
Vc cols 0 {vcol}
Rc cols col 10k
Cc col 0 1.5p
Vr rs 0 {vcol}
Rr rs ramp 2k
Cr ramp 0 0.1p

Xsw vdda 0 col ramp ip in cmp cmp_b rst rst_b off off_b input_switches
Xpre vdda 0 ip in outp outn senp senn trp trn ib_pre cmp rst_b off preamp
Xsc vdda 0 outp outn hp hn vsc smp shr shr_b hrst hrst_b sc_lowpass
Xaux vdda 0 hp hn trp trn ib_aux aux_amp
Xlat vdda vddl 0 outp outn cmp cmp_b rst rst_b off off_b comp_out latch
Cl comp_out 0 5f

* common-mode injection in series with both sense gates
* The sense gate is a few fF against about 60 fF on each output, so the series voltage injection reads the loop gain directly.
* The dc operating point here comes from ngspice's transient fallback after gmin and source stepping fail; the tail check below catches a wrong state.
Vbp senp outp dc 0 ac 1
Vbn senn outn dc 0 ac 1

.control
op
if v(xpre.tail) < 1.5
  echo "operating point failed"
  quit 1
end
ac dec 40 1e3 1e10
let loop = -v(outp)/v(senp)
let mag = db(loop)
let ph = 180/pi*cph(loop)
meas ac dc_gain_db find mag at=1e3
meas ac unity_hz when mag=0 fall=1
meas ac phase_at_unity find ph when mag=0 fall=1
if unity_hz > 0
  let pm = 180 + phase_at_unity
  let unity_mhz = unity_hz/1e6
  echo "cmfb_phase_margin_deg = $&pm"
  echo "cmfb_unity_mhz = $&unity_mhz"
end

.endc
