* bias_dc.sp  bias reference current, tail currents, VCM and supply current
* ==============================================================================
* The runner adds the corner's models, .temp, vdd, the cell netlist, the tail
* sizes of each role (n_*, i_*, c_*), the tail drain voltage vdrain and a
* control block that names the single core HBT in qone.

* ------------------------------------------------------------------------------
* Supply and cell
* ------------------------------------------------------------------------------
VDD   vdd 0 {vdd}
XDUT  vbn vbi vbc vcm vdd 0 bias

* ------------------------------------------------------------------------------
* Tail copies, drains held at vdrain
* ------------------------------------------------------------------------------
XTN   dn vbn sn 0 sg13_hv_nmos w={n_w} l={n_l} ng={n_ng}
XTNR  sn 0 0 rppd w={n_rs_w} l={n_rs_l}
VDN   dn 0 {vdrain}
XTI   di vbi si 0 sg13_hv_nmos w={i_w} l={i_l} ng={i_ng}
XTIR  si 0 0 rppd w={i_rs_w} l={i_rs_l}
VDI   di 0 {vdrain}
XTC   dc vbc sc 0 sg13_hv_nmos w={c_w} l={c_l} ng={c_ng}
XTCR  sc 0 0 rppd w={c_rs_w} l={c_rs_l}
VDC   dc 0 {vdrain}

.control
save all @q.{$qone}.qnpn13g2[ie]
op
let iref_ua = -@q.{$qone}.qnpn13g2[ie] * 1e6
let tail_vbn_ua = -i(vdn) * 1e6
let tail_vbi_ua = -i(vdi) * 1e6
let tail_vbc_ua = -i(vdc) * 1e6
let idd_ua = -i(vdd) * 1e6
echo "iref_ua = $&iref_ua"
echo "tail_vbn_ua = $&tail_vbn_ua"
echo "tail_vbi_ua = $&tail_vbi_ua"
echo "tail_vbc_ua = $&tail_vbc_ua"
echo "idd_ua = $&idd_ua"
echo "vbn = $&v(vbn)"
echo "vbi = $&v(vbi)"
echo "vbc = $&v(vbc)"
echo "vcm = $&v(vcm)"

* supply sweep over the operating range
dc VDD 2.37 2.63 0.005
let iref_sweep = -@q.{$qone}.qnpn13g2[ie] * 1e6
meas dc vcm_vdd_low find v(vcm) at=2.375
meas dc vcm_vdd_high find v(vcm) at=2.625
meas dc iref_vdd_low find iref_sweep at=2.375
meas dc iref_vdd_high find iref_sweep at=2.625
.endc
.end
