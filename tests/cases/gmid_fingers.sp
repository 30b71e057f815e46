* Gate-source capacitance of one lv NMOS finger of 2 um against 24 such fingers in one device
* The test puts the corner library, .temp and the parameters vgs_v and vds_v ahead of this body.

vg g 0 {vgs_v}
vd d 0 {vds_v}
x1 d g 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
x24 d g 0 0 sg13_lv_nmos w=48u l=0.13u ng=24

.control
op
let cgs_1 = @n.x1.nsg13_lv_nmos[cgs]
let cgsol_1 = @n.x1.nsg13_lv_nmos[cgsol]
let cgs_24 = @n.x24.nsg13_lv_nmos[cgs]
let cgsol_24 = @n.x24.nsg13_lv_nmos[cgsol]
print cgs_1 cgsol_1 cgs_24 cgsol_24
.endc
.end
