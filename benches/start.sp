* start: start-up of the power-down reference from every tested state

* Reference at the operating point
Xref iref_ref nbias_ref vg_ref pd_ref vdd_ref 0 rung_bias
Vdd_ref vdd_ref 0 {vdd}
Vpd_ref pd_ref 0 0
Viref_ref iref_ref 0 0.3
Rvg_ref vg_ref 0 1g

* Operating point started from the zero-current state
Xnodeset iref_nodeset nbias_nodeset vg_nodeset pd_nodeset vdd_nodeset 0 rung_bias
Vdd_nodeset vdd_nodeset 0 {vdd}
Vpd_nodeset pd_nodeset 0 0
Viref_nodeset iref_nodeset 0 0.3
Rvg_nodeset vg_nodeset 0 1g
.nodeset v(xnodeset.nbias)=0 v(xnodeset.nr)=0 v(xnodeset.p)={vdd} v(xnodeset.vint)={vdd}
.nodeset v(xnodeset.pc)={vdd} v(xnodeset.c)={vdd}

* Supply ramped in 1 ns
Xfast iref_fast nbias_fast vg_fast pd_fast vdd_fast 0 rung_bias
Vdd_fast vdd_fast 0 pwl(0 0 1n {vdd})
Vpd_fast pd_fast 0 0
Viref_fast iref_fast 0 0.3
Rvg_fast vg_fast 0 1g

* Supply ramped in 100 us
Xslow iref_slow nbias_slow vg_slow pd_slow vdd_slow 0 rung_bias
Vdd_slow vdd_slow 0 pwl(0 0 100u {vdd})
Vpd_slow pd_slow 0 0
Viref_slow iref_slow 0 0.3
Rvg_slow vg_slow 0 1g

* Power-down asserted from the start, released at 1 us, asserted at 3 us, released at 4 us, 2 ns edges
Xtoggle iref_toggle nbias_toggle vg_toggle pd_toggle vdd_toggle 0 rung_bias
Vdd_toggle vdd_toggle 0 {vdd}
Vpd_toggle pd_toggle 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 3u 0 3.002u {vdd} 4u {vdd} 4.002u 0)
Viref_toggle iref_toggle 0 0.3
Rvg_toggle vg_toggle 0 1g

.control
set num_threads=1

* Take the reference and the zero-current start at the operating point
op
let ir_ref = i(viref_ref) * 1e6
let ir_nodeset = i(viref_nodeset) * 1e6
echo "ir_ref_ua = $&ir_ref"
echo "ir_nodeset_ua = $&ir_nodeset"

* Use gear, since trapezoidal steps leave a point-to-point ringing of about 1 % on the held currents
option method=gear

* Time the first release in a short run on 1 ns steps, and keep only the held currents
save i(viref_fast) i(viref_slow) i(viref_toggle)
tran 1n 3u 0 1n
meas tran ir_release_a find i(viref_toggle) at=2.9u
let ir_release_ua = ir_release_a * 1e6
echo "ir_release_ua = $&ir_release_ua"
let toggle_ua = i(viref_toggle) * 1e6
set wr_singlescale
set wr_vecnames
wrdata toggle_ir.txt toggle_ua

* Run the ramps and the second release to 110 us on 10 ns steps, which move no settled current
tran 1n 110u 0 10n
meas tran ir_fast_a find i(viref_fast) at=5u
meas tran ir_slow_a find i(viref_slow) at=110u
meas tran ir_rerelease_a find i(viref_toggle) at=10u
let ir_fast_ua = ir_fast_a * 1e6
let ir_slow_ua = ir_slow_a * 1e6
let ir_rerelease_ua = ir_rerelease_a * 1e6
echo "ir_fast_ua = $&ir_fast_ua"
echo "ir_slow_ua = $&ir_slow_ua"
echo "ir_rerelease_ua = $&ir_rerelease_ua"
.endc
.end
