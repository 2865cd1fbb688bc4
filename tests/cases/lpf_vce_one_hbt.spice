* lpf_vce_one_hbt.spice  test case: one npn13G2 with every terminal on a port
.subckt one C B E VSS
XQ1 C B E VSS npn13G2 nx=1 le=0.9u we=0.07u selft=0
.ends one
