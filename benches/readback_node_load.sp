* readback_node_load.sp  node load currents, device figures and port impedances
* ==============================================================================
* The runner adds the corner's models, .temp, vdd, the node load and the
* parameters itail, tail_w, tail_l, tail_ng, tail_rs_w, tail_rs_l (CMFB tail
* replica) and vcm. It names the cell and its gate net in place of the %NAME%
* tokens, and a control block ahead of this one sets the finger lists
* load_p, replica, pair and sense, each as xdut.INSTANCE.

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* VDDL feeds the load alone, so its current is the cell's own.
VDD   vdd 0 {vdd}
VDDL  vddl 0 {vdd}
VCM   vcm 0 {vcm}

ICMFB vdd vbc {itail}
XMC   vbc vbc sc 0 sg13_hv_nmos w={tail_w} l={tail_l} ng={tail_ng}
XRC   sc 0 0 rppd w={tail_rs_w} l={tail_rs_l}

* ------------------------------------------------------------------------------
* Outputs held at vcm, AC set per run
* ------------------------------------------------------------------------------
VOP   outp 0 dc {vcm} ac 0
VON   outn 0 dc {vcm} ac 0

XDUT  outp outn vcm vbc vddl 0 %DUT%

.nodeset v(xdut.%GATE%)={vdd-1.27}

.control
option numdgt=10

* operating point
op
let supply_current_ua = -i(vddl) * 1e6
let load_current_ua = (i(vop) + i(von)) / 2 * 1e6
let cmfb_current_ua = supply_current_ua - 2 * load_current_ua
echo "supply_current_ua = $&supply_current_ua"
echo "load_current_ua = $&load_current_ua"
echo "cmfb_current_ua = $&cmfb_current_ua"

* one load source, every finger
let load_cgg_ff = 0
let load_gm_us = 0
let load_gds_us = 0
foreach finger $load_p
  let load_cgg_ff = load_cgg_ff + @n.{$finger}.nsg13_hv_pmos[cgg] * 1e15
  let load_gm_us = load_gm_us + @n.{$finger}.nsg13_hv_pmos[gm] * 1e6
  let load_gds_us = load_gds_us + @n.{$finger}.nsg13_hv_pmos[gds] * 1e6
end
echo "load_cgg_ff = $&load_cgg_ff"
echo "load_gm_us = $&load_gm_us"
echo "load_gds_us = $&load_gds_us"

* gate replica
let replica_cgg_ff = 0
let replica_gm_us = 0
foreach finger $replica
  let replica_cgg_ff = replica_cgg_ff + @n.{$finger}.nsg13_hv_pmos[cgg] * 1e15
  let replica_gm_us = replica_gm_us + @n.{$finger}.nsg13_hv_pmos[gm] * 1e6
end
echo "replica_cgg_ff = $&replica_cgg_ff"
echo "replica_gm_us = $&replica_gm_us"

* pair device on OUTP
let pair_gm_us = 0
let pair_current_ua = 0
foreach finger $pair
  let pair_gm_us = pair_gm_us + @n.{$finger}.nsg13_hv_nmos[gm] * 1e6
  let pair_current_ua = pair_current_ua + abs(@n.{$finger}.nsg13_hv_nmos[ids]) * 1e6
end
echo "pair_gm_us = $&pair_gm_us"
echo "pair_current_ua = $&pair_current_ua"

* sense diode on X
let sense_gm_us = 0
let sense_cgg_ff = 0
foreach finger $sense
  let sense_gm_us = sense_gm_us + @n.{$finger}.nsg13_hv_pmos[gm] * 1e6
  let sense_cgg_ff = sense_cgg_ff + @n.{$finger}.nsg13_hv_pmos[cgg] * 1e15
end
echo "sense_gm_us = $&sense_gm_us"
echo "sense_cgg_ff = $&sense_cgg_ff"

* differential drive: output resistance at 100 Hz, capacitance at 1 MHz
alter @vop[acmag] = 0.5
alter @von[acmag] = -0.5
ac lin 1 100 100
let rout_diff_mohm = real(-(v(outp) - v(outn)) / ((i(vop) - i(von)) / 2)) / 1e6
let g_side = -real(i(vop)) * 2
set g_side = "$&g_side"
echo "rout_diff_mohm = $&rout_diff_mohm"
ac lin 1 1meg 1meg
let port_c_diff_ff = imag(i(von) - i(vop)) / 2 / (2 * pi * 1e6) * 1e15
echo "port_c_diff_ff = $&port_c_diff_ff"

* Common-mode drive, at 100 Hz for the loop's transconductance and at 1 GHz
* for the capacitance. The loop share estimates how much of the 1 GHz
* current still comes from the gate line moving the load sources. Values
* pass between the analyses as variables, because each one opens a plot.
alter @vop[acmag] = 1
alter @von[acmag] = 1
ac lin 1 100 100
let gm_loop = (-(i(vop) + i(von)) / 2 - $g_side) / v(xdut.%GATE%)
let gm_loop_re = real(gm_loop)
let gm_loop_im = imag(gm_loop)
set gm_loop_re = "$&gm_loop_re"
set gm_loop_im = "$&gm_loop_im"
ac lin 1 1g 1g
let i_side = -(i(vop) + i(von)) / 2
let i_loop = ($gm_loop_re + j($gm_loop_im)) * v(xdut.%GATE%)
let port_c_vss_ff = imag(i_side) / (2 * pi * 1e9) * 1e15
let port_c_vss_loop_share = imag(i_loop) / imag(i_side)
echo "port_c_vss_ff = $&port_c_vss_ff"
echo "port_c_vss_loop_share = $&port_c_vss_loop_share"
.endc
.end
