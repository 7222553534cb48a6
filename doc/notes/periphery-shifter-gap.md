# Phase driver gaps set by the shifter

Our first shifter had 0.3/2 um pull-ups, chosen for margin at ss, 3.6 V, 1.08 V and -20 C. It worked there, but the slow rise of its output set every gap: a phase fell in about 0.5 ns, while the next one waited 1.7 ns for its pull-up, so the gaps were 1.0 to 1.3 ns whatever the break-before-make logic did. Taking the gates' feedback from the other enables rather than the outputs did not change this. We shortened the pull-ups to 1 um, which brought the gaps to 0.41 ns at tt and 0.31 ns at the hard corner, where the 4 um input NMOS still win against the pull-ups.
