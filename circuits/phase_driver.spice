* phase_driver

* one phase of a three-phase ring at vdda
* A phase turns on when its own request node falls and off when the next phase's request node falls, so only
* the fast falling edges of the request nodes set the timing. It turns on only after the previous phase's
* complement output, the last of its two lines to switch, has risen nearly to vdda. The gap is thus formed
* at the outputs themselves.
.subckt phase_driver_phase vdda vss in req req_next prev_b hrst_b out out_b wn=0.6u wp=1.4u wbn=0.6u wbp=1.4u
Xnr req in vss vss sg13_hv_nmos w=1.6u l=0.45u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; request, beats the keeper from 1.08 V
Xpr req req_next vdda vdda sg13_hv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; release once the next phase is requested
Xpk req started vdda vdda sg13_hv_pmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper, off one inverter after a request
Xph req hrst_b vdda vdda sg13_hv_pmos w=0.15u l=3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; The hold reset releases every request that its input does not hold, so the ring starts in one state.
Xsn started req vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsp started req vdda vdda sg13_hv_pmos w=0.4u l=0.4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; small, 4 fF of gates

* previous phase off
Xwp prev_on prev_b vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; strong
Xwn prev_on prev_b vss vss sg13_hv_nmos w=0.15u l=2.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, so prev_on falls only near the top of prev_b
Xfn prev_off prev_on vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xfp prev_off prev_on vdda vdda sg13_hv_pmos w=0.4u l=0.4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; sharp edge into the enable

* enable, low while on
Xn1 en_b prev_off n1 vss sg13_hv_nmos w=0.4u l=0.45u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xn2 n1 req_next n2 vss sg13_hv_nmos w=0.4u l=0.45u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xn3 n2 started vss vss sg13_hv_nmos w=0.4u l=0.45u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; stack pulls 5 fF down in 0.1 ns
Xp1 en_b prev_off vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xp2 en_b req_next vdda vdda sg13_hv_pmos w=0.4u l=0.4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; the break
Xp3 en_b started vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output pair, true output first
* Each pair is sized to its own lines for 10 to 90 % within 0.45 ns at ss; see the instances.
Xon out en_b vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
Xop out en_b vdda vdda sg13_hv_pmos w={wp} l=0.4u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
Xbn out_b out vss vss sg13_hv_nmos w={wbn} l=0.45u ng=1 as={wbn*0.34e-6} ad={wbn*0.34e-6} ps={2*wbn+0.68e-6} pd={2*wbn+0.68e-6}
Xbp out_b out vdda vdda sg13_hv_pmos w={wbp} l=0.4u ng=1 as={wbp*0.34e-6} ad={wbp*0.34e-6} ps={2*wbp+0.68e-6} pd={2*wbp+0.68e-6}

* wire est.
Creq req vss 0.5f
Cen en_b vss 0.5f
.ends

* strobe inside one comparator phase
* The strobe ends when the phase's complement line rises, so it keeps that phase's gaps.
.subckt phase_driver_gated vdda vss in phase_b out out_b
Xnr req in vss vss sg13_hv_nmos w=1.6u l=0.45u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; request, beats the pull-up from 1.08 V
Xpr req out vdda vdda sg13_hv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, off while the strobe is high
Xn1 out req vss vss sg13_hv_nmos w=0.4u l=0.45u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xn2 out phase_b vss vss sg13_hv_nmos w=0.4u l=0.45u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xp1 p1 req vdda vdda sg13_hv_pmos w=1.1u l=0.4u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u ; two in series, 10 fF in 0.4 ns at ss
Xp2 out phase_b p1 vdda sg13_hv_pmos w=1.1u l=0.4u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xbn out_b out vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 6 fF at most, low input load
Xbp out_b out vdda vdda sg13_hv_pmos w=0.7u l=0.4u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* wire est.
Creq req vss 0.5f
.ends

* reference charge pair
* Discharge is the request node, buffered. Charge is the reset phase passed while requested, and it rises
* long after discharge has fallen, because the reset phase waits for the end of compare. The request node
* is released only once charge has ended, so discharge returns after it.
.subckt phase_driver_ref vdda vss in phase a a_b b b_b
Xnr req in vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; request, beats the pull-up from 1.08 V
Xpr req a vdda vdda sg13_hv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, off while charging

* discharge
Xsn b_b req vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsp b_b req vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 10 fF in about 1 ns, slow is fine here
Xbn b b_b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xbp b b_b vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* charge
Xtn phase b_b a vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xtp phase req a vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 10 fF behind the reset line
Xcl a req vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; low when not requested
Xabn a_b a vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xabp a_b a vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* wire est.
Creq req vss 0.5f
.ends

* static shifter for the hold reset
* It changes only at power-up, so its cross-coupled nodes drive the two lines directly.
.subckt phase_driver_static vdda vddl vss in out out_b
Xin inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xip inb in vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xna out_b in vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wins from 1.08 V
Xnb out inb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpa out_b out vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pull-up
Xpb out out_b vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

.subckt phase_driver vdda vddl vss in_cmp in_rst in_off in_smp in_shr in_hrst in_short in_hold in_run in_ref cmp cmp_b rst rst_b off off_b smp smp_b shr shr_b hrst hrst_b ishort ishort_b ihold ihold_b irun irun_b refa refa_b refb refb_b

* comparator phases
Xcmp vdda vss in_cmp req_cmp req_rst off_b hrst_b cmp cmp_b phase_driver_phase
+ wn=0.6u wp=1.4u wbn=0.6u wbp=1.4u
* 25 fF on cmp, 22 fF on cmp_b
Xrst vdda vss in_rst req_rst req_off cmp_b hrst_b rst rst_b phase_driver_phase
+ wn=0.55u wp=1.3u wbn=0.7u wbp=1.7u
* 22 fF on rst, 27 fF on rst_b
Xoff vdda vss in_off req_off req_cmp rst_b hrst_b off off_b phase_driver_phase
+ wn=0.5u wp=1.1u wbn=0.5u wbp=1.2u
* 17 fF on off, 16 fF on off_b

* integrator steps, the same ring order
Xshort vdda vss in_short req_short req_hold irun_b hrst_b ishort ishort_b phase_driver_phase
Xhold vdda vss in_hold req_hold req_run ishort_b hrst_b ihold ihold_b phase_driver_phase
Xrun vdda vss in_run req_run req_short ihold_b hrst_b irun irun_b phase_driver_phase

* SC low-pass strobes
Xsmp vdda vss in_smp off_b smp smp_b phase_driver_gated
Xshr vdda vss in_shr cmp_b shr shr_b phase_driver_gated

* reference capacitor
Xref vdda vss in_ref rst refa refa_b refb refb_b phase_driver_ref

* hold reset
Xhrst vdda vddl vss in_hrst hrst hrst_b phase_driver_static
.ends
