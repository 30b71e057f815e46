* osi_lna supply current drift from the test condition, trim code 8 held

* The deck runs at the test condition (27 C, 1.2 V), and the control block moves supply and temperature.
vdd vdd 0 {vdd}
virep vdd irep 0

* trim word 1000, the set bit at the supply
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

* off-chip balun as in op.sp, port at rest
vsrc src 0 dc 0
rsrc src port 50
ebalp inpx 0 port 0 0.70710678
ebaln innx 0 port 0 -0.70710678
vsensp inpx inp 0
vsensn innx inn 0
fbalp port 0 vsensp 0.70710678
fbaln port 0 vsensn -0.70710678

xdut inp inn outp outn trim0 trim1 trim2 trim3 irep vdd 0 osi_lna
cload1 outp 0 20f
cload2 outn 0 20f

.control
op
let idd_test = -i(vdd)

* hot, high supply
option temp=85
alter vdd dc=1.32
alter vtrim3 dc=1.32
op
let idd_hot = -i(vdd)

* cold, high supply
option temp=-40
op
let idd_cold = -i(vdd)

* each op is a plot of its own: op1 the test condition, op2 hot, op3 cold
let hot_factor = op2.idd_hot / op1.idd_test
let cold_factor = idd_cold / op1.idd_test
let idd_test_ma = op1.idd_test * 1e3
print idd_test_ma hot_factor cold_factor
.endc
.end
