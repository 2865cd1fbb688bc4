* bias_startup.sp  bias start-up from a supply ramp
* ==============================================================================
* The runner adds the corner's models, .temp, the cell netlist, the ramp time
* tramp, the supply's final value vsupply, the settling time tsettle and a
* control block that names the single core HBT in qone.

.csparam tstop={tramp + tsettle}
.csparam tstep={(tramp + tsettle) / 2000}

* ------------------------------------------------------------------------------
* Supply ramp from 0 V and cell without load
* ------------------------------------------------------------------------------
VDD   vdd 0 pwl(0 0 {tramp} {vsupply})
XDUT  vbn vbi vbc vcm vdd 0 bias

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdd) v(vbn) v(vbi) v(vbc) v(vcm) @q.{$qone}.qnpn13g2[ie]
tran $&tstep $&tstop uic
let iref = -@q.{$qone}.qnpn13g2[ie] * 1e6
let last = length(iref) - 1
let target = 0.9 * iref[last]
meas tran start_s when iref=$&target rise=1
let iref_final_ua = iref[last]
let vdd_final = v(vdd)[last]
let vbn_final = v(vbn)[last]
let vbi_final = v(vbi)[last]
let vbc_final = v(vbc)[last]
let vcm_final = v(vcm)[last]
echo "iref_final_ua = $&iref_final_ua"
echo "vdd_final = $&vdd_final"
echo "vbn_final = $&vbn_final"
echo "vbi_final = $&vbi_final"
echo "vbc_final = $&vbc_final"
echo "vcm_final = $&vcm_final"
wrdata startup.txt v(vdd) iref v(vcm)
.endc
.end
