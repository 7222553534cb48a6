* ramp reference
.subckt ramp_reference vdda vss vref ib_ref refa refa_b refb refb_b vgp vcp x x_sense

* bias from ib_ref
XMnb ib_ref ib_ref vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA diode, long L for match
XMcb vcp ib_ref vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA for cascode bias
XMpb1 cpm cpm vdda vdda sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; upper diode, gm for a stiff vcp
XMpb2 vcp vcp cpm vdda sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; lower diode, sets mirror Vsd
* Two diodes of moderate W/L give vcp a low impedance, so the integrator's reset step on the
* DAC drains barely kicks it. The split starts vcp near 0.4 vdda instead of at vdda.
XCcpu vcp vdda cap_cmim w=16u l=16u ; 0.4 pF
XCcpd vcp vss cap_cmim w=19.6u l=19.6u ; 0.6 pF

* loop amplifier, NMOS input
* x_sense is tied to x one level up. It is a port so that the stability bench can break the loop.
XMt ta ib_ref vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA tail
XM1 d1 vref ta vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/Cc below the X pole
XM2 ao x_sense ta vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to XM1
XM3 d1 d1 vdda vdda sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; load diode
XM4 ao d1 vdda vdda sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; load mirror
* With 0.6 of Cc to vdda, ao starts within 0.4 V of its level (0.58 to 0.74 vdda), so the
* 1 uA tail need not slew it far and the follower conducts from the first count.
XCcu ao vdda cap_cmim w=24.5u l=24.5u ; 0.9 pF
XCcd ao vss cap_cmim w=20u l=20u ; 0.6 pF

* follower from node X into the reference side
XMs dr ao x vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm sets the X pole

* reference side of the mirror, 130 units
XMr rs vgr vdda vdda sg13_hv_pmos w=130u l=30u ng=130 as=44.2p ad=44.2p ps=262.7u pd=262.7u ; 130 units of 1u/30u
XMrc dr vcp rs vdda sg13_hv_pmos w=39u l=2u ng=13 as=13.3p ad=13.3p ps=78.7u pd=78.7u ; 0.3u per unit, same density as DAC
* dr integrates the difference of the reference side and the follower, the gate loop's
* dominant pole. The split starts it near its level from the supply ramp.
XCdu dr vdda cap_cmim w=49u l=49u ; 3.6 pF
XCdd dr vss cap_cmim w=54u l=54u ; 4.4 pF

* gate driver
* A source follower drives the gate line in place of a diode, so the line settles with the
* gate loop (about 0.3 MHz) instead of C_gate/gm of the 0.5 uA reference side (2.5 us).
XMh vss dr vgr vgr sg13_hv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; 8 uA, gm for the gate line pole
XMih vgr vbh vdda vdda sg13_hv_pmos w=32u l=2u ng=16 as=10.9p ad=10.9p ps=64.7u pd=64.7u ; 8 uA pull-up, slews the gate line up
XMbh vbh vbh vdda vdda sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.25 uA diode, 1:32
XMnh vbh ib_ref vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.25 uA

* start-up of the gate loop
* When the gate line stands above its level, the reference side is off and dr could only
* fall at the follower's 0.5 uA over 8 pF. A replica of 20 units then loses to a 40 nA sink,
* k falls and Mpd pulls dr down until the units conduct again. In operation k sits at vdda
* and Mpd is off.
XMdet k vgr vdda vdda sg13_hv_pmos w=2u l=3u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; W/L of 20 units, 78 nA in operation
XMks k ib_ref vss vss sg13_hv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 40 nA
XMpd vss k dr vdda sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls dr down at start-up

* DAC gate line behind a filter
* No DC current flows in Rf, so vgp equals vgr. Rf with the DAC gates smooths the
* eight-count sawtooth of vgr, whose slope the DAC units pass to their drains.
XRf vgr vgp vss rppd w=0.5u l=36u b=0 ; 19 k, 0.2 us with the DAC gates

* node X and the switched capacitor
* A third of C_x to vdda starts X at 1.0 to 1.2 V. Charged from 0 V, X drew 3.6 pC
* from dr through the follower, and the gate line overshot by 40 to 250 mV.
XCxu x vdda cap_cmim w=25.8u l=25.8u ; 1 pF
XCxd x vss cap_cmim w=36.5u l=36.5u ; 2 pF, 20 mV dip, X pole above the loop
XCref cr vss cap_cmim w=6.54u l=6.54u ; C_ref, 390 nA at word 15
XSa x refa cr vss sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.9u pd=1.9u ; charge from X in refa
XSad x refa_b x vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u ; half-size dummy
XSb cr refb vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.9u pd=1.9u ; discharge in refb
XSbd cr refb_b cr vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u ; half-size dummy

* wire est.
Cw1 x vss 5f
Cw2 ao vss 3f
Cw3 vgr vss 10f
Cw4 cr vss 2f
Cw5 vcp vss 5f
Cw6 dr vss 5f
Cw8 k vss 2f
Cw7 vgp vss 5f
.ends
