* replica pixels for the signal packet of a 100 mV column step
* Two replica pixels take q1 and q2 after their own reset, and the packet is the secant between
* their held column steps, so the corner and the bow of the step per charge drop out. They have
* their own supply and row lines. Node qm holds the packet in fC from tcal + 750 ns on.
.subckt packet_replicas qm params: target=0.1 q1=0.85f q2=1.1f trst=2u tcal=2.43u
.param tw=150n

* replica supply and row lines, bench levels
Vdd_r vdd_r 0 pwl(0 0 100n {vdd})
Vpix_r vpix_rs 0 pwl(0 0 100n 3.3)
Rpix_r vpix_rs vpix_r 50
Vsel_r sel_rs 0 pwl(0 0 100n 3.3)
Rsel_r sel_rs sel_r 1k
Vrst_r rst_rs 0 pwl(0 0 100n 3.3 {trst} 3.3 {trst+0.2n} 0)
Rrst_r rst_rs rst_r 1k
Vtx_r tx_rs 0 pwl(0 0 100n 3.3 150n 3.3 150.2n 0 {tcal} 0 {tcal+0.2n} 3.3 {tcal+tw} 3.3 {tcal+tw+0.2n} 0)
Rtx_r tx_rs tx_r 1k
Vwin_r win_r 0 pwl(0 0 {tcal} 0 {tcal+0.2n} 1 {tcal+tw} 1 {tcal+tw+0.2n} 0)

* replica pixels and sinks
Cpd1 pd1 0 2f
Cpd2 pd2 0 2f
Bq1 pd1 0 i=v(win_r)*{q1/tw}
Bq2 pd2 0 i=v(win_r)*{q2/tw}
Xpix1 col1 pd1 rst_r tx_r sel_r vpix_r 0 pixel
Xpix2 col2 pd2 rst_r tx_r sel_r vpix_r 0 pixel
Xbias_r vdd_r 0 ib1 ib2 ib_aux ib_ota ib_ref vcm vsc bias
Xsink1 col1 ib1 0 column_sink
Xsink2 col2 ib2 0 column_sink
Xd3 ib_aux ib_aux 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd4 ib_ota ib_ota 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd5 ib_ref ib_ref 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cvcm vcm 0 20f
Cvsc vsc 0 20f

* reset and signal levels, tracked then held
Vtr tr_s 0 pwl(0 0 {tcal-250n} 0 {tcal-249.9n} 1 {tcal-50n} 1 {tcal-49.9n} 0)
Vts ts_s 0 pwl(0 0 {tcal+tw+400n} 0 {tcal+tw+400.1n} 1 {tcal+tw+600n} 1 {tcal+tw+600.1n} 0)
Ec1 c1 0 col1 0 1
Ec2 c2 0 col2 0 1
Sr1 c1 r1 tr_s 0 pk_sample
Sr2 c2 r2 tr_s 0 pk_sample
Ss1 c1 s1 ts_s 0 pk_sample
Ss2 c2 s2 ts_s 0 pk_sample
.model pk_sample sw vt=0.5 vh=0.1 ron=1k roff=1e12
Cr1 r1 0 1p
Cr2 r2 0 1p
Cs1 s1 0 1p
Cs2 s2 0 1p

* main packet, in fC
Bqm qm 0 v=1e15*({q1} + ({q2}-{q1})*({target} - (v(r1)-v(s1)))/max(v(r2)-v(s2)-v(r1)+v(s1), 1m))
.ends packet_replicas
