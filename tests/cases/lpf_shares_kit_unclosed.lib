* a mismatch call cut short at the end of its line
+nsmm_w='gauss(1, 1, (mm_ok != 1 ? 0 : 1)'
