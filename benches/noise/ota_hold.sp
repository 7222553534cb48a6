* OTA in unity gain in the hold step, output plate on vstart, comparator on the plate
* The frozen charge on C_int is the OTA output against the plate when the hold step opens.
Xota vdda 0 vstart vgo otaout ib_ota ota
Xint vdda 0 vgo otaout vstart lo hi hi lo lo hi rampo integrator
* The DAC is left out: its output puts about 30 fF on vgo, and held off it has no operating
* point at ss_3v0_85.
Vcolc colc 0 1.485
Xcmp1 vdda vddl 0 colc rampo ib_pre ib_aux vsc hi lo noise_comparator

.control
set num_threads=1
set filetype=ascii
op
let plate_op = v(rampo)
let vg_op = v(vgo)
echo "hold_plate_v = $&plate_op"
echo "hold_vg_v = $&vg_op"
noise v(vgo, rampo) Vst dec 20 100 10G 1
setplot noise1
write noise_ota_hold.raw
let cint = @c.xint.xcint.c1[capacitance]
echo "c_int = $&cint"
.endc
