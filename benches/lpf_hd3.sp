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
VDI   di 0 sin(0 0.1 100k)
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
