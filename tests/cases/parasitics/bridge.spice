* Hand-written for test_parasitics.py: one g1 finger reaches the pin iout through an unbalanced bridge
.subckt rung_ladder8 iref iout ioutb vg d0 vdd vss
X0 a1 g1 iout__1 vss sg13_lv_nmos w=9u l=3.7u pre_layout=0
Rw0 iout__1 iout__2 1
Rw1 iout__1 iout__3 1
Rw2 iout__2 iout__3 1
Rw3 iout__2 iout 1
Rw4 iout__3 iout 2
.ends rung_ladder8
