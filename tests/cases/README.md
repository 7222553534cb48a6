# Test inputs

All of these are hand-written except `ramp_repeated_time.txt`, which `ramp_repeated_time.py` writes (a record has no room for a comment line, so it says so here).
