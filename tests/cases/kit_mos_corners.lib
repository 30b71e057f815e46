* MOS corner sections for the tests of the kit's gate oxide reader
.LIB mos_tt
  .param sg13g2_lv_nmos_toxo   = 1.0000
  .param sg13g2_lv_nmos_toxovo = 1.0000
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_lv_nmos_toxo   = 1.0400
.ENDL mos_ss

* no toxo factor
.LIB mos_ff
  .param sg13g2_lv_nmos_toxovo = 0.9600
.ENDL mos_ff

* O for 0 in the factor
.LIB mos_sf
  .param sg13g2_lv_nmos_toxo   = 1.O2
.ENDL mos_sf

* zero thickness, just past the positive limit
.LIB mos_fs
  .param sg13g2_lv_nmos_toxo   = 0
.ENDL mos_fs
