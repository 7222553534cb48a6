* OTA in unity gain at ramp start (integrator in ishort), loaded by a comparator
Xota vdda 0 vstart vgo otaout ib_ota ota
Xint vdda 0 vgo otaout vstart hi lo lo hi lo hi rampo integrator
Vcolc colc 0 1.5
Ip1 vdda ibp1 1u
Ia1 vdda iba1 1u
Xcmp1 vdda vddl 0 colc rampo ibp1 iba1 vsc hi lo lo hi lo hi lo hi lo hi hi lo comp1 comparator

.control
set wr_singlescale
set wr_vecnames
noise v(rampo) Vst dec 20 100 10G
setplot noise1
let density = onoise_spectrum
wrdata noise_ota.dat density
.endc
