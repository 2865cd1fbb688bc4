* lpf_noise.sp  input-referred noise of each channel of lpf_iq, 10 kHz to 1 MHz
* ==============================================================================
* signoff adds the corner's models, .temp, vdd and the cells. The corner file
* gives the design file's trim code for the corner and the nodesets from which
* Newton iteration alone reaches the operating point; 'optran 1 0 0 0 0 0'
* forbids gmin, source and transient stepping, so a run that does not converge
* fails. The noise of each differential output is referred to the balanced
* source and integrated from 10 kHz to 1 MHz at the corner's trim code.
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
noise v(outp_i, outn_i) vdi dec 20 10k 1meg
setplot noise1
wrdata noise_i.txt inoise_spectrum
noise v(outp_q, outn_q) vdi dec 20 10k 1meg
setplot noise3
wrdata noise_q.txt inoise_spectrum
if op1.code_now < 0
  echo "no trim code in benches/lpf_corners.inc for this supply"
else
  setplot noise2
  let vn_i_uv = 1e6*inoise_total
  echo "vn_i_uv = $&vn_i_uv"
  setplot noise4
  let vn_q_uv = 1e6*inoise_total
  echo "vn_q_uv = $&vn_q_uv"
end
.endc
.end
