* lpf_hd3.sp  third harmonic of each channel of lpf_iq at 200 mVpp and 100 kHz
* ==============================================================================
* signoff adds the corner's models, .temp, vdd and the cells. The corner file
* gives the design file's trim code for the corner and the nodesets from which
* Newton iteration alone reaches the operating point; 'optran 1 0 0 0 0 0'
* forbids gmin, source and transient stepping, so a run that does not converge
* fails. A transient of 200 mVpp differential at 100 kHz runs five periods,
* and ngspice's Fourier analysis of each differential output over the last
* one gives the harmonics; the post script reads the tables.
.include benches/lpf_corners.inc

* ------------------------------------------------------------------------------
* Supply, code and differential source; the rest in lpf_dut.inc
* ------------------------------------------------------------------------------
VDD   vdd 0 {vdd}
VCODE code 0 {trim_code}
RCODE code 0 1meg
VDI   di 0 sin(0 0.1 100k)
.include benches/lpf_dut.inc

.control
optran 1 0 0 0 0 0
set fourgridsize = 1000
op
if v(code) < 0
  echo "no trim code in benches/lpf_corners.inc for this supply"
else
  tran 10n 50u 0 10n
  let vd_i = v(outp_i) - v(outn_i)
  let vd_q = v(outp_q) - v(outn_q)
  fourier 100k vd_i
  fourier 100k vd_q
end
.endc
.end
