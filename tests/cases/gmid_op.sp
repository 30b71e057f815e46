* gm/ID check: one operating point of each lv MOS, 20 fingers of 2 um as in the table
* The test puts the corner library, .temp and the parameters vgs_v, vds_v, vsb_v and l_um ahead of this body.

vgn gn 0 {vgs_v}
vdn dn 0 {vds_v}
vbn bn 0 {-vsb_v}
xn dn gn 0 bn sg13_lv_nmos w=40u l={l_um*1e-6} ng=20

* PMOS with its source at ground, every bias below it
vgp gp 0 {-vgs_v}
vdp dp 0 {-vds_v}
vbp bp 0 {vsb_v}
xp dp gp 0 bp sg13_lv_pmos w=40u l={l_um*1e-6} ng=20

.control
op
let id_n = @n.xn.nsg13_lv_nmos[ids]
let gm_n = @n.xn.nsg13_lv_nmos[gm]
let gds_n = @n.xn.nsg13_lv_nmos[gds]
let gmb_n = @n.xn.nsg13_lv_nmos[gmb]
let cgs_n = @n.xn.nsg13_lv_nmos[cgs] + @n.xn.nsg13_lv_nmos[cgsol]
let cgd_n = @n.xn.nsg13_lv_nmos[cgd] + @n.xn.nsg13_lv_nmos[cgdol]
let cgb_n = @n.xn.nsg13_lv_nmos[cgb]
let cjd_n = @n.xn.nsg13_lv_nmos[cjd]
let cjs_n = @n.xn.nsg13_lv_nmos[cjs]
let sid_n = @n.xn.nsg13_lv_nmos[sid]
let id_p = @n.xp.nsg13_lv_pmos[ids]
let gm_p = @n.xp.nsg13_lv_pmos[gm]
let gds_p = @n.xp.nsg13_lv_pmos[gds]
let gmb_p = @n.xp.nsg13_lv_pmos[gmb]
let cgs_p = @n.xp.nsg13_lv_pmos[cgs] + @n.xp.nsg13_lv_pmos[cgsol]
let cgd_p = @n.xp.nsg13_lv_pmos[cgd] + @n.xp.nsg13_lv_pmos[cgdol]
let cgb_p = @n.xp.nsg13_lv_pmos[cgb]
let cjd_p = @n.xp.nsg13_lv_pmos[cjd]
let cjs_p = @n.xp.nsg13_lv_pmos[cjs]
let sid_p = @n.xp.nsg13_lv_pmos[sid]
print id_n gm_n gds_n gmb_n cgs_n cgd_n cgb_n cjd_n cjs_n sid_n id_p gm_p gds_p gmb_p cgs_p cgd_p cgb_p cjd_p cjs_p sid_p
.endc
.end
