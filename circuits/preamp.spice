* preamp
.subckt preamp vdda vss ip in outp outn senp senn trp trn ib_pre cmp rst_b off
* bias
Xb0 ib_pre ib_pre vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA, diode near 1.0 V, also output common-mode reference
Xb1 vbp ib_pre vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA to pmos diode, twice b0
Xbp vbp vbp vdda vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pmos unit, 2 uA

* input pair and tail
Xt0 tail vbp vdda vdda sg13_hv_pmos w=36u l=1u ng=18 as=12.24p ad=12.24p ps=72.68u pd=72.68u ; 18 units, 36 uA
Xm1 outp ip tail vdda sg13_hv_pmos w=40u l=0.45u ng=4 as=11.2p ad=7.6p ps=46u pd=42u ; gm for 0.5 mV in 6 ns, four fingers for low drain area
Xm2 outn in tail vdda sg13_hv_pmos w=40u l=0.45u ng=4 as=11.2p ad=7.6p ps=46u pd=42u ; matched to m1

* loads and triode auxiliary input
* The outputs sit near 1.0 V, so the loads run at about 0.5 V overdrive: low gm for their current, and low noise.
Xm3 outp vcmfb vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 8 uA, gm near 30 uS; 3x cmfb diode, small gate for the cmfb pole
Xm4 outn vcmfb vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to m3
Xm11 outp trp vss vss sg13_hv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; triode, 4 to 12 uA at 1.8 to 2.5 V gate
Xm12 outn trn vss vss sg13_hv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to m11

* common-mode feedback
* The sense gates have their own pins so that the stability bench can open the loop there; the comparator ties them to the outputs.
Xtc ctail vbp vdda vdda sg13_hv_pmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 4 units, 8 uA
* The sense pair's gm sets the loop's crossover. With the outputs free (offset) the pole at vcmfb
* is close, so the pair runs at a low W/L: the loop crosses near 170 MHz with 56 deg at tt_3v3_27.
Xm5 vcmfb ib_pre ctail vdda sg13_hv_pmos w=2u l=0.9u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 4 uA, reference side, twice m6
Xm6 vss senp ctail vdda sg13_hv_pmos w=1u l=0.9u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 uA, senses outp, half the gm of 2/0.45 in the same gate area
Xm7 vss senn ctail vdda sg13_hv_pmos w=1u l=0.9u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 uA, senses outn
Xcm vcmfb vcmfb vss vss sg13_hv_nmos w=0.3u l=1.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 4 uA, cmfb diode, drives the load gates

* diode/switch pair
Xd1 outp g1 outn vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small, adds little load
Xd2 outn g2 outp vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; back-to-back with d1
Xc1 outp cmp g1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; diode connection in compare
Xc2 outn cmp g2 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; diode connection in compare
Xc3 g1 rst_b vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; switch on in reset
Xc4 g2 rst_b vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; switch on in reset
Xc5 g1 off vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; pair off in offset
Xc6 g2 off vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; pair off in offset

* wire est.
Cwop outp vss 4f
Cwon outn vss 4f
Cwt tail vss 3f
Cwc vcmfb vss 2f
.ends
