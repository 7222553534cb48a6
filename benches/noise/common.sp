* supplies, bias and references shared by the noise parts
* Each part has its own instances, so each spectrum holds that part's devices only.
.options method=gear reltol=1e-4
Vdd vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vlh lh 0 {vddl}
Xbias vdda 0 ib_sink ib_pre ib_aux ib_ota ib_ref vcm vsc bias
Vref vref 0 1.2
Vst vstart 0 dc 1.51 ac 1
