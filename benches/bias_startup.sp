* bias_startup.sp  bias start-up from a supply ramp
* ==============================================================================
* The runner adds the corner's models, .temp, the cell netlist, the ramp time
* tramp, the supply's final value vsupply, the settling time tsettle and a
* control block that names the core HBTs: qone, the single one, and q1 to q8.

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
save v(vdd) v(vbn) v(vbi) v(vbc) v(vcm)
save @q.{$q1}.qnpn13g2[ie]
save @q.{$q2}.qnpn13g2[ie]
save @q.{$q3}.qnpn13g2[ie]
save @q.{$q4}.qnpn13g2[ie]
save @q.{$q5}.qnpn13g2[ie]
save @q.{$q6}.qnpn13g2[ie]
save @q.{$q7}.qnpn13g2[ie]
save @q.{$q8}.qnpn13g2[ie]
* Every node gets 1 TOhm to ground and Gear integration, because near 0.7 V
* of supply the nodes of the unstarted cell carry almost no current and the
* extracted netlist stopped there on 'timestep too small'. The shunts carry
* under 3 pA.
option rshunt=1e12
option method=gear
tran $&tstep $&tstop uic
* Rp leg, the eight emitters
let ieight = @q.{$q1}.qnpn13g2[ie]
let ieight = ieight + @q.{$q2}.qnpn13g2[ie]
let ieight = ieight + @q.{$q3}.qnpn13g2[ie]
let ieight = ieight + @q.{$q4}.qnpn13g2[ie]
let ieight = ieight + @q.{$q5}.qnpn13g2[ie]
let ieight = ieight + @q.{$q6}.qnpn13g2[ie]
let ieight = ieight + @q.{$q7}.qnpn13g2[ie]
let ieight = ieight + @q.{$q8}.qnpn13g2[ie]
let iref = -ieight * 1e6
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
