* DAC current at word 15 into a fixed level, read as a voltage by a noiseless ccvs
* A noiseless dc sink stands in for the switched capacitor's average current;
* the capacitor's own kT/C per refa pulse is far below the DAC's shot noise.
Xref vdda 0 vref ib_ref lo hi hi lo vgp vcp xr xr ramp_reference
Iavg xr 0 507n
Xdac vdda vddl 0 vgp vcp lo lh lh lh lh idac ramp_dac
Vsense idac 0 dc 1.5 ac 1
Hsense isense 0 Vsense 1

.control
set num_threads=1
set filetype=ascii
noise v(isense) Vsense dec 20 100 10G 1
setplot noise1
write noise_dac.raw
.endc
