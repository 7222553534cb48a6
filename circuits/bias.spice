* bias
.subckt bias vdda vss ib_sink ib_pre ib_aux ib_ota ib_ref vcm vsc
* constant-gm core, K = 4
Xn1 vbn vbn vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA, unit, weak inversion
Xn2 vbp vbn nr vss sg13_hv_nmos w=8u l=4u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1 uA, four units
Xr nr vss vss rppd w=0.5u l=200u b=0 ; 1 uA, about 100 kOhm sets it
Xp3 vbp vbp vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA, long L for supply rejection
Xp4 vbn vbp vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA, matches p3

* start-up
* The pull-up gate sits on vcm_raw, so it is fully on only while the core is off and nearly off once vcm stands.
Xsu_pu su vcm_raw vdda vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 53 nA running, weak pull-up
Xsu_sense su vbn vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 53 nA, strong against the pull-up
Xsu_kick vbp su vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off running, pulls vbp until the core conducts

* cascode bias
Xcb_n vbpc vbn vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.27 uA, quarter unit
Xcb_p vbpc vbpc vdda vdda sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.27 uA, weak diode, about 1.4 V vsg

* output mirrors
Xo1 m1 vbp vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA, unit
Xc1 ib_sink vbpc m1 vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA, cascode for rout
Xo2 m2 vbp vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA, unit
Xc2 ib_pre vbpc m2 vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA, cascode for rout
Xo3 m3 vbp vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA, unit
Xc3 ib_aux vbpc m3 vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA, cascode for rout
Xo4 m4 vbp vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA, unit
Xc4 ib_ota vbpc m4 vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA, cascode for rout
Xo5 m5 vbp vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA, unit
Xc5 ib_ref vbpc m5 vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA, cascode for rout

* vcm, two stacked diodes
Xvo1 mv1 vbp vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.29 uA, quarter unit
Xvc1 vcm_raw vbpc mv1 vdda sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.29 uA, cascode
Xvd1 vcm_raw vcm_raw vcm_mid vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.29 uA, upper diode
Xvd2 vcm_mid vcm_mid vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.29 uA, lower diode
Xvr1 vcm_raw vcm vss rppd w=0.5u l=100u b=0 ; 50k filter
Xvf1 vcm vss cap_cmim w=18u l=18u ; about 0.5 pF

* vsc, class-AB follower for the hold reset
* The stack is fed from its own long PMOS, not from the core, so vsc stands within about 100 ns of the
* supply ramp and does not carry the core's start-up overshoot into the hold capacitors.
Xvs_src vsc_gn vss vdda vdda sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 uA at tt, gate on vss
Xvs_dn vsc_gn vsc_gn vsc_mid vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pull-up's vgs
Xvs_dp vsc_gp vsc_gp vsc_mid vsc_mid sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pull-down's vsg, own well
Xvs_db vsc_gp vsc_gp vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sets vsc near 1.6 V
Xvs_pu vdda vsc_gn vsc vss sg13_hv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 3x dn, 4.6 uA at tt, 5 pF in 100 ns
Xvs_pd vss vsc_gp vsc vsc sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 3x dp, own well

* wire est.
Cvbp vbp vss 10f
Cvbpc vbpc vss 10f
Cvbn vbn vss 5f
.ends
