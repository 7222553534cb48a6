* sc_lowpass
.subckt sc_lowpass vdda vss outp outn hp hn vsc smp shr shr_b hrst hrst_b
* flying sample capacitor
* Its two plates never see a fixed level after the hold reset, so only the output difference is carried to the hold capacitors.
Xcs sa sb cap_cmim w=2u l=2u ; about 6 fF, with the plates' own 3 fF a share near 0.004 of the 1.25 pF differential hold

* sample, offset phase of every sixteenth count
Xsma outp smp sa vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; outputs near 1 V, nmos is enough
Xsmb outn smp sb vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matched

* share into the hold capacitors
Xsha sa shr hp vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; hold near vsc, transmission gate
Xshap sa shr_b hp vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; pmos half
Xshb sb shr hn vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matched
Xshbp sb shr_b hn vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matched

* hold capacitors
Xchp hp vss cap_cmim w=40.8u l=40.8u ; 2.5 pF each, loop factor near 0.3 per update
Xchn hn vss cap_cmim w=40.8u l=40.8u ; 2.5 pF each

* reset to vsc while hrst is high
Xrhp hp hrst vsc vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static, size for 5 pF in 100 ns
Xrhpp hp hrst_b vsc vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pmos half
Xrhn hn hrst vsc vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched
Xrhnp hn hrst_b vsc vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched
Xrsa sa hrst vsc vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; clears the sample capacitor too
Xrsb sb hrst vsc vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; clears the sample capacitor too

* wire est.
Cwsa sa vss 2f
Cwsb sb vss 2f
Cwhp hp vss 3f
Cwhn hn vss 3f
.ends
