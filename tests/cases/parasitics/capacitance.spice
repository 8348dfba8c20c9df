* Hand-written for test_parasitics.py: nets a and b with substrate, coupling and inner capacitors
.subckt rung_ladder8 a b c vss
X0 a__1 c b__1 vss sg13_lv_nmos w=9u l=3.7u pre_layout=0
X1 a1 c vss vss sg13_lv_nmos w=9u l=3.7u pre_layout=0
Rw0 a a__1 2
Rw1 a__1 a__2 3
Rw2 b b__1 4
Cw0 a__1 vss 36.2f
Cw1 a__2 b__1 6.01225e-14
Cw2 b a 1.5f
Cw3 a a__2 100f
Cw4 b__1 vss 20f
Cw5 c vss 7f
Cw6 a1 a__1 5f
.ends rung_ladder8
