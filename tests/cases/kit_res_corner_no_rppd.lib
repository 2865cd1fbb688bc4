* test case: a typical resistor section without the rppd sheet resistance
.LIB res_typ
  .param rsh_rhigh = 1000
  .param rsh_rsil  = 10.0
.ENDL res_typ
