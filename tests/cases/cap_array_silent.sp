* test case: a capacitor array bench that runs and prints no figure
VDP dp 0 dc 1.45 ac 0.5
VDN dn 0 dc 1.45 ac 0.5 180
VB b 0 0
XD dp dn b b b b b 0 cap_array
.control
ac lin 1 1e6 1e6
.endc
.end
