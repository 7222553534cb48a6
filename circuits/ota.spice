* ota
.subckt ota vdda vss inp inn out ib_ota

* bias from ib_ota
XMb0 ib_ota ib_ota vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA diode
XMb1 pb ib_ota vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA into PMOS diode
XMpb pb pb vdda vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PMOS bias diode
XMb2 pcb ib_ota vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.5 uA
XMpcb pcb pcb vdda vdda sg13_hv_pmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; low W/L for fold headroom
XMb3 ncb pb vdda vdda sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.5 uA
XMncb ncb ncb vss vss sg13_hv_nmos w=0.5u l=11u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; low W/L for sink headroom

* input pair
XMt tail ib_ota vss vss sg13_hv_nmos w=14u l=2u ng=7 as=4.76p ad=4.76p ps=28.7u pd=28.7u ; 7 uA tail, gm for a 4-count lag into 5 pF at ss
XM1 f1 inp tail vss sg13_hv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; weak inversion, gm for 25 MHz
XM2 f2 inn tail vss sg13_hv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; matched to XM1

* folding sources and cascodes
XMp1 f1 pb vdda vdda sg13_hv_pmos w=14u l=2u ng=7 as=4.76p ad=4.76p ps=28.7u pd=28.7u ; 7 uA, carries the whole tail in slew
XMp2 f2 pb vdda vdda sg13_hv_pmos w=14u l=2u ng=7 as=4.76p ad=4.76p ps=28.7u pd=28.7u ; 7 uA, carries the whole tail in slew
XMpc1 o1 pcb f1 vdda sg13_hv_pmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; short L, fold pole high
XMpc2 out pcb f2 vdda sg13_hv_pmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; short L, fold pole high

* NMOS cascode mirror
XMn1 n1 o1 vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long L for rout
XMn2 n2 o1 vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long L for rout
XMnc1 o1 ncb n1 vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode
XMnc2 out ncb n2 vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode

* wire est.
Cw1 out vss 5f
Cw2 f1 vss 3f
Cw3 f2 vss 3f
Cw4 tail vss 3f
Cw5 o1 vss 3f
.ends
