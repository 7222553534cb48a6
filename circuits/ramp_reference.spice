* ramp reference
.subckt ramp_reference vdda vss vref ib_ref refa refa_b refb refb_b vgp vcp x x_sense

* bias from ib_ref
XMnb ib_ref ib_ref vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA diode, long L for match
XMcb vcp ib_ref vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.5 uA for cascode bias
XMpb vcp vcp vdda vdda sg13_hv_pmos w=1u l=30u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; low W/L sets mirror Vsd
XCcp vcp vdda cap_cmim w=36.5u l=36.5u ; 2 pF, cascode gates carry the X pulses

* loop amplifier, NMOS input
* x_sense is tied to x one level up. It is a port so that the stability bench can break the loop.
XMt ta ib_ref vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA tail
XM1 d1 vref ta vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long L, low gm/Id for slew
XM2 ao x_sense ta vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to XM1
XM3 d1 d1 vdda vdda sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; load diode
XM4 ao d1 vdda vdda sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; load mirror
XCc ao vss cap_cmim w=44.7u l=44.7u ; 3 pF dominant pole

* follower from node X into the mirror diode
XMs vgp ao x vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm sets the X pole

* reference side of the mirror, 130 units
XMr rs vgp vdda vdda sg13_hv_pmos w=130u l=30u ng=130 as=44.2p ad=44.2p ps=262.7u pd=262.7u ; 130 units of 1u/30u
XMrc vgp vcp rs vdda sg13_hv_pmos w=39u l=2u ng=13 as=13.3p ad=13.3p ps=78.7u pd=78.7u ; 0.3u per unit, same density as DAC
XCg vgp vdda cap_cmim w=40u l=40u ; 2.4 pF extra gate filter

* node X and the switched capacitor
XCx x vss cap_cmim w=57.7u l=57.7u ; 5 pF, holds the dip near 1.6%
XCref cr vss cap_cmim w=6.54u l=6.54u ; C_ref, 390 nA at word 15
XSa x refa cr vss sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.9u pd=1.9u ; charge from X in refa
XSad x refa_b x vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u ; half-size dummy
XSb cr refb vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.9u pd=1.9u ; discharge in refb
XSbd cr refb_b cr vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u ; half-size dummy

* wire est.
Cw1 x vss 5f
Cw2 ao vss 3f
Cw3 vgp vss 10f
Cw4 cr vss 2f
Cw5 vcp vss 5f
.ends
