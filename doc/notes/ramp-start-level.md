# Ramp start level after reset

With the OTA's non-inverting input on vcm (1.6 V from the bias), the ramp started 47.6 mV above vstart at tt_3v3_27. In the hold step the output plate is pulled from vcm to vstart, and the OTA in unity gain must then carry C_int·(vcm − vstart), about 0.7 pC, back into the virtual-ground plate. In that state it drives the whole 8 pF, so its loop crosses near 1 MHz and slews at about 6 uA, and eight counts are not enough. The start error would put the reset crossing near count 61 and the 100 mV signal's crossing past the 128-count read.

We now tie the OTA's non-inverting input to vstart. The short step leaves both plates at vstart plus the OTA offset, the hold step moves almost no charge, and the run step still stores the offset on C_int, so the ramp starts at vstart. The ramp bench gives a start error of 6.2 mV at tt_3v3_27 (was 47.6 mV), the rest being switch charge and the OTA's step when it takes the plate. The bias's vcm output is no longer used by the ramp. The cost is that a lowered vstart for the model's lower window now also lowers the OTA's input common mode, which the NMOS input pair cannot follow below about 1 V; the lower window needs its own answer when the model is built.
