* node_load_mc.sp  current mismatch of the two load sources, one sample
* ==============================================================================
* The runner adds the corner's mismatch models, .temp, vdd, the seed, the node
* load and the parameters of node_load_loop.sp; %DUT% is the cell's name.

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------
VDD   vdd 0 {vdd}
VCM   vcm 0 {vcm}

ICMFB vdd vbc {itail}
XMC   vbc vbc sc 0 sg13_hv_nmos w={tail_w} l={tail_l} ng={tail_ng}
XRC   sc 0 0 rppd w={tail_rs_w} l={tail_rs_l}

* ------------------------------------------------------------------------------
* Outputs held at the common mode
* ------------------------------------------------------------------------------
VOUTP outp 0 {vcm}
VOUTN outn 0 {vcm}

XDUT  outp outn vcm vbc vdd 0 %DUT%

.control
op
let i_p = i(voutp)
let i_n = i(voutn)
echo "i_p = $&i_p"
echo "i_n = $&i_n"
.endc
.end
