* comparator overdrive recovery
.include $ROOT/circuits/comparator.spice
.options method=gear reltol=1e-4
.param vcol=1.2
.func cnt(t) = floor(t/2e-8)
* input moves to the next count's value 8 ns into a count, in the reset phase, over 0.2 ns
.func blend(t) = min(max((t - 2e-8*floor(t/2e-8) - 8e-9)/2e-10, 0), 1)
.func odsize(j) = j < 0.5 ? 0.25e-3 : (j < 1.5 ? 0.5e-3 : (j < 2.5 ? 0.75e-3 : (j < 3.5 ? 1e-3 : (j < 4.5 ? 1.5e-3 : (j < 5.5 ? 2e-3 : 3e-3)))))
.func pairv(p, q) = (1 - q)*(p < 6.5 ? -0.5 : 0.5) + q*(p < 6.5 ? 1 : -1)*odsize(p - 7*floor(p/7))
.func step(n) = n < 112 ? 0 : (n < 143 ? -1.5e-3 + 1e-4*(n - 112) : pairv(floor((n - 143)/2), (n - 143) - 2*floor((n - 143)/2)))
* supplies ramp from 0
Vdd vdda 0 pwl(0 0 100n {vdd})
Vdl vddl 0 pwl(0 0 100n {vddl})
Vsc vscs 0 pwl(0 0 100n 1.6)
Br rs 0 v=v(cols) + step(cnt(time)) + (step(cnt(time) + 1) - step(cnt(time)))*blend(time)
* phases, 20 ns count, 0.4 ns gaps, 0.15 ns edges
Vcmp pcmp 0 pulse(0 {vdd} 0.125n 0.15n 0.15n 6.117n 20n)
Vcmpb pcmpb 0 pulse({vdd} 0 0.125n 0.15n 0.15n 6.117n 20n)
Vrst prst 0 pulse(0 {vdd} 6.7917n 0.15n 0.15n 6.117n 20n)
Vrstb prstb 0 pulse({vdd} 0 6.7917n 0.15n 0.15n 6.117n 20n)
Voff poff 0 pulse(0 {vdd} 13.4583n 0.15n 0.15n 6.117n 20n)
Voffb poffb 0 pulse({vdd} 0 13.4583n 0.15n 0.15n 6.117n 20n)
Vsmp psmp 0 pulse(0 {vdd} 313.4583n 0.15n 0.15n 6.117n 320n)
Vsmpb psmpb 0 pulse({vdd} 0 313.4583n 0.15n 0.15n 6.117n 320n)
Vshr pshr 0 pulse(0 {vdd} 320.125n 0.15n 0.15n 6.117n 320n)
Vshrb pshrb 0 pulse({vdd} 0 320.125n 0.15n 0.15n 6.117n 320n)
Vhr phr 0 pwl(0 {vdd} 200n {vdd} 200.15n 0)
Vhrb phrb 0 pwl(0 0 200n 0 200.15n {vdd})
R1 pcmp cmp 500
R2 pcmpb cmp_b 500
R3 prst rst 500
R4 prstb rst_b 500
R5 poff off 500
R6 poffb off_b 500
R7 psmp smp 500
R8 psmpb smp_b 500
R9 pshr shr 500
R10 pshrb shr_b 500
R11 phr hrst 500
R12 phrb hrst_b 500

* column and integrator output stand-ins
* The ramp side comes through 200 ohm, so that the 5 pF input capacitor takes each count's input within the
* reset phase; through 2 kohm it kept a third of the last count's, and a 500 mV overdrive swamped the next test.
Vc cols 0 pwl(0 0 100n {vcol})
Rc cols col 10k
Cc col 0 1.5p
Rr rs ramp 200
Cr ramp 0 0.1p

* bias
Ipre vdda ib_pre 1u
Iaux vdda ib_aux 1u
Rsc vscs vsc 10k

Xc vdda vddl 0 col ramp ib_pre ib_aux vsc cmp cmp_b rst rst_b off off_b smp smp_b shr shr_b hrst hrst_b comp_out comparator
* logic input
Cl comp_out 0 5f
.control
save v(comp_out) v(vddl) v(rs) v(cols)
tran 0.5n 3420n uic
let comp = v(comp_out)
let vddl = v(vddl)
let inp = v(rs) - v(cols)
set wr_singlescale
set wr_vecnames
wrdata decisions.txt comp vddl inp
rusage trantime traniter tranpoints
.endc
.end
