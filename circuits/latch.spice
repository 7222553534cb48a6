* latch
.subckt latch vdda vddl vss outp outn cmp cmp_b rst rst_b off off_b comp_out
* transfer gates, track in compare
Xtan outp cmp la vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small, low preamp load
Xtap outp cmp_b la vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; pmos half
Xtbn outn cmp lb vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matched
Xtbp outn cmp_b lb vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matched

* n-channel pair, enabled in reset
Xn1 la lb nt vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 um2 gate for latch offset near 7 mV
Xn2 lb la nt vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched
Xne nt rst vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; enable
Xnr la off lb vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; reset, equalizes in offset

* p-channel pair, enabled in reset
Xp1 la lb pt vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice nmos width, hole mobility
Xp2 lb la pt vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched
Xpe pt rst_b vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; enable
Xpr la off_b lb vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; reset, equalizes in offset

* result gates, pass in reset, hold through offset
* The latch core is equalized in the offset phase, so the result is kept on da. Both da and db are cleared in compare, while the gates are open, so they load la and lb alike at the strobe and carry nothing of the last decision back to the preamp.
Xgan la rst da vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small, low latch load
Xgap la rst_b da vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; pmos half
Xgbn lb rst db vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; dummy side, load balance
Xgbp lb rst_b db vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; dummy side
Xdar da cmp vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; clear in compare
Xdbr db cmp vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; clear in compare

* inverters on vddl
Xiap qa da vddl vddl sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; min size, 3.3 V gate on 1.2 V rail
Xian qa da vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; min size
Xibp qb db vddl vddl sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dummy side
Xibn qb db vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; dummy side
Xoap comp_out qa vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the logic input
Xoan comp_out qa vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the logic input

* wire est.
Cwla la vss 2f
Cwlb lb vss 2f
Cwda da vss 1f
Cwdb db vss 1f
Cwqa qa vss 1f
Cwqb qb vss 1f
Cwo comp_out vss 3f
.ends
