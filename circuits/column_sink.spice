* column_sink
.subckt column_sink col ib_sink vss
* input diode
Xdin ib_sink ib_sink vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA, long L, 4 uS, the filter's resistance

* output, five units
Xout col ib_sink vss vss sg13_hv_nmos w=5u l=10u ng=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5 uA, five diode units, 21 uS, saturated down to 0.4 V

* gate line filter
Xcf vss ib_sink vss vss sg13_hv_nmos w=12u l=20u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; MOS cap, 1.2 pF on the line, pole near 0.57 MHz with the diode

* wire est.
Cib ib_sink vss 5f
.ends
