* corner sections for the tests of the kit's model reader
.LIB res_typ
  .param rsh_rppd  = 260.0
  .param rsh_rsil  = 7.0
.ENDL res_typ

.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0
.ENDL cap_typ

.LIB cap_bcs
.param cap_carea = 0.9*1.5E-15
.ENDL cap_bcs

* zero area capacitance, just past the positive limit
.LIB cap_zero
.param cap_carea = 0
.ENDL cap_zero

* O for 0 in the exponent
.LIB cap_garbled
.param cap_carea = 1.5E-1O
.ENDL cap_garbled

.LIB cap_twice
.param cap_carea = 1.5E-15
.param cap_carea = 1.65E-15
.ENDL cap_twice

.LIB cap_empty
.param cap_cpara = 1.0
.ENDL cap_empty
