* whole column through 32 counts of a signal read, logic in Icarus with a 2-count hold-off
.include $ROOT/benches/signal_packet.spice
.options method=gear reltol=1e-3 xtrtol=7

.param trstn=400n tcount=20n
.param trow={416.67n + 3*tcount}
.param tsig={trow + 116*tcount}
.param tstop={tsig + 36*tcount}
.csparam tstop={tstop}

* replicas first, then the column with their packet
.param cal=1 qpk=1
.include $ROOT/benches/column_fixture.spice

.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_logic_power.vvp"]

.control
* packet for a 100 mV step, from the replicas alone
tran 1n $&tcal_end uic
let tq = tcal_end - 1n
meas tran packet_fc find v(qm) at=$&tq
alterparam qpk=$&packet_fc
alterparam cal=0
reset
save vdda vddl in_cmp xcol.irun xcol.ihold i(Vdd) i(Vddl) i(Vpixs)
tran 0.25n $&tstop 0 0.5n uic
rusage trantime traniter tranpoints
linearize
set wr_singlescale
set wr_vecnames
let ivdda = -i(Vdd)
let ivddl = -i(Vddl)
let ipix = -i(Vpixs)
let cmpin = v(in_cmp)
let irun = v(xcol.irun)
let ihold = v(xcol.ihold)
wrdata power_column.dat ivdda ivddl ipix cmpin irun ihold vdda vddl
.endc
