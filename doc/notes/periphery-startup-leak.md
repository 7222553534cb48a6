# Start-up pull-up current

The bias start-up first had a 0.3/40 um PMOS pull-up with its gate on vss. It drew 0.85 uA for as long as the chip was powered, which brought the bias to 8.6 uA. We moved its gate to vcm_raw, the upper vcm diode. That node is at 0 V while the core is off, so the pull-up starts the core as before, and at about 1.6 V once the core runs, which leaves the pull-up nearly off. The bias now takes 7.95 uA at tt.
