* pixel, column sink and bias from a supply ramp
.include $ROOT/benches/signal_packet.spice
.options method=gear reltol=1e-4

* The reset falls when it does in the column bench. The transfers come after the 5 us
* window in which the column must hold still.
.param trst=5316.7n tsig=10.6u tfull=11.6u qfull=8f
.csparam trst={trst}
.csparam tsig={tsig}
.csparam tfull={tfull}

* supply
Vdd vdda 0 pwl(0 0 100n {vdd})

* bench pixel, its row lines and reset drain from levels that do not follow vdda
Vpixs vpixs 0 pwl(0 0 100n 3.3)
Rpix vpixs vpix 50
Vsel sel_s 0 pwl(0 0 100n 3.3)
Rsel sel_s sel 1k
Vrst rst_s 0 pwl(0 0 100n 3.3 {trst} 3.3 {trst+0.2n} 0)
Rrst rst_s rst 1k
Vtx tx_s 0 pwl(0 0 100n 3.3 150n 3.3 150.2n 0
+ {tsig-260n} 0 {tsig-259.8n} 3.3 {tsig-110n} 3.3 {tsig-109.8n} 0
+ {tfull-260n} 0 {tfull-259.8n} 3.3 {tfull-110n} 3.3 {tfull-109.8n} 0)
Rtx tx_s tx 1k
Cpd pd 0 2f

* calibrated packet, then a large one for the swing
Vpk pk_s 0 pwl(0 0 {tsig-260n} 0 {tsig-259.8n} 1 {tsig-110n} 1 {tsig-109.8n} 0)
Xpk qm packet_replicas trst={trst} tcal={trst+426.7n}
Bpk pd 0 i=v(pk_s)*v(qm)*{1e-15/150n}
Ifull pd 0 pwl(0 0 {tfull-260n} 0 {tfull-259.8n} {qfull/150n} {tfull-110n} {qfull/150n} {tfull-109.8n} 0)

* column bias from the bias block, other outputs into diodes
Xbias vdda 0 ib_sink ib_pre ib_aux ib_ota ib_ref vcm vsc bias
Xd2 ib_pre ib_pre 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd3 ib_aux ib_aux 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd4 ib_ota ib_ota 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd5 ib_ref ib_ref 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cvcm vcm 0 20f
Cvsc vsc 0 20f

Xpix col pd rst tx sel vpix 0 pixel
Vpsink col col_k 0
Xsink col_k ib_sink 0 column_sink

.control
set num_threads=1
save col xpix.fd pd vpsink#branch qm xpk.r1 xpk.s1 xpk.r2 xpk.s2 xpk.col1 ib_sink
tran 1n 12.2u
rusage trantime traniter tranpoints

* reset level and drift over 0.2 to 5 us after the reset falls
let t0 = trst + 200n
let t0e = t0 + 50n
let t1 = trst + 5u
let t1s = t1 - 50n
let pre0 = tsig - 300n
let pre1 = tsig - 270n
let post0 = tsig + 400n
let post1 = tsig + 450n
let full0 = tfull + 400n
let full1 = tfull + 450n
meas tran vreset avg v(col) from=$&t0 to=$&t0e
meas tran vend avg v(col) from=$&t1s to=$&t1
meas tran vmax max v(col) from=$&t0 to=$&t1
meas tran vmin min v(col) from=$&t0 to=$&t1
meas tran fd0 avg v(xpix.fd) from=$&t0 to=$&t0e
meas tran fd1 avg v(xpix.fd) from=$&t1s to=$&t1
let drift = (vend - vreset)/4.8*1e3
let span = (vmax - vmin)*1e3
let fd_drift = (fd1 - fd0)/4.8*1e3
meas tran ib0 avg v(ib_sink) from=$&t0 to=$&t0e
meas tran ib1 avg v(ib_sink) from=$&t1s to=$&t1
meas tran pd0 avg v(pd) from=$&t0 to=$&t0e
meas tran pd1 avg v(pd) from=$&t1s to=$&t1
let ib_drift = (ib1 - ib0)/4.8*1e3
let pd_drift = (pd1 - pd0)/4.8*1e3

* calibrated step, settled 400 ns after the transfer
meas tran vpre avg v(col) from=$&pre0 to=$&pre1
meas tran vpost avg v(col) from=$&post0 to=$&post1
meas tran fdpre avg v(xpix.fd) from=$&pre0 to=$&pre1
meas tran fdpost avg v(xpix.fd) from=$&post0 to=$&post1
meas tran qpk find v(qm) at=$&tsig
meas tran r1 find v(xpk.r1) at=$&tsig
meas tran s1 find v(xpk.s1) at=$&tsig
meas tran r2 find v(xpk.r2) at=$&tsig
meas tran s2 find v(xpk.s2) at=$&tsig
let step = (vpre - vpost)*1e3
let gain = (vpre - vpost)/(fdpre - fdpost)
let step1 = (r1 - s1)*1e3
let step2 = (r2 - s2)*1e3

* column settling after the transfer, to within 0.5 mV of its settled level
let tx_end = tsig - 110n
let settle_end = tsig + 450n
let col_error = abs(v(col) - vpost)
meas tran tsettle when col_error=0.5m cross=last from=$&tx_end to=$&settle_end
let settle_ns = (tsettle - tx_end)*1e9

* full swing
meas tran vfull avg v(col) from=$&full0 to=$&full1
let swing = vreset - vfull
meas tran isink avg i(Vpsink) from=$&t1s to=$&t1
let sink = isink*1e6

echo "reset_v = $&vreset"
echo "drift_mv_per_us = $&drift"
echo "span_mv = $&span"
echo "fd_drift_mv_per_us = $&fd_drift"
echo "pd_drift_mv_per_us = $&pd_drift"
echo "ib_sink_drift_mv_per_us = $&ib_drift"
echo "step_mv = $&step"
echo "settle_ns = $&settle_ns"
echo "packet_fc = $&qpk"
echo "replica_step1_mv = $&step1"
echo "replica_step2_mv = $&step2"
echo "sf_gain = $&gain"
echo "swing_v = $&swing"
echo "sink_ua = $&sink"
.endc
.end
