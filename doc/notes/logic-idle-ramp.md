# Ramp between rows

The logic first held the integrator in its short step between rows and during the hold-off. Then every row's reset met an integrator that was already discharged, and the column bench could not start from the state that a full-scale row leaves, which is what the review's R3 asks. We now let the ramp run on between rows and during the hold-off, as it does at the end of a read. A row's first reset step then always meets a ramp left low, or the OTA at its lower rail after a long idle time, and the short step erases it. The ramp bench starts its reset from a ramp 1 V below vstart and is kept as the project's row ramp_restart.
