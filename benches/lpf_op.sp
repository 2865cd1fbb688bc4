* lpf_op.sp  operating point of lpf_iq: offset without mismatch and supply current
* ==============================================================================
* signoff adds the corner's models, .temp, vdd and the cells. The corner file
* gives the design file's trim code for the corner and the nodesets from which
* Newton iteration alone reaches the operating point; 'optran 1 0 0 0 0 0'
* forbids gmin, source and transient stepping, so a run that does not converge
* fails. The offset is the output's DC difference over the gain at 10 kHz.
.include benches/lpf_corners.inc

* ------------------------------------------------------------------------------
* Supply, code and differential source; the rest in lpf_dut.inc
* ------------------------------------------------------------------------------
VDD   vdd 0 {vdd}
VCODE code 0 {trim_code}
RCODE code 0 1meg
VDI   di 0 0 ac 1
.include benches/lpf_dut.inc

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
