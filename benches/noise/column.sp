* column: pixel selected in the signal read, sink from the bias
* The floating diffusion needs a dc level for .noise, so rst stays on; its reset
* noise is cancelled by CDS in the real read and is not counted.
Vpix vpix 0 3.3
Vsel sel 0 3.3
Vrst rst 0 3.3
Vtx tx 0 0
Rpd pd pdb 1e9 noisy=0
Vpd pdb 0 dc 1.5 ac 1
Xpix col pd rst tx sel vpix 0 pixel
Xsink col ib_sink 0 column_sink

.control
set wr_singlescale
set wr_vecnames
noise v(col) Vpd dec 20 100 10G
setplot noise1
let density = onoise_spectrum
wrdata noise_column.dat density
.endc
