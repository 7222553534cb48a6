* input_switches
.subckt input_switches vdda vss col ramp ip in cmp cmp_b rst rst_b off off_b
* input capacitors ahead of the series switches
* Both inputs see the same large capacitance at the comparator's frequencies, so a switch kick is a fraction of
* a millivolt on either side and what is left of it at the strobe is common mode.
XCcol col vss cap_cmim w=57.74u l=57.74u ; 5 pF, kick under 0.1 mV
XCramp ramp vss cap_cmim w=57.74u l=57.74u ; 5 pF, with the OTA's gm a 4-count band limit

* series switches, on in compare
Xscn col cmp ip vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, charge injection
Xscp col cmp_b ip vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pmos for col near 1.5 V
Xsrn ramp cmp in vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as col side
Xsrp ramp cmp_b in vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as col side

* input short in reset and offset
* Two gates, one per phase, so the short never overlaps compare: the phase gaps give break-before-make.
Xhrn ip rst in vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal to series switch
Xhrp ip rst_b in vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; equal to series switch
Xhon ip off in vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal to series switch
Xhop ip off_b in vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; equal to series switch

* wire est.
Cwip ip vss 3f
Cwin in vss 3f
.ends
