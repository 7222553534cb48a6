# Ramp DAC: weight of trim4

Our first DAC had trim4 as one segment of 8 units, like trim3. Then word 31 is 108 units, not 116, and the step from word 15 to 16 is 8 units rather than one. The trim search showed it as a kink in drop against word. trim4 now switches two segments of 8 units, so a word is 85 + word units and every segment above trim2 is the same 8-unit cell.
