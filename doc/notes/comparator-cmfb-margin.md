# Comparator: CMFB phase margin

With the NMOS loads at W/L = 6/2 and the CMFB diode at 2/2, the common-mode loop crossed unity at 99 MHz with 38 degrees of phase margin at tt_3v3_27, short of the 45 degrees that the specification's stability row asks. The second pole sits at the load gate node, where the diode's 4 uA gm drives about 85 fF of load gate. We shrank the loads to 3/1 and the diode to 1/1, which keeps the mirror ratio and cuts that capacitance to about a quarter. The loop then crossed at 137 MHz with 64 degrees in compare. The shorter loads lower the preamp's static gain a little, which the dynamic gain at the strobe hardly sees. The loads, the diode and the sense pair have changed since, and the loop in all three phases is in the note on the common-mode loop in reset and offset.
