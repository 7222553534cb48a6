* column: pixel selected in the signal read, sink from the bias, comparator's column input
* The floating diffusion needs a dc level for .noise, so rst stays on. In the read it floats,
* so the reset and transfer gates' noise here is an artefact of the deck and is left out.
Vpix vpix 0 3.3
Vsel sel 0 3.3
Vrst rst 0 3.3
Vtx tx 0 0
Rpd pd pdb 1e9 noisy=0
Vpd pdb 0 dc 1.5 ac 1
Xpix col pd rst tx sel vpix 0 pixel
Xsink col ib_sink 0 column_sink
Vcr rampc 0 1.485
Xcmp3 vdda vddl 0 col rampc ib_pre ib_aux vsc hi lo lo hi lo hi lo hi lo hi hi lo comp3 comparator

.control
set num_threads=1
set filetype=ascii
noise v(col) Vpd dec 20 100 10G 1
setplot noise1
write noise_column.raw
.endc
