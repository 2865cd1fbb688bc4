* lpf_vce_run.sp  test case: the deck as run, one stage of lpf_vce_cells.spice
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include cells.spice
.temp 27

VDD  vdd 0 2.5
VCM  cm 0 1.0
VD   d 0 sin(0 0.2 100k)
EP   inp cm d 0 0.5
EN   inn cm d 0 -0.5

XDUT outp outn inp inn vdd 0 stage

.control
op
write vce_op.raw
let xqa_op = v(outp) - v(xdut.xp1.ep)
let xqb_op = v(outn) - v(xdut.xp1.ep)
let xqd_op = v(xdut.diode)
echo "xqa_op_v = $&xqa_op"
echo "xqb_op_v = $&xqb_op"
echo "xqd_op_v = $&xqd_op"
tran 250n 10u
write vce_tran.raw
let xqa_tran = vecmax(v(outp) - v(xdut.xp1.ep))
let xqb_tran = vecmax(v(outn) - v(xdut.xp1.ep))
let xqd_tran = vecmax(v(xdut.diode))
echo "xqa_tran_v = $&xqa_tran"
echo "xqb_tran_v = $&xqb_tran"
echo "xqd_tran_v = $&xqd_tran"
.endc
.end
