* test case: hv MOS mismatch values without the nmos width term
.param sg13g2_hv_nmos_delvto_mm  = 0.001
.param sg13g2_hv_nmos_factuo_mm  = 0.001
.param sg13g2_hv_nmos_dl_mm      = 1e-9

.param sg13g2_hv_pmos_delvto_mm  = 0.001
.param sg13g2_hv_pmos_factuo_mm  = 0.001
.param sg13g2_hv_pmos_dw_mm      = 1e-9
.param sg13g2_hv_pmos_dl_mm      = 1e-9
