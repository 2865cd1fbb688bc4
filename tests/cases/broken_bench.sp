* test case: a bench whose cell instance has too few nodes
VDD vdd 0 2.5
XDUT inp inn outp gm_cell
.control
op
.endc
.end
