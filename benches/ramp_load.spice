* ramp load: the comparator's input switches as built, with the preamp's input gates
.subckt ramp_load rampout colref cmp cmp_b rst rst_b off off_b vdda vss
Xsw vdda vss colref rampout ip in cmp cmp_b rst rst_b off off_b input_switches
XMr vdda ip vdda vdda sg13_hv_pmos w=40u l=0.45u ng=4 as=11.2p ad=7.6p ps=46u pd=42u ; preamp input gate as built
XMc vdda in vdda vdda sg13_hv_pmos w=40u l=0.45u ng=4 as=11.2p ad=7.6p ps=46u pd=42u ; preamp input gate as built
Cw1 ip vss 10f ; wire est.
Cw2 in vss 10f ; wire est.
.ends
