* comparator offset after power-up
.include $ROOT/circuits/comparator.spice
.options method=gear reltol=1e-4 gmin=1e-15
* In runs whose gmin stepping fails at the operating point, the pixel's floating nodes drain as
* through the default gmin, 1 pS: 1 mV/us on the floating diffusion. At 1 fS they stay still.
.func cnt(t) = floor(t/2e-8)
* input moves to the next count's value 8 ns into a count, in the reset phase, over 0.2 ns
.func blend(t) = min(max((t - 2e-8*floor(t/2e-8) - 8e-9)/2e-10, 0), 1)
* zero, the sweep, then +3 mV held for six of the ramp side's time constants
.func step(n) = n < 256 ? 0 : (n < 360 ? -10.4e-3 + 2e-4*(n - 256) : 3e-3)
* supplies ramp from 0
Vdd vdda 0 pwl(0 0 100n {vdd})
Vdl vddl 0 pwl(0 0 100n {vddl})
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
* The logic holds the hold reset until the compare phase of count 15, the first sample's count.
Vhr phr 0 pwl(0 {vdd} 300.125n {vdd} 300.275n 0)
Vhrb phrb 0 pwl(0 0 300.125n 0 300.275n {vdd})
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

* column: bench pixel at its reset level, its sink, and the line
* Row lines and reset drain come from bench levels that do not follow vdda, as in the column bench.
Vpixs vpixs 0 pwl(0 0 100n 3.3)
Rpix vpixs vpix 50
Vsel sel_s 0 pwl(0 0 100n 3.3)
Rsel sel_s sel 1k
Vpxr pxr_s 0 pwl(0 0 100n 3.3 240n 3.3 240.2n 0)
Rpxr pxr_s pxr 1k
Vtx tx_s 0 pwl(0 0 100n 3.3 150n 3.3 150.2n 0)
Rtx tx_s tx 1k
Cpd pd 0 2f
Xpix col pd pxr tx sel vpix 0 pixel
Xsink col ib_sink 0 column_sink
* the pixel holds 1 pF of the line
Cline col 0 1.5p

* the column's own level, tracked through about five counts and held from count 190 on
Ecl col_copy 0 col 0 1
Vtr tr_s 0 pwl(0 0 300n 0 300.1n 1 3800n 1 3800.1n 0)
Str col_copy lvl tr_s 0 track
.model track sw vt=0.5 vh=0.1 ron=10k roff=1e12
Clvl lvl 0 10p
.ic v(lvl)=1.45

* integrator output: the OTA's closed-loop output, 1/gm for gm near 60 uS
Br rs 0 v=v(lvl) + step(cnt(time)) + (step(cnt(time) + 1) - step(cnt(time)))*blend(time)
Rr rs ramp 16.7k

* bias as the column connects it; the OTA and reference currents into diodes
Xbias vdda 0 ib_sink ib_pre ib_aux ib_ota ib_ref vcm vsc bias
Xdota ib_ota ib_ota 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdref ib_ref ib_ref 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_vcm vcm 0 10f
Cw_vsc vsc 0 10f

Xc vdda vddl 0 col ramp ib_pre ib_aux vsc cmp cmp_b rst rst_b off off_b smp smp_b shr shr_b hrst hrst_b comp_out comparator
* logic input
Cl comp_out 0 5f
.control
save v(comp_out) v(vddl) v(rs) v(lvl) v(xc.trp) v(xc.trn) v(xc.ip) v(xc.in) v(xc.hp) v(xc.hn) v(vsc)
tran 0.5n 7760n
let comp = v(comp_out)
let vddl = v(vddl)
let inp = v(rs) - v(lvl)
let corr = v(xc.trp) - v(xc.trn)
let pin = v(xc.in) - v(xc.ip)
let lvl = v(lvl)
let hcm = (v(xc.hp) + v(xc.hn))/2
let vsc = v(vsc)
set wr_singlescale
set wr_vecnames
wrdata decisions.txt comp vddl inp corr pin lvl hcm vsc
rusage trantime traniter tranpoints
.endc
.end
