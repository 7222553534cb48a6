* supplies, bias and references shared by the noise parts
* Each part has its own instances, so each spectrum holds that part's devices only.
.options method=gear reltol=1e-4
Vdd vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vlh lh 0 {vddl}
Xbias vdda 0 ib_sink ib_pre ib_aux ib_ota ib_ref vcm vsc bias
Vref vref 0 1.2
Vst vstart 0 dc 1.51 ac 1

* comparator level in compare, for .noise
* The latch is parked in its reset state with its transfer gates open. In the static compare state
* its pairs' floating sources couple outp and outn, so the balanced point is not stable and ngspice
* ends at a split operating point; the preamp's input-referred noise does not need the latch.
.subckt noise_comparator vdda vddl vss col ramp ib_pre ib_aux vsc hi lo
Xsw vdda vss col ramp ip in hi lo lo hi lo hi input_switches
Xpre vdda vss ip in outp outn outp outn trp trn ib_pre hi hi lo preamp
Xsc vdda vss outp outn hp hn vsc lo lo hi hi lo sc_lowpass
Xaux vdda vss hp hn trp trn ib_aux aux_amp
Xlat vdda vddl vss outp outn lo hi hi lo lo hi lout latch
.ends
