* offset loop factor: the comparator's blocks as in the comparator level, with a 2 mV offset
* source in series with one preamp input, released from the hold reset at 200 ns and run for 12 updates
* Compare is on at time 0, so the operating point has a dc path to the preamp inputs.
Vcp pcmp 0 pulse({vdd} 0 6.392n 0.15n 0.15n 13.433n 20n)
Vcpb pcmpb 0 pulse(0 {vdd} 6.392n 0.15n 0.15n 13.433n 20n)
Vrs prst 0 pulse(0 {vdd} 6.7917n 0.15n 0.15n 6.117n 20n)
Vrsb prstb 0 pulse({vdd} 0 6.7917n 0.15n 0.15n 6.117n 20n)
Vof poff 0 pulse(0 {vdd} 13.4583n 0.15n 0.15n 6.117n 20n)
Vofb poffb 0 pulse({vdd} 0 13.4583n 0.15n 0.15n 6.117n 20n)
Vsm psmp 0 pulse(0 {vdd} 313.4583n 0.15n 0.15n 6.117n 320n)
Vsh pshr 0 pulse(0 {vdd} 320.125n 0.15n 0.15n 6.117n 320n)
Vshb pshrb 0 pulse({vdd} 0 320.125n 0.15n 0.15n 6.117n 320n)
Vhr phr 0 pwl(0 {vdd} 200n {vdd} 200.15n 0)
Vhrb phrb 0 pwl(0 0 200n 0 200.15n {vdd})
R1 pcmp cmp 500
R2 pcmpb cmp_b 500
R3 prst rst 500
R4 prstb rst_b 500
R5 poff off 500
R6 poffb off_b 500
R7 psmp smp 500
R9 pshr shr 500
R10 pshrb shr_b 500
R11 phr hrst 500
R12 phrb hrst_b 500

* column and ramp stand-ins at one level
Vlv lvs 0 1.485
Rlc lvs lcol 10k
Rlr lvs lramp 2k

Xsw vdda 0 lcol lramp lip lin cmp cmp_b rst rst_b off off_b input_switches
Vos lin linos 2m
Xpre vdda 0 lip linos loutp loutn loutp loutn ltrp ltrn ib_pre cmp rst_b off preamp
Xsc vdda 0 loutp loutn lhp lhn vsc smp shr shr_b hrst hrst_b sc_lowpass
Xaux vdda 0 lhp lhn ltrp ltrn ib_aux aux_amp
Xlat vdda vddl 0 loutp loutn cmp cmp_b rst rst_b off off_b lout latch
Cl lout 0 5f

.control
set num_threads=1
save loutp loutn lhp lhn
tran 0.5n 3.83u
rusage trantime
let diff = v(loutp) - v(loutn)
* offset-phase output at the end of counts 14, 30, ..., 190, each before its update
* A failed measure keeps its old value, so each one starts from a level the estimate refuses.
let update = 0
while update < 12
  let from = 297.5e-9 + update*320e-9
  let to = from + 1.8e-9
  let residual = 1
  meas tran residual avg diff from=$&from to=$&to
  let residual_mv = residual*1e3
  echo "loop_residual_$&update = $&residual_mv"
  let update = update + 1
end
.endc
