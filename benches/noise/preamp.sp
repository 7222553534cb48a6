* comparator in compare, inputs from noiseless levels, output at the preamp
Vind cold 0 dc 1.485 ac 1
Vinr rampd 0 1.485
Xcmp2 vdda vddl 0 cold rampd ib_pre ib_aux vsc hi lo noise_comparator

.control
set num_threads=1
set filetype=ascii
op
let out_op = (v(xcmp2.outp) - v(xcmp2.outn))*1e3
echo "preamp_out_mv = $&out_op"
noise v(xcmp2.outp, xcmp2.outn) Vind dec 20 100 10G 1
setplot noise1
write noise_preamp.raw

* Capacitance at the column input in compare, against the input capacitor alone
* The preamp's inputs share charge with the input capacitors each count, so it sees their ratio of the distance.
ac lin 1 1Meg 1Meg
let cport = -imag(i(vind))/(2*pi*1e6)
let ccap = @c.xcmp2.xsw.xccol.c1[capacitance]
echo "c_port = $&cport"
echo "c_input = $&ccap"
.endc
