* node_load_response.sp  node load's transfer from VCM to its output current
* ==============================================================================
* The runner adds the corner's models, .temp, vdd, the node load and the CMFB
* tail replica's parameters, and names the cell in place of the %NAME% tokens.
* Both outputs are held at VCM, so the response is that of the feedback and
* the gate line alone, without the node.

* ------------------------------------------------------------------------------
* Supply, references and held outputs
* ------------------------------------------------------------------------------
VDD   vdd 0 {vdd}
VCM   vcm 0 dc {vcm} ac 1
VOP   op 0 {vcm}
VON   on 0 {vcm}

ICMFB vdd vbc {itail}
XMC   vbc vbc sc 0 sg13_hv_nmos w={tail_w} l={tail_l} ng={tail_ng}
XRC   sc 0 0 rppd w={tail_rs_w} l={tail_rs_l}

XDUT  op on vcm vbc vdd 0 %DUT%

.nodeset v(xdut.%GATE%)={vdd-1.27}
.options gmin=1e-13 rshunt=1e12

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set units=degrees
set wr_singlescale
set wr_vecnames
option numdgt=10

op
let supply = -i(vdd)
echo "supply = $&supply"

* one side's current per volt of VCM, both sides in step
ac dec 20 100k 1g
let y = (i(vop) + i(von)) / 2
let y_mag = abs(y)
let y_ph = cph(y)
meas ac loop_gm find y_mag at=100k
wrdata response.txt y_mag y_ph
.endc
.end
