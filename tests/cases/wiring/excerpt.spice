* Part of the extracted rung_ladder8 with the wiring of d0, a1 and n2
.subckt rung_ladder8 iref iout ioutb vg d0 d1 d2 d3 d4 d5 d6 d7 vdd vss
X0 a1__a_0_n6180t0 gb1__a_n691_n6048t2 ioutb__label13xt8 vss__label10xt4 sg13_lv_nmos ad=1.71p pd=9.38u as=3.06p ps=18.68u w=9u l=3.7u pre_layout=0
X4 iref__label8xt3 vg__label9xt32 n2__a_0_n4120t5 vss__label10xt6 sg13_lv_nmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=3.7u pre_layout=0
X15 iout__label12xt16 g1 a1__a_0_n6180t3 vss__label10xt7 sg13_lv_nmos ad=3.06p pd=18.68u as=1.71p ps=9.38u w=9u l=3.7u pre_layout=0
X17 n2__a_0_n4120t3 vg__label9xt30 n3__a_0_n12360t0 vss__label10xt6 sg13_lv_nmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=3.7u pre_layout=0
Rw0 d0 d0__label7xn0 9.3833
Rw1 d0__label7xn0 d0__label7xt1 15.0005
Rw2 d0__label7xn0 d0__label7xt0 15.8086
Rw662 a1__a_0_n6180n4 a1__a_0_n6180t1 28.4248
Rw663 a1__a_0_n6180n4 a1__a_0_n6180t0 23.2853
Rw664 a1__a_0_n6180n4 a1__a_0_n6180t4 39.1777
Rw665 a1__a_0_n6180n4 a1__a_0_n6180t3 25.5357
Rw666 a1__a_0_n6180n4 a1__a_0_n6180t2 20.9328
Rw667 a1__a_0_n6180t2 a1__a_0_n6180t3 50.3443
Rw668 a1__a_0_n6180n1 a1__a_0_n6180t5 10.8752
Rw669 a1__a_0_n6180n1 a1__a_0_n6180n4 7.86341
Rw670 a1__a_0_n6180n1 a1__a_0_n6180t4 18.4829
Rw671 a1 a1__a_0_n6180n1 13.2658
Rw672 a1__a_0_n6180t0 a1__a_0_n6180t1 45.3943
Rw673 n2__a_0_n4120n4 n2__a_0_n4120t1 27.8059
Rw674 n2__a_0_n4120n4 n2__a_0_n4120t0 22.7783
Rw675 n2__a_0_n4120n4 n2__a_0_n4120t3 24.9171
Rw676 n2__a_0_n4120n4 n2__a_0_n4120t2 20.4257
Rw677 n2__a_0_n4120n2 n2__a_0_n4120n4 8.58622
Rw678 n2__a_0_n4120n2 n2__a_0_n4120t4 11.3299
Rw679 n2__a_0_n4120n2 n2__a_0_n4120t5 14.4046
Rw680 n2__a_0_n4120t2 n2__a_0_n4120t3 51.7359
Rw681 n2 n2__a_0_n4120n2 17.571
Rw682 n2 n2__a_0_n4120t5 98.5279
Rw683 n2__a_0_n4120t0 n2__a_0_n4120t1 46.2989
Cw0 a1__a_0_n6180n1 g1__a_n648_n6288n0 6.84943e-16
Cw1 a1__a_0_n6180n1 gb1__a_n691_n6048t2 6.21698e-16
Cw2 a1__a_0_n6180n1 iout__label12xn14 4.18148e-16
.ends rung_ladder8
