* Hand-written for test_parasitics.py: port, device, wire and capacitor lines continued on + lines
.subckt rung_ladder8 iref iout
+ ioutb vg vss
X0 iout__1 g1 a1 vss
+ sg13_lv_nmos w=9u
+ l=3.7u pre_layout=0
Rw0 iout__1
+ iout 2.5
Cw0 iout__1 vss
+ 36.2f
.ends rung_ladder8
