* test case: a start-up bench that prints no figure
VDD   vdd 0 pwl(0 0 {tramp} {vsupply})
XDUT  vbn vbi vbc vcm vdd 0 bias
.control
tran 1n 10n
.endc
.end
