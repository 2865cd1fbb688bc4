* test case: an npn13G2 whose area spread is garbled
.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+mm_ok=1

.param qarea='agauss(1, 0.1O, (mm_ok != 1 ? 0 : 1))'
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1 area=qarea
.ends npn13G2
