* bias_dc.sp  bias reference current, tail currents, VCM and supply current
* ==============================================================================
* The runner adds the corner's models, .temp, vdd, the cell netlist, the tail
* sizes of each role (n_*, i_*, c_*), the tail drain voltage vdrain and a
* control block that names the core HBTs: qone, the single one, and q1 to q8.
* The reference current is the Rp leg, which the output mirrors copy.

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
XTC   dcf vbc scf 0 sg13_hv_nmos w={c_w} l={c_l} ng={c_ng}
XTCR  scf 0 0 rppd w={c_rs_w} l={c_rs_l}
VDC   dcf 0 {vdrain}

.control
save all @q.{$qone}.qnpn13g2[ie]
save @q.{$q1}.qnpn13g2[ie]
save @q.{$q2}.qnpn13g2[ie]
save @q.{$q3}.qnpn13g2[ie]
save @q.{$q4}.qnpn13g2[ie]
save @q.{$q5}.qnpn13g2[ie]
save @q.{$q6}.qnpn13g2[ie]
save @q.{$q7}.qnpn13g2[ie]
save @q.{$q8}.qnpn13g2[ie]
op
* Rp leg, the eight emitters
let ieight = @q.{$q1}.qnpn13g2[ie]
let ieight = ieight + @q.{$q2}.qnpn13g2[ie]
let ieight = ieight + @q.{$q3}.qnpn13g2[ie]
let ieight = ieight + @q.{$q4}.qnpn13g2[ie]
let ieight = ieight + @q.{$q5}.qnpn13g2[ie]
let ieight = ieight + @q.{$q6}.qnpn13g2[ie]
let ieight = ieight + @q.{$q7}.qnpn13g2[ie]
let ieight = ieight + @q.{$q8}.qnpn13g2[ie]
let iref_ua = -ieight * 1e6
let iref_one_ua = -@q.{$qone}.qnpn13g2[ie] * 1e6
let tail_vbn_ua = -i(vdn) * 1e6
let tail_vbi_ua = -i(vdi) * 1e6
let tail_vbc_ua = -i(vdc) * 1e6
let idd_ua = -i(vdd) * 1e6
echo "iref_ua = $&iref_ua"
echo "iref_one_ua = $&iref_one_ua"
echo "tail_vbn_ua = $&tail_vbn_ua"
echo "tail_vbi_ua = $&tail_vbi_ua"
echo "tail_vbc_ua = $&tail_vbc_ua"
echo "idd_ua = $&idd_ua"
echo "vbn = $&v(vbn)"
echo "vbi = $&v(vbi)"
echo "vbc = $&v(vbc)"
echo "vcm = $&v(vcm)"
echo "vna = $&v(xdut.na)"
echo "vbp = $&v(xdut.vbp)"

* supply sweep over the operating range
dc VDD 2.37 2.63 0.005
* Rp leg, the eight emitters
let ieight = @q.{$q1}.qnpn13g2[ie]
let ieight = ieight + @q.{$q2}.qnpn13g2[ie]
let ieight = ieight + @q.{$q3}.qnpn13g2[ie]
let ieight = ieight + @q.{$q4}.qnpn13g2[ie]
let ieight = ieight + @q.{$q5}.qnpn13g2[ie]
let ieight = ieight + @q.{$q6}.qnpn13g2[ie]
let ieight = ieight + @q.{$q7}.qnpn13g2[ie]
let ieight = ieight + @q.{$q8}.qnpn13g2[ie]
let iref_sweep = -ieight * 1e6
meas dc vcm_vdd_low find v(vcm) at=2.375
meas dc vcm_vdd_high find v(vcm) at=2.625
meas dc iref_vdd_low find iref_sweep at=2.375
meas dc iref_vdd_high find iref_sweep at=2.625

* temperature sweep over the operating range at the corner's models and supply
dc temp -40 85 5
* Rp leg, the eight emitters
let ieight = @q.{$q1}.qnpn13g2[ie]
let ieight = ieight + @q.{$q2}.qnpn13g2[ie]
let ieight = ieight + @q.{$q3}.qnpn13g2[ie]
let ieight = ieight + @q.{$q4}.qnpn13g2[ie]
let ieight = ieight + @q.{$q5}.qnpn13g2[ie]
let ieight = ieight + @q.{$q6}.qnpn13g2[ie]
let ieight = ieight + @q.{$q7}.qnpn13g2[ie]
let ieight = ieight + @q.{$q8}.qnpn13g2[ie]
let iref_sweep = -ieight * 1e6
meas dc vcm_cold find v(vcm) at=-40
meas dc vcm_hot find v(vcm) at=85
meas dc iref_cold find iref_sweep at=-40
meas dc iref_hot find iref_sweep at=85
.endc
.end
