* gate: the gate-line driver on the ladder at mid-scale

* Reference, driver and ladder, with the driver on a supply of its own
Xbias iref nbias vg pd vdd 0 rung_bias
Xgate vg ioutb nbias pd vddgate 0 rung_gate
Xladder iref iout ioutb vg d0 d0 d0 d0 d0 d0 d0 d7 vdd 0 rung_ladder8
Vdd vdd 0 {vdd}
Vddgate vddgate 0 {vdd}

* Outputs held at the sizing report's v_hold, which the post script checks
.param v_hold=0.2
Viout iout 0 {v_hold}
Vioutb ioutb 0 {v_hold}

* Release pd at 1 us with a 2 ns edge, step the code from 128 to 0 at 6 us and to 255 at 8 us
Vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Vlow d0 0 pwl(0 0 8u 0 8.002u {vdd})
Vmsb d7 0 pwl(0 {vdd} 6u {vdd} 6.002u 0 8u 0 8.002u {vdd})

.control
set num_threads=1

* Shunt every node with 1 Tohm, since with pd asserted the ladder's nodes float on leakage alone and
* the cold operating point lands off its currents by some 100 nA without; the shunts draw about 1 pA a node
option rshunt=1e12

* Take the currents with pd asserted
op
let pd_na = -i(vddgate) * 1e9
let pd_others_na = -i(vdd) * 1e9
let hold_v = v(ioutb)
echo "pd_na = $&pd_na"
echo "pd_others_na = $&pd_others_na"
echo "hold_v = $&hold_v"

* Use gear, since trapezoidal steps ring on the held currents
option method=gear
save v(vg) i(vddgate) i(viout)
tran 1n 10u 0 2n

* Take the driver's largest current while the line charges, to show a pull-up beyond its bias
meas tran charge_a min i(vddgate) from=1u to=3u
let charge_ua = -charge_a * 1e6
echo "charge_ua = $&charge_ua"

* Take the level, the driver's current and iout at mid-scale, settled
meas tran level_v find v(vg) at=5.9u
meas tran gate_a find i(vddgate) at=5.9u
meas tran iout_a find i(viout) at=5.9u
let quiescent_ua = -gate_a * 1e6
let iout_ua = iout_a * 1e6
echo "quiescent_ua = $&quiescent_ua"
echo "iout_ua = $&iout_ua"

* Take the droop when the code steps from 0 to 255
meas tran before_v find v(vg) at=7.99u
meas tran lowest_v min v(vg) from=8u to=10u
let droop_mv = (before_v - lowest_v) * 1e3
echo "droop_mv = $&droop_mv"

* Keep the line and iout from just before the release to mid-scale for the post script
set wr_singlescale
set wr_vecnames
let vg_v = v(vg)
let iout_trace_ua = i(viout) * 1e6
wrdata gate_vg.txt vg_v iout_trace_ua
.endc
.end
