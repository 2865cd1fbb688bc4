* lpf_vce_one_hbt.sp  test case: collector and emitter of one npn13G2 set by sources
.lib cornerHBT.lib hbt_typ
.include cells.spice
.temp 27

VC   c 0 pwl(0 1.5 2u 1.9 4u 1.5)
VB   b 0 1.0
VE   e 0 0.3

XDUT c b e 0 one

.control
op
write vce_op.raw
tran 100n 5u
write vce_tran.raw
.endc
.end
