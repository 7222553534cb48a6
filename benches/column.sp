* whole column: reset read and a 128-count read of a 100 mV signal
.include $ROOT/circuits/column.spice
.include $ROOT/benches/signal_packet.spice
.options method=gear reltol=5e-4 xtrtol=7

* rst_n rises at trstn; the synchroniser starts count 0 at 416.7 ns, and the product's
* 256-count hold-off ends before count 257, where start is taken.
.param trstn=400n tcount=20n
.param trow={416.67n + 257*tcount}
* each read opens with a 20-count pre-run
.param tsig={trow + 116*tcount}
.param tstop={tsig + 151*tcount}
.csparam tstop={tstop}
.csparam trow={trow}
.csparam tsig={tsig}

* replicas first, then the column with their packet
.param cal=1 qpk=1
.include $ROOT/benches/column_fixture.spice

.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_logic.vvp"]

.control
* packet for a 100 mV step, from the replicas alone
tran 1n $&tcal_end uic
let tq = tcal_end - 1n
meas tran packet_fc find v(qm) at=$&tq
alterparam qpk=$&packet_fc
alterparam cal=0
reset
save col vstart comp_out in_cmp xcol.irun xcol.ihold xcol.rampout xcol.xramp.vg valid vdda vddl
+ xcol.xcmp.outp xcol.xcmp.outn vvs#branch
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 0.25n $&tstop 0 0.5n uic
rusage trantime traniter tranpoints
* charge that a row draws from vstart in both resets, after a hold-off that leaves the ramp low
meas tran vstart_charge integ vvs#branch from=$&trow to=$&tsig
let vstart_charge_pc = vstart_charge * 1e12
print vstart_charge_pc
linearize
set wr_singlescale
set wr_vecnames
let ramp = v(xcol.rampout)
let vg = v(xcol.xramp.vg)
let comp = v(comp_out)
let cmpin = v(in_cmp)
let irun = v(xcol.irun)
let ihold = v(xcol.ihold)
let pre = v(xcol.xcmp.outp) - v(xcol.xcmp.outn)
wrdata column.dat col ramp vg comp cmpin irun ihold pre valid vdda vddl
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
.endc
.end
