* readback_gm_cell.sp  transconductor tail current and port capacitances
* ==============================================================================
* The runner adds the corner's models, .temp, vdd, the cell netlist and the
* parameters it, vcmi, vcmo and the tail sizes, and names the cell and one
* input device on OUTP in place of the %NAME% tokens.

* ------------------------------------------------------------------------------
* Bias replica and supply
* ------------------------------------------------------------------------------
VDD   vdd 0 {vdd}
IREF  vdd vbn {2*it}
XMR   vbn vbn sr 0 sg13_hv_nmos w={tail_w} l={tail_l} ng={tail_ng}
XRR   sr 0 0 rppd w={tail_rs_w} l={tail_rs_l}

* ------------------------------------------------------------------------------
* Inputs at vcmi, outputs held at vcmo, AC set per run
* ------------------------------------------------------------------------------
VINP  inp 0 dc {vcmi} ac 0
VINN  inn 0 dc {vcmi} ac 0
VOUTP outp 0 dc {vcmo} ac 0
VOUTN outn 0 dc {vcmo} ac 0

XDUT  inp inn outp outn vbn 0 %DUT%

.control
option numdgt=10

* operating point
op
let tail_current_ua = -(i(voutp) + i(voutn) + i(vinp) + i(vinn)) * 1e6
echo "tail_current_ua = $&tail_current_ua"

* The op values of VBIC hold the junction capacitances only. The overlap
* capacitances CBEO and CBCO are constant, so they are read from the model.
let c_bc = @q.xdut.%HBT%.qnpn13g2[cbc] + @q.xdut.%HBT%.qnpn13g2[cbcx] + @q.xdut.%HBT%.qnpn13g2[cbep]
let c_bc = c_bc + @xdut.%HBT%:npn13g2_nx_vbic[cbco]
let c_be = @q.xdut.%HBT%.qnpn13g2[cbe] + @q.xdut.%HBT%.qnpn13g2[cbex] + @xdut.%HBT%:npn13g2_nx_vbic[cbeo]
let hbt_collector_ff = (c_bc + @q.xdut.%HBT%.qnpn13g2[cbcp]) * 1e15
let hbt_base_ff = (c_be + c_bc) * 1e15
echo "hbt_collector_ff = $&hbt_collector_ff"
echo "hbt_base_ff = $&hbt_base_ff"

* outputs, common mode
alter @voutp[acmag] = 1
alter @voutn[acmag] = 1
ac lin 1 1meg 1meg
let output_c_vss_ff = -imag(i(voutp) + i(voutn)) / 2 / (2 * pi * 1e6) * 1e15
echo "output_c_vss_ff = $&output_c_vss_ff"

* outputs, differential
alter @voutp[acmag] = 0.5
alter @voutn[acmag] = -0.5
ac lin 1 1meg 1meg
let output_c_diff_ff = imag(i(voutn) - i(voutp)) / 2 / (2 * pi * 1e6) * 1e15
echo "output_c_diff_ff = $&output_c_diff_ff"
alter @voutp[acmag] = 0
alter @voutn[acmag] = 0

* inputs, common mode
alter @vinp[acmag] = 1
alter @vinn[acmag] = 1
ac lin 1 1meg 1meg
let input_c_vss_ff = -imag(i(vinp) + i(vinn)) / 2 / (2 * pi * 1e6) * 1e15
echo "input_c_vss_ff = $&input_c_vss_ff"

* inputs, differential
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = -0.5
ac lin 1 1meg 1meg
let input_c_diff_ff = imag(i(vinn) - i(vinp)) / 2 / (2 * pi * 1e6) * 1e15
echo "input_c_diff_ff = $&input_c_diff_ff"
.endc
.end
