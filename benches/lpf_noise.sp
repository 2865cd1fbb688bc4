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
