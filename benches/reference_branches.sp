* reference_branches: power-down current of the reference by branch, schematic only
Xdut iref nbias vg pd vdd 0 rung_bias

* Supply, pd asserted, iref held inside the ladder's node 1 range
Vdd vdd 0 {vdd}
Vpd pd 0 {vdd}
Viref iref 0 0.3
Rvg vg 0 1g

* Probe devices by name, which only the schematic keeps
.control
set num_threads=1
op
let idd_pd_na = -i(vdd) * 1e9
let header_na = @n.xdut.xheader.nsg13_lv_pmos[ids] * 1e9
let rest_na = idd_pd_na - header_na
let vint_v = v(xdut.vint)
let gateoff_na = @n.xdut.xgateoff.nsg13_lv_nmos[ids] * 1e9
let clamp_na = @n.xdut.xclamp.nsg13_lv_nmos[ids] * 1e9
echo "idd_pd_na = $&idd_pd_na"
echo "header_na = $&header_na"
echo "rest_na = $&rest_na"
echo "vint_v = $&vint_v"
echo "gateoff_na = $&gateoff_na"
echo "clamp_na = $&clamp_na"
.endc
.end
