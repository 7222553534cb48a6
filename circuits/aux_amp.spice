* aux_amp
.subckt aux_amp vdda vss hp hn trp trn ib_aux
* bias
Xa0 ib_aux ib_aux vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; ib_aux diode
Xa1 atail ib_aux vss vss sg13_hv_nmos w=8u l=2u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 4 uA tail

* input pair
Xa2 trn hp atail vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; wide, weak inversion gm; large area for offset
Xa3 trp hn atail vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matched to a2

* loads, diode with cross-coupled pair
* The cross-coupled pair cancels part of the diode conductance and so raises the differential gain, while the common mode stays set by the diodes.
Xa4 trp trp vdda vdda sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long L, low gm diode
Xa5 trn trn vdda vdda sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to a4
Xa6 trp trn vdda vdda sg13_hv_pmos w=0.9u l=4u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; 0.9 of the diode, gain near 35
Xa7 trn trp vdda vdda sg13_hv_pmos w=0.9u l=4u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; 0.9 of the diode, gain near 35

* triode gate filter
* In compare the preamp outputs swing with the decision and kick the triode gates through their gate-drain
* capacitance. Without this capacitor the kick lasts into the offset phase, the loop reads it as offset, and
* the trip moves with the decisions of the last counts.
XCtt trp trn cap_cmim w=11.55u l=11.55u ; 200 fF across, kick down about sixfold

* wire est.
Cwtp trp vss 3f
Cwtn trn vss 3f
.ends
