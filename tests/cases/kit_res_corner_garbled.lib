* test case: a typical resistor section with a garbled rppd sheet resistance
.LIB res_typ
  .param rsh_rhigh = 1000
  .param rsh_rppd  = 2o0.0
  .param rsh_rsil  = 10.0
.ENDL res_typ
