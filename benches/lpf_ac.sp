* lpf_ac.sp  trim search and response of lpf_iq
* ==============================================================================
* signoff adds the corner's models, .temp, vdd and the cells. The corner file
* gives the design file's trim code for the corner and the nodesets from which
* Newton iteration alone reaches the operating point; 'optran 1 0 0 0 0 0'
* forbids gmin, source and transient stepping, so a run that does not converge
* fails. The search steps the one code of both channels by alterparam and
* picks the code whose I-channel -3 dB corner lies nearest 1 MHz; the corner is
* taken 3 dB under the gain at 10 kHz.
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
* Control variables hold the search, since vectors live in one plot each.
* The corner falls with the code, so code lo lies above 1 MHz and hi below.
set lo = 0
set hi = 31
alterparam trim_code = 0
reset
ac dec 40 10k 10meg
let dbi = db(v(outp_i) - v(outn_i))
let dbq = db(v(outp_q) - v(outn_q))
let ref_i = dbi[0] - 3
meas ac f_end when dbi=$&ref_i fall=1
set f_lo = "$&f_end"
alterparam trim_code = 31
reset
ac dec 40 10k 10meg
let dbi = db(v(outp_i) - v(outn_i))
let dbq = db(v(outp_q) - v(outn_q))
let ref_i = dbi[0] - 3
meas ac f_end when dbi=$&ref_i fall=1
set f_hi = "$&f_end"
if $f_lo <= 1e6
  set pick = 0
else
  if $f_hi >= 1e6
    set pick = 31
  else
    while $hi - $lo > 1
      let mid = floor(($lo + $hi)/2)
      set mid = "$&mid"
      alterparam trim_code = $mid
      reset
      ac dec 40 10k 10meg
let dbi = db(v(outp_i) - v(outn_i))
let dbq = db(v(outp_q) - v(outn_q))
      let ref_i = dbi[0] - 3
      meas ac f_mid when dbi=$&ref_i fall=1
      if f_mid > 1e6
        set lo = $mid
        set f_lo = "$&f_mid"
      else
        set hi = $mid
        set f_hi = "$&f_mid"
      end
    end
    if $f_lo - 1e6 < 1e6 - $f_hi
      set pick = $lo
    else
      set pick = $hi
    end
  end
end
echo "searched: code $lo at $f_lo Hz, code $hi at $f_hi Hz"
* the response at the picked code
alterparam trim_code = $pick
reset
ac dec 40 10k 10meg
let dbi = db(v(outp_i) - v(outn_i))
let dbq = db(v(outp_q) - v(outn_q))
let gain_i_db = dbi[0]
let gain_q_db = dbq[0]
let ref_i = gain_i_db - 3
let ref_q = gain_q_db - 3
meas ac f_i when dbi=$&ref_i fall=1
meas ac f_q when dbq=$&ref_q fall=1
let f3db_i_khz = f_i/1000
let f3db_q_khz = f_q/1000
let code = $pick
echo "f3db_i_khz = $&f3db_i_khz"
echo "f3db_q_khz = $&f3db_q_khz"
echo "gain_i_db = $&gain_i_db"
echo "gain_q_db = $&gain_q_db"
echo "code = $&code"
wrdata ac_response.txt dbi dbq
.endc
.end
