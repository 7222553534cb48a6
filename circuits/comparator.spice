* comparator level
.subckt comparator vdda vddl vss col ramp ib_pre ib_aux vsc cmp cmp_b rst rst_b off off_b smp smp_b shr shr_b hrst hrst_b comp_out
Xsw vdda vss col ramp ip in cmp cmp_b rst rst_b off off_b input_switches
Xpre vdda vss ip in outp outn outp outn trp trn ib_pre cmp rst_b off preamp
Xsc vdda vss outp outn hp hn vsc smp shr shr_b hrst hrst_b sc_lowpass
Xaux vdda vss hp hn trp trn ib_aux aux_amp
Xlat vdda vddl vss outp outn cmp cmp_b rst rst_b off off_b comp_out latch
.ends
