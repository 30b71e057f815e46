* lv MOS models for the tests of the kit's gate oxide reader
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0
+ toxo          =  '2.2404e-09*sg13g2_lv_nmos_toxo'                                           epsroxo       =  3.9
+ toxovo        =  '2.2404e-09*sg13g2_lv_nmos_toxovo'

* no toxo, only the overlap oxide
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ toxovo        =  '1.9704e-09*sg13g2_lv_pmos_toxovo'                                         epsroxo       =  3.9

* O for 0 in the thickness
.model garbled_psp psp103va                    type          =  +1
+ toxo          =  '2.2404e-O9*sg13g2_lv_nmos_toxo'                                           epsroxo       =  3.9
