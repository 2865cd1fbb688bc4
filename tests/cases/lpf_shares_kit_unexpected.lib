* a mismatch call whose switch is not the kit's usual one
.param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'
.param cap_carea_mm='agauss(1, 0.01, mm_ok)'
