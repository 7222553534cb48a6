# Integrator: comparator input charge

With the first stand-in load, which tied the comparator input to a fixed column level outside compare, the integrator lost regulation: vg rose above vdda and the OTA output stuck near 0.7 V. Each compare phase draws C_in(ramp - col) from rampout, and this charge is drawn again every count, so it is an average current of C_in f (ramp - col). The OTA's 4 uA folding branches could not supply it.

The real preamplifier shorts its two inputs together outside compare, so each input only swings half the difference. The stand-in (benches/ramp_load.spice) now has both inputs and the short. The average current is then C_in f (ramp - col)/2, 6 uA for 0.3 pF and 0.8 V. We raised the folding sources to 6 uA each and cut the tail to 4 uA. The OTA now takes 15 uA from vdda plus its bias branches (the ramp block takes 17.3 uA in all at tt). A column level that changes during a ramp still disturbs it. A 0.6 V step left a lasting error of about 40 mV, and a column moving at 1.3 mV per count lowered the drop per count by 7% at 85 C and 3.0 V, far more than the 2% that the load's charge could carry through C_int. We have not found the path yet. The trim bench therefore holds the load's column level constant at 1.15 V, between its two crossing levels. In the column the level is constant within a read, but the comparator's own benches should look at this.
