* osi_lna probe: bias points of core and replica, coupling ratio and gain at 2 GHz (code 8)

vdd vdd 0 {vdd}
virep vdd irep 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

* ideal balun as in benches/ac.sp
vsrc src 0 dc 0 ac 1
rsrc src port 50
ebalp inpx 0 port 0 0.70710678
ebaln innx 0 port 0 -0.70710678
vsensp inpx inp 0
vsensn innx inn 0
fbalp port 0 vsensp 0.70710678
fbaln port 0 vsensn -0.70710678

xdut inp inn outp outn trim0 trim1 trim2 trim3 irep vdd 0 osi_lna
cload1 outp 0 {cload}
cload2 outn 0 {cload}

.control
op
let idd_ma = -i(vdd) * 1e3
let irep_ua = i(virep) * 1e6
let vdd_v = v(vdd)
let vout_v = v(outp)
let voutr_v = v(xdut.outr)
let i1_ma = @n.xdut.xm1.nsg13_lv_nmos[ids] * 1e3
let i3_ma = @n.xdut.xm3.nsg13_lv_pmos[ids] * 1e3
let gm1 = @n.xdut.xm1.nsg13_lv_nmos[gm]
let gmb1 = @n.xdut.xm1.nsg13_lv_nmos[gmb]
let gds1 = @n.xdut.xm1.nsg13_lv_nmos[gds]
let cgs1 = @n.xdut.xm1.nsg13_lv_nmos[cgs] + @n.xdut.xm1.nsg13_lv_nmos[cgsol]
let cgd1 = @n.xdut.xm1.nsg13_lv_nmos[cgd] + @n.xdut.xm1.nsg13_lv_nmos[cgdol]
let cgb1 = @n.xdut.xm1.nsg13_lv_nmos[cgb]
let cjd1 = @n.xdut.xm1.nsg13_lv_nmos[cjd]
let cjs1 = @n.xdut.xm1.nsg13_lv_nmos[cjs]
let gm3 = @n.xdut.xm3.nsg13_lv_pmos[gm]
let gds3 = @n.xdut.xm3.nsg13_lv_pmos[gds]
let cgs3 = @n.xdut.xm3.nsg13_lv_pmos[cgs] + @n.xdut.xm3.nsg13_lv_pmos[cgsol]
let cgd3 = @n.xdut.xm3.nsg13_lv_pmos[cgd] + @n.xdut.xm3.nsg13_lv_pmos[cgdol]
let cgb3 = @n.xdut.xm3.nsg13_lv_pmos[cgb]
let cjd3 = @n.xdut.xm3.nsg13_lv_pmos[cjd]
print idd_ma irep_ua vdd_v vout_v voutr_v i1_ma i3_ma
print gm1 gmb1 gds1 cgs1 cgd1 cgb1 cjd1 cjs1 gm3 gds3 cgs3 cgd3 cgb3 cjd3
ac lin 1 2g 2g
let k1_sim = mag(v(xdut.g1) / v(inn))
let k3_sim = mag(v(xdut.g3) / v(inn))
let gain_sim_db = db(v(outp, outn) / v(inp, inn))
print k1_sim k3_sim gain_sim_db
.endc
.end
