# Integrator reset: start level

The reset recovers fully from a full-scale ramp: the start level is the same within 0.01 mV whether the previous ramp ended 1 V below vstart or 0.4 V above it, so the short in ishort removes the ramp's charge. The ramp does not start at vstart, however, but 48 mV above it at tt. In ihold the plate moves from vcm to vstart, and the charge C_int (vcm - vstart), 0.72 pC for 90 mV, must flow through the OTA in unity gain. Its unity-gain loop in ihold crosses over at gm/C_int, about 1 MHz, and the charge is first slewed at 6 uA, so 8 counts leave most of the step unsettled. With vcm at 1.52 V (10 mV from vstart) the start error falls to 11 mV, the rest being switch charge and the rectified comparator charge. The remedy is a vcm close to vstart, a longer hold or more OTA current during the reset, and is not done yet.
