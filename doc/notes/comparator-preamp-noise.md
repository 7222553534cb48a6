# Comparator: preamp noise floor

The noise budget's preamp line needs the preamp's input-referred floor cut from 15.5 to about 10 nV/rtHz at the same current. We gave the preamp loads of low gm for their current: the ib_pre diode is longer, so the outputs sit near 1.0 V instead of 0.76 V and the loads (now 0.5 um by 1 um) run at about 0.5 V of overdrive. The floor fell by only 4 %, because the loads were never a large part of it.

## Floor and current

We ran the comparator's leaf blocks in compare at tt_3v3_27, with the preamp on its own supply source, from a scratch deck through a configuration of our own that lists the same cells and points the preamp either at this branch's circuit or at the one before the change. The noise is the input-referred density from `.noise` between outp and outn, with the column-side input as the source. The current is the preamp's own supply current at the operating point, without the 1 uA into ib_pre.

| Preamp | Density at 1 MHz | at 10 MHz | at 50 MHz | at 100 MHz | Supply current |
|---|---|---|---|---|---|
| before (loads 3 um by 1 um, outputs at 0.76 V) | 29.4 nV/rtHz | 15.6 | 15.3 | 15.4 | 49.28 uA |
| as built | 38.2 nV/rtHz | 15.3 | 14.8 | 14.8 | 49.08 uA |

The current is the same within 0.4 %, 0.16 mW at 3.3 V. The smaller loads raise the flicker noise below a few MHz, and CDS over the microseconds between the two reads does not remove it, so the preamp's part after CDS did not fall (below).

## Where the floor comes from

A second `.noise` run of the same deck between 30 and 60 MHz, with a summary of each device's part, splits the floor as follows (output noise power, referred to the input through the same gain):

| Devices | Share of the power | Alone |
|---|---|---|
| input pair m1, m2 | 50 % | 10.5 nV/rtHz |
| series input switches (n and p on each side) | 40 % | 9.3 nV/rtHz |
| loads m3, m4 | 8 % | 4.1 nV/rtHz |
| triode devices m11, m12 | 2 % | 2.3 nV/rtHz |
| aux amp and the rest | under 1 % | |

The series switches carry their channel's thermal noise straight into the preamp's gates, since the 5 pF input capacitors sit ahead of them. With the input pair alone at 10.5 nV/rtHz, 10 nV/rtHz cannot be reached by the loads. It needs switches of lower resistance, which inject more charge at each phase edge and add to the trip shift of the note on that shift, and more gm from the input pair at the same current, which needs a wider pair and raises the input capacitance and the divider of design review finding H1. Neither is done yet.

The noise bench on this branch's circuits (`signoff sim signoff/gencolumn.toml noise --corner tt_3v3_27`, through a copy of the configuration with the same cells) gives a preamp part of 227 uV dark and 231 uV at full scale after CDS, against the budget's 200 uV, and 398 uV in all against the specification's 350 uV.
