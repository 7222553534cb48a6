* bias and ramp reference start-up from a supply ramp
.options method=gear reltol=1e-5

* supply ramp, 0.15 us
Vsup vsup 0 pwl(0 0 50n 0 200n {vdd})
Rsup vsup vdda 10
Vref vrefs 0 pwl(0 0 50n 0 200n 1.2)
Rref vrefs vref 500

Xbias vdda 0 ib_sink ib_pre ib_aux ib_ota ib_ref vcm vsc bias

* the column sink on ib_sink, its column held at the reset level; other outputs into diodes
* The sink's gate line carries its noise filter, which the 1 uA from the bias must charge.
Vcol cols 0 pwl(0 0 50n 0 200n 1.5)
Vp1 cols colk 0
Rcol colk col 1k
Xsink col ib_sink 0 column_sink
Vp2 ib_pre d2 0
Vp3 ib_aux d3 0
Vp4 ib_ota d4 0
Xd2 d2 d2 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd3 d3 d3 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd4 d4 d4 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The reference takes ib_ref, so its cascode bias vcp is timed from the same supply ramp.
* Its strobe is idle (refb on), as while rst_n is low.
Vp5 ib_ref d5 0
Vhi hi 0 pwl(0 0 50n 0 200n {vdd})
Xref vdda 0 vref d5 0 hi hi 0 vgp vcp x x ramp_reference

* vcm and vsc see gates only
Cvcm vcm 0 20f
Cvsc vsc 0 20f

.control
tran 1n 4u
let ramp_end = 200n
meas tran i1 find i(Vp1) at=3.9u
meas tran i5 find i(Vp5) at=3.9u
meas tran isup avg i(Vsup) from=3.5u to=3.9u
meas tran vcm_end find v(vcm) at=3.9u
meas tran vsc_end find v(vsc) at=3.9u
meas tran vcp_end find v(vcp) at=3.9u
meas tran vsu_end find v(xbias.su) at=3.9u
meas tran vsu_max max v(xbias.su) from=0 to=1u
let e1 = abs(i(Vp1)/i1 - 1)
let e5 = abs(i(Vp5)/i5 - 1)
* vcp within 1 % of its distance below vdda
let ecp = abs((vdda - v(vcp))/(vdda - vcp_end) - 1)
meas tran t1 when e1=0.01 cross=last
meas tran t5 when e5=0.01 cross=last
meas tran tcp when ecp=0.01 cross=last
let settle = (max(max(t1, t5), tcp) - ramp_end)*1e6
let vcp_us = (tcp - ramp_end)*1e6
let supply = -isup*1e6
let sink_ua = i1*1e6
let sink_us = (t1 - ramp_end)*1e6
let su_mv = vsu_end*1e3
if t1 > 0
  if t5 > 0
    if tcp > 0
      if i1 > 5e-7
        echo "settle_us = $&settle"
      end
    end
  end
end
echo "vcp_settle_us = $&vcp_us"
echo "sink_ua = $&sink_ua"
echo "sink_settle_us = $&sink_us"
echo "supply_ua = $&supply"
echo "vcm_v = $&vcm_end"
echo "vsc_v = $&vsc_end"
echo "vcp_v = $&vcp_end"
echo "startup_gate_mv = $&su_mv"
echo "startup_gate_peak_v = $&vsu_max"
.endc
.end
