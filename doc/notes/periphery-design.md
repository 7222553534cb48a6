# Pixel, column sink, bias and phase driver

## Pixel

The pixel is a 4T cell on sg13_hv_nmos. The transfer gate (0.6/0.5 um) joins the bench photodiode node pd to the floating diffusion, the reset transistor (0.6/0.5 um) resets it from vpix, and a 4/0.5 um source follower drives col through a 4/0.5 um row select. vpix and the row lines are at 3.3 V from bench levels that do not follow vdda, so the reset is soft. The floating diffusion creeps up while the reset is on (to about 2.50 V just before the reset falls at tt) and drops by about 0.1 V when the reset gate falls, so the reset level depends on the reset's timing. With the column bench's timing the column sits at 1.45 V after the reset at tt.

The floating diffusion carries a cap_cmim of 1.4 x 1.4 um (about 3.2 fF). With the junctions, the source-follower gate and 0.5 fF of wire it totals about 8 fF. At tt a packet of 0.96 fC gives 100 mV on the column, about 17 uV/e- (source-follower gain 0.85). The column line's wire load is placed in the pixel subcircuit as 1 pF to vss, the value we chose for a tall column, so every column bench that instantiates one pixel gets it.

The bench photodiode is a 2 fF capacitor with a current source that delivers its charge while tx is high. The transfer gate's channel pinches near 2.1 V, so most of the packet reaches the diffusion, but the photodiode node's final level depends on the current and the pulse width, and the step per charge bows by a few percent over 0.85 to 1.1 fC.

benches/pixel.sp runs the pixel, column_sink and the bias from a 100 ns supply ramp, with the reset falling at 823 ns as in the column bench. It checks that the column holds still for 5 us (see the note on column drift), then gives the calibrated 100 mV packet of benches/signal_packet.spice (see its note) and then 8 fC more for the swing. From those runs (schematic):

| Corner | Sink (uA) | Reset level (V) | Swing (V) | SF gain |
|---|---|---|---|---|
| tt_3v3_27 | 5.05 | 1.450 | 0.803 | 0.849 |
| ss_3v0_85 | 5.03 | 1.396 | 0.773 | 0.841 |
| ss_3v0_m20 | 3.99 | 1.303 | 0.779 | 0.848 |
| ff_3v6_m20 | 5.33 | 1.522 | 0.835 | 0.856 |

The swing is the reset level minus the column after about 9 fC in all. The reset level moves by about 0.22 V across the corners, which is why the conversion benches set vstart from a short reset run at each corner.

## Column sink

The sink is a plain NMOS mirror of long devices from the 1 uA on ib_sink: a 1/10 um diode and five 1/10 um units in the output, with a 12/20 um NMOS capacitor (about 1.2 pF) on the gate line. The long devices give the diode a gm of 4.2 uS, and with the capacitor the gate line has a pole at 0.56 MHz, which keeps most of the bias's noise current off the column (see the note on the column sink's noise). The capacitor is as large as the startup row allows, since the bias's 1 uA charges it. The sink replaced a self-cascode mirror whose gate line carried no filter. From an ideal 1 uA, its output stays within 1% of its value at col = 1.5 V down to 0.57 to 0.58 V at the four corners (dc sweep of the sink alone, schematic). The lowest column level in the pixel bench is 0.54 V, at ss_3v0_m20, where the bias gives 0.8 uA, not the 1 uA of the sweep.

## Bias

A constant-gm core (K = 4) with a 200 um rppd resistor (about 100 kOhm, 0.10 V at 1.01 uA in a transient of the bias alone at tt_3v3_27) sets 1 uA per branch at tt. The outputs are 2/4 um PMOS copies under 2/1 um cascodes, whose gate comes from a 0.27 uA weak PMOS diode. vcm and vsc each come from their own 0.29 uA into two stacked NMOS diodes, filtered by 50 kOhm of rppd and 0.5 pF of cap_cmim.

| Corner | Output (uA) | vdda current (uA) | vcm (V) | settle_us |
|---|---|---|---|---|
| tt_3v3_27 | 1.005 | 7.95 | 1.59 | 0.62 |
| ss_3v0_m20 | 0.795 | 6.28 | 1.67 (still rising) | 0.64 |
| ff_3v6_m20 | 1.059 | 8.47 | 1.53 | 0.54 |
| ss_3v0_85 | 1.003 | 7.86 | 1.60 | 0.71 |
| ff_3v6_m20, vdd 3.0, 85 C | 1.314 | 10.32 | 1.46 | 0.62 |

The start-up branch is a weak PMOS pull-up on node su, a sense NMOS on vbn that pulls su down once the core conducts, and a kick NMOS from su that pulls vbp down until then. At the end of every start-up run su sits below 1 mV, so the kick device is off.

The output current settles in about 0.6 us after the supply ramp, above the 0.5 us we aimed at and well inside the specification's 2 us. vcm takes longer, because 0.25 uA charges its 0.5 pF filter, so at ss_3v0_m20 it is still about 40 mV low 3.7 us after the ramp. vsc comes from a class-AB follower whose diode stack has its own long PMOS supply, so it stands within about 100 ns of the ramp and can charge the 5 pF of the hold capacitors while the logic holds the hold reset (see the note on the hold reset). The logic waits 256 counts (5.1 us) before the first row. At 3.6 V and 85 C the ramp reference, with its strobe running, settles only after the first row's reset read has begun, so the first row after power-up can be off in black level.

## Phase driver

The phase driver was redesigned to its real switch loads and now takes 37.3 uA at tt_3v3_27 (phase_driver bench, schematic). Its design, loads and figures are in the note on the phase driver's power, and its gaps in the note on the shifter gap.
