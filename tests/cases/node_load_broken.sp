* node_load_broken.sp  deck naming a subcircuit that does not exist
VDD   vdd 0 {vdd}
VOUTP outp 0 1.45
XDUT  outp outp vdd vdd vdd 0 node_load_missing
.control
op
let i_p = i(voutp)
let i_n = i(voutp)
echo "i_p = $&i_p"
echo "i_n = $&i_n"
.endc
.end
