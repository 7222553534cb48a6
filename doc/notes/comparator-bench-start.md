# Comparator benches: start from a supply ramp

The resolution and overdrive benches began with an operating point and then checked that the preamp tail had come up. That operating point did not converge, and ngspice went on silently with its transient fallback, which can leave the latch metastable while the tail check still passes. The figures then depended on how the fallback happened to end.

We now ramp vdda, vddl, vsc and the column level from 0 V in 100 ns and start the transient with `uic`, as the offset bench does. Every node starts at 0 V with its supplies, so nothing inside the macro is held or initialised. The hold reset ends at 200 ns, and the 112 counts before the sweep give the offset loop seven updates, more than the five it needs.

The resolution sweep now steps by 0.05 mV, and after the 1.0 to 0.3 mV steps it tries 0.2, 0.15 and 0.1 mV, with their pair centres half a step apart, so that one centre lies within a quarter step of any trip. A step counts only if every larger step passed too, and a step with no centre near the trip fails the run.

ngspice does not find a user function that follows a `?` directly (`x < 2 ? g(x) : h(x)` stops with "no such function 'g'"), so the deck brackets each such branch.
