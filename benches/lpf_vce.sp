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
* Supply, code and differential source; the rest in lpf_dut.inc
* ------------------------------------------------------------------------------
VDD   vdd 0 {vdd}
VCODE code 0 {trim_code}
RCODE code 0 1meg
VDI   di 0 sin(0 0.1 100k)
.include benches/lpf_dut.inc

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
