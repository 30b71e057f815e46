* capacitor models for the tests of the kit's model reader
.model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27
+ CJ=cap_carea CJSW=40E-18)

.model garbled_core C (CJ=cap_carea CJSW=40E-l8)

.model twice_core C (CJSW=40E-18)
.model twice_core C (CJSW=44E-18)

.model bare_core C (CJ=cap_carea)
