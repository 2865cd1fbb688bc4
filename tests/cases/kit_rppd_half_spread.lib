* test case: an rppd whose width draw has half the unit spread
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0 m=1
NR1 1 bn 2 dt res_rppd L=l W=w m=m
+sw_mman=1
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'   ; number of standard deviations for rsh
+nsmm_w='gauss(1, 0.5, (mm_ok != 1 ? 0 : 1))'   ; number of standard deviations for w
+nsmm_l='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'     ; number of standard deviations for l

.model res_rppd r3_cmc
+rsh=rsh_rppd
+xw=0.001
+smm_rsh=1.0 ; relative standard deviation for rsh [%]
+smm_w=0.001 ; absolute standard deviation for w [um]
+smm_l=0.001 ; absolute standard deviation for l [um]
.ends rppd
