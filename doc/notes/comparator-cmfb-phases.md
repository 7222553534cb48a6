# Comparator: the common-mode loop in reset and offset

The preamp's common-mode loop is closed in all three phases of every count, but the stability bench held compare only, where the diode/switch pair clamps the outputs and the latch's transfer gates load them. In reset the pair shorts the outputs and in offset they are free, so the loop crossed over higher, near the pole at vcmfb, and kept less margin. The bench also broke the loop by a series voltage alone, which reads the loop gain high because the sense gates load the outputs, and it fed the preamp from ideal 1 uA sources.

The stability bench now holds the comparator's leaf blocks as the comparator connects them, with only senp and senn opened and the bias from the bias block. Each phase is set in turn, and the loop is broken at both sense gates by a series voltage and then a shunt current. gencolumn/loop_gain.py combines the two as T = (Tv·Ti - 1)/(Tv + Ti + 2), which counts the sense gates' load, and prints each phase's margin and the worst as cmfb_phase_margin_deg. On a resistive test loop in ngspice the combined measure gives exactly 100/17, where the voltage injection alone reads 8.75. The project rows cmfb_compare, cmfb_reset and cmfb_offset hold each phase to 45 degrees.

On the old preamp the bench read, in degrees at the crossover in MHz (schematic):

| Corner | Compare | Reset | Offset |
|---|---|---|---|
| tt_3v3_27 | 51.1 at 180 | 42.4 at 247 | 41.4 at 255 |
| ss_3v0_85 | 56.1 at 146 | 46.3 at 206 | 45.4 at 212 |
| ss_3v0_m20 | 50.9 at 175 | 41.4 at 243 | 40.4 at 251 |
| ff_3v6_m20 | 54.9 at 183 | 48.3 at 244 | 47.5 at 252 |

The second pole sits at vcmfb, near 190 MHz, where the CMFB diode's 4 uA drives the load gates and their Miller capacitance. With the outputs unloaded the loop crossed close to it. We halved the sense pair's gm in the same gate area and at the same currents (m6 and m7 from 2/0.45 to 1/0.9 um, m5 from 4/0.45 to 2/0.9 um), which moves the crossover down by about a third. The first change worked. At ss_3v0_m20 the output common mode rises by 14 mV and ctail to 2.37 V, which leaves 0.63 V across the tail source at 3.0 V.

The figures after the change are in the comparator note. Voltage injection alone read 2.4 to 3.8 degrees high at tt_3v3_27.
