* column: pixel selected in the signal read, sink from the bias, comparator's column input
* The floating diffusion needs a dc level for .noise, so rst stays on, low enough that the column
* sits near its reset level. In the read fd floats, so the reset and transfer gates' noise here
* is an artefact of the deck and is left out.
Vpix vpix 0 3.3
Vsel sel 0 3.3
Vrst rst 0 2.8
Vtx tx 0 0
Rpd pd pdb 1e9 noisy=0
Vpd pdb 0 dc 1.5 ac 1
Xpix col pd rst tx sel vpix 0 pixel
Xsink col ib_sink 0 column_sink
Vcr rampc 0 1.485
Xcmp3 vdda vddl 0 col rampc ib_pre ib_aux vsc hi lo noise_comparator

.control
set num_threads=1
set filetype=ascii
op
let col_op = v(col)
let gate_op = v(ib_sink)
echo "col_v = $&col_op"
echo "sink_gate_v = $&gate_op"
noise v(col) Vpd dec 20 100 10G 1
setplot noise1
write noise_column.raw
.endc
