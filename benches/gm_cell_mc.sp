* gm_cell_mc.sp  gm_cell input-referred offset, one mismatch sample
* ==============================================================================
* The runner adds the corner's mismatch models, .temp, vdd, the seed, the cell
* netlist and the parameters it, vcmi, vcmo and the tail sizes, and names the
* role (gm_cell or gm_int) in place of %DUT%.

* ------------------------------------------------------------------------------
* Bias replica and supply
* ------------------------------------------------------------------------------
VDD   vdd 0 {vdd}
IREF  vdd vbn {2*it}
XMR   vbn vbn sr 0 sg13_hv_nmos w={tail_w} l={tail_l} ng={tail_ng}
XRR   sr 0 0 rppd w={tail_rs_w} l={tail_rs_l}

* ------------------------------------------------------------------------------
* Differential input about vcmi, outputs held at vcmo
* ------------------------------------------------------------------------------
VID   vid 0 0
VCMI  cmi 0 {vcmi}
EINP  inp cmi vid 0 0.5
EINN  inn cmi vid 0 -0.5
VOUTP outp 0 {vcmo}
VOUTN outn 0 {vcmo}

XDUT inp inn outp outn vbn 0 %DUT%

.control
dc VID -0.02 0.02 0.0001
let iout = (-i(voutp) + i(voutn)) / 2
meas dc vos when iout=0 cross=1
let offset_mv = vos * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
