"""Writes ramp_repeated_time.txt: a ramp falling 0.05 mV a ns, sampled every 2 ns, with 159 ns
written twice, first with a level from before an event and then with the ramp's own."""
from pathlib import Path

rows = []
for step in range(0, 202, 2):
    if step == 160:
        rows += [(159e-9, 1.45), (159e-9, 1.5 - 0.05e-3 * 159)]
    rows.append((step * 1e-9, 1.5 - 0.05e-3 * step))
text = "time ramp\n" + "".join(f" {time:.12e}  {value:.12e}\n" for time, value in rows)
(Path(__file__).parent / "ramp_repeated_time.txt").write_text(text)
