* integrator
.subckt integrator vdda vss vg otaout vstart ishort ishort_b ihold ihold_b irun irun_b rampout

XCint vg rampout cap_cmim w=73.03u l=73.03u ; 8 pF, 0.975 mV per count at 390 nA

* short across C_int in ishort
XS1n rampout ishort vg vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8 pF in 40 ns
XS1p rampout ishort_b vg vdda sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8 pF in 40 ns

* unity gain in ishort and in ihold
XS2an otaout ishort vg vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, injects into vg
XS2ap otaout ishort_b vg vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, injects into vg
XS2bn otaout ihold vg vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, injects into vg
XS2bp otaout ihold_b vg vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, injects into vg

* output plate to vstart in ishort
* The comparator's 5 pF ramp-side capacitor hangs on rampout. A full-scale ramp leaves it 1 V low, 5 pC that the
* OTA cannot slew in the short step, so vstart charges it here.
XS5n rampout ishort vstart vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 13 pF from vstart in 8 counts
XS5p rampout ishort_b vstart vdda sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 13 pF from vstart in 8 counts

* output plate to vstart in ihold
XS3n rampout ihold vstart vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; settles 8 pF in 8 counts
XS3p rampout ihold_b vstart vdda sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; settles 8 pF in 8 counts

* OTA to the output plate in irun
XS4n otaout irun rampout vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; low R in the loop
XS4p otaout irun_b rampout vdda sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; low R in the loop

* wire est.
Cw1 vg vss 5f
Cw2 rampout vss 20f ; includes bottom plate est.
Cw3 otaout vss 5f
.ends
