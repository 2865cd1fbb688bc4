* gm_cell_noise.sp  gm_cell input-referred noise and tail contribution
* ==============================================================================
* The runner adds the corner's models, .temp, vdd, the cell netlist and the
* parameters it, vcmi, vcmo and the tail sizes from the design file, and
* names the role (gm_cell or gm_int) in place of %DUT%.

* ------------------------------------------------------------------------------
* Bias replica and supply
* ------------------------------------------------------------------------------
VDD   vdd 0 {vdd}
IREF  vdd vbn {2*it}
XMR   vbn vbn sr 0 sg13_hv_nmos w={tail_w} l={tail_l} ng={tail_ng}
XRR   sr 0 0 rppd w={tail_rs_w} l={tail_rs_l}

* ------------------------------------------------------------------------------
* Differential input, outputs held, differential current sensed
* ------------------------------------------------------------------------------
VID   vid 0 0 ac 1
VCMI  cmi 0 {vcmi}
EINP  inp cmi vid 0 0.5
EINN  inn cmi vid 0 -0.5
VOUTP outp 0 {vcmo}
VOUTN outn 0 {vcmo}
* output current sensed as 10 kOhm transimpedance
BOUT  sense 0 v = (i(voutn) - i(voutp)) / 2 * 1e4
RSENSE sense 0 1g

XDUT inp inn outp outn vbn 0 %DUT%

.control
noise v(sense) VID lin 1 100k 100k 1
setplot noise1
let vn_nv = inoise_spectrum * 1e9
echo "vn_nv = $&vn_nv"
* every device's contribution, for the tail share
print all
.endc
.end
