* test case: a capacitor array bench whose instance has too few nodes
VDP dp 0 dc 1.45 ac 0.5
XD dp 0 cap_array
.control
ac lin 1 1e6 1e6
.endc
.end
