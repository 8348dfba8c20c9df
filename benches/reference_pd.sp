* reference_pd: supply current of the power-down reference with pd asserted
Xdut iref nbias vg pd vdd 0 rung_bias

* Supply, pd asserted, iref held inside the ladder's node 1 range
Vdd vdd 0 {vdd}
Vpd pd 0 {vdd}
Viref iref 0 0.3
Rvg vg 0 1g

.control
set num_threads=1
op
let idd_pd_na = -i(vdd) * 1e9
let ipd_na = -i(vpd) * 1e9
let iref_leak_na = i(viref) * 1e9
echo "idd_pd_na = $&idd_pd_na"
echo "ipd_na = $&ipd_na"
echo "iref_leak_na = $&iref_leak_na"
.endc
.end
