* ramp dac
.subckt ramp_dac vdda vddl vss vgp vcp trim4 trim3 trim2 trim1 trim0 iout

* fixed 85 units, always on
XMf0 sf vgp vdda vdda sg13_hv_pmos w=85u l=30u ng=85 as=28.9p ad=28.9p ps=170.7u pd=170.7u ; 85 units of 1u/30u
XMfc iout vcp sf vdda sg13_hv_pmos w=25.5u l=2u ng=5 as=8.7p ad=8.7p ps=51.7u pd=51.7u ; cascode for rout

* trimmed segments: 1, 2 and 4 units, then 8 for trim3 and two of 8 for trim4
XB0 vdda vddl vss vgp vcp trim0 iout dac_seg1
XB1 vdda vddl vss vgp vcp trim1 iout dac_seg2
XB2 vdda vddl vss vgp vcp trim2 iout dac_seg4
XB3 vdda vddl vss vgp vcp trim3 iout dac_seg8
XB4 vdda vddl vss vgp vcp trim4 iout dac_seg8
XB5 vdda vddl vss vgp vcp trim4 iout dac_seg8

* wire est.
Cw1 vgp vss 10f
Cw2 vcp vss 5f
Cw3 iout vss 10f
Cw4 sf vss 5f
.ends

.subckt dac_shift vdda vddl vss in hi hi_b
XMi1 in_b in vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static, 1.2 V inverter
XMi2 in_b in vddl vddl sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; on at 1.08 V
XMn1 hi_b in vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the weak PMOS
XMn2 hi in_b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the weak PMOS
XMp1 hi_b hi vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak latch
XMp2 hi hi_b vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak latch
.ends

.subckt dac_steer vdda vss sc hi hi_b iout
XMon iout hi_b sc vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; to the integrator
XMoff vss hi sc vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; dump keeps the unit on
.ends

.subckt dac_seg1 vdda vddl vss vgp vcp trim iout
XL vdda vddl vss trim hi hi_b dac_shift
XMu su vgp vdda vdda sg13_hv_pmos w=1u l=30u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit device, 30 um2
XMc sc vcp su vdda sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; cascode, unit density
XS vdda vss sc hi hi_b iout dac_steer
.ends

.subckt dac_seg2 vdda vddl vss vgp vcp trim iout
XL vdda vddl vss trim hi hi_b dac_shift
XMu su vgp vdda vdda sg13_hv_pmos w=2u l=30u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u ; two units
XMc sc vcp su vdda sg13_hv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=1.88u pd=1.88u ; cascode, unit density
XS vdda vss sc hi hi_b iout dac_steer
.ends

.subckt dac_seg4 vdda vddl vss vgp vcp trim iout
XL vdda vddl vss trim hi hi_b dac_shift
XMu su vgp vdda vdda sg13_hv_pmos w=4u l=30u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u ; four units
XMc sc vcp su vdda sg13_hv_pmos w=1.2u l=2u as=0.41p ad=0.41p ps=3.08u pd=3.08u ; cascode, unit density
XS vdda vss sc hi hi_b iout dac_steer
.ends

.subckt dac_seg8 vdda vddl vss vgp vcp trim iout
XL vdda vddl vss trim hi hi_b dac_shift
XMu su vgp vdda vdda sg13_hv_pmos w=8u l=30u ng=8 as=2.72p ad=2.72p ps=21.4u pd=21.4u ; thermometer segment, 8 units
XMc sc vcp su vdda sg13_hv_pmos w=2.4u l=2u as=0.82p ad=0.82p ps=5.48u pd=5.48u ; cascode, unit density
XS vdda vss sc hi hi_b iout dac_steer
.ends
