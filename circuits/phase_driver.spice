* phase_driver

* 1.2 V to vdda, cross-coupled
* The pull-ups are narrow so that the wide input NMOS still wins with 0.28 V of overdrive against
* 2.8 V on the PMOS (ss, 3.6 V, 1.08 V, -20 C). A longer pull-up adds margin there but its slow rise
* then sets every gap. The complement inverter is thin oxide because it sees only vddl.
.subckt phase_driver_shift vdda vddl vss in out out_b
Xinv_n inb in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
* complement at vddl
Xinv_p inb in vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
* complement at vddl
Xna a in vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* wide, low overdrive at ss
Xnb b inb vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* wide, low overdrive at ss
Xpa a b vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weak pull-up
Xpb b a vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weak pull-up
Xon out a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* restoring inverter
Xop out a vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* restoring inverter
Xobn out_b b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* restoring inverter
Xobp out_b b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* restoring inverter
* wire est.
Ca a vss 1f
Cb b vss 1f
.ends

* three-input NOR at vdda
.subckt phase_driver_nor3 vdda vss a b c y
Xna y a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum
Xnb y b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum
Xnc y c vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum
Xpa p1 a vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* three in series
Xpb p2 b p1 vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* three in series
Xpc y c p2 vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* three in series
.ends

* two-input NOR at vdda
.subckt phase_driver_nor2 vdda vss a b y
Xna y a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum
Xnb y b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum
Xpa p1 a vdda vdda sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* two in series
Xpb y b p1 vdda sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* two in series
.ends

* output pair, complement first
.subckt phase_driver_out vdda vss en out out_b
Xbn out_b en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 30 fF load plus the next inverter
Xbp out_b en vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 30 fF load plus the next inverter
Xtn out out_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 30 fF load in 0.2 ns
Xtp out out_b vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 30 fF load in 0.2 ns
* wire est.
Cen en vss 1f
.ends

.subckt phase_driver vdda vddl vss in_cmp in_rst in_off in_smp in_shr in_hrst in_short in_hold in_run in_ref cmp cmp_b rst rst_b off off_b smp smp_b shr shr_b hrst hrst_b ishort ishort_b ihold ihold_b irun irun_b refa refa_b refb refb_b

* level shifters
Xs_cmp vdda vddl vss in_cmp s_cmp sb_cmp phase_driver_shift
Xs_rst vdda vddl vss in_rst s_rst sb_rst phase_driver_shift
Xs_off vdda vddl vss in_off s_off sb_off phase_driver_shift
Xs_smp vdda vddl vss in_smp s_smp sb_smp phase_driver_shift
Xs_shr vdda vddl vss in_shr s_shr sb_shr phase_driver_shift
Xs_hrst vdda vddl vss in_hrst s_hrst sb_hrst phase_driver_shift
Xs_short vdda vddl vss in_short s_short sb_short phase_driver_shift
Xs_hold vdda vddl vss in_hold s_hold sb_hold phase_driver_shift
Xs_run vdda vddl vss in_run s_run sb_run phase_driver_shift
Xs_ref vdda vddl vss in_ref s_ref sb_ref phase_driver_shift

* comparator phases, break-before-make
* Each enable rises only once the other two enables have fallen. The output chains match, so the gap at the
* outputs is about one NOR delay.
Xg_cmp vdda vss sb_cmp en_rst en_off en_cmp phase_driver_nor3
Xg_rst vdda vss sb_rst en_cmp en_off en_rst phase_driver_nor3
Xg_off vdda vss sb_off en_cmp en_rst en_off phase_driver_nor3
Xd_cmp vdda vss en_cmp cmp cmp_b phase_driver_out
Xd_rst vdda vss en_rst rst rst_b phase_driver_out
Xd_off vdda vss en_off off off_b phase_driver_out

* integrator reset steps, break-before-make
Xg_short vdda vss sb_short en_hold en_run en_short phase_driver_nor3
Xg_hold vdda vss sb_hold en_short en_run en_hold phase_driver_nor3
Xg_run vdda vss sb_run en_short en_hold en_run phase_driver_nor3
Xd_short vdda vss en_short ishort ishort_b phase_driver_out
Xd_hold vdda vss en_hold ihold ihold_b phase_driver_out
Xd_run vdda vss en_run irun irun_b phase_driver_out

* reference capacitor, non-overlapping pair
Xg_refa vdda vss sb_ref en_refb en_refa phase_driver_nor2
Xg_refb vdda vss s_ref en_refa en_refb phase_driver_nor2
Xd_refa vdda vss en_refa refa refa_b phase_driver_out
Xd_refb vdda vss en_refb refb refb_b phase_driver_out

* SC low-pass controls, shifted only
Xd_smp vdda vss s_smp smp smp_b phase_driver_out
Xd_shr vdda vss s_shr shr shr_b phase_driver_out
Xd_hrst vdda vss s_hrst hrst hrst_b phase_driver_out
.ends
