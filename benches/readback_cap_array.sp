* readback_cap_array.sp  capacitor array at codes 0 and 31, differential and to VSS
* ==============================================================================
* The runner adds the corner's models, .temp, vdd, vcm and the array netlist,
* and names the array in place of %DUT%.

* ------------------------------------------------------------------------------
* Trim bits, all off or all on
* ------------------------------------------------------------------------------
.param bits_on=0
VB0 b0 0 {vdd*bits_on}
VB1 b1 0 {vdd*bits_on}
VB2 b2 0 {vdd*bits_on}
VB3 b3 0 {vdd*bits_on}
VB4 b4 0 {vdd*bits_on}

* ------------------------------------------------------------------------------
* Antisymmetric drive about vcm, 1 V differential
* ------------------------------------------------------------------------------
VDP dp 0 dc {vcm} ac 0.5
VDN dn 0 dc {vcm} ac 0.5 180
XD  dp dn b0 b1 b2 b3 b4 0 %DUT%

* ------------------------------------------------------------------------------
* Common-mode drive, 1 V on both outputs
* ------------------------------------------------------------------------------
VC  cm 0 dc {vcm} ac 1
XC  cm cm b0 b1 b2 b3 b4 0 %DUT%

.control
option numdgt=10

* code 0
ac lin 1 1meg 1meg
let code0_c_diff_ff = imag(i(vdn) - i(vdp)) / 2 / (2 * pi * 1e6) * 1e15
let code0_c_vss_ff = -imag(i(vc)) / 2 / (2 * pi * 1e6) * 1e15
echo "code0_c_diff_ff = $&code0_c_diff_ff"
echo "code0_c_vss_ff = $&code0_c_vss_ff"

* code 31
alterparam bits_on = 1
reset
ac lin 1 1meg 1meg
let code31_c_diff_ff = imag(i(vdn) - i(vdp)) / 2 / (2 * pi * 1e6) * 1e15
let code31_c_vss_ff = -imag(i(vc)) / 2 / (2 * pi * 1e6) * 1e15
echo "code31_c_diff_ff = $&code31_c_diff_ff"
echo "code31_c_vss_ff = $&code31_c_vss_ff"
.endc
.end
