* gm_cell_dc.sp  gm_cell operating point, transconductance and large signal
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
op
let icp = -i(voutp)
let icn = -i(voutn)
let ib  = -i(einp) - i(einn)
let it_ua = (icp + icn + ib) / 2 * 1e6
let vce_a = v(outp) - v(xdut.ep)
let vce_b = v(outn) - v(xdut.en)
let vmid = v(xdut.mid)
echo "it_ua = $&it_ua"
echo "vce_op_a = $&vce_a"
echo "vce_op_b = $&vce_b"
echo "vmid = $&vmid"

dc VID -0.16 0.16 0.001
let iout = (-i(voutp) + i(voutn)) / 2
let vcea = v(outp) - v(xdut.ep)
let vceb = v(outn) - v(xdut.en)
meas dc iout_p1 find iout at=0.001
meas dc iout_m1 find iout at=-0.001
meas dc iout_0 find iout at=0
meas dc iout_p50 find iout at=0.05
meas dc iout_p100 find iout at=0.1
meas dc iout_p150 find iout at=0.15
meas dc iout_m50 find iout at=-0.05
meas dc iout_m100 find iout at=-0.1
meas dc iout_m150 find iout at=-0.15
meas dc vce_max_a max vcea
meas dc vce_max_b max vceb
let g_us = (iout_p1 - iout_m1) / 0.002 * 1e6
echo "g_us = $&g_us"
.endc
.end
