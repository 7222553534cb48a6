* ramp
.subckt ramp vdda vddl vss vref vstart vcm ib_ota ib_ref trim4 trim3 trim2 trim1 trim0 refa refa_b refb refb_b ishort ishort_b ihold ihold_b irun irun_b rampout
Xref vdda vss vref ib_ref refa refa_b refb refb_b vgp vcp x x ramp_reference
Xdac vdda vddl vss vgp vcp trim4 trim3 trim2 trim1 trim0 vg ramp_dac
Xota vdda vss vstart vg otaout ib_ota ota
Xint vdda vss vg otaout vstart ishort ishort_b ihold ihold_b irun irun_b rampout integrator
.ends
