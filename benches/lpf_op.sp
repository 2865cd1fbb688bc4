* lpf_op.sp  operating point of lpf_iq: offset without mismatch and supply current
* ==============================================================================
* signoff adds the corner's models, .temp, vdd and the cells. The corner file
* gives the design file's trim code for the corner and the nodesets from which
* Newton iteration alone reaches the operating point; 'optran 1 0 0 0 0 0'
* forbids gmin, source and transient stepping, so a run that does not converge
* fails. The offset is the output's DC difference over the gain at 10 kHz.
.include benches/lpf_corners.inc

* ------------------------------------------------------------------------------
* Supply, trim levels and the balanced differential source
* ------------------------------------------------------------------------------
VDD   vdd 0 {vdd}
VCODE code 0 {trim_code}
RCODE code 0 1meg
VT4   t4 0 {vdd*trim_b4}
VT3   t3 0 {vdd*trim_b3}
VT2   t2 0 {vdd*trim_b2}
VT1   t1 0 {vdd*trim_b1}
VT0   t0 0 {vdd*trim_b0}

VCMI  cmi 0 1.45
VDI   di 0 0 ac 1
EPI   inp_i cmi di 0 0.5
ENI   inn_i cmi di 0 -0.5
EPQ   inp_q cmi di 0 0.5
ENQ   inn_q cmi di 0 -0.5

CLPI  outp_i 0 1p
CLNI  outn_i 0 1p
CLPQ  outp_q 0 1p
CLNQ  outn_q 0 1p

XDUT  vdd 0 inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q t4 t3 t2 t1 t0 lpf_iq

.control
optran 1 0 0 0 0 0
op
let code_now = v(code)
let idd_ma = -1000*i(vdd)
let vo_i = v(outp_i) - v(outn_i)
let vo_q = v(outp_q) - v(outn_q)
let cm_i = (v(outp_i) + v(outn_i))/2
let cm_q = (v(outp_q) + v(outn_q))/2
ac lin 1 10k 10k
let a_i = real(v(outp_i) - v(outn_i))
let a_q = real(v(outp_q) - v(outn_q))
if op1.code_now < 0
  echo "no trim code in benches/lpf_corners.inc for this supply"
else
  let offset_i_mv = 1000*op1.vo_i/a_i
  let offset_q_mv = 1000*op1.vo_q/a_q
  let idd_per_channel_ma = op1.idd_ma/2
  let cm_i_v = op1.cm_i
  let cm_q_v = op1.cm_q
  echo "offset_i_mv = $&offset_i_mv"
  echo "offset_q_mv = $&offset_q_mv"
  echo "idd_per_channel_ma = $&idd_per_channel_ma"
  echo "cm_i_v = $&cm_i_v"
  echo "cm_q_v = $&cm_q_v"
end
.endc
.end
