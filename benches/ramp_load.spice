* ramp load stand-in
.subckt ramp_load rampout colref cmp cmp_b vdda vss
XSr rampout cmp nr vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series switch, ramp side
XSc colref cmp nc vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series switch, column side
XSh nr cmp_b nc vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inputs shorted outside compare
XMr vdda nr vdda vdda sg13_hv_pmos w=20u l=3u as=6.8p ad=6.8p ps=40.7u pd=40.7u ; preamp input gate, about 0.3 pF
XMc vdda nc vdda vdda sg13_hv_pmos w=20u l=3u as=6.8p ad=6.8p ps=40.7u pd=40.7u ; preamp input gate, about 0.3 pF
Cw1 nr vss 10f ; wire est.
Cw2 nc vss 10f ; wire est.
.ends
