* pixel and column sink
.options method=gear reltol=1e-4

* bench supplies and row lines
Vpixs vpixs 0 3.3
Rpix vpixs vpix 50
Vrow rows 0 3.3
Vrst rst_s 0 pwl(0 3.3 300n 3.3 300.2n 0)
Rrst rst_s rst 1k
Vtx tx_s 0 pwl(0 3.3 100n 3.3 100.2n 0 1000n 0 1000.2n 3.3 1400n 3.3 1400.2n 0)
Rtx tx_s tx 1k
Rsel rows sel 1k

* photodiode model, its charge arriving while tx is high
Cpd pd 0 2f
Iph pd 0 pwl(0 0 1000n 0 1000.2n {qsig/400n} 1400n {qsig/400n} 1400.2n 0)
.param qsig=9f

* column bias from the bias block, other outputs into diodes
Vdd vdda 0 {vdd}
Xbias vdda 0 ib_sink ib_pre ib_aux ib_ota ib_ref vcm vsc bias
Xd2 ib_pre ib_pre 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd3 ib_aux ib_aux 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd4 ib_ota ib_ota 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd5 ib_ref ib_ref 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

Xpix col pd rst tx sel vpix 0 pixel
Xsink col ib_sink 0 column_sink

.control
tran 1n 2u
meas tran vreset find v(col) at=900n
meas tran vsignal find v(col) at=1900n
meas tran vfd_reset find v(xpix.fd) at=900n
meas tran vfd_signal find v(xpix.fd) at=1900n
let swing = vreset - vsignal
let fd_gain = (vreset - vsignal)/(vfd_reset - vfd_signal)
* The 2 fF photodiode shares the packet while tx is high.
let cfd_ff = 9/(vfd_reset - vfd_signal) - 2
meas tran isink find i(Vpixs) at=900n
let sink_ua = -isink*1e6
echo "sink_ua = $&sink_ua"
echo "reset_v = $&vreset"
echo "swing_v = $&swing"
echo "sf_gain = $&fd_gain"
echo "cfd_total_ff = $&cfd_ff"
.endc
.end
