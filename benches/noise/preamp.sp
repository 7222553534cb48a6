* preamp alone in compare, inputs from noiseless levels, output at the latch
Vind cold 0 dc 1.5 ac 1
Vinr rampd 0 1.5
Xcmp2 vdda vddl 0 cold rampd ib_pre ib_aux vsc hi lo lo hi lo hi lo hi lo hi hi lo comp2 comparator

.control
set wr_singlescale
set wr_vecnames
noise v(xcmp2.outp, xcmp2.outn) Vind dec 20 100 10G
setplot noise1
let density = inoise_spectrum
wrdata noise_preamp.dat density
.endc
