* Hand-written for test_parasitics.py: the g1 fingers of tied_fingers.spice with drain and source swapped
.subckt rung_ladder8 iref iout ioutb vg d0 vdd vss
X0 a1__s0 g1 iout__1 vss__t0 sg13_lv_nmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=3.7u pre_layout=0
X1 a1__s1 g1__p0 iout__2 vss__t1 sg13_lv_nmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=3.7u pre_layout=0
X2 iout__4 g2 a2 vss__t2 sg13_lv_nmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=3.7u pre_layout=0
X3 ioutb__1 gb1 a1__s2 vss__t3 sg13_lv_nmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=3.7u pre_layout=0
Rw0 iout__1 iout__3 2
Rw1 iout__2 iout__3 2
Rw2 iout__3 iout 4
Rw3 iout__4 iout 8
Rw4 ioutb__1 ioutb 3
Rw5 a1__s0 a1__s1 1.5
Rw6 a1__s1 a1 2.5
Cw0 iout__3 vss 12.5f
Cw1 iout__3 a1__s1 2.5f
.ends rung_ladder8
