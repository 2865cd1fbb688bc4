* lpf_vce.sp  highest VCE of every npn13G2 of lpf_iq, at the operating point and at 200 mVpp
* ==============================================================================
* signoff adds the corner's models, .temp, vdd and the cells. The corner file
* gives the design file's trim code for the corner and the nodesets from which
* Newton iteration alone reaches the operating point; 'optran 1 0 0 0 0 0'
* forbids gmin, source and transient stepping, so a run that does not converge
* fails. The deck writes the operating point and a transient of 200 mVpp
* differential at 100 kHz, two periods after two of settling; the post script
* finds every npn13G2 in the run's netlist and takes the highest VCE of each
* over both.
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
op
if v(code) < 0
  echo "no trim code in benches/lpf_corners.inc for this supply"
else
  write vce_op.raw
  tran 20n 40u
  write vce_tran.raw
end
.endc
.end
