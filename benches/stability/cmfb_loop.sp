* preamp common-mode loop in each phase, injected at the sense gates
.options method=gear reltol=1e-4
Vdd vdda 0 {vdd}
Vddl vddl 0 {vddl}

* bias as the column connects it; the OTA, reference and sink currents into diodes
Xbias vdda 0 ib_sink ib_pre ib_aux ib_ota ib_ref vcm vsc bias
Xdsink ib_sink ib_sink 0 0 sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdota ib_ota ib_ota 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdref ib_ref ib_ref 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_vcm vcm 0 10f
Cw_vsc vsc 0 10f

* phase levels, set for each phase below; hold capacitors in reset
Vcmp cmp 0 {vdd}
Vcmpb cmp_b 0 0
Vrst rst 0 0
Vrstb rst_b 0 {vdd}
Voff off 0 0
Voffb off_b 0 {vdd}
Vsmp smp 0 0
Vsmpb smp_b 0 {vdd}
Vshr shr 0 0
Vshrb shr_b 0 {vdd}
Vhr hrst 0 {vdd}
Vhrb hrst_b 0 0

* column and ramp sides
Vc cols 0 1.2
Rc cols col 10k
Cc col 0 1.5p
Vr rs 0 1.2
Rr rs ramp 2k
Cr ramp 0 0.1p

* the comparator's leaf blocks as it connects them, with the sense gates opened
Xsw vdda 0 col ramp ip in cmp cmp_b rst rst_b off off_b input_switches
Xpre vdda 0 ip in outp outn senp senn trp trn ib_pre cmp rst_b off preamp
Xsc vdda 0 outp outn hp hn vsc smp shr shr_b hrst hrst_b sc_lowpass
Xaux vdda 0 hp hn trp trn ib_aux aux_amp
Xlat vdda vddl 0 outp outn cmp cmp_b rst rst_b off off_b comp_out latch
Cl comp_out 0 5f

* In reset and offset the shorted inputs float and keep the charge of the last compare.
* These give them that level in dc and are far above every impedance at the loop's crossover.
Rhp ip ih 1Meg
Rhn in ih 1Meg
Vh ih 0 1.2

* common-mode break at both sense gates
* A series voltage source (vb) injects in the first ac run and a shunt current source (ib) in the
* second, and a zero-volt source (vs) reads the current into each sense gate.
Vbp xp outp dc 0 ac 1
Vbn xn outn dc 0 ac 1
Ibp 0 xp dc 0 ac 0
Ibn 0 xn dc 0 ac 0
Vsp xp senp 0
Vsn xn senn 0

* In compare and offset the operating point comes from ngspice's transient fallback after gmin
* and source stepping fail; the tail check catches a wrong state.
.control
set wr_singlescale
set wr_vecnames
let level = @vdd[dc]
let phase = 0
foreach name compare reset offset
  if phase = 0
    alter vcmp = level
    alter vcmpb = 0
    alter vrst = 0
    alter vrstb = level
    alter voff = 0
    alter voffb = level
  end
  if phase = 1
    alter vcmp = 0
    alter vcmpb = level
    alter vrst = level
    alter vrstb = 0
  end
  if phase = 2
    alter vrst = 0
    alter vrstb = level
    alter voff = level
    alter voffb = 0
  end
  op
  if v(xpre.tail) < 1.5
    echo "operating point failed in $name"
    quit 1
  end
  alter @vbp[acmag] = 1
  alter @vbn[acmag] = 1
  alter @ibp[acmag] = 0
  alter @ibn[acmag] = 0
  ac dec 40 1e3 1e10
  wrdata cmfb_loop_{$name}_voltage.txt v(outp) v(outn) v(senp) v(senn)
  alter @vbp[acmag] = 0
  alter @vbn[acmag] = 0
  alter @ibp[acmag] = 1
  alter @ibn[acmag] = 1
  ac dec 40 1e3 1e10
  wrdata cmfb_loop_{$name}_current.txt i(vbp) i(vbn) i(vsp) i(vsn)
  let phase = phase + 1
end
.endc
