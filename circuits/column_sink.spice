* column_sink
.subckt column_sink col ib_sink vss
* input diode
Xdin ib_sink ib_sink vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA, long L, low gm per current

* output, five units
Xout col ib_sink vss vss sg13_hv_nmos w=5u l=10u ng=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5 uA, five diode units

* gate line filter
Xcf vss ib_sink vss vss sg13_hv_nmos w=10u l=20u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; MOS cap near 1 pF, pole with the diode's gm

* wire est.
Cib ib_sink vss 5f
.ends
