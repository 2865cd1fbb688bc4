* lpf_mc.sp  one mismatch sample of lpf_iq: offsets and I/Q match at 500 kHz
* ==============================================================================
* signoff adds the corner's mismatch models, .temp, vdd, the seed and the
* cells. Every sample takes the design file's trim code for its corner from the
* corner file, with the nodesets of the corner without mismatch; Newton
* iteration alone must reach each sample's operating point. The offset is the
* output's DC difference over the gain at 10 kHz, and the I/Q figures are the
* I channel's gain and phase at 500 kHz less the Q channel's; the sweep of three
* points puts 500 kHz at index 2.
.include benches/lpf_corners.inc

VDD   vdd 0 {vdd}
VCODE code 0 {trim_code}
RCODE code 0 1meg
VDI   di 0 0 ac 1
.include benches/lpf_dut.inc

.control
optran 1 0 0 0 0 0
op
let code_now = v(code)
let vo_i = v(outp_i) - v(outn_i)
let vo_q = v(outp_q) - v(outn_q)
ac lin 3 10k 500k
let h_i = v(outp_i) - v(outn_i)
let h_q = v(outp_q) - v(outn_q)
if op1.code_now < 0
  echo "no trim code in benches/lpf_corners.inc for this supply"
else
  let offset_i_mv = 1000*op1.vo_i/real(h_i[0])
  let offset_q_mv = 1000*op1.vo_q/real(h_q[0])
  let iq_gain_db = db(h_i[2]) - db(h_q[2])
  let dphase = ph(h_i[2]) - ph(h_q[2])
  let iq_phase_deg = 180/pi*atan(sin(dphase)/cos(dphase))
  echo "offset_i_mv = $&offset_i_mv"
  echo "offset_q_mv = $&offset_q_mv"
  echo "iq_gain_db = $&iq_gain_db"
  echo "iq_phase_deg = $&iq_phase_deg"
end
.endc
.end
