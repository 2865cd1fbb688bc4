* readback_bias.sp  bias cell supply current with its outputs unloaded
* ==============================================================================
* The runner adds the corner's models, .temp, vdd and the cell netlist.

VDD   vdd 0 {vdd}
XDUT  vbn vbi vbc vcm vdd 0 bias

.control
option numdgt=10
op
let supply_current_ua = -i(vdd) * 1e6
echo "supply_current_ua = $&supply_current_ua"
.endc
.end
