* OTA and integrator in the run state near a crossing, loaded by the comparator in compare
* Run mode has no dc path through C_int, so a 1 GH inductor with a level source sets the
* output 25 mV below vstart, where a read crosses; it is open at every frequency we weight.
Xota vdda 0 vstart vgr otar ib_ota ota
Xint vdda 0 vgr otar vstart lo hi lo hi hi lo rampr integrator
* The DAC is left out: its output puts about 30 fF on vgr, and held off it has no operating
* point at ss_3v0_85.
Lr otar mr 1G
Vlr vgr mr 25m
Vcolc colc 0 1.485
Xcmp1 vdda vddl 0 colc rampr ib_pre ib_aux vsc hi lo noise_comparator

.control
set num_threads=1
set filetype=ascii
op
let ramp_op = v(rampr)
echo "run_ramp_v = $&ramp_op"
noise v(rampr) Vst dec 20 100 10G 1
setplot noise1
write noise_ota_run.raw
let cramp = @c.xcmp1.xsw.xcramp.c1[capacitance]
echo "c_ramp = $&cramp"
.endc
