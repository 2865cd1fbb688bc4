* lpf_psrr.sp  one mismatch sample of lpf_iq: differential PSRR at 100 kHz
* ==============================================================================
* signoff adds the corner's mismatch models, .temp, vdd, the seed and the
* cells. Every sample takes the design file's trim code for its corner from the
* corner file, with the nodesets of the corner without mismatch; Newton
* iteration alone must reach each sample's operating point. The PSRR is the
* differential gain from the input at 100 kHz over that from VDD, each from
* its own .ac.
.include benches/lpf_corners.inc

VDD   vdd 0 {vdd} ac 0
VCODE code 0 {trim_code} ac {trim_code}
RCODE code 0 1meg
VDI   di 0 0 ac 1
.include benches/lpf_dut.inc

.control
optran 1 0 0 0 0 0
ac lin 1 100k 100k
let code_now = real(v(code))
let a_i = mag(v(outp_i) - v(outn_i))
let a_q = mag(v(outp_q) - v(outn_q))
alter vdi acmag = 0
alter vdd acmag = 1
ac lin 1 100k 100k
let s_i = mag(v(outp_i) - v(outn_i))
let s_q = mag(v(outp_q) - v(outn_q))
if ac1.code_now < 0
  echo "no trim code in benches/lpf_corners.inc for this supply"
else
  let psrr_i_db = db(ac1.a_i/s_i)
  let psrr_q_db = db(ac1.a_q/s_q)
  echo "psrr_i_db = $&psrr_i_db"
  echo "psrr_q_db = $&psrr_q_db"
end
.endc
.end
