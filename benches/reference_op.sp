* reference_op: operating point of the power-down reference
Xdut iref nbias vg pd vdd 0 rung_bias

* Supply, pd released, iref held inside the ladder's node 1 range
Vdd vdd 0 {vdd}
Vpd pd 0 0
Viref iref 0 0.3
Rvg vg 0 1g

.control
set num_threads=1
op
let ir_ua = i(viref) * 1e6
let idd_ua = -i(vdd) * 1e6
echo "iref_v = $&v(iref)"
echo "ir_ua = $&ir_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
